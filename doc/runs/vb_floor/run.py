"""Floor of VB from an ideal VB on the extracted block"""

# python3 doc/runs/vb_floor/run.py [--corner ss] [--jobs 2] [LEVEL ...]
#   after make netlist layout && signoff extract -j 2 signoff/pump2.toml pump2
# A LEVEL is in volts, or "drawn" for the extraction with no source. Each run has its folder under
# build/vb_floor/CORNER/LEVEL/, where ngspice -b BENCH.sp repeats it by hand.

import argparse
import concurrent.futures
import importlib.util
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ginkgo_pump import ngspice  # noqa: E402

# Take the bench's corner, netlist and net names from the collapse probe, so that every probe builds them alike
_spec = importlib.util.spec_from_file_location("collapse_trace", ROOT / "doc" / "runs" / "collapse" / "trace.py")
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)
EXTRACTED = ROOT / "build" / "extracted" / "pump2.spice"
LEVELS = ["0.55", "0.60", "0.65", "0.70", "0.75", "0.80", "0.90"]

# The reservoir (CVB, 10 um by 10 um) is the only MIM capacitor on the VB net, and its top plate is the node
# that the source holds. The bench's v(xdut.vb) is the label node, about 17 ohm of wiring away.
RESERVOIR_PLATE = re.compile(r"(?im)^X\S+ (vb__\S+) (VSS\S*) sky130_fd_pr__cap_mim_m3_1 ")
SOURCE = "Vvbfloor"


# Measure the ideal source's power beside the steady bench's settled figures, because the bench's efficiency
# counts only the VIN and CLK pins.
SOURCE_POWER = """  * power that the ideal VB source delivers over the settled window
  let vbsource = -v(xdut.{node}) * i(v.xdut.{source})
  meas tran vbsourcepower avg vbsource from=$&ta to=$&tk
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_of(name):
    """The corner's temperature and parameters, as signoff/pump2.limits.toml gives them."""
    limits = tomllib.loads((ROOT / "signoff" / "pump2.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    sys.exit(f"vb_floor: no corner {name} in signoff/pump2.limits.toml")


def reservoir_node(text):
    plates = RESERVOIR_PLATE.findall(text)
    if len(plates) != 1:
        sys.exit(f"vb_floor: expected one MIM capacitor from a vb node to VSS in {EXTRACTED}, found {len(plates)}")
    return plates[0][0]


def held_netlist(level, target):
    """A copy of the extraction, with the VB net held at LEVEL volts against VSS unless LEVEL is drawn."""
    text = EXTRACTED.read_text()
    node = reservoir_node(text)
    if level != "drawn":
        source = f"{SOURCE} {node} VSS dc {level}\n"
        text = re.sub(r"(?im)^\.ends pump2\b", lambda match: source + match[0], text, count=1)
    target.write_text(text)
    return node


def bench_deck(bench, corner, node, held, netlist):
    """The committed bench at a corner on the held copy of the extraction beside it."""
    parameters = " ".join(f"{name}={value}" for name, value in [("vdd", corner["vdd"]), *corner["params"].items()])
    text = trace.committed_bench(bench, netlist, corner["process"], corner["temp"], f".param {parameters}\n")

    # Add the ideal source's power to the steady bench's settled window
    if bench == "steady" and held:
        anchor = "  print vb_min_v\n"
        if anchor not in text:
            sys.exit("vb_floor: benches/steady.sp no longer prints vb_min_v over its settled window")
        text = text.replace(anchor, anchor + SOURCE_POWER.format(node=node, source=SOURCE.lower()), 1)
    return text


def run(folder, bench, corner, node, held):
    """One ngspice run of a bench in its own folder; returns (bench, log text, minutes)."""
    start = time.monotonic()
    try:
        ngspice.run(bench_deck(bench, corner, node, held, folder / "pump2.spice"), folder, f"{bench}.sp")
    except ngspice.RunError as error:
        # Keep the failed run's log for the table, which prints it as no value
        with open(folder / f"{bench}.log", "a") as log:
            log.write(f"\nError: {error}\n")
    minutes = (time.monotonic() - start) / 60
    with open(folder / f"{bench}.log", "a") as log:
        log.write(f"vb_floor_minutes = {minutes:.2f}\n")
    return read(folder, bench)


def read(folder, bench):
    """A finished run's log; returns (bench, log text, minutes)."""
    text = (folder / f"{bench}.log").read_text(errors="replace")
    minutes = values(text).get("vb_floor_minutes", [float("nan")])[-1]
    return bench, text, minutes


def values(text):
    """Every 'name = number' that meas and print wrote, in order."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if re.match(r"\s*(Error\b|error:|Fatal\b)|.*Timestep too small", line)]


def vb_rule_cause(found):
    """Whether the last three windows had VB under 1.3 x VIN, the bench's own test for a doubler that has stopped."""
    highs, inputs = found.get("vbhigh", []), found.get("vinwindow", [])
    last = list(zip(highs, inputs))[-3:]
    return len(last) == 3 and all(high < 1.3 * vin for high, vin in last)


def unsettled(text, found):
    """A run that settled nowhere in its 50 windows, or one that failed."""
    if "found no settled window" in text and "wmean" in found:
        return f"no value (unsettled, {found['wmean'][-1]:.3f} V in the last window)"
    return "no value (" + ("; ".join(errors(text)[:1]) or "no figure printed") + ")"


def steady_figures(text):
    found = values(text)
    windows = {"vin_window": f"{min(found['vinwindow']):.3f}"} if "vinwindow" in found else {}
    if "Collapsed:" in text:
        cause = "VB under 1.3 x VIN" if vb_rule_cause(found) else "VOUT falling"
        return windows | {"vout": f"collapsed ({found['vout_collapsed_v'][-1]:.3f} V, {cause})"}
    if "vout_v" not in found:
        return windows | {"vout": unsettled(text, found)}
    figures = windows | {"vout": f"{found['vout_v'][-1]:.3f}", "efficiency": f"{found['efficiency_pct'][-1]:.1f}",
                         "vin_steady": f"{found['vin_min_v'][-1]:.3f}", "ripple": f"{found['ripple_mv'][-1]:.1f}"}
    if "vbsourcepower" in found:
        source = found["vbsourcepower"][-1]
        supplied = found["inpower"][-1] + found["clockpower"][-1] + max(source, 0)
        figures["source"] = f"{source * 1e6:.2f}"
        figures["efficiency_source"] = f"{100 * found['outpower'][-1] / supplied:.1f}"
    return figures


def startup_figures(text):
    found = values(text)
    if "Collapsed:" in text:
        return {"t90": "collapsed"}
    if "t90_us" in found:
        figures = {"t90": f"{found['t90_us'][-1]:.1f}"}
    elif "Not reached" in text:
        figures = {"t90": "not reached"}
    else:
        return {"t90": unsettled(text, found)}
    if "vin_min_v" in found:
        figures["vin_startup"] = f"{found['vin_min_v'][-1]:.3f}"
    return figures


def main():
    parser = argparse.ArgumentParser(description="pump2's benches with VB held by an ideal source")
    parser.add_argument("levels", nargs="*", default=LEVELS)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", action="store_true", help="print the table from the logs of an earlier run")
    arguments = parser.parse_args()
    if not EXTRACTED.exists():
        sys.exit(f"vb_floor: no {EXTRACTED}; run make netlist layout && signoff extract -j 2 signoff/pump2.toml pump2")
    corner = corner_of(arguments.corner)
    base = ROOT / "build" / "vb_floor" / arguments.corner

    # Write each level's netlist and queue its two runs
    work = []
    node = reservoir_node(EXTRACTED.read_text())
    for level in arguments.levels:
        for bench in ("steady", "startup"):
            folder = base / level / bench
            if arguments.report:
                if not (folder / f"{bench}.log").exists():
                    sys.exit(f"vb_floor: no log in {folder}")
            else:
                folder.mkdir(parents=True, exist_ok=True)
                held_netlist(level, folder / "pump2.spice")
            work.append((level, folder, bench, node))
    print(f"vb_floor: {len(work)} runs at {arguments.corner} and {corner['temp']} C, {arguments.jobs} at a time, "
          f"VB held at {node} against VSS, in {base.relative_to(ROOT)}", flush=True)

    # Run the benches, at most jobs at a time
    results, failed = {}, []
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        task = (lambda folder, bench, *_: read(folder, bench)) if arguments.report else run
        futures = {pool.submit(task, folder, bench, corner, node, level != "drawn"): (level, bench) for level, folder, bench, node in work}
        for future in concurrent.futures.as_completed(futures):
            level, bench = futures[future]
            _, text, minutes = future.result()
            figures = (steady_figures if bench == "steady" else startup_figures)(text)
            results[level, bench] = figures | {"minutes": minutes}
            if any(value.startswith("no value") for value in figures.values()):
                failed.append(f"{level} {bench}")
            print(f"  {level} {bench}: {figures} in {minutes:.1f} min", flush=True)
    total = (time.monotonic() - began) / 60

    # Print one row per level
    heading = ["VB (V)", "VOUT (V)", "eff. bench (%)", "source (uW)", "eff. with source (%)", "ripple (mV)", "t90 (us)",
               "VIN low steady (V)", "VIN low start-up (V)", "VIN lowest window mean (V)", "minutes"]
    rows = []
    for level in arguments.levels:
        steady, startup = results[level, "steady"], results[level, "startup"]
        rows.append([level, steady["vout"], steady.get("efficiency", "-"), steady.get("source", "-"),
                     steady.get("efficiency_source", "-"), steady.get("ripple", "-"), startup["t90"],
                     steady.get("vin_steady", "-"), startup.get("vin_startup", "-"), steady.get("vin_window", "-"),
                     " + ".join(f"{minutes:.1f}" if minutes == minutes else "-" for minutes in (steady["minutes"], startup["minutes"]))])
    print(f"\npump2 extracted, {arguments.corner}, {corner['temp']} C, VB held at {node} against VSS")
    print("| " + " | ".join(heading) + " |")
    print("|" + "---|" * len(heading))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print(f"\nvb_floor: {len(work)} runs in {total:.1f} min")
    if failed:
        sys.exit(f"vb_floor: these runs gave no figure: {', '.join(failed)}")


if __name__ == "__main__":
    main()
