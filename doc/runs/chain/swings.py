"""Levels of the clock chain's nodes over one microsecond of the steady bench's start"""

# python3 doc/runs/chain/swings.py NETLIST CORNER FCLK FOLDER [VIN MICROSECONDS START]
# Takes the committed steady bench (its photodiode source, clock, load, well junctions and starting state at
# START times the ideal node voltages, 1 unless given), with the source's open circuit at VIN where given, runs
# MICROSECONDS (4 unless given) and prints the lowest and highest level of each clock-path node over the last
# microsecond.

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
         "xdut.dn1", "xdut.dn2", "xdut.a1", "xdut.b1", "xdut.an", "xdut.bn", "xdut.pha", "xdut.phb", "xdut.qa",
         "xdut.qb", "xdut.vb", "xdut.v1", "vin", "vout")


def deck(netlist, corner, fclk, vin=None, microseconds=4, start=1):
    head = trace.bench_head(netlist, corner, 27, fclk, start, vin)
    end = float(microseconds)
    return head + f"""* {end:g} us, then each node's levels over the last microsecond
tran 2n {end:g}u
foreach node {' '.join(NODES)}
  meas tran lo min v($node) from={end - 1:g}u to={end:g}u
  meas tran hi max v($node) from={end - 1:g}u to={end:g}u
  echo node $node $&lo $&hi
end
.endc
.end
"""


def main(netlist, corner, fclk, folder, vin=None, microseconds=4, start=1):
    text = trace.run_deck(folder, "swings", deck(os.path.abspath(netlist), corner, fclk, vin, microseconds, start))
    found = [line.split() for line in text.splitlines() if line.startswith("node ")]
    if len(found) != len(NODES):
        sys.exit(f"{folder}/swings.log: {len(found)} of {len(NODES)} nodes measured")
    for _, node, low, high in found:
        print(f"{node:10s} {float(low):7.3f} V to {float(high):7.3f} V")


if __name__ == "__main__":
    if len(sys.argv) not in (5, 8):
        sys.exit("usage: swings.py NETLIST CORNER FCLK FOLDER [VIN MICROSECONDS START]")
    main(*sys.argv[1:])
