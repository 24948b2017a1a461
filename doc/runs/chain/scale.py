"""A copy of an extracted pump2 netlist with some of the clock chain's inverters widened, for what-if runs.

    python3 doc/runs/chain/scale.py build/extracted/pump2.spice OUT.spice t1=4 t2p=2 ...

Each option multiplies the width, areas and perimeters of an inverter's transistors: x0, t1, t2, x1, a0, b0,
da, db, a1 or b1 for both, with n or p after the name for one. The well junctions are the bench's and do not
grow with the widths. Run doc/runs/chain/swings.py on the copy.
"""

import re
import sys

# Each inverter by its input and its output
INVERTERS = {"x0": ("clk", "ck0"), "t1": ("ck0", "cks"), "t2": ("cks", "ckt"), "x1": ("ckt", "cki"), "a0": ("ckt", "a0"),
             "b0": ("cki", "b0"), "da": ("a0", "da"), "db": ("b0", "db"), "a1": ("db", "a1"), "b1": ("da", "b1")}


def net(node):
    return node.lower().split("__")[0]


def main(source, target, factors):
    known = set(INVERTERS) | {name + kind for name in INVERTERS for kind in "np"}
    if unknown := set(factors) - known:
        sys.exit(f"unknown inverters: {', '.join(sorted(unknown))}")
    lines = []
    for line in open(source):
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            gate, sides = net(words[2]), {net(words[1]), net(words[3])}
            kind = "p" if "pfet" in line else "n"
            for name, (input_net, output) in INVERTERS.items():
                factor = factors.get(name + kind, factors.get(name))
                if factor and gate == input_net and output in sides:
                    line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.e+-]+)", lambda match: f"{match.group(1)}={float(match.group(2)) * factor:g}", line)
        lines.append(line)
    open(target, "w").writelines(lines)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], {key: float(value) for key, value in (argument.split("=", 1) for argument in sys.argv[3:])})
