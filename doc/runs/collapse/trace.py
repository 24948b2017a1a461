"""VOUT and VB window by window over a long run"""

# python3 doc/runs/collapse/trace.py NETLIST CORNER TEMP FCLK MICROSECONDS START FOLDER
# Takes the committed steady bench (its source, drive and starting state), swaps its settling loop for one
# long transient, and prints each 20-period window's mean VOUT and VB's lowest and highest values.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]


def bench_head(netlist, corner, temp, fclk, start):
    """The committed steady bench up to its settling loop, on NETLIST at a corner, temperature, clock and start."""
    text = (ROOT / "benches" / "steady.sp").read_text()
    head, _, _ = text.partition("* settle window by window")
    head = head.replace(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
                        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n.temp {temp}")
    head = head.replace(".include ../build/netlist/pump2.spice", f".include {netlist}")
    head = re.sub(r"fclk=\S+", f"fclk={fclk}", head, count=1)
    head = re.sub(r"\.param start=\S+", f".param start={start}", head, count=1)

    # Name a stage's inner nets as the extraction does (xdut.xs1.n1 is xdut.xs1_n1 there), as signoff does for its benches
    if "extracted by" in Path(netlist).read_text()[:200]:
        head = re.sub(r"(xdut\.)(xs\d)\.", r"\1\2_", head)
    return head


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
    """Write the deck NAME.sp into folder, run it in batch ngspice on one thread, and return its log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    print(f"running {folder}/{name}.sp", flush=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment, check=True)
    return (folder / f"{name}.log").read_text()


def main(netlist, corner, temp, fclk, microseconds, start, folder):
    text = run_deck(folder, "trace", deck(os.path.abspath(netlist), corner, temp, fclk, microseconds, start))
    for line in text.splitlines():
        if line.startswith("window "):
            print(line)


if __name__ == "__main__":
    if len(sys.argv) != 8:
        sys.exit("usage: trace.py NETLIST CORNER TEMP FCLK MICROSECONDS START FOLDER")
    main(*sys.argv[1:])
