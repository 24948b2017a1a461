"""Attempts at low input, drawn, extracted and started from 0 V"""

# python3 doc/runs/low_vin/attempts.py build NAME
# python3 doc/runs/low_vin/attempts.py probe NAME MICROSECONDS CORNER:VIN [CORNER:VIN ...]
# python3 doc/runs/low_vin/attempts.py whatif NAME MICROSECONDS CORNER:VIN vb=LEVEL | without=NET,NET | without=all
# NAME is committed (designs/pump2.toml) or an attempt, a design file beside this script over that one. build
# writes its netlists into build/low_vin/NAME/, draws it and extracts it with signoff extract; probe runs
# doc/runs/chain/swings.py from 0 V at the input VIN on that extraction; whatif runs it on a copy with VB held by
# an ideal source at the reservoir's top plate, or with the wiring capacitors of some nets taken out
# (doc/runs/wiring/without.py).

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
ATTEMPTS = {"committed": ROOT / "designs" / "pump2.toml", "chain": HERE / "chain.toml",
            "chain_doubler": HERE / "chain_doubler.toml", "chain_vb_load": HERE / "chain_vb_load.toml"}
RESERVOIR_PLATE = re.compile(r"(?im)^X\S+ (vb__\S+) (VSS\S*) sky130_fd_pr__cap_mim_m3_1 ")


def folder(name):
    if name not in ATTEMPTS:
        sys.exit(f"attempts: no attempt {name}; the attempts are {', '.join(ATTEMPTS)}")
    return ROOT / "build" / "low_vin" / name


def run(command):
    print(" ".join(str(word) for word in command), flush=True)
    subprocess.run([str(word) for word in command], cwd=ROOT, check=True)


def build(name):
    place, design = folder(name), ATTEMPTS[name]
    run([sys.executable, "-m", "ginkgo_pump", "netlist", design, "--build", place, "--benches-at", place / "benches"])
    run([sys.executable, "-m", "ginkgo_pump", "layout", design, "--build", place])
    run(["signoff", "extract", "-j", "1", "signoff/pump2.toml", "pump2", "-D", f"build={place}",
         "--to", place / "extracted", "--out", place / "extract"])


def probe(netlist, place, microseconds, points):
    for point in points:
        corner, _, vin = point.partition(":")
        out = place / f"{corner}_{vin}_{microseconds}us"
        print(f"== {netlist.name} {corner} VIN {vin} V, {microseconds} us from 0 V", flush=True)
        run([sys.executable, ROOT / "doc" / "runs" / "chain" / "swings.py", netlist, corner, "5e6", out, vin,
             microseconds, "0"])


def whatif(name, microseconds, point, change):
    place = folder(name)
    extracted = place / "extracted" / "pump2.spice"
    kind, _, value = change.partition("=")
    # Name each copy w_*, never all.spice, because the kit's library includes an all.spice that ngspice looks
    # for beside the netlist first
    target = place / "whatif" / f"w_{kind}_{value.replace(',', '_')}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    if kind == "vb":
        text = extracted.read_text()
        plate = RESERVOIR_PLATE.search(text)
        if plate is None or text.count(".ends pump2") != 1:
            sys.exit(f"{extracted}: no reservoir plate on VB or no single .ends pump2")
        target.write_text(text.replace(".ends pump2", f"Vvbheld {plate.group(1)} {plate.group(2)} {value}\n.ends pump2"))
    elif kind == "without":
        run([sys.executable, ROOT / "doc" / "runs" / "wiring" / "without.py", extracted, target, *value.split(",")])
    else:
        sys.exit(f"attempts: a what-if is vb=LEVEL or without=NETS, not {change}")
    probe(target, target.parent, microseconds, [point])


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) == 2 and arguments[0] == "build":
        build(arguments[1])
    elif len(arguments) >= 4 and arguments[0] == "probe":
        probe(folder(arguments[1]) / "extracted" / "pump2.spice", folder(arguments[1]), arguments[2], arguments[3:])
    elif len(arguments) == 5 and arguments[0] == "whatif":
        whatif(*arguments[1:])
    else:
        sys.exit("usage: attempts.py build NAME | probe NAME MICROSECONDS CORNER:VIN ... | "
                 "whatif NAME MICROSECONDS CORNER:VIN vb=LEVEL|without=NETS")
