"""Start-up timeline of pump2's extracted block at one corner"""

# .venv/bin/python doc/runs/timeline/run.py NETLIST CORNER FOLDER [collapsed]
# Takes the committed startup bench (source, drive, well junctions, its settling run and its start-up from
# 0 V that stops a little past 90 %), points it at the extracted NETLIST at CORNER and 27 C, measures VB's
# settled mean in the settling run, saves the device currents out of VIN, writes the start-up transient with
# wrdata and prints the timeline through ginkgo_pump.timeline. With collapsed, a corner whose settling run
# collapses still starts up from 0 V, toward the level that the settling run fell to, which then stands for the
# settled VOUT and VB.

import importlib.util
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ginkgo_pump import ngspice, source, timeline  # noqa: E402

# Take the bench's corner, netlist and net names from the collapse probe, so that every probe builds them alike
_spec = importlib.util.spec_from_file_location("collapse_trace", ROOT / "doc" / "runs" / "collapse" / "trace.py")
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)

TABLE = "timeline.txt"
START_UP_GATE = "if $settled = 1\n  meas tran settledmean"
SETTLED_MEAN = "  meas tran settledmean avg v(vout) from=$&ta to=$&tk\n"
START_UP = "  tran 2n $&tlimit uic\n"
TAIL = "end\n.endc\n.end\n"
NODES = {"vin_v": "v(vin)", "i_vin": "i(vsvin)", "vout_v": "v(vout)", "vb_v": "v(xdut.vb)", "an_v": "v(xdut.an)",
         "bn_v": "v(xdut.bn)", "xs1_ga_v": "v(xdut.xs1_ga)", "xs1_gb_v": "v(xdut.xs1_gb)",
         "xs2_ga_v": "v(xdut.xs2_ga)", "xs2_gb_v": "v(xdut.xs2_gb)"}


def _replace(text, old, new):
    if text.count(old) != 1:
        sys.exit(f"benches/startup.sp holds {text.count(old)} copies of {old.strip()!r}, not one; the probe cannot build its deck")
    return text.replace(old, new)


def deck(netlist, corner, collapsed=False):
    """The committed startup bench on the extracted NETLIST at CORNER and 27 C, with the timeline's additions."""
    if "extracted by" not in Path(netlist).read_text()[:200]:
        sys.exit(f"{netlist} is not an extracted netlist; the probe addresses the extraction's devices")
    devices = timeline.vin_devices(Path(netlist).read_text())
    text = trace.committed_bench("startup", netlist, corner, 27)

    # Save what the start-up's checks and the timeline read, after the bench's last reset and delete all, which
    # drop a save list; without it a device's parameter in a let is its value at the end, not a waveform
    saves = " ".join(list(NODES.values()) + [name for device in devices for name in timeline.saved(device)])
    text = _replace(text, START_UP, f"  save {saves}\n" + START_UP)
    if collapsed:
        # Start up toward the last window of the settling run, which is the level a collapsed block fell to
        text = _replace(text, START_UP_GATE, "if $settled = 1 | $collapsed = 1\n  meas tran settledmean")
    text = _replace(text, SETTLED_MEAN, SETTLED_MEAN + "  * VB's settled mean over the same window, for the timeline\n"
                    "  meas tran vbsettled avg v(xdut.vb) from=$&ta to=$&tk\n  let vb_settled_v = vbsettled\n"
                    "  print vb_settled_v\n")

    lines = ["  * the device parameters must be waveforms of the start-up, not values at its end"]
    for device in devices:
        element = timeline.element(device)
        lines += [f"  if length({element}[id]) < length(time)",
                  f"    echo Error: {element}[id] was not saved through the start-up", "  end"]
    lines += ["  * the timeline's table: the currents out of VIN by part, and the nodes it reads"]
    for part in ("clock", "plate", "stages"):
        lines.append(f"  let i_{part} = 0 * v(vin)")
        # The plate drivers count in the clock path too
        members = [d for d in devices if d.part == part or (part == "clock" and d.part == "plate")]
        lines += [f"  let i_{part} = i_{part} + {timeline.vin_current(d)}" for d in members]
    lines += [f"  let {name} = {vector}" for name, vector in NODES.items()]
    lines += ["  set wr_vecnames", f"  wrdata {TABLE} {' '.join(timeline.VECTORS)}"]
    lines += ["  * the photodiode's emission coefficient, for its maximum power", "  let source_n = @xphotodiode:pdiode[n]",
              "  print source_n"]
    if not text.endswith(TAIL):
        sys.exit("benches/startup.sp does not end as the probe expects; it cannot build its deck")
    return text[:-len(TAIL)] + "\n".join(lines) + "\n" + TAIL


def main(netlist, corner, folder, collapsed=False):
    folder = Path(folder)
    (folder / TABLE).unlink(missing_ok=True)
    print(f"running {folder}/timeline.sp", flush=True)
    try:
        run = ngspice.run(deck(os.path.abspath(netlist), corner, collapsed), folder, "timeline.sp")
    except ngspice.RunError as error:
        sys.exit(str(error))
    # The bench prints collapsed, not reached and its own errors as outcomes, and ngspice still exits with 0
    stalled = False
    for line in run.log.splitlines():
        if collapsed and line.startswith("Collapsed:"):
            print(f"{line}; the level it fell to stands for the settled VOUT and VB below")
        elif collapsed and line.startswith("Not reached:"):
            print(f"{line}; the timeline below runs to where the start-up stopped")
            stalled = True
        elif line.startswith(("Collapsed:", "Not reached:")):
            sys.exit(f"{run.deck}: {line} (after {run.seconds:.0f} s, log {run.log_path})")
    if run.errors:
        sys.exit(f"{run.deck}: {run.errors[0]} (after {run.seconds:.0f} s, log {run.log_path})")

    try:
        figures = [run.value(name) for name in ("vb_settled_v", "vout_settled_v")]
        figures.append(None if stalled else run.value("t90_us"))
    except ngspice.RunError as error:
        sys.exit(str(error))
    found = re.search(r"^\.param vdd=(\S+) iph=(\S+) fclk=(\S+) cload=(\S+) iload=(\S+)$", run.deck.read_text(), re.MULTILINE)
    if not found:
        sys.exit(f"{run.deck} sets no vdd, iph, fclk, cload and iload in its .param line")
    vdd, iph, fclk, cload, iload = (float(value) for value in found.groups())
    try:
        table = timeline.read_table(folder / TABLE)
        line = timeline.timeline(table, figures[0], figures[1], fclk, stalled)

        # Shortest start-up this source allows: its maximum power, at the efficiency this start-up reached
        efficiency = timeline.startup_efficiency(table, cload, iload, stop=None if stalled else figures[2] * 1e-6)
        law = source.SourceLaw.from_open_circuit(iph, vdd, run.value("source_n"), 27.0)
        mpp = law.maximum_power_point()[2]
        released = timeline.released_energy(table, law, stop=None if stalled else figures[2] * 1e-6)
        target = 0.9 * figures[1]
        bounds = []
        for share in (efficiency, 1.0):
            for stored in (0.0, max(released, 0.0)):
                try:
                    bound = f"{timeline.shortest_rise(mpp, share, cload, iload, target, stored) * 1e6:.3f} us"
                except timeline.TimelineError as error:
                    # A start-up too lossy to hold the load at the target is an outcome here, not a failed probe
                    bound = f"none ({error})"
                bounds.append((share, stored, bound))
    except (timeline.TimelineError, ngspice.RunError) as error:
        sys.exit(f"{run.deck}: {error}")
    ending = "the start-up stalled" if stalled else f"the bench's t90 {figures[2]:.3f} us"
    print(f"{netlist} at {corner}, 27 C: ngspice took {run.seconds:.0f} s; {ending}")
    for text in timeline.report(line):
        print(text)
    print(f"start-up efficiency   {100 * efficiency:.1f} % (energy into {cload * 1e12:g} pF and the load over energy from VIN, "
          f"to {'the end' if stalled else 't90'})")
    print(f"source's maximum      {mpp * 1e6:.3f} uW, and {released * 1e12:.1f} pJ that its capacitance released as VIN sagged")
    for share, stored, bound in bounds:
        print(f"shortest t90 at {100 * share:5.1f} % of it at VOUT, with {stored * 1e12:5.1f} pJ stored: {bound}")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[4:] not in ([], ["collapsed"]):
        sys.exit("usage: run.py NETLIST CORNER FOLDER [collapsed]")
    main(*sys.argv[1:4], collapsed=len(sys.argv) == 5)
