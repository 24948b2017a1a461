"""Start-up study: power of the clock path and of the stages at tt, from ngspice branch currents

Usage, from the project's root, after run.sh NAME: .venv/bin/python doc/startup_study/power.py NAME

It copies the variant's pump2 netlist with stage 1's input (VSTAGE), the plate pins of both
stages and the plate drivers' PMOS sources (VPLATE) fed through 0 V sources, and its steady bench
with the power through those sources measured over the settled window. The stages draw what
their input and plate pins carry, the plate drivers lose the rest of what VPLATE carries, and
the clock path (the other buffers, the doubler, the pre-drivers on VB and any start-up mode)
draws the rest of the power at VIN. The model's gate drive, buffer gates and crowbar lines
cover the clock path alone. The deck and its log are in build/study/NAME/power.
"""

import re
import sys
from pathlib import Path

from ginkgo_pump import ngspice

name = sys.argv[1]
folder = Path("build/study") / name
out = folder / "power"
out.mkdir(parents=True, exist_ok=True)

# Feed stage 1's input and every plate pin of both stages through 0 V sources
netlist = (folder / "netlist" / "pump2.spice").read_text()
sources = []
for number in ("1", "2"):
    line = re.search(rf"^XS{number} (\S+) (\S+) (\S+) (\S+) (.*) stage$", netlist, re.M)
    if not line:
        sys.exit(f"power: no stage instance XS{number} in {folder}/netlist/pump2.spice")
    supply, output, cka, ckb, rest = line.groups()
    pins = [f"{cka}{number}", f"{ckb}{number}"]
    sources += [f"VP{cka}{number} {cka} {cka}{number} 0", f"VP{ckb}{number} {ckb} {ckb}{number} 0"]
    if number == "1":
        sources.append(f"VSTAGE {supply} {supply}S 0")
        supply = f"{supply}S"
    netlist = netlist[:line.start()] + f"XS{number} {supply} {output} {pins[0]} {pins[1]} {rest} stage" + netlist[line.end():]

# Feed the plate drivers' PMOS through VPLATE
drivers = re.compile(r"^(XMP\S* PH[AB] \S+ )VIN ", re.M)
if not drivers.search(netlist):
    sys.exit(f"power: no plate driver PMOS with its source on VIN in {folder}/netlist/pump2.spice")
netlist = drivers.sub(r"\1VINP ", netlist)
sources.append("VPLATE VIN VINP 0")
end = netlist.index(".ends pump2")
netlist = netlist[:end] + "\n".join(sources) + "\n" + netlist[end:]
(out / "pump2.spice").write_text("* Copied by doc/startup_study/power.py, with VSTAGE, VPLATE and the plate-pin sources added\n" + netlist)

# Measure over the steady bench's settled window
bench = (folder / "benches" / "steady.sp").read_text()
bench = re.sub(r"^\.include \S*pump2\.spice$", ".include pump2.spice", bench, count=1, flags=re.M)
marker = "  print vout_v efficiency_pct ripple_mv drift_mv_per_us vin_min_v settled_us starts\n"
if marker not in bench:
    sys.exit(f"power: the steady bench of {name} has no figure line to follow")
bench = bench.replace(marker, marker + """  * power at stage 1's input, into the plate pins and through the plate drivers' PMOS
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
""")
bench = bench.replace("* pump2 steady bench:", "* pump2 power split (study deck written by doc/startup_study/power.py):", 1)

# Run at the deck's defaults (tt, 27 C) through the project's runner, which writes the kit's .spiceinit
run = ngspice.run(bench, out, deck="power.sp")
figures = {key: run.value(key) for key in ("vin_uw", "stage_uw", "plate_driver_loss_uw", "clock_path_uw", "efficiency_pct", "vout_v")}
print(f"{name}: VIN {figures['vin_uw']:.3f} uW, stages {figures['stage_uw']:.3f} uW, plate drivers' loss "
      f"{figures['plate_driver_loss_uw']:.3f} uW, clock path {figures['clock_path_uw']:.3f} uW, "
      f"efficiency {figures['efficiency_pct']:.2f} %, VOUT {figures['vout_v']:.4f} V")
