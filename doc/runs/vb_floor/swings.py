"""Clock-path swings with VB held by an ideal source"""

# python3 doc/runs/vb_floor/swings.py LEVEL [--corner ss] [--microseconds 20]
#   after the extraction that run.py needs; LEVEL in volts, or "drawn"
# Runs the steady bench's head (source, drive, junctions, start at 0.7) for one transient in
# build/vb_floor/CORNER/LEVEL/swings/, and prints each clock-path net's lowest and highest value over
# the last 4 us.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import run as floor

NETS = ["ck0", "cks", "ckt", "cki", "a0", "b0", "da", "db", "a1", "b1", "dn1", "dn2", "an", "bn", "pha", "phb", "vb", "v1"]


def main():
    parser = argparse.ArgumentParser(description="clock-path swings of pump2 with VB held by an ideal source")
    parser.add_argument("level")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--microseconds", type=float, default=20)
    arguments = parser.parse_args()
    corner = floor.corner_of(arguments.corner)
    folder = floor.ROOT / "build" / "vb_floor" / arguments.corner / arguments.level / "swings"
    folder.mkdir(parents=True, exist_ok=True)

    # Take the steady bench up to its settling loop, and run one transient instead
    node = floor.held_netlist(arguments.level, folder / "pump2.spice")
    head, marker, _ = floor.bench_deck("steady", corner, node, False, folder / "pump2.spice").partition("* settle window by window")
    if not marker:
        sys.exit("swings: benches/steady.sp no longer has its settling loop where this probe cuts it")
    end = arguments.microseconds
    lines = [f"tran 2n {end}u",
             f"meas tran vout_mean avg v(vout) from={end - 4}u to={end}u",
             f"meas tran vin_mean avg v(vin) from={end - 4}u to={end}u"]
    for net in NETS:
        lines += [f"meas tran low min v(xdut.{net}) from={end - 4}u to={end}u",
                  f"meas tran high max v(xdut.{net}) from={end - 4}u to={end}u",
                  f"echo swing {net} $&low $&high"]
    text = floor.trace.run_deck(folder, "swings", head + "\n".join(lines) + "\n.endc\n.end\n")
    if floor.errors(text):
        sys.exit(f"swings: ngspice reported {floor.errors(text)[0]}, see {folder / 'swings.log'}")
    found = floor.values(text)
    print(f"{arguments.level} at {arguments.corner}, {end - 4:g} to {end:g} us: VOUT mean {found['vout_mean'][-1]:.3f} V, VIN mean {found['vin_mean'][-1]:.3f} V")
    print("| net | lowest (V) | highest (V) |")
    print("|---|---|---|")
    for line in text.splitlines():
        if line.startswith("swing "):
            _, net, low, high = line.split()
            print(f"| {net.upper()} | {float(low):.3f} | {float(high):.3f} |")


if __name__ == "__main__":
    main()
