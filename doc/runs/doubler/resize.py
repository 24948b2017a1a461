"""A copy of an extracted pump2 netlist with the doubler's parts resized, for what-if runs.

    python3 doc/runs/doubler/resize.py build/extracted/pump2.spice OUT.spice [cvb=L] [cd=L] [sw=F] [drv=F]

cvb=L and cd=L set the unit length in um of the reservoir and of the doubler's flying capacitors. sw=F and
drv=F multiply the width, areas and perimeters of the doubler's switches (gate on DN1 or DN2, a side on
DN1 or DN2) and of its plate drivers (gate on A0 or B0, a side on DA or DB). The wiring is left as it was
extracted. Run doc/runs/clock_nodes/run.sh on the copy.
"""

import re
import sys


def net(node):
    return node.lower().split("__")[0]


def resized(line, options):
    words = line.split()
    if not words or not words[0].startswith("X"):
        return line
    if "cap_mim" in line:
        plates = {net(words[1]), net(words[2])}
        if "cvb" in options and "vb" in plates:
            line = re.sub(r"\bl=[0-9.]+", f"l={options['cvb']}", line)
        if "cd" in options and plates & {"dn1", "dn2"}:
            line = re.sub(r"\bl=[0-9.]+", f"l={options['cd']}", line)
        return line
    drain, gate, source = (net(word) for word in words[1:4])
    kind = None
    if gate in ("dn1", "dn2") and {drain, source} & {"dn1", "dn2"}:
        kind = "sw"
    if gate in ("a0", "b0") and {drain, source} & {"da", "db"}:
        kind = "drv"
    if kind in options:
        factor = float(options[kind])
        line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.e+-]+)", lambda match: f"{match.group(1)}={float(match.group(2)) * factor:g}", line)
    return line


def main(source, target, options):
    unknown = set(options) - {"cvb", "cd", "sw", "drv"}
    if unknown:
        sys.exit(f"unknown options: {', '.join(sorted(unknown))}")
    lines = [resized(line, options) for line in open(source)]
    open(target, "w").writelines(lines)
    print(f"wrote {target} with {', '.join(f'{key}={value}' for key, value in options.items()) or 'nothing'} changed")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], dict(argument.split("=", 1) for argument in sys.argv[3:]))
