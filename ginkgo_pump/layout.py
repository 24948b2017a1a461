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
    "least_finger": 4.0,    # of a PMOS: room for its source track between its drain vias
    "well_gap": 0.5,        # tap ring to the edge of the other well
    "ring_gap": 0.6,        # between the tap rings of two transistors in one well
    "ring_outside": 0.5,    # n-well ring beyond the deep n-well edge
    "ring_inside": 1.5,     # n-well ring inside the deep n-well edge
    "gate_track": 0.5,      # as wide as a via2 with its metal2, so a drop sticks out of no track
    "track_gap": 0.4,       # between the two gate tracks on one side of the row
    "source_track": 0.8,
    "source_offset": 0.7,   # PMOS source track below the middle of the fingers, where the NMOS one runs on metal3
    "capacitor_gap": 1.0,   # bottom plate to the n-well ring, to a drop or to another capacitor
    "stub": 1.0,            # from a column of top plates to its bus
    "bus": 2.0,
    "bus_gap": 0.5,
    "drop": 1.0,            # metal4 from a bus to its gate track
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
CAPM_TO_METAL3 = 1340  # to the metal3 of another capacitor (capm.11)

# Cuts and their metal, in nm
MCON = 170
VIA1 = 260
VIA2 = 400
VIA3 = 400
ENCLOSURE = 50  # metal beyond a via1 or via2 tile on two opposite sides
METAL1_PAD = 360
METAL2_SPACE = 140  # met2.2
METAL3_PAD = 600
LABEL = 200
VIA4 = 1180  # Magic's via4 tile, its metal4 included (via4.1 + 2 x via4.4)
METAL4_PAD = 1400
METAL5_PAD = 2000  # met5.4: at least 4 um2
# Pad side of each metal in a stack of vias: under or over a via1, a via2, a via3 and a via4
PADS = {"metal1": METAL1_PAD, "metal2": 500, "metal3": METAL3_PAD, "metal4": 600, "metal5": METAL5_PAD}
VIAS = {("metal1", "metal2"): ("via1", VIA1), ("metal2", "metal3"): ("via2", VIA2),
        ("metal3", "metal4"): ("via3", VIA3), ("metal4", "metal5"): ("via4", VIA4)}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
# Room that a port pad keeps from the flying capacitor beside it, and between two pads on metal5
PAD_INSET = 1600
PAD_PITCH = 4000

# The narrowest NMOS finger whose source via2 on the middle clears the metal2 of its gate vias
LEAST_NMOS = 2 * (VIA2 // 2 + ENCLOSURE + METAL2_SPACE - GATE_TO_POLYCONT["nmos"] + VIA1 // 2 + ENCLOSURE)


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


@dataclasses.dataclass(frozen=True)
class Instance:
    """A cell drawn by this generator, placed with its origin at (x, y), mirrored left to right where flip is set."""

    name: str
    cell: str
    x: int
    y: int
    flip: bool
    box: tuple  # its own box, in its own coordinates

    def to_parent(self, x, y):
        return (self.x - x if self.flip else self.x + x), self.y + y

    @property
    def outline(self):
        x0, y0, x1, y1 = self.box
        xa, ya = self.to_parent(x0, y0)
        xb, yb = self.to_parent(x1, y1)
        return Rect("", min(xa, xb), ya, max(xa, xb), yb)


@dataclasses.dataclass
class Plan:
    cell: str
    placements: list
    rects: list
    labels: list
    instances: list = dataclasses.field(default_factory=list)
    pads: dict = dataclasses.field(default_factory=dict)  # net: (x, y) of its port pad on metal5
    # Shapes that the kit's device generators draw themselves, held for reading the wells and the box, never painted
    kit_rects: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        # Refuse an empty or inverted shape, because Magic paints nothing for an empty one and nothing notices it missing
        for rect in (*self.rects, *self.kit_rects):
            where = f"{self.cell}: {rect.layer} from ({um(rect.x0)}, {um(rect.y0)}) to ({um(rect.x1)}, {um(rect.y1)}) um"
            if rect.x1 < rect.x0 or rect.y1 < rect.y0:
                raise LayoutError(f"{where} is inverted")
            if rect.x1 == rect.x0 or rect.y1 == rect.y0:
                raise LayoutError(f"{where} has no area, so Magic would paint nothing")

    @property
    def box(self):
        shapes = [*self.rects, *self.kit_rects]
        for placement in self.placements:
            half = placement.shape.half if placement.kind == "mim" else placement.shape.outer
            shapes.append(Rect("", placement.x - half[0], placement.y - half[1], placement.x + half[0], placement.y + half[1]))
        shapes += [instance.outline for instance in self.instances]
        return (min(rect.x0 for rect in shapes), min(rect.y0 for rect in shapes),
                max(rect.x1 for rect in shapes), max(rect.y1 for rect in shapes))


@dataclasses.dataclass(frozen=True)
class Roles:
    """The devices of a stage by what they do."""

    sides: tuple     # (capacitor, NMOS, PMOS) of each flying node, the first capacitor's first
    boosters: tuple  # (capacitor, NMOS) of each gate booster, the one whose NMOS shares the first side's gate first

    @property
    def row(self):
        """The transistors left to right: the left half takes its gates from above, the right half from below."""
        (_, left_nmos, left_pmos), (_, right_nmos, right_pmos) = self.sides
        outer = [nmos for _, nmos in self.boosters]
        return [*outer[:1], left_nmos, left_pmos, right_pmos, right_nmos, *outer[1:]]

    @property
    def pockets(self):
        """The NMOS of the left and of the right isolated p-well."""
        row = self.row
        return ([fet for fet in row[:len(row) // 2] if fet.kind == "nmos"],
                [fet for fet in row[len(row) // 2:] if fet.kind == "nmos"])

    @property
    def tracks(self):
        """Nets of the gate tracks above and below the row, the nearest to the transistors first."""
        (left_cap, left_nmos, _), (right_cap, right_nmos, _) = self.sides
        return (list(dict.fromkeys((right_cap.net("top"), left_nmos.net("g")))),
                list(dict.fromkeys((left_cap.net("top"), right_nmos.net("g")))))

    @property
    def low(self):
        return self.sides[0][1].net("s")

    @property
    def high(self):
        return self.sides[0][2].net("s")


# Rules of the kit's generators shared with the pump2 floorplan, in nm
DNW_SPACE = 6300          # dnwell.3
GATE_VIA = 550            # from a transistor's first diffusion contact to the via of its gate, beside it
GATE_PAD = 115            # half the height of the metal1 of the kit's poly contact
# A transistor with poly contacts on one side only, as the kit's generator draws it: its tap ring reaches this far
# beyond half its finger width, and the generator moves the diffusion this far away from the contacts
ONE_ROW = {"nmos": (715, 155), "pmos": (740, 180)}


@dataclasses.dataclass(frozen=True)
class RowFet(Fet):
    """A transistor of a row, with its poly contacts on the channel's side only."""

    @property
    def outer(self):
        return super().outer[0], self.width // 2 + ONE_ROW[self.kind][0]

    @property
    def shift(self):
        """How far the generator moves the diffusion from the cell's origin, away from the contacts."""
        return ONE_ROW[self.kind][1]


def _row_parameters(device, side):
    return (("w", f"{device.width:g}"), ("l", f"{device.length:g}"), ("nf", device.count), ("guard", 1),
            ("topc", 1 if side > 0 else 0), ("botc", 1 if side < 0 else 0))


def _ntap(x, y):
    """A tap of an n-well at (x, y), up to metal1."""
    half = 250
    return [Rect("nsubdiff", x - half, y - half, x + half, y + half),
            Rect("nsubdiffcont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2),
            Rect("locali", x - 165, y - 165, x + 165, y + 165),
            Rect("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2),
            Rect("metal1", x - METAL1_PAD // 2, y - METAL1_PAD // 2, x + METAL1_PAD // 2, y + METAL1_PAD // 2),
            Rect("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2),
            Rect("metal2", x - METAL1_PAD // 2, y - METAL1_PAD // 2, x + METAL1_PAD // 2, y + METAL1_PAD // 2)]



def nm(microns):
    return round(microns * 1000)


def um(value):
    return f"{value / 1000:.3f}"


def arrangement(table, device):
    """Columns and rows of a capacitor's units: those of its design table where they multiply to the count."""
    columns, rows = table.get("columns"), table.get("rows")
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

    # Set the MOS capacitors aside, and check them after the stage
    devices, under = moscap_units(cell)
    full, cell = cell, dataclasses.replace(cell, devices=devices)
    counts = [sum(device.kind == kind for device in cell.devices) for kind in ("mim", "nmos", "pmos")]
    if counts not in ([2, 2, 2], [4, 4, 2]):
        raise LayoutError(f"{cell.name}: the stage layout draws two flying capacitors with an NMOS and a PMOS each, and maybe "
                          f"two gate boosters of a capacitor and an NMOS each, not {', '.join(device.name for device in cell.devices)}")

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
        if device.kind == "pmos" and device.width < settings["least_finger"]:
            raise LayoutError(f"{device.name}: finger width {device.width} um is below {settings['least_finger']} um, "
                              "which leaves no room for the source tracks between the drain vias")
        if device.kind == "nmos" and nm(device.width) < LEAST_NMOS:
            raise LayoutError(f"{device.name}: finger width {device.width} um is below {um(LEAST_NMOS)} um, "
                              "which leaves no room for the source vias between the gate vias")
        _on_grid(device, device.width, "finger width")
        _on_grid(device, device.length, "length")

    # Gates
    roles = _roles(cell)
    nodes = [capacitor.net("top") for capacitor, *_ in roles.sides]
    kicked = [capacitor.net("top") for capacitor, _ in roles.boosters]
    for (_, nmos, pmos), other in zip(roles.sides, reversed(nodes)):
        if pmos.net("g") != other:
            raise LayoutError(f"{pmos.name}: its gate must be on {other}, the other flying node, not {pmos.net('g')}")
        if not kicked and nmos.net("g") != other:
            raise LayoutError(f"{nmos.name}: its gate must be on {other}, the other flying node, not {nmos.net('g')}")
    if kicked:
        if sorted(nmos.net("g") for _, nmos, _ in roles.sides) != sorted(kicked):
            raise LayoutError(f"{cell.name}: the gates of {' and '.join(nmos.name for _, nmos, _ in roles.sides)} "
                              f"must be on the two booster nodes {' and '.join(kicked)}, one each")
        for (_, nmos), other in zip(roles.boosters, reversed(kicked)):
            if nmos.net("g") != other:
                raise LayoutError(f"{nmos.name}: its gate must be on {other}, the other booster node, not {nmos.net('g')}")

    # Sources, wells and bodies
    fets = roles.row
    for kind in ("nmos", "pmos"):
        if len({fet.net("s") for fet in fets if fet.kind == kind}) != 1:
            raise LayoutError(f"{cell.name}: every {kind.upper()} must have its source on one net")
    low, high = roles.low, roles.high
    tracks = {*nodes, *kicked, low, high}
    if len(tracks) != 4 + len(kicked):
        raise LayoutError(f"{cell.name}: the flying nodes, the booster nodes and the two source nets must all be different nets")
    for fet in fets:
        if fet.kind == "pmos" and fet.net("b") != high:
            raise LayoutError(f"{fet.name}: its n-well is the deep n-well's ring, so its body must be on {high}, not {fet.net('b')}")
        if fet.kind == "nmos" and fet.well != high:
            raise LayoutError(f"{fet.name}: its deep n-well shares the PMOS n-well, so it must be on {high}, not {fet.well or 'nothing'}")
    for pocket in roles.pockets:
        bodies = {fet.net("b") for fet in pocket}
        if len(bodies) > 1:
            raise LayoutError(f"{' and '.join(fet.name for fet in pocket)} share a p-well, so their bodies must be on one net, "
                              f"not {' and '.join(sorted(bodies))}")
        gate = pocket[0].net("g")
        if (body := bodies.pop()) not in (low, gate):
            raise LayoutError(f"{pocket[0].name}: its p-well is tapped onto {low} or onto its gate track {gate}, not {body}")

    # Plates and labels
    bottoms = [capacitor.net("bottom") for capacitor, *_ in (*roles.sides, *roles.boosters)]
    for capacitor, *_ in (*roles.sides, *roles.boosters):
        net = capacitor.net("bottom")
        if net in tracks or bottoms.count(net) > 1:
            raise LayoutError(f"{capacitor.name}: its bottom plate {net} must be a net of its own, "
                              "because the layout joins a bottom plate to nothing but its label")
    drawn = {*tracks, *bottoms}
    if missing := [net for net in (*cell.ports, *cell.probes) if net not in drawn]:
        raise LayoutError(f"{cell.name}: {', '.join(missing)} would have no metal to label")
    _moscap_check(full, under, roles)
    return settings


def _roles(cell):
    """Each flying node's capacitor, NMOS and PMOS, and each gate booster's capacitor and NMOS."""
    fets = [device for device in cell.devices if device.kind != "mim"]
    sides, boosters = [], []
    for capacitor in (device for device in cell.devices if device.kind == "mim"):
        node = capacitor.net("top")
        drained = sorted((fet for fet in fets if fet.net("d") == node), key=lambda fet: fet.kind)
        kinds = [fet.kind for fet in drained]
        if kinds == ["nmos", "pmos"]:
            sides.append((capacitor, *drained))
        elif kinds == ["nmos"]:
            boosters.append((capacitor, *drained))
        else:
            raise LayoutError(f"{capacitor.name}: its top plate {node} must be the drain of one NMOS and one PMOS, as a flying node, "
                              "or of one NMOS alone, as a booster node")
    if len(sides) != 2 or len(boosters) not in (0, 2):
        raise LayoutError(f"{cell.name}: the stage layout draws two flying nodes and maybe two booster nodes, "
                          f"not {len(sides)} and {len(boosters)}")
    nodes = [capacitor.net("top") for capacitor, *_ in (*sides, *boosters)]
    if len(set(nodes)) < len(nodes):
        raise LayoutError(f"{cell.name}: two capacitors have their top plates on one net ({', '.join(nodes)})")
    first = sides[0][1].net("g")
    boosters.sort(key=lambda pair: pair[1].net("g") != first)
    return Roles(tuple(sides), tuple(boosters))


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


def _via2(x, y):
    """From metal2 up to metal3."""
    return [Rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2),
            Rect("metal2", x - VIA2 // 2, y - VIA2 // 2 - ENCLOSURE, x + VIA2 // 2, y + VIA2 // 2 + ENCLOSURE)]


def _drop(x, y):
    """From a metal2 track up to metal4."""
    return [*_via2(x, y),
            Rect("metal3", x - METAL3_PAD // 2, y - METAL3_PAD // 2, x + METAL3_PAD // 2, y + METAL3_PAD // 2),
            Rect("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)]


def stack(x, y, low, high):
    """Vias from the metal low up to the metal high at (x, y), with a pad of each metal."""
    layers = METALS[METALS.index(low):METALS.index(high) + 1]
    rects = []
    for below, above in zip(layers, layers[1:]):
        cut, side = VIAS[(below, above)]
        rects.append(Rect(cut, x - side // 2, y - side // 2, x + side // 2, y + side // 2))
    for layer in layers:
        side = PADS[layer]
        if layer == "metal4" and layer != layers[-1]:
            side = METAL4_PAD
        if layer == "metal2" and "metal3" not in layers:
            side = METAL1_PAD
        rects.append(Rect(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2))
    return rects


def _upright(layer, x, width, y0, y1):
    """A vertical wire of the given width between two heights in either order, or nothing where they are equal."""
    if y0 == y1:
        return []
    return [Rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))]


def _plates(array, x, y, sign, drop_x, track_y, size):
    """The metal of a capacitor array at (x, y): a sheet over its bottom plates, a bus of its top plates
    on the side that sign points to, and a drop from that bus at drop_x to the track at track_y."""
    half_x, half_y = array.half

    # Join the units' bottom plates in one sheet of metal3
    rects = [Rect("metal3", x - half_x, y - half_y, x + half_x, y + half_y)]

    # Bus of the top plates, fed by a stub from the outermost unit of each column
    xs, ys = array.centres
    plate = y + (ys[-1] if sign > 0 else ys[0]) + sign * (array.length // 2 - CAP_SURROUND - size["stub"] // 2)
    near = y + sign * (array.metal4_reach + size["bus_gap"])
    far = near + sign * size["bus"]
    for column in xs:
        rects += _upright("metal4", x + column, size["stub"], plate, far)
    reach = [x + xs[0] - size["stub"] // 2, x + xs[-1] + size["stub"] // 2, drop_x - size["drop"] // 2, drop_x + size["drop"] // 2]
    bus = Rect("metal4", min(reach), min(near, far), max(reach), max(near, far))
    rects.append(bus)

    # Drop from the bus to the track
    rects += _drop(drop_x, track_y)
    rects += _upright("metal4", drop_x, size["drop"], track_y + (VIA3 if near < track_y else -VIA3), near)
    return rects, bus


def plan(block, name="stage", settings=None):
    """Where every device, wire and label of the cell goes, in nm."""
    cell = block.cell(name)
    settings = check(cell, settings)
    size = {key: nm(value) for key, value in settings.items()}
    roles = _roles(cell)
    row = roles.row
    half = len(row) // 2
    low, high = roles.low, roles.high
    rects, labels, placements = [], [], []

    # Transistors, left to right, with the origin between the two PMOS
    shapes = {fet.name: Fet(fet.kind, nm(fet.width), nm(fet.length), fet.count) for fet in row}
    centres = [0]
    for fet, after in zip(row, row[1:]):
        gap = size["ring_gap"] if fet.kind == after.kind else 2 * size["well_gap"]
        centres.append(centres[-1] + shapes[fet.name].outer[0] + gap + shapes[after.name].outer[0])
    shift = centres[half - 1] + shapes[row[half - 1].name].outer[0] + size["ring_gap"] // 2
    centres = [centre - shift for centre in centres]
    for fet, x in zip(row, centres):
        parameters = (("w", f"{fet.width:g}"), ("l", f"{fet.length:g}"), ("nf", fet.count), ("guard", 1))
        placements.append(Placement(fet.name, f"{name}_{fet.name}", fet.model, fet.kind, parameters, x, 0, shapes[fet.name]))

    # Gate tracks above and below the fingers, the nearest first
    gate_y = max(shape.gate_row for shape in shapes.values())
    pitch = size["gate_track"] + size["track_gap"]
    above, below = roles.tracks
    heights = {net: gate_y + order * pitch for order, net in enumerate(above)}
    heights.update({net: -gate_y - order * pitch for order, net in enumerate(below)})
    widths = dict.fromkeys(heights, size["gate_track"])

    # Run the NMOS source track on metal3 along the middle of the fingers, so that gate and drain wires pass under it and narrow NMOS fit
    heights.update({low: 0, high: -size["source_offset"]})
    widths.update({low: size["source_track"], high: size["source_track"]})
    layers = {net: "metal3" if net == low else "metal2" for net in heights}
    spans = {net: [] for net in heights}

    # Gates, drains, sources and bodies onto their tracks
    for index, (fet, placement) in enumerate(zip(row, placements)):
        shape, x = placement.shape, placement.x
        upper = index < half
        gate_track = heights[fet.net("g")]
        drain_track = heights[fet.net("d")]
        row_y = shape.gate_row if upper else -shape.gate_row
        for gate in shape.gates:
            rects += _via1(x + gate, row_y - VIA1 // 2, row_y + VIA1 // 2)
            rects += _upright("metal2", x + gate, VIA1, row_y, gate_track)
            spans[fet.net("g")] += [x + gate - VIA1 // 2, x + gate + VIA1 // 2]

            # Widen the metal1 of the unused poly contact, which alone is under the least area
            rects.append(Rect("metal1", x + gate - METAL1_PAD // 2, -row_y - VIA1 // 2, x + gate + METAL1_PAD // 2, -row_y + VIA1 // 2))
        end_y = -shape.width // 2 if upper else shape.width // 2 - VIA1
        source_track, source_width = heights[fet.net("s")], widths[fet.net("s")]
        for offset, role in shape.contacts:
            if role == "d":
                rects += _via1(x + offset, end_y, end_y + VIA1)
                rects += _upright("metal2", x + offset, VIA1, end_y + (0 if upper else VIA1), drain_track)
                spans[fet.net("d")] += [x + offset - VIA1 // 2, x + offset + VIA1 // 2]
            elif fet.net("s") == low:
                rects += _via1(x + offset, source_track - VIA1 // 2, source_track + VIA1 // 2) + _via2(x + offset, source_track)
                spans[low] += [x + offset - VIA2 // 2, x + offset + VIA2 // 2]
            else:
                rim = source_width // 2 - ENCLOSURE
                rects += _via1(x + offset, source_track - rim, source_track + rim)
                spans[fet.net("s")] += [x + offset - VIA1 // 2, x + offset + VIA1 // 2]
        body_track = heights[fet.net("b")]
        reach = shape.ring[1]
        body_y = max(-reach, min(reach, body_track))
        ring_x = x - shape.ring[0]
        rects += _tap_via(ring_x, body_y)
        if fet.net("b") == low:
            rects += _via2(ring_x, body_y)
        rects += _upright("metal2", ring_x, VIA1, body_y, body_track)
        spans[fet.net("b")] += [ring_x - METAL1_PAD // 2, ring_x + METAL1_PAD // 2]

    # Deep n-well with its n-well ring, and the n-well of the PMOS joined to that ring
    first, last = placements[0], placements[len(row) - 1]
    margin = size["well_gap"] + size["ring_inside"]
    half_height = max(shape.outer[1] for shape in shapes.values()) + margin
    deep = Rect("dnwell", first.x - first.shape.outer[0] - margin, -half_height, last.x + last.shape.outer[0] + margin, half_height)
    outside, inside = size["ring_outside"], size["ring_inside"]
    rects.append(deep)
    rects += [Rect("nwell", deep.x0 - outside, deep.y0 - outside, deep.x0 + inside, deep.y1 + outside),
              Rect("nwell", deep.x1 - inside, deep.y0 - outside, deep.x1 + outside, deep.y1 + outside),
              Rect("nwell", deep.x0 - outside, deep.y0 - outside, deep.x1 + outside, deep.y0 + inside),
              Rect("nwell", deep.x0 - outside, deep.y1 - inside, deep.x1 + outside, deep.y1 + outside)]
    pmos = placements[half - 1:half + 1]
    rects.append(Rect("nwell", pmos[0].x - pmos[0].shape.outer[0] - size["well_gap"], deep.y0,
                      pmos[1].x + pmos[1].shape.outer[0] + size["well_gap"], deep.y1))

    # Booster capacitors: the one on an upper track above the row and left of the drops, the other below and right
    boosted = []
    table = block.sizing.get("booster", {}).get("capacitor", {})
    for capacitor, _ in roles.boosters:
        columns, rows = arrangement(table, capacitor)
        array = Array(nm(capacitor.width), nm(capacitor.length), columns, rows)
        half_x, _ = array.half
        sign = -1 if capacitor.net("top") in above else 1
        x = sign * (size["drop"] // 2 + size["capacitor_gap"] + half_x)
        y = -sign * (deep.y1 + outside + 2 * size["bus_gap"] + size["bus"] + array.metal4_reach)
        xs, _ = array.centres
        boosted.append((capacitor, array, x, y, sign, x + (xs[-1] if sign < 0 else xs[0])))

    # Flying capacitors: the left one raised with its bus below, the right one lowered with its bus above
    lift = (size["bus_gap"] + size["bus"]) // 2
    apart = max(size["capacitor_gap"], CAPM_TO_METAL3 - CAP_BOTTOM_SURROUND)
    left_edge = min([deep.x0 - outside - size["capacitor_gap"], *(x - array.half[0] - apart for _, array, x, *_ in boosted)])
    right_edge = max([deep.x1 + outside + size["capacitor_gap"], *(x + array.half[0] + apart for _, array, x, *_ in boosted)])
    hung = []
    for capacitor, sign in ((roles.sides[0][0], -1), (roles.sides[1][0], 1)):
        columns, rows = arrangement(block.sizing.get("flying", {}), capacitor)
        array = Array(nm(capacitor.width), nm(capacitor.length), columns, rows)
        half_x, _ = array.half
        x = left_edge - half_x if sign < 0 else right_edge + half_x
        hung.append((capacitor, array, x, -sign * lift, sign, 0))

    # Capacitors with their plates, buses and drops, the flying ones first
    buses = {}
    for capacitor, array, x, y, sign, drop_x in (*hung, *boosted):
        parameters = (("w", f"{capacitor.width:g}"), ("l", f"{capacitor.length:g}"), ("nx", array.columns), ("ny", array.rows))
        placements.append(Placement(capacitor.name, f"{name}_{capacitor.name}", capacitor.model, "mim", parameters, x, y, array))
        node = capacitor.net("top")
        plates, bus = _plates(array, x, y, sign, drop_x, heights[node], size)
        buses[capacitor.name] = bus
        rects += plates
        spans[node] += [drop_x - VIA2 // 2, drop_x + VIA2 // 2]
        labels.append(Label(node, "metal4", (bus.x0 + bus.x1) // 2, (bus.y0 + bus.y1) // 2))
        if capacitor in [flying for flying, *_ in hung]:
            labels.append(Label(capacitor.net("bottom"), "metal3", x - array.half[0] + CAP_BOTTOM_SURROUND // 2, y))

    # Port pads on metal5, which the block above reaches over the capacitors: each booster clock beside its
    # capacitor on the side away from the middle, the output on a source column of the left PMOS, and the input on
    # its track, far enough from the booster pads that straps between the pads of two stages keep apart
    pads = {}
    reach = min(right_edge, -left_edge) - PAD_INSET
    for capacitor, array, x, y, sign, _ in boosted:
        outward = 1 if x > 0 else -1
        edge = x + outward * array.half[0]
        pads[capacitor.net("bottom")] = (outward * reach, y)
        rects.append(Rect("metal3", min(edge, outward * reach), y - METAL3_PAD // 2, max(edge, outward * reach), y + METAL3_PAD // 2))
        rects += stack(outward * reach, y, "metal3", "metal5")
    inlet = min(reach - PAD_PITCH, max(spans[low]) - METAL3_PAD // 2)
    inlet -= inlet % GRID
    if inlet < max(min(spans[low]) + METAL3_PAD // 2, PAD_PITCH - reach):
        raise LayoutError(f"{name}: the {low} track leaves no room for the input pad a pad pitch from each booster clock's pad")
    pads[low] = (inlet, 0)
    rects += stack(inlet, 0, "metal3", "metal5")
    left = placements[half - 1]
    source = min(left.x + offset for offset, role in left.shape.contacts if role == "s")
    rise = min(4000, left.shape.width // 2 - VIA1)
    if rise < widths[low] // 2 + METAL2_SPACE + METAL3_PAD:
        raise LayoutError(f"{left.name}: finger width {um(left.shape.width)} um leaves no room for the output pad above the {low} track")
    pads[high] = (source, rise)
    rects += _via1(source, rise - VIA1 // 2, rise + VIA1 // 2) + stack(source, rise, "metal2", "metal5")

    # Tracks, each as long as the wires that reach it
    for net, y in heights.items():
        rects.append(Rect(layers[net], min(spans[net]), y - widths[net] // 2, max(spans[net]), y + widths[net] // 2))
    labels += [Label(net, "metal5", *at) for net, at in pads.items()]
    order = [*cell.ports, *cell.probes]
    labels.sort(key=lambda label: order.index(label.text) if label.text in order else len(order))
    drawing = Plan(name, placements, rects, labels, pads=pads)

    # MOS capacitors, where the cell has them
    under = moscap_units(cell)[1]
    return _moscap_add(drawing, under, hung, buses, deep, size) if under else drawing


# MOS capacitors under the flying capacitors

# Metal1 of the bar over the facing tap rings, beyond the centre of their contacts (met1 over mcon: 0.06)
BAR_OVER_TAP = MCON // 2 + 60
# Into the diffusion, where a drain or source column's metal is lengthened to the bar
COLUMN_OVERLAP = 100
# Half the width of the metal1 that the kit's generator puts on a contact column
COLUMN_METAL = 115
# A via stack's metal2 pad to the gate wire beside it
STACK_TO_SPINE = PADS["metal2"] // 2 + VIA1 // 2 + METAL2_SPACE
STACK_PITCH = PADS["metal2"] + METAL2_SPACE


def moscap_units(cell):
    """The cell's devices other than its MOS capacitors, and the MOS capacitors under each capacitor that has any,
    one entry for each of its units (None where a unit has none)."""
    named = {device.name: device for device in cell.devices}
    found = {}
    for capacitor in (device for device in cell.devices if device.kind == "mim"):
        under = [named.get(designs.moscap_name(capacitor, unit)) for unit in range(capacitor.count)]
        if any(under):
            found[capacitor.name] = under
    taken = {device.name for under in found.values() for device in under if device}
    return tuple(device for device in cell.devices if device.name not in taken), found


def _moscap_check(cell, found, roles):
    """Refuse MOS capacitors that the stage layout can't draw, before anything is drawn."""
    capacitors = {device.name: device for device in cell.devices if device.kind == "mim"}
    flying = [capacitor.name for capacitor, *_ in roles.sides]
    for name, under in found.items():
        if name not in flying:
            raise LayoutError(f"{name}: MOS capacitors are drawn under the flying capacitors {' and '.join(flying)} only")
        if None in under:
            raise LayoutError(f"{name}: a MOS capacitor goes under every unit or under none, "
                              f"not under units {', '.join(str(unit) for unit, device in enumerate(under) if device)} alone")
        first = under[0]
        for unit, device in enumerate(under):
            table = {"width": device.width, "length": device.length, "fingers": device.count}
            if device != designs.moscap(capacitors[name], unit, table):
                raise LayoutError(f"{device.name}: a MOS capacitor has its gate on {capacitors[name].net('top')}, and its drain, "
                                  f"source, body and deep n-well on {capacitors[name].net('bottom')}")
            if (device.width, device.length, device.count) != (first.width, first.length, first.count):
                raise LayoutError(f"{device.name}: the MOS capacitors under {name} must all be of one size")

        # Sizes
        if not isinstance(first.count, int) or isinstance(first.count, bool) or first.count < 1:
            raise LayoutError(f"{first.name}: fingers must be a whole number of at least 1, not {first.count!r}")
        if first.length < designs.MIN_LENGTH:
            raise LayoutError(f"{first.name}: length {first.length} um is below {designs.MIN_LENGTH} um")
        if first.length > designs.MAX_NMOS_LENGTH:
            raise LayoutError(f"{first.name}: length {first.length} um is above {designs.MAX_NMOS_LENGTH} um, where the kit has no model")
        if first.width < designs.MIN_NMOS_WIDTH:
            raise LayoutError(f"{first.name}: finger width {first.width} um is below {designs.MIN_NMOS_WIDTH} um, where the kit has no model")
        _on_grid(first, first.width, "finger width")
        _on_grid(first, first.length, "length")


def _moscap_add(drawing, found, hung, buses, deep, size):
    """The plan of a stage with the MOS capacitors under its flying capacitors: under each unit an NMOS whose
    drains, sources and tap ring reach the bottom plate in the gap between the rows, and whose gate wire runs to
    the top plate's bus, all in one deep n-well for each capacitor. The box stays the stage's."""
    box = drawing.box
    rects, placements = list(drawing.rects), list(drawing.placements)
    for capacitor, array, x, y, sign, _ in hung:
        if capacitor.name not in found:
            continue
        devices = found[capacitor.name]
        shapes, wires, wells = _moscap_under(drawing.cell, capacitor, array, x, y, sign, devices, buses[capacitor.name], deep, box, size)
        placements += shapes
        rects += wires + wells
    planned = dataclasses.replace(drawing, placements=placements, rects=rects)
    if planned.box != box:
        raise LayoutError(f"{drawing.cell}: the MOS capacitors reach out of the stage's box")
    return planned


def _moscap_under(cell, capacitor, array, x, y, sign, devices, bus, deep, box, size):
    """Placements, metal and wells of the MOS capacitors under one flying capacitor."""
    first = devices[0]
    shape = RowFet("nmos", nm(first.width), nm(first.length), first.count)
    half_x, half_y = shape.outer
    columns, rows = array.columns, array.rows
    if rows != 2:
        raise LayoutError(f"{first.name}: the MOS capacitors are drawn under a capacitor of two rows of units, "
                          f"not {rows}, because their drains reach the bottom plate in the gap between the rows")

    # Room within the stage and dnwell.3
    margin = size["well_gap"] + size["ring_inside"]
    inward = 1 if x < (deep.x0 + deep.x1) // 2 else -1
    if inward > 0:
        low, high = box[0] + size["ring_outside"] + margin, deep.x0 - DNW_SPACE - margin
    else:
        low, high = deep.x1 + DNW_SPACE + margin, box[2] - size["ring_outside"] - margin
    bottom, top = box[1] + size["ring_outside"] + margin, box[3] - size["ring_outside"] - margin
    slot = (high - low - (columns - 1) * size["ring_gap"]) // columns
    slot -= slot % GRID
    if 2 * half_x > slot:
        raise LayoutError(f"{first.name}: {um(2 * half_x)} um of MOS capacitor across does not fit the {um(slot)} um that each "
                          f"column of {capacitor.name} leaves within the stage and the deep n-well spacing (dnwell.3)")

    # The gap between the rows lies at the array's own height
    middle = y
    room = min(middle - size["ring_gap"] // 2 - bottom, top - middle - size["ring_gap"] // 2)
    if 2 * half_y > room:
        raise LayoutError(f"{first.name}: {um(2 * half_y)} um of MOS capacitor along does not fit the {um(room)} um that each "
                          f"row of {capacitor.name} leaves between the gap of its rows and the stage's edge")

    # Gate vias under the bus (capm.11)
    island_y = (bus.y0 + bus.y1) // 2
    plate_edge = y + sign * (array.half[1] - CAP_BOTTOM_SURROUND)
    if abs(island_y - plate_edge) - METAL3_PAD // 2 < CAPM_TO_METAL3:
        raise LayoutError(f"{first.name}: the gate's via onto the {capacitor.net('top')} bus lies within "
                          f"{um(CAPM_TO_METAL3)} um of {capacitor.name} (capm.11)")

    placements, wires, centres = [], [], []
    for column in range(columns):
        # Centre each column in its room, which is whole in GRID, so the centre stays on Magic's 5 nm grid
        centre_x = low + column * (slot + size["ring_gap"]) + slot // 2
        centres.append(centre_x)
        end = shape.contacts[-1][0] + GATE_VIA if inward > 0 else shape.contacts[0][0] - GATE_VIA
        spine = centre_x + end
        if not bus.x0 + METAL3_PAD // 2 <= spine <= bus.x1 - METAL3_PAD // 2:
            raise LayoutError(f"{first.name}: the gate wire of column {column} of {capacitor.name} at x = {um(spine)} um "
                              f"misses the {capacitor.net('top')} bus")

        # Units facing across the gap, gate contacts outward
        gates = []
        for row, face in ((0, -1), (1, 1)):
            device = devices[column * rows + row]
            centre_y = middle + face * (size["ring_gap"] // 2 + half_y)
            parameters = _row_parameters(device, face)
            placements.append(Placement(device.name, f"{cell}_{device.name}", device.model, "nmos", parameters,
                                        centre_x, centre_y, shape))
            wires += _device_metal(shape, centre_x, centre_y, face, middle, spine, inward, size)
            gates.append(centre_y - face * shape.shift + face * shape.gate_row)

        # Gate wire down to the bus
        far = gates[1] if sign < 0 else gates[0]
        wires += _upright("metal2", spine, VIA1, far, island_y)
        wires += _drop(spine, island_y)

        # Via stacks in the row gap
        last = None
        for offset, _ in shape.contacts:
            at = centre_x + offset
            if abs(at - spine) < STACK_TO_SPINE or (last is not None and at - last < STACK_PITCH):
                continue
            wires += stack(at, middle, "metal1", "metal3")
            last = at

    # Deep n-well, ring and taps
    outside, inside = size["ring_outside"], size["ring_inside"]
    reach = size["ring_gap"] // 2 + 2 * half_y
    well = Rect("dnwell", centres[0] - half_x - margin, middle - reach - margin, centres[-1] + half_x + margin, middle + reach + margin)
    wells = [well,
             Rect("nwell", well.x0 - outside, well.y0 - outside, well.x0 + inside, well.y1 + outside),
             Rect("nwell", well.x1 - inside, well.y0 - outside, well.x1 + outside, well.y1 + outside),
             Rect("nwell", well.x0 - outside, well.y0 - outside, well.x1 + outside, well.y0 + inside),
             Rect("nwell", well.x0 - outside, well.y1 - inside, well.x1 + outside, well.y1 + outside)]
    taps = (well.x0 + (inside - outside) // 2, well.x1 - (inside - outside) // 2)
    for tap in taps:
        wires += _ntap(tap, middle)
    bar = size["ring_gap"] // 2 + CONTACT // 2 + BAR_OVER_TAP
    wires.append(Rect("metal1", taps[0] - METAL1_PAD // 2, middle - bar, taps[1] + METAL1_PAD // 2, middle + bar))
    return placements, wires, wells


def _device_metal(shape, x, y, face, middle, spine, inward, size):
    """A unit's gate bar onto its gate wire, and its drain and source columns onto the bar over its tap ring."""
    wires = []

    # Gate bar and its via
    gate_y = y - face * shape.shift + face * shape.gate_row
    ends = (x + shape.gates[0] - 155, spine) if inward > 0 else (spine, x + shape.gates[-1] + 155)
    wires.append(Rect("metal1", ends[0], gate_y - GATE_PAD, ends[1], gate_y + GATE_PAD))
    wires += stack(spine, gate_y, "metal1", "metal2")

    # Columns onto the bar and the ring
    far_edge = y - face * (shape.shift + shape.width // 2)
    bar_edge = middle + face * (size["ring_gap"] // 2 + CONTACT // 2 + BAR_OVER_TAP)
    ring_line = middle + face * (size["ring_gap"] // 2 + CONTACT // 2)
    for offset, _ in shape.contacts:
        at = x + offset
        inner = far_edge + face * COLUMN_OVERLAP
        wires.append(Rect("metal1", at - COLUMN_METAL, min(inner, bar_edge), at + COLUMN_METAL, max(inner, bar_edge)))
        wires.append(Rect("mcon", at - MCON // 2, ring_line - MCON // 2, at + MCON // 2, ring_line + MCON // 2))
    return wires


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(drawing, source="designs/pump2.toml", gds=None, lef=None):
    """The Magic script that draws a planned cell and writes its GDS (and LEF)."""
    return environment().get_template("cell.tcl.j2").render(plan=drawing, source=source, um=um, label_size=LABEL,
                                                             gds=gds or f"{drawing.cell}.gds", lef=lef)


def script(block, name="stage", source="designs/pump2.toml", gds=None, lef=None, settings=None):
    return render(plan(block, name, settings), source, gds, lef)


def build(block, folder="build", name="stage", source="designs/pump2.toml", report=print, drawing=None):
    """Draw the cell with Magic, from its plan (by default this module's plan of the cell), and return the script,
    GDS and LEF written.

    folder/layout holds the script, Magic's log and the .mag files; folder/gds and folder/lef hold the views.
    """
    folder = Path(folder)
    run, gds, lef = folder / "layout", folder / "gds" / f"{name}.gds", folder / "lef" / f"{name}.lef"
    for path in (run, gds.parent, lef.parent):
        path.mkdir(parents=True, exist_ok=True)
    drawing = drawing or plan(block, name)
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
    # Remove the cells of an earlier drawing, because Magic would load them and draw over them
    cells = [name, *(placement.cell for placement in drawing.placements)]
    for path in (gds, lef, *(run / f"{cell}.mag" for cell in cells)):
        path.unlink(missing_ok=True)

    report(f"layout: Magic draws {name} (log {log})")
    with open(log, "w") as stream:
        subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), deck.name], cwd=run,
                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    failed = re.search(r"^LAYOUT FAILED: (.*)$", output, re.M)
    if failed or "LAYOUT WRITTEN" not in output or not gds.is_file():
        reason = failed[1] if failed else "it stopped before the end of the script"
        raise LayoutError(f"Magic did not draw {name}: {reason}; see {log}")
    x0, y0, x1, y1 = drawing.box
    report(f"layout: {name} is {um(x1 - x0)} um by {um(y1 - y0)} um")
    return [deck, gds, lef]
