"""What-if runs of the extracted pump2 at ss"""

# python3 doc/runs/ss_whatif/run.py NETLIST CORNER MICROSECONDS START FOLDER CHANGE [CHANGE ...]
# Copies the extracted NETLIST with the CHANGEs below, runs doc/runs/collapse/trace.py's deck on the copy (the
# committed steady bench with one long transient, started at START times the ideal node voltages) and prints
# each fourth window's mean VOUT and VB's range. The bench's well junctions are those of the drawn block and do
# not follow a change. CHANGE is one of:
#   none                       the netlist as extracted
#   scale:GROUP=FACTOR         widths, areas and perimeters of a group's transistors times FACTOR
#   doubler-body-gate          the doubler's NMOS bodies on their gates (no junction added for their p-wells)
#   booster-body-gate          the stages' booster NMOS bodies on their gates
#   booster-capacitors=FACTOR  the booster MIM units' area times FACTOR
#   flying=FACTOR              the stages' flying MIM units' area times FACTOR
#   unwire:NET-NET             Magic's wiring capacitors between two nets taken out
#   unwire:GROUP               every wiring capacitor touching a group's nets taken out, or with clock-between,
#                              clock-to-ground and clock-to-other those between clock nets, from clock nets to
#                              VIN and VSS, and from clock nets to any other net; clock-between keeps the two
#                              doubler plates' capacitors to their own top plates
# GROUP is clock-path (every transistor outside the stages), clock-path-but-x0 (the same without the CLK pin's
# inverter), inverters-but-x0 (those without the doubler's switches), stage-nmos, stage-pmos, doubler-nmos,
# boost-pmos, predriver-pmos, plate-nmos, plate-pmos or middle.

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
_spec = importlib.util.spec_from_file_location("collapse_trace", ROOT / "doc" / "runs" / "collapse" / "trace.py")
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)

STAGE_NODES = {"xs1_n1", "xs1_n2", "xs2_n1", "xs2_n2"}
BOOSTER_NODES = {"xs1_ga", "xs1_gb", "xs2_ga", "xs2_gb"}
CLOCK_NETS = set("clk ck0 cks ckt cki a0 b0 da db a1 b1 pha phb vb dn1 dn2 an bn qa qb".split())
SUPPLIES = {"vin", "vss", "0"}
OWN_PLATES = {("db", "dn1"), ("da", "dn2")}


def net(node):
    return node.lower().split("__")[0]


def _fet(words):
    """Kind, drain, gate, source of a transistor line, or None."""
    if not (words and words[0].startswith("X") and len(words) > 5 and "fet" in words[5]):
        return None
    return ("p" if "pfet" in words[5] else "n"), net(words[1]), net(words[2]), net(words[3])


def _in_stage(fet):
    return bool({fet[1], fet[2], fet[3]} & (STAGE_NODES | BOOSTER_NODES | {"v1", "vout"}))


GROUPS = {
    "clock-path": lambda f: not _in_stage(f),
    "clock-path-but-x0": lambda f: not _in_stage(f) and f[2] != "clk",
    "inverters-but-x0": lambda f: not _in_stage(f) and f[2] != "clk" and not GROUPS["doubler-nmos"](f) and not GROUPS["doubler-pmos"](f),
    "stage-nmos": lambda f: f[0] == "n" and f[2] in BOOSTER_NODES and bool({f[1], f[3]} & STAGE_NODES),
    "stage-pmos": lambda f: f[0] == "p" and bool({f[1], f[3]} & STAGE_NODES),
    "doubler-nmos": lambda f: f[0] == "n" and f[2] in ("dn1", "dn2") and "vin" in (f[1], f[3]),
    "doubler-pmos": lambda f: f[0] == "p" and f[2] in ("dn1", "dn2") and "vb" in (f[1], f[3]) and bool({f[1], f[3]} & {"dn1", "dn2"}),
    "boost-pmos": lambda f: f[0] == "p" and f[2] in ("dn1", "dn2") and bool({f[1], f[3]} & {"qa", "qb"}),
    "predriver-pmos": lambda f: f[0] == "p" and f[2] in ("dn1", "dn2") and bool({f[1], f[3]} & {"an", "bn"}),
    "plate-nmos": lambda f: f[0] == "n" and f[2] in ("an", "bn") and bool({f[1], f[3]} & {"pha", "phb"}),
    "plate-pmos": lambda f: f[0] == "p" and f[2] in ("a1", "b1") and bool({f[1], f[3]} & {"pha", "phb"}),
    "middle": lambda f: f[2] in ("da", "db") and bool({f[1], f[3]} & {"a1", "b1"}),
}


def _times(words, keys, factor):
    return [re.sub(rf"^({keys})=([0-9.e+-]+)$", lambda m: f"{m.group(1)}={float(m.group(2)) * factor:g}", word) for word in words]


def _unwired(a, b, what):
    """Whether a wiring capacitor between nets a and b goes under unwire:what."""
    pair = tuple(sorted((a, b)))
    if "-" in what and what.split("-")[0] in CLOCK_NETS | SUPPLIES | STAGE_NODES | {"v1", "vout"}:
        return pair == tuple(sorted(what.split("-", 1)))
    clock = a in CLOCK_NETS or b in CLOCK_NETS
    if what == "clock-between":
        return a in CLOCK_NETS and b in CLOCK_NETS and a != b and pair not in OWN_PLATES
    if what == "clock-to-ground":
        return clock and bool({a, b} & SUPPLIES)
    if what == "clock-to-other":
        return clock and not {a, b} & SUPPLIES and not (a in CLOCK_NETS and b in CLOCK_NETS)
    if what == "all":
        return True
    raise SystemExit(f"unknown wiring group {what}")


def _check(changes):
    for change in changes:
        name, _, value = change.partition("=")
        if name.startswith("scale:") and name[6:] in GROUPS or name in ("booster-capacitors", "flying"):
            float(value)
        elif name.startswith("unwire:"):
            _unwired("vin", "vss", name[7:])
        elif name not in ("none", "doubler-body-gate", "booster-body-gate"):
            raise SystemExit(f"unknown change {change}")


def changed(lines, changes):
    """The netlist's lines with the changes made."""
    _check(changes)
    out = []
    for line in lines:
        words = line.split()
        fet = _fet(words)
        mim = bool(words) and words[0].startswith("X") and "mim" in line
        wire = bool(words) and words[0].startswith("Cw") and len(words) >= 4
        before = list(words)
        for change in changes:
            name, _, value = change.partition("=")
            if fet and name.startswith("scale:") and GROUPS[name[6:]](fet):
                words = _times(words, "w|ad|as|pd|ps", float(value))
            elif fet and name == "doubler-body-gate" and GROUPS["doubler-nmos"](fet):
                words[4] = words[2]
            elif fet and name == "booster-body-gate" and fet[0] == "n" and fet[2] in BOOSTER_NODES and {fet[1], fet[3]} & BOOSTER_NODES:
                words[4] = words[2]
            elif mim and name in ("booster-capacitors", "flying"):
                if net(words[1]) in (BOOSTER_NODES if name == "booster-capacitors" else STAGE_NODES):
                    words = _times(words, "w|l", float(value) ** 0.5)
            elif wire and name.startswith("unwire:") and _unwired(net(words[1]), net(words[2]), name[7:]):
                words = ["*", *words]
                break
        out.append(" ".join(words) + "\n" if words != before else line)
    return out


def main(netlist, corner, microseconds, start, folder, changes):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "pump2.spice"
    copy.write_text("".join(changed(open(netlist).readlines(), changes)))
    print(f"changes: {' '.join(changes)}", flush=True)
    text = trace.run_deck(folder, "trace", trace.deck(str(copy), corner, 27, 5e6, microseconds, start))
    rows = [line.split() for line in text.splitlines() if line.startswith("window ")]
    if not rows:
        sys.exit(f"{folder}/trace.log: no window measured")
    for row in rows[::4] + rows[-1:]:
        print(f"{float(row[3]):6.1f} us  VOUT {float(row[5]):.3f} V  VB {float(row[7]):.3f} V to {float(row[9]):.3f} V")


if __name__ == "__main__":
    if len(sys.argv) < 7:
        sys.exit(__doc__ + "\nusage: run.py NETLIST CORNER MICROSECONDS START FOLDER CHANGE [CHANGE ...]")
    main(*sys.argv[1:6], sys.argv[6:])
