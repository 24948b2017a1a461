"""Stage layout"""

import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from ginkgo_pump import design as designs

TEMPLATES = Path(__file__).parent / "templates" / "layout"
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
GRID = 10  # nm; the kit's generators halve every size, and Magic's grid is 5 nm

# Layout settings of the stage, in um
DEFAULTS = {
    "least_finger": 4.0,    # room for the source tracks between the drain vias
    "well_gap": 0.5,        # tap ring to the edge of the other well
    "pmos_gap": 0.6,        # between the tap rings of the two PMOS
    "ring_outside": 0.5,    # n-well ring beyond the deep n-well edge
    "ring_inside": 1.5,     # n-well ring inside the deep n-well edge
    "gate_track": 0.4,
    "source_track": 0.8,
    "source_offset": 0.7,   # source tracks above and below the middle of the fingers
    "capacitor_gap": 1.0,   # bottom plate to the n-well ring
    "stub": 1.0,            # from a column of top plates to its bus
    "bus": 2.0,
    "bus_gap": 0.5,
    "drop": 1.0,            # metal4 from a bus down to its gate track
}

# Rules of the kit's Magic generators (the ruleset of sky130A.tcl), in nm
CONTACT = 170
DIFF_SURROUND = 60
POLY_SURROUND = 80
GATE_TO_DIFFCONT = 145
GATE_TO_POLYCONT = {"nmos": 275, "pmos": 320}
DIFF_TAP_SPACE = 280
DIFF_GATE_SPACE = 200
CAP_SURROUND = 200
CAP_BOTTOM_SURROUND = 200
CAP_SPACING = 1200
CAP_END_SPACING = 1200
CAP_CONTACT = 320
CAP_END_SURROUND = 100

# Cuts and their metal, in nm
MCON = 170
VIA1 = 260
VIA2 = 400
VIA3 = 400
ENCLOSURE = 50  # metal beyond a via1 or via2 tile on two opposite sides
METAL1_PAD = 360
METAL3_PAD = 600
LABEL = 200


class LayoutError(designs.DesignError):
    """A cell that this generator cannot draw, or a drawing that failed."""


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclasses.dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclasses.dataclass(frozen=True)
class Fet:
    """A transistor as the kit's generator draws it around the origin, in nm."""

    kind: str
    width: int
    length: int
    fingers: int

    @property
    def pitch(self):
        return self.length + 2 * GATE_TO_DIFFCONT

    @property
    def contacts(self):
        """(x, role) of each source or drain column; the generator starts with a drain."""
        return [((2 * k - self.fingers) * self.pitch // 2, "d" if k % 2 == 0 else "s") for k in range(self.fingers + 1)]

    @property
    def gates(self):
        return [(2 * k + 1 - self.fingers) * self.pitch // 2 for k in range(self.fingers)]

    @property
    def gate_row(self):
        return self.width // 2 + GATE_TO_POLYCONT[self.kind]

    @property
    def ring(self):
        """Half width and half height of the tap ring's centre line."""
        across = (self.fingers - 1) * self.pitch + self.length + 2 * (GATE_TO_DIFFCONT + CONTACT // 2 + DIFF_SURROUND)
        along = self.width + 2 * (GATE_TO_POLYCONT[self.kind] + CONTACT // 2 + POLY_SURROUND)
        return ((across + 2 * (DIFF_TAP_SPACE + DIFF_SURROUND) + CONTACT) // 2,
                (along + 2 * (DIFF_GATE_SPACE + DIFF_SURROUND) + CONTACT) // 2)

    @property
    def outer(self):
        return tuple(half + CONTACT // 2 for half in self.ring)


@dataclasses.dataclass(frozen=True)
class Array:
    """A capacitor array as the kit's generator draws it around the origin, in nm."""

    width: int
    length: int
    columns: int
    rows: int

    @property
    def pitch(self):
        unit = (self.width + 2 * CAP_BOTTOM_SURROUND + CAP_END_SPACING + CAP_CONTACT // 2 + CAP_END_SURROUND,
                self.length + 2 * CAP_BOTTOM_SURROUND)
        return unit[0] + CAP_END_SPACING, unit[1] + CAP_SPACING

    @property
    def half(self):
        """Half width and half height of the bottom plates."""
        across, along = self.pitch
        return ((self.columns - 1) * across + across - CAP_END_SPACING) // 2, ((self.rows - 1) * along + along - CAP_SPACING) // 2

    @property
    def centres(self):
        """x of each column and y of each row of units; the bottom-plate contacts sit right of each unit."""
        across, along = self.pitch
        offset = CAP_END_SPACING + CAP_CONTACT // 2 + CAP_END_SURROUND
        first = -((self.columns - 1) * across + offset) // 2
        return ([first + i * across for i in range(self.columns)],
                [(2 * j + 1 - self.rows) * along // 2 for j in range(self.rows)])

    @property
    def units(self):
        columns, rows = self.centres
        return [(x, y) for x in columns for y in rows]

    @property
    def metal4_reach(self):
        """How far up and down the generator's metal4 reaches; it joins the rows with straps."""
        return self.rows * self.pitch[1] // 2 if self.rows > 1 else self.half[1]


@dataclasses.dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    model: str
    kind: str
    parameters: tuple
    x: int
    y: int
    shape: object


@dataclasses.dataclass
class Plan:
    cell: str
    placements: list
    rects: list
    labels: list

    @property
    def box(self):
        shapes = list(self.rects)
        for placement in self.placements:
            half = placement.shape.half if placement.kind == "mim" else placement.shape.outer
            shapes.append(Rect("", placement.x - half[0], placement.y - half[1], placement.x + half[0], placement.y + half[1]))
        return (min(rect.x0 for rect in shapes), min(rect.y0 for rect in shapes),
                max(rect.x1 for rect in shapes), max(rect.y1 for rect in shapes))


def nm(microns):
    return round(microns * 1000)


def um(value):
    return f"{value / 1000:.3f}"


def arrangement(block, device):
    """Columns and rows of a capacitor's units: the design's own where they multiply to the count."""
    flying = block.sizing.get("flying", {})
    columns, rows = flying.get("columns"), flying.get("rows")
    if isinstance(columns, int) and isinstance(rows, int) and columns * rows == device.count:
        return columns, rows
    rows = max(divisor for divisor in range(1, math.isqrt(device.count) + 1) if device.count % divisor == 0)
    return device.count // rows, rows


def _on_grid(device, value, what):
    if nm(value) % GRID or abs(nm(value) - value * 1000) > 1e-6:
        raise LayoutError(f"{device.name}: {what} {value} um is not a multiple of {GRID / 1000} um, so the kit's generator would leave the grid")


def check(cell, settings=None):
    """Refuse a cell that this generator can't draw, before anything is drawn."""
    settings = {**DEFAULTS, **(settings or {})}
    if unknown := sorted(set(settings) - set(DEFAULTS)):
        raise LayoutError(f"unknown layout settings: {', '.join(unknown)}")
    if odd := sorted(key for key, value in settings.items() if not isinstance(value, (int, float)) or value <= 0):
        raise LayoutError(f"layout settings must be positive numbers of um: {', '.join(odd)}")
    kinds = {kind: [device for device in cell.devices if device.kind == kind] for kind in ("mim", "nmos", "pmos")}
    if [len(kinds[kind]) for kind in kinds] != [2, 2, 2] or len(cell.devices) != 6:
        raise LayoutError(f"{cell.name}: the stage layout draws two capacitors, two NMOS and two PMOS, not {', '.join(device.name for device in cell.devices)}")

    # Sizes
    for device in cell.devices:
        if not isinstance(device.count, int) or isinstance(device.count, bool) or device.count < 1:
            raise LayoutError(f"{device.name}: count must be a whole number of at least 1, not {device.count!r}")
        if device.kind == "mim":
            for what, value in (("width", device.width), ("length", device.length)):
                if not designs.MIM_SIDE[0] <= value <= designs.MIM_SIDE[1]:
                    raise LayoutError(f"{device.name}: unit {what} {value} um is outside {designs.MIM_SIDE[0]} to {designs.MIM_SIDE[1]} um")
                _on_grid(device, value, what)
            continue
        least = designs.MIN_NMOS_WIDTH if device.kind == "nmos" else designs.MIN_PMOS_WIDTH
        if device.length < designs.MIN_LENGTH:
            raise LayoutError(f"{device.name}: length {device.length} um is below {designs.MIN_LENGTH} um")
        if device.width < least:
            raise LayoutError(f"{device.name}: finger width {device.width} um is below {least} um, where the kit has no model")
        if device.width < settings["least_finger"]:
            raise LayoutError(f"{device.name}: finger width {device.width} um is below {settings['least_finger']} um, "
                              "which leaves no room for the source tracks between the drain vias")
        _on_grid(device, device.width, "finger width")
        _on_grid(device, device.length, "length")

    # Wiring
    sides = _sides(cell)
    nodes = [capacitor.net("top") for capacitor, *_ in sides]
    for (capacitor, nmos, pmos), other in zip(sides, reversed(nodes)):
        for fet in (nmos, pmos):
            if fet.net("g") != other:
                raise LayoutError(f"{fet.name}: its gate must be on {other}, the other flying node, not {fet.net('g')}")
    sources = {kind: {fet.net("s") for fet in kinds[kind]} for kind in ("nmos", "pmos")}
    if len(sources["nmos"]) != 1 or len(sources["pmos"]) != 1:
        raise LayoutError(f"{cell.name}: the two NMOS and the two PMOS must each share a source net")
    high = sources["pmos"].pop()
    low = sources["nmos"].pop()
    for fet in kinds["pmos"]:
        if fet.net("b") != high:
            raise LayoutError(f"{fet.name}: its n-well is the deep n-well's ring, so its body must be on {high}, not {fet.net('b')}")
    tracks = {*nodes, low, high}
    if len(tracks) != 4:
        raise LayoutError(f"{cell.name}: the two flying nodes and the two source nets must be four different nets")
    for fet in kinds["nmos"]:
        if fet.well != high:
            raise LayoutError(f"{fet.name}: its deep n-well shares the PMOS n-well, so it must be on {high}, not {fet.well or 'nothing'}")
        if fet.net("b") not in tracks:
            raise LayoutError(f"{fet.name}: its body {fet.net('b')} is on no track of the stage ({', '.join(sorted(tracks))})")
    drawn = {*tracks, *(capacitor.net("bottom") for capacitor, *_ in sides)}
    if missing := [net for net in (*cell.ports, *cell.probes) if net not in drawn]:
        raise LayoutError(f"{cell.name}: {', '.join(missing)} would have no metal to label")
    return settings


def _sides(cell):
    """(capacitor, NMOS, PMOS) of each flying node, the first capacitor's first."""
    sides = []
    for capacitor in (device for device in cell.devices if device.kind == "mim"):
        node = capacitor.net("top")
        fets = {device.kind: device for device in cell.devices if device.kind != "mim" and device.net("d") == node}
        if set(fets) != {"nmos", "pmos"} or sum(device.kind != "mim" and device.net("d") == node for device in cell.devices) != 2:
            raise LayoutError(f"{capacitor.name}: its top plate {node} must be the drain of one NMOS and one PMOS")
        sides.append((capacitor, fets["nmos"], fets["pmos"]))
    if sides[0][0].net("top") == sides[1][0].net("top"):
        raise LayoutError(f"{cell.name}: both capacitors have their top plate on {sides[0][0].net('top')}")
    return sides


def _via1(x, y0, y1):
    """A via1 column over a metal1 column at x, from y0 to y1."""
    half = VIA1 // 2
    return [Rect("via1", x - half, y0, x + half, y1),
            Rect("metal1", x - half - ENCLOSURE, y0, x + half + ENCLOSURE, y1),
            Rect("metal2", x - half, y0 - ENCLOSURE, x + half, y1 + ENCLOSURE)]


def _tap_via(x, y):
    """From the local interconnect of a tap ring up to metal2."""
    return [Rect("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2),
            Rect("metal1", x - METAL1_PAD // 2, y - METAL1_PAD // 2, x + METAL1_PAD // 2, y + METAL1_PAD // 2),
            Rect("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2),
            Rect("metal2", x - METAL1_PAD // 2, y - METAL1_PAD // 2, x + METAL1_PAD // 2, y + METAL1_PAD // 2)]


def _drop(x, y):
    """From a metal2 track up to metal4."""
    return [Rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2),
            Rect("metal2", x - VIA2 // 2, y - VIA2 // 2 - ENCLOSURE, x + VIA2 // 2, y + VIA2 // 2 + ENCLOSURE),
            Rect("metal3", x - METAL3_PAD // 2, y - METAL3_PAD // 2, x + METAL3_PAD // 2, y + METAL3_PAD // 2),
            Rect("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)]


def _upright(layer, x, width, y0, y1):
    """A vertical wire of the given width between two heights in either order."""
    return Rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def plan(block, name="stage", settings=None):
    """Where every device, wire and label of the cell goes, in nm."""
    cell = block.cell(name)
    settings = check(cell, settings)
    size = {key: nm(value) for key, value in settings.items()}
    sides = _sides(cell)
    (left_cap, left_nmos, left_pmos), (right_cap, right_nmos, right_pmos) = sides
    left_node, right_node = left_cap.net("top"), right_cap.net("top")
    low, high = left_nmos.net("s"), left_pmos.net("s")
    rects, labels, placements = [], [], []

    # Switches, left to right, with the origin between the two PMOS
    row = [left_nmos, left_pmos, right_pmos, right_nmos]
    shapes = {fet.name: Fet(fet.kind, nm(fet.width), nm(fet.length), fet.count) for fet in row}
    gaps = [2 * size["well_gap"], size["pmos_gap"], 2 * size["well_gap"]]
    centres = [0]
    for fet, after, gap in zip(row, row[1:], gaps):
        centres.append(centres[-1] + shapes[fet.name].outer[0] + gap + shapes[after.name].outer[0])
    shift = centres[1] + shapes[left_pmos.name].outer[0] + size["pmos_gap"] // 2
    centres = [centre - shift for centre in centres]
    for fet, x in zip(row, centres):
        parameters = (("w", f"{fet.width:g}"), ("l", f"{fet.length:g}"), ("nf", fet.count), ("guard", 1))
        placements.append(Placement(fet.name, f"{name}_{fet.name}", fet.model, fet.kind, parameters, x, 0, shapes[fet.name]))

    # Tracks: the right node over the left gates, the left node under the right gates
    gate_y = max(shape.gate_row for shape in shapes.values())
    source_y = size["source_offset"]
    tracks = {right_node: (gate_y, size["gate_track"]), left_node: (-gate_y, size["gate_track"]),
              low: (source_y, size["source_track"]), high: (-source_y, size["source_track"])}
    first, last = placements[0], placements[-1]
    start = first.x - first.shape.outer[0] - METAL1_PAD // 2
    end = last.x + last.shape.outer[0] + METAL1_PAD // 2
    for y, width in tracks.values():
        rects.append(Rect("metal2", start, y - width // 2, end, y + width // 2))

    # Gates, drains, sources and bodies onto their tracks
    for fet, placement in zip(row, placements[:4]):
        shape, x = placement.shape, placement.x
        upper = fet in (left_nmos, left_pmos)
        gate_track, _ = tracks[fet.net("g")]
        drain_track, _ = tracks[fet.net("d")]
        row_y = shape.gate_row if upper else -shape.gate_row
        for gate in shape.gates:
            rects += _via1(x + gate, row_y - VIA1 // 2, row_y + VIA1 // 2)
            rects.append(_upright("metal2", x + gate, VIA1, row_y, gate_track))

            # Widen the metal1 of the unused poly contact, which alone is under the least area
            rects.append(Rect("metal1", x + gate - METAL1_PAD // 2, -row_y - VIA1 // 2, x + gate + METAL1_PAD // 2, -row_y + VIA1 // 2))
        end_y = -shape.width // 2 if upper else shape.width // 2 - VIA1
        source_track, source_width = tracks[fet.net("s")]
        for offset, role in shape.contacts:
            if role == "d":
                rects += _via1(x + offset, end_y, end_y + VIA1)
                rects.append(_upright("metal2", x + offset, VIA1, end_y + (0 if upper else VIA1), drain_track))
            else:
                half = source_width // 2 - ENCLOSURE
                rects += _via1(x + offset, source_track - half, source_track + half)
        body_track, _ = tracks[fet.net("b")]
        reach = shape.ring[1]
        body_y = max(-reach, min(reach, body_track))
        ring_x = x - shape.ring[0]
        rects += _tap_via(ring_x, body_y)
        if body_y != body_track:
            rects.append(_upright("metal2", ring_x, VIA1, body_y, body_track))

    # Deep n-well with its n-well ring, and the n-well of the PMOS joined to that ring
    margin = size["well_gap"] + size["ring_inside"]
    half_height = max(shape.outer[1] for shape in shapes.values()) + margin
    deep = Rect("dnwell", first.x - first.shape.outer[0] - margin, -half_height, last.x + last.shape.outer[0] + margin, half_height)
    outside, inside = size["ring_outside"], size["ring_inside"]
    rects.append(deep)
    rects += [Rect("nwell", deep.x0 - outside, deep.y0 - outside, deep.x0 + inside, deep.y1 + outside),
              Rect("nwell", deep.x1 - inside, deep.y0 - outside, deep.x1 + outside, deep.y1 + outside),
              Rect("nwell", deep.x0 - outside, deep.y0 - outside, deep.x1 + outside, deep.y0 + inside),
              Rect("nwell", deep.x0 - outside, deep.y1 - inside, deep.x1 + outside, deep.y1 + outside)]
    pmos = placements[1:3]
    rects.append(Rect("nwell", pmos[0].x - pmos[0].shape.outer[0] - size["well_gap"], deep.y0,
                      pmos[1].x + pmos[1].shape.outer[0] + size["well_gap"], deep.y1))
    block_x0, block_x1 = deep.x0 - outside, deep.x1 + outside

    # Flying capacitors: the left one raised with its bus below, the right one lowered with its bus above
    lift = (size["bus_gap"] + size["bus"]) // 2
    for capacitor, sign in ((left_cap, -1), (right_cap, 1)):
        columns, rows = arrangement(block, capacitor)
        array = Array(nm(capacitor.width), nm(capacitor.length), columns, rows)
        half_x, half_y = array.half
        x = block_x0 - size["capacitor_gap"] - half_x if sign < 0 else block_x1 + size["capacitor_gap"] + half_x
        y = -sign * lift
        parameters = (("w", f"{capacitor.width:g}"), ("l", f"{capacitor.length:g}"), ("nx", columns), ("ny", rows))
        placements.append(Placement(capacitor.name, f"{name}_{capacitor.name}", capacitor.model, "mim", parameters, x, y, array))

        # Join the units' bottom plates in one sheet of metal3
        rects.append(Rect("metal3", x - half_x, y - half_y, x + half_x, y + half_y))

        # Bus of the top plates, fed by a stub from the outermost unit of each column
        xs, ys = array.centres
        plate = y + (ys[-1] if sign > 0 else ys[0]) + sign * (array.length // 2 - CAP_SURROUND - size["stub"] // 2)
        near = y + sign * (array.metal4_reach + size["bus_gap"])
        far = near + sign * size["bus"]
        for column in xs:
            rects.append(_upright("metal4", x + column, size["stub"], plate, far))
        reach = [x + xs[0] - size["stub"] // 2, x + xs[-1] + size["stub"] // 2, -size["drop"] // 2, size["drop"] // 2]
        bus = Rect("metal4", min(reach), min(near, far), max(reach), max(near, far))
        rects.append(bus)

        # Drop from the bus to the gate track of this node
        track_y, _ = tracks[capacitor.net("top")]
        rects += _drop(0, track_y)
        rects.append(_upright("metal4", 0, size["drop"], track_y - sign * VIA3, near))

        labels.append(Label(capacitor.net("top"), "metal4", (bus.x0 + bus.x1) // 2, (bus.y0 + bus.y1) // 2))
        labels.append(Label(capacitor.net("bottom"), "metal3", x - half_x + CAP_BOTTOM_SURROUND // 2, y))

    for net in (low, high):
        labels.append(Label(net, "metal2", start + METAL1_PAD, tracks[net][0]))
    order = [*cell.ports, *cell.probes]
    labels.sort(key=lambda label: order.index(label.text) if label.text in order else len(order))
    return Plan(name, placements, rects, labels)


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(drawing, source="designs/pump2.toml", gds=None, lef=None):
    """The Magic script that draws a planned cell and writes its GDS (and LEF)."""
    return environment().get_template("cell.tcl.j2").render(plan=drawing, source=source, um=um, label_size=LABEL,
                                                             gds=gds or f"{drawing.cell}.gds", lef=lef)


def script(block, name="stage", source="designs/pump2.toml", gds=None, lef=None, settings=None):
    return render(plan(block, name, settings), source, gds, lef)


def build(block, folder="build", name="stage", source="designs/pump2.toml", report=print):
    """Draw the cell with Magic and return the script, GDS and LEF written.

    folder/layout holds the script, Magic's log and the .mag files; folder/gds and folder/lef hold the views.
    """
    folder = Path(folder)
    run, gds, lef = folder / "layout", folder / "gds" / f"{name}.gds", folder / "lef" / f"{name}.lef"
    for path in (run, gds.parent, lef.parent):
        path.mkdir(parents=True, exist_ok=True)
    drawing = plan(block, name)
    text = render(drawing, source, os.path.relpath(gds, run), os.path.relpath(lef, run))
    deck, log = run / f"{name}.tcl", run / f"{name}.log"
    deck.write_text(text)

    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("magic is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        raise LayoutError("PDK_ROOT is not set, so the kit's Magic set-up can't be found")
    rcfile = Path(os.environ["PDK_ROOT"]) / MAGICRC
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile} is missing")
    for path in (gds, lef):
        path.unlink(missing_ok=True)

    report(f"layout: Magic draws {name} (log {log})")
    try:
        with open(log, "w") as stream:
            subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), deck.name], cwd=run,
                           stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT, timeout=600, check=False)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic took over 10 minutes to draw {name}; see {log}") from None
    output = log.read_text(errors="replace")
    failed = re.search(r"^LAYOUT FAILED: (.*)$", output, re.M)
    if failed or "LAYOUT WRITTEN" not in output or not gds.is_file():
        reason = failed[1] if failed else "it stopped before the end of the script"
        raise LayoutError(f"Magic did not draw {name}: {reason}; see {log}")
    x0, y0, x1, y1 = drawing.box
    report(f"layout: {name} is {um(x1 - x0)} um by {um(y1 - y0)} um")
    return [deck, gds, lef]
