"""A copy of an extracted pump2 netlist without one group of wiring capacitors, for what-if runs.

    python3 doc/runs/wiring/groups.py build/extracted/pump2.spice OUT.spice GROUP

GROUP is one of the names in GROUPS below. The clock nets on VIN are CLK, the chain, the doubler's plates,
the middle inverters' outputs and the phases; the nets on VB are VB, the doubler's nodes, the pre-drivers'
outputs and the booster clocks. A doubler plate's coupling to its own top plate (DB to DN1, DA to DN2) lies in
parallel with its capacitor and is the group own. Run doc/runs/clock_nodes/run.sh on the copy.
"""

import sys

CLOCK = {"pha", "phb", "da", "db", "a1", "b1", "a0", "b0", "cki", "ckt", "cks", "ck0", "clk"}
CHAIN = CLOCK - {"pha", "phb", "da", "db", "a1", "b1"}
VB = {"dn1", "dn2", "vb", "an", "bn", "qa", "qb"}
OWN = {frozenset(("db", "dn1")), frozenset(("da", "dn2"))}


def stage(net):
    return net.startswith("xs") or net in ("v1", "vout")


def either(a, b, test):
    return test(a, b) or test(b, a)


GROUPS = {
    "none": lambda a, b: False,
    "ground": lambda a, b: either(a, b, lambda x, y: x in CLOCK and y == "vss"),
    "vin": lambda a, b: either(a, b, lambda x, y: x in CLOCK and y == "vin"),
    "between": lambda a, b: a in CLOCK and b in CLOCK,
    "to_vb_nets": lambda a, b: either(a, b, lambda x, y: x in CLOCK and y in VB) and frozenset((a, b)) not in OWN,
    "phases": lambda a, b: either(a, b, lambda x, y: x in ("pha", "phb") and not stage(y)),
    "plates": lambda a, b: either(a, b, lambda x, y: x in ("da", "db") and not stage(y)) and frozenset((a, b)) not in OWN,
    "middle": lambda a, b: a in ("a1", "b1") or b in ("a1", "b1"),
    "chain": lambda a, b: a in CHAIN or b in CHAIN,
    "vb_side": lambda a, b: either(a, b, lambda x, y: x in VB and not stage(y)) and frozenset((a, b)) not in OWN,
    "own": lambda a, b: frozenset((a, b)) in OWN,
    "phases_to_stages": lambda a, b: either(a, b, lambda x, y: x in ("pha", "phb") and stage(y)),
}


def net(node):
    return node.lower().split("__")[0]


def main(source, target, group):
    if group not in GROUPS:
        sys.exit(f"unknown group {group}; the groups are {', '.join(GROUPS)}")
    test, kept, gone, farads = GROUPS[group], [], 0, 0.0
    for line in open(source):
        words = line.split()
        if words and words[0].startswith("Cw") and len(words) >= 4 and test(net(words[1]), net(words[2])):
            kept.append("* " + line)
            gone += 1
            farads += float(words[3])
            continue
        kept.append(line)
    open(target, "w").writelines(kept)
    print(f"wrote {target} without {gone} wiring capacitors ({farads * 1e15:.1f} fF, group {group})")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
