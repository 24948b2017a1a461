"""VOUT and VB window by window over a long run"""

# python3 doc/runs/collapse/trace.py NETLIST CORNER TEMP FCLK MICROSECONDS START FOLDER
# Takes the committed steady bench (its source, drive and starting state), swaps its settling loop for one
# long transient, and prints each 20-period window's mean VOUT and VB's lowest and highest values.

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ginkgo_pump import ngspice  # noqa: E402

KIT_LIBRARY = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
NETLIST_LINE = ".include ../build/netlist/pump2.spice"


def committed_bench(bench, netlist, corner, temp, after_netlist=""):
    """A committed bench's text on NETLIST at a corner and temperature, with after_netlist put after its include.

    Every probe deck that runs a committed bench on another netlist builds it here."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if text.count(f"{KIT_LIBRARY} tt\n") != 1 or text.count(NETLIST_LINE + "\n") != 1:
        sys.exit(f"benches/{bench}.sp no longer has the one model line and netlist line that the probes swap")
    text = text.replace(f"{KIT_LIBRARY} tt\n", f"{KIT_LIBRARY} {corner}\n.temp {temp}\n.option seed=1\n")
    text = text.replace(NETLIST_LINE + "\n", f".include {netlist}\n{after_netlist}")

    # Name a stage's inner nets as the extraction does (xdut.xs1.n1 is xdut.xs1_n1 there), as signoff does for its benches
    if "extracted by" in Path(netlist).read_text()[:200]:
        text = re.sub(r"(xdut\.)(xs\d)\.", r"\1\2_", text)
    return text


def bench_head(netlist, corner, temp, fclk, start, vin=None):
    """The committed steady bench up to its settling loop, on NETLIST at a corner, temperature, clock and start,
    with the source's open circuit at vin where given."""
    head, _, _ = committed_bench("steady", netlist, corner, temp).partition("* settle window by window")
    head = re.sub(r"fclk=\S+", f"fclk={fclk}", head, count=1)
    if vin is not None:
        head, count = re.subn(r"\.param vdd=\S+", f".param vdd={vin}", head, count=1)
        if count != 1:
            sys.exit("benches/steady.sp no longer sets vdd on one .param line")
    return re.sub(r"\.param start=\S+", f".param start={start}", head, count=1)


def deck(netlist, corner, temp, fclk, microseconds, start):
    head = bench_head(netlist, corner, temp, fclk, start)
    windows = int(float(microseconds) * 1e-6 * float(fclk) / 20)
    return head + f"""* one long run, then each window's figures
tran 2n {microseconds}u
let k = 0
while k < {windows}
  let ta = k * window
  let tb = (k + 1) * window
  meas tran wmean avg v(vout) from=$&ta to=$&tb
  meas tran vblow min v(xdut.vb) from=$&ta to=$&tb
  meas tran vbhigh max v(xdut.vb) from=$&ta to=$&tb
  let tus = tb * 1e6
  echo window $&k end_us $&tus vout_mean $&wmean vb_low $&vblow vb_high $&vbhigh
  let k = k + 1
end
.endc
.end
"""


def run_deck(folder, name, text):
    """Run the deck NAME.sp in folder through the project's ngspice runner and return its log's text."""
    print(f"running {Path(folder).resolve()}/{name}.sp", flush=True)
    try:
        return ngspice.run(text, folder, f"{name}.sp").log
    except ngspice.RunError as error:
        sys.exit(str(error))


def main(netlist, corner, temp, fclk, microseconds, start, folder):
    text = run_deck(folder, "trace", deck(os.path.abspath(netlist), corner, temp, fclk, microseconds, start))
    for line in text.splitlines():
        if line.startswith("window "):
            print(line)


if __name__ == "__main__":
    if len(sys.argv) != 8:
        sys.exit("usage: trace.py NETLIST CORNER TEMP FCLK MICROSECONDS START FOLDER")
    main(*sys.argv[1:])
