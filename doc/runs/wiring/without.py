"""A copy of an extracted pump2 netlist without the wiring capacitors that touch some nets, for what-if runs.

    python3 doc/runs/wiring/without.py build/extracted/pump2.spice OUT.spice NET [NET ...]
    python3 doc/runs/wiring/without.py build/extracted/pump2.spice OUT.spice all

Device capacitance (the transistors' junctions and the MIM capacitors) stays; only Magic's wiring
capacitors (Cw...) go. The name stage stands for every net inside the stage cells with V1 and VOUT.
Run doc/runs/clock_nodes/run.sh on the copy to see what those capacitors cost.
"""

import sys


def net(node):
    return node.lower().split("__")[0]


def dropped(a, b, names):
    if "all" in names:
        return True
    inside = {"stage"} & names and any(n.startswith("xs") or n in ("v1", "vout") for n in (a, b))
    return bool(inside) or a in names or b in names


def main(source, target, names):
    kept, gone = [], 0
    for line in open(source):
        words = line.split()
        if words and words[0].startswith("Cw") and len(words) >= 4 and dropped(net(words[1]), net(words[2]), names):
            kept.append("* " + line)
            gone += 1
            continue
        kept.append(line)
    if not gone:
        sys.exit(f"{source}: no wiring capacitor touches {', '.join(sorted(names))}")
    open(target, "w").writelines(kept)
    print(f"wrote {target} without {gone} wiring capacitors")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], {name.lower() for name in sys.argv[3:]})
