"""Edges of the clock path in one period"""

# python3 doc/runs/ss_whatif/edges.py NETLIST CORNER START FOLDER
# Runs the committed steady bench's deck (doc/runs/collapse/trace.py's head) on the extracted NETLIST for 6 us from
# START times the ideal node voltages, writes the clock path's nodes, and prints for each node its range and the
# times in the last period (5.6 us to 5.8 us, CLK rising at 2 ns) at which it crosses the middle of its range.

import importlib.util
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ginkgo_pump import timeline  # noqa: E402

_spec = importlib.util.spec_from_file_location("collapse_trace", ROOT / "doc" / "runs" / "collapse" / "trace.py")
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)

NODES = ("clk", "xdut.a0", "xdut.b0", "xdut.da", "xdut.db", "xdut.dn1", "xdut.dn2", "xdut.a1", "xdut.b1", "xdut.an",
         "xdut.bn", "xdut.qa", "xdut.qb", "xdut.pha", "xdut.phb", "xdut.xs1_n1", "xdut.xs1_n2", "xdut.xs1_ga",
         "xdut.xs1_gb", "xdut.xs2_n1", "xdut.xs2_n2", "xdut.xs2_ga", "xdut.xs2_gb", "xdut.vb", "vout")
PERIOD = (5.6e-6, 5.8e-6)


def main(netlist, corner, start, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = trace.bench_head(os.path.abspath(netlist), corner, 27, 5e6, start)
    deck += "tran 0.5n 6u\nset wr_vecnames\nwrdata edges.txt " + " ".join(f"v({node})" for node in NODES) + "\n.endc\n.end\n"
    trace.run_deck(folder, "edges", deck)

    try:
        table = timeline.read_table(folder / "edges.txt", [f"v({node})" for node in NODES])
    except timeline.TimelineError as error:
        sys.exit(str(error))
    time = table["time"]
    if time[-1] < PERIOD[1]:
        sys.exit(f"{folder}/edges.txt ends at {time[-1] * 1e6:g} us, before {PERIOD[1] * 1e6:g} us")
    inside = (time >= PERIOD[0]) & (time <= PERIOD[1])
    for node in NODES:
        values = table[f"v({node})"][inside]
        low, high = values.min(), values.max()
        side = numpy.sign(values - (low + high) / 2)
        crossings = [f"{'rise' if side[i + 1] > 0 else 'fall'} {(time[inside][i] - PERIOD[0]) * 1e9:.0f} ns"
                     for i in numpy.nonzero(numpy.diff(side))[0]]
        print(f"{node:12s} {low:6.3f} V to {high:6.3f} V  {', '.join(crossings)}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: edges.py NETLIST CORNER START FOLDER")
    main(*sys.argv[1:])
