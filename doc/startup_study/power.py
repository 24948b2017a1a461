"""Start-up study: clock path and stage power at tt"""

# Usage, from the project's root, after run.sh NAME: .venv/bin/python doc/startup_study/power.py NAME
# The deck and its log go to build/study/NAME/power.

import re
import sys
from pathlib import Path

from ginkgo_pump import ngspice

FIGURE_LINE = "  print vout_v efficiency_pct ripple_mv drift_mv_per_us vin_min_v settled_us starts\n"
MEASURES = """  * power at stage 1's input, into the plate pins and through the plate drivers' PMOS
  let pinput = v(vin) * i(v.xdut.vstage)
  let pplates = v(xdut.pha) * (i(v.xdut.vppha1) + i(v.xdut.vppha2)) + v(xdut.phb) * (i(v.xdut.vpphb1) + i(v.xdut.vpphb2))
  let pdrivers = v(vin) * i(v.xdut.vplate)
  meas tran inputpower avg pinput from=$&ta to=$&tk
  meas tran platepower avg pplates from=$&ta to=$&tk
  meas tran driverpower avg pdrivers from=$&ta to=$&tk
  * the stages draw at their input and at the plates, the plate drivers lose the rest of their supply,
  * and the clock path (buffers, doubler, VB) draws what is left of VIN
  let stage_uw = (inputpower + platepower) * 1e6
  let plate_driver_loss_uw = (driverpower - platepower) * 1e6
  let clock_path_uw = (inpower - inputpower - driverpower) * 1e6
  let vin_uw = inpower * 1e6
  print stage_uw plate_driver_loss_uw clock_path_uw vin_uw
"""
FIGURES = ("vin_uw", "stage_uw", "plate_driver_loss_uw", "clock_path_uw", "efficiency_pct", "vout_v")


class SplitError(ValueError):
    """A netlist or bench that the power split cannot rewire."""


def split_netlist(netlist):
    """The pump2 netlist with stage 1's input, the plate pins of both stages and the plate drivers' PMOS sources fed through 0 V sources.

    The stages draw what their input and plate pins carry, the plate drivers lose the rest of what
    VPLATE carries, and the clock path (the other buffers, the doubler, the pre-drivers on VB and any
    start-up mode) draws the rest of VIN's power, which the model's gate drive, buffer gates and
    crowbar lines cover."""
    sources = []
    for number in ("1", "2"):
        line = re.search(rf"^XS{number} (\S+) (\S+) (\S+) (\S+) (.*) stage$", netlist, re.M)
        if not line:
            raise SplitError(f"no stage instance XS{number}")
        supply, output, cka, ckb, rest = line.groups()
        sources += [f"VP{cka}{number} {cka} {cka}{number} 0", f"VP{ckb}{number} {ckb} {ckb}{number} 0"]
        if number == "1":
            sources.append(f"VSTAGE {supply} {supply}S 0")
            supply = f"{supply}S"
        netlist = netlist[:line.start()] + f"XS{number} {supply} {output} {cka}{number} {ckb}{number} {rest} stage" + netlist[line.end():]

    # Feed the plate drivers' PMOS through VPLATE
    drivers = re.compile(r"^(XMP\S* PH[AB] \S+ )VIN ", re.M)
    if len(drivers.findall(netlist)) != 2:
        raise SplitError(f"{len(drivers.findall(netlist))} plate driver PMOS with their sources on VIN, not 2")
    netlist = drivers.sub(r"\1VINP ", netlist)
    sources.append("VPLATE VIN VINP 0")
    if ".ends pump2" not in netlist:
        raise SplitError("no .ends pump2")
    end = netlist.index(".ends pump2")
    netlist = netlist[:end] + "\n".join(sources) + "\n" + netlist[end:]
    return "* Copied by doc/startup_study/power.py, with VSTAGE, VPLATE and the plate-pin sources added\n" + netlist


def split_bench(bench):
    """The steady bench with the power split measured over its settled window, including pump2.spice beside it."""
    bench, count = re.subn(r"^\.include \S*pump2\.spice$", ".include pump2.spice", bench, count=1, flags=re.M)
    if count != 1 or FIGURE_LINE not in bench:
        raise SplitError("the steady bench has no pump2 include or no figure line to follow")
    bench = bench.replace(FIGURE_LINE, FIGURE_LINE + MEASURES)
    return bench.replace("* pump2 steady bench:", "* pump2 power split (study deck written by doc/startup_study/power.py):", 1)


def main(name):
    folder = Path("build/study") / name
    out = folder / "power"
    out.mkdir(parents=True, exist_ok=True)
    try:
        netlist = split_netlist((folder / "netlist" / "pump2.spice").read_text())
        bench = split_bench((folder / "benches" / "steady.sp").read_text())
    except (OSError, SplitError) as error:
        sys.exit(f"power: {name}: {error}")
    (out / "pump2.spice").write_text(netlist)

    # Run at the deck's defaults (tt, 27 C) through the project's runner, which writes the kit's .spiceinit
    run = ngspice.run(bench, out, deck="power.sp")
    figures = {key: run.value(key) for key in FIGURES}
    print(f"{name}: VIN {figures['vin_uw']:.3f} uW, stages {figures['stage_uw']:.3f} uW, plate drivers' loss "
          f"{figures['plate_driver_loss_uw']:.3f} uW, clock path {figures['clock_path_uw']:.3f} uW, "
          f"efficiency {figures['efficiency_pct']:.2f} %, VOUT {figures['vout_v']:.4f} V")


if __name__ == "__main__":
    main(sys.argv[1])
