"""Levels of the clock chain's nodes over one microsecond of the steady bench's start"""

# python3 doc/runs/chain/swings.py NETLIST CORNER FCLK FOLDER
# Takes the committed steady bench (its photodiode source, clock, load, well junctions and starting state at
# start=1), runs 4 us and prints the lowest and highest level of each clock-path node from 3 us to 4 us.

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
# Take the bench's head from the collapse probe, so that both build it alike
_spec = importlib.util.spec_from_file_location("collapse_trace", ROOT / "doc" / "runs" / "collapse" / "trace.py")
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)
NODES = ("clk", "xdut.ck0", "xdut.cks", "xdut.ckt", "xdut.cki", "xdut.a0", "xdut.b0", "xdut.da", "xdut.db",
         "xdut.dn1", "xdut.dn2", "xdut.a1", "xdut.an", "xdut.pha", "xdut.phb", "xdut.qa", "xdut.vb", "vin", "vout")


def deck(netlist, corner, fclk):
    head = trace.bench_head(netlist, corner, 27, fclk, 1)
    return head + f"""* 4 us, then each node's levels over the last microsecond
tran 2n 4u
foreach node {' '.join(NODES)}
  meas tran lo min v($node) from=3u to=4u
  meas tran hi max v($node) from=3u to=4u
  echo node $node $&lo $&hi
end
.endc
.end
"""


def main(netlist, corner, fclk, folder):
    text = trace.run_deck(folder, "swings", deck(os.path.abspath(netlist), corner, fclk))
    found = [line.split() for line in text.splitlines() if line.startswith("node ")]
    if len(found) != len(NODES):
        sys.exit(f"{folder}/swings.log: {len(found)} of {len(NODES)} nodes measured")
    for _, node, low, high in found:
        print(f"{node:10s} {float(low):7.3f} V to {float(high):7.3f} V")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: swings.py NETLIST CORNER FCLK FOLDER")
    main(*sys.argv[1:])
