"""Wiring capacitance of each net of an extracted pump2 netlist, and its largest couplings.

    python3 doc/runs/wiring/caps.py build/extracted/pump2.spice [NET ...]

The netlist is the one `signoff extract signoff/pump2.toml pump2` writes. Magic names the pieces of a
net NET__...; each capacitor counts once for each of its two nets, so a coupling between two nets of
the block is in both their sums. For the nets named, it prints the ten largest couplings too.
"""

import collections
import sys


def net(node):
    return node.lower().split("__")[0]


def main(path, named):
    totals, pairs = collections.Counter(), collections.Counter()
    for line in open(path):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        try:
            farads = float(words[3])
        except ValueError:
            sys.exit(f"{path}: unreadable capacitor line: {line.strip()}")
        a, b = net(words[1]), net(words[2])
        totals[a] += farads
        if b != a:
            totals[b] += farads
        pairs[tuple(sorted((a, b)))] += farads
    if not totals:
        sys.exit(f"{path}: no capacitors")
    print("| net | wiring capacitance (fF) |")
    print("|---|---|")
    for name, farads in totals.most_common():
        print(f"| {name} | {farads * 1e15:.1f} |")
    for name in named:
        couplings = sorted(((other, farads) for (a, b), farads in pairs.items() if name in (a, b)
                            for other in [b if a == name else a]), key=lambda item: -item[1])
        print(f"\n{name}: " + ", ".join(f"{other} {farads * 1e15:.1f} fF" for other, farads in couplings[:10]))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], [name.lower() for name in sys.argv[2:]])
