"""Layout of the whole pump2 block

Two stage cells stand one above the other, the upper one mirrored left to right, so that each phase
feeds the flying capacitors on one side of both and each booster clock runs straight up the middle.
Below them the doubler's capacitors and its reservoir lie in a band, and under that band the clock
path lies in two rows with one channel of tracks between them: the NMOS above the channel, those
with a body on their gate in one deep n-well on VIN, and the PMOS below it. Every transistor wires
its gate, drains, sources and body down or up to a metal1 track of its net in the channel. VIN, the
booster clocks and the stage-to-stage wires run on metal5 over everything.
"""

import dataclasses

from ginkgo_pump import layout
from ginkgo_pump.layout import (CAP_BOTTOM_SURROUND, CAPM_TO_METAL3, CONTACT, ENCLOSURE, MCON, METAL1_PAD, METAL2_SPACE,
                                METAL5_PAD, VIA1, Array, DNW_SPACE, GATE_PAD, GATE_VIA, ONE_ROW, Fet, Instance, Label, LayoutError,
                                Placement, Plan, Rect, RowFet, _ntap, _row_parameters, nm, um)

# Settings of the block, in um
DEFAULTS = {
    "stage_gap": 0.3,       # between the two stage cells, whose metal4 buses face each other (met4.2)
    "cell_gap": 0.5,        # from a transistor's tap ring to the n-well around its p-well
    "separator": 1.0,       # n-well between two p-wells in the deep n-well (nwell.1: 0.84)
    "ring_outside": 0.5,    # n-well ring beyond the deep n-well's edge (nwell.5a: 0.4)
    "ring_inside": 1.5,     # n-well ring inside it (nwell.5a: 1.03)
    "well_space": 1.3,      # between n-wells on different nets (nwell.2a: 1.27)
    "ring_gap": 0.6,        # between the tap rings of two transistors in one well or in the substrate
    "track": 0.4,           # metal1 track of a signal in the channel
    "power": 0.8,           # metal1 track of a supply or a phase
    "track_gap": 0.4,       # between two tracks, wider than met1.2 (0.14) to couple less
    "channel_margin": 0.4,  # from the outermost track to the rings and wells beside the channel
    "stub": 1.5,            # metal3 from a phase track up to the stage plates it drives
    "strap": 1.6,           # metal5 (met5.1)
    "pad_gap": 0.3,         # between two pads of one metal at the doubler's capacitors (met3.2, met4.2)
    "group_gap": 4.0,       # from a row group to the capacitor gap beside it
}

# Rules of the kit and of its Magic generators, in nm
DNW_TO_NWELL = 4500       # nwell.7
NWELL_OVER_RING = 180     # n-well that the kit's PMOS generator draws beyond its tap ring
# Centres of two metal2 wires of one via width that pass each other
WIRE_PITCH = VIA1 + METAL2_SPACE + 2 * ENCLOSURE
VIA2 = layout.VIA2
PATCH = 400               # metal of the top cell under the label of a stage's inner net (met4.1: 0.3)

# The clock path as the floorplan draws it: inverters by the name after MN and MP, in two groups of
# columns left to right, the left group left of QB's gap and the right group right of QA's. The inverters on
# VB and the doubler's switches stand nearest the gaps, where their nodes come down from the capacitors and go
# up to the stages; the A phase's chain and the clock input to the left, the B phase's to the right
LEFT = ("X0", "T1", "T2", "X1", "A0", "B0", "A2", "A1", "DB", "D1", "AN", "QB")
RIGHT = ("QA", "BN", "D2", "DA", "B1", "B2")
# Nets whose tracks are wide: the supplies and the phases
WIDE = ("VIN", "VSS", "VB", "PHA", "PHB")
# Orders of the channel's tracks that the search may try before it gives up
ORDER_BUDGET = 20000
# Nets that hold one level and have no phase
SUPPLIES = ("VIN", "VSS", "VB")
# Nets with a track in the channel whether or not a transistor's wire reaches it
CHANNEL_NETS = {"PHA", "PHB", "QA", "QB", "VIN", "DN1", "DN2", "VB", "DA", "DB", "VSS", "CLK"}
# What the layout draws of the description, in the keys of its [sizing] table
TOPOLOGY = {"gate_drive": "doubler", "plate_gate": "vb", "middle_input": "plate", "buffer_nmos_body": "gate",
            "buffer_pmos_body": "gate", "vb_input": "node", "boost_chain": 1, "vb_nmos_stack": 1, "assist": "none"}
TOPOLOGY_DEFAULTS = {"plate_gate": "vin", "middle_input": "phase", "vb_input": "node", "boost_chain": 1,
                     "vb_nmos_stack": 1, "assist": "none"}
DOUBLER = {"drive": "own", "gate": "cross"}
DOUBLER_DEFAULTS = {"drive": "phases", "gate": "cross"}


@dataclasses.dataclass(frozen=True)
class Pin:
    """Where a wire leaves a transistor for its net's track: at x, from y, above (side -1) or below (side 1) the channel."""

    net: str
    x: int
    y: int
    side: int


def _settings(settings):
    settings = {**DEFAULTS, **(settings or {})}
    if unknown := sorted(set(settings) - set(DEFAULTS)):
        raise LayoutError(f"unknown pump2 layout settings: {', '.join(unknown)}")
    if odd := sorted(key for key, value in settings.items() if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0):
        raise LayoutError(f"pump2 layout settings must be positive numbers of um: {', '.join(odd)}")
    return {key: nm(value) for key, value in settings.items()}


def check(block, settings=None):
    """Refuse a pump2 that this floorplan can't draw, before anything is drawn; the pairs of the clock path."""
    size = _settings(settings)
    sizing = block.sizing
    for key, wanted in TOPOLOGY.items():
        value = sizing.get(key, TOPOLOGY_DEFAULTS.get(key))
        if value != wanted or isinstance(value, bool):
            raise LayoutError(f"pump2: the layout draws {key} = {wanted!r} only, not {value!r}")
    if "startup" in sizing:
        raise LayoutError("pump2: the layout draws no start-up mode ([sizing.startup])")
    for key, wanted in DOUBLER.items():
        value = sizing.get("doubler", {}).get(key, DOUBLER_DEFAULTS.get(key))
        if value != wanted:
            raise LayoutError(f"pump2: the layout draws a doubler with {key} = {wanted!r} only, not {value!r}")
    if "taper" not in sizing.get("buffer", {}):
        raise LayoutError("pump2: the layout draws the clock input with its taper ([sizing.buffer.taper])")

    cell = block.cell("pump2")
    fets = {device.name: device for device in cell.devices if device.kind != "mim"}
    pairs = {}
    for name in (*LEFT, *RIGHT):
        nmos, pmos = fets.pop(f"MN{name}", None), fets.pop(f"MP{name}", None)
        if nmos is None or pmos is None:
            raise LayoutError(f"pump2: the layout's clock path has an inverter {name}, but the description has no MN{name} and MP{name}")
        pairs[name] = (nmos, pmos)
    if fets:
        raise LayoutError(f"pump2: the layout's clock path has no place for {', '.join(sorted(fets))}")
    capacitors = {device.name: device for device in cell.devices if device.kind == "mim"}
    if sorted(capacitors) != ["CD1", "CD2", "CVB"]:
        raise LayoutError(f"pump2: the layout draws the doubler's capacitors CD1, CD2 and the reservoir CVB, not {', '.join(sorted(capacitors))}")
    if capacitors["CVB"].net("top") != "VB" or capacitors["CVB"].net("bottom") != "VSS":
        raise LayoutError("CVB: the layout draws the reservoir from VB on its top plate to VSS")

    for name, (nmos, pmos) in pairs.items():
        for device in (nmos, pmos):
            if device.length < layout.designs.MIN_LENGTH:
                raise LayoutError(f"{device.name}: length {device.length} um is below {layout.designs.MIN_LENGTH} um")
            least = layout.designs.MIN_NMOS_WIDTH if device.kind == "nmos" else layout.designs.MIN_PMOS_WIDTH
            if device.width < least:
                raise LayoutError(f"{device.name}: finger width {device.width} um is below {least} um, where the kit has no model")
            if not isinstance(device.count, int) or isinstance(device.count, bool) or device.count < 1:
                raise LayoutError(f"{device.name}: count must be a whole number of at least 1, not {device.count!r}")
            layout._on_grid(device, device.width, "finger width")
            layout._on_grid(device, device.length, "length")
        # Each NMOS in the clock path's deep n-well on VIN, or in the substrate with its body and source on VSS;
        # each PMOS in an n-well of its own on its gate, or in the n-well on VB
        if nmos.well and nmos.well != "VIN":
            raise LayoutError(f"{nmos.name}: the clock path's deep n-well is on VIN, not {nmos.well}")
        if not nmos.well and (nmos.net("b") != "VSS" or nmos.net("s") != "VSS"):
            raise LayoutError(f"{nmos.name}: an NMOS out of the deep n-well sits in the substrate, so its body and source must be on VSS")
        if pmos.net("b") not in ("VB", pmos.net("g")):
            raise LayoutError(f"{pmos.name}: the layout draws a PMOS in an n-well of its own on its gate or in the n-well on VB, "
                              f"not on {pmos.net('b')}")
    # In each group the NMOS in the deep n-well stand together, so that one deep n-well holds them
    for names in (LEFT, RIGHT):
        deep = [index for index, name in enumerate(names) if pairs[name][0].well]
        if deep and deep != list(range(deep[0], deep[-1] + 1)):
            raise LayoutError(f"pump2: the NMOS in the deep n-well of {', '.join(names)} do not stand together")
    return size, pairs, capacitors


def _device_pins(device, shape, x, edge, side):
    """The placement, the metal and the pins of a transistor whose first diffusion contact is at x and whose tap ring's
    edge beside the channel is at edge; side -1 puts it above the channel and its wires run down, 1 below and up."""
    face = side  # towards the channel, in y
    centre_x = x - shape.contacts[0][0]
    centre_y = edge - face * shape.outer[1]
    rects, pins = [], []
    middle = centre_y - face * shape.shift
    gate_y = middle + face * shape.gate_row
    end = middle + face * shape.width // 2  # the diffusion's edge beside the channel
    back = gate_y - face * (VIA1 // 2 + ENCLOSURE)  # a wire from a via at gate_y starts beyond it

    # Gates: a metal1 bar over the poly contacts beside the channel, to a via left of the first contact
    gate_x = x - GATE_VIA
    last_gate = centre_x + shape.gates[-1]
    rects.append(Rect("metal1", gate_x, gate_y - GATE_PAD, last_gate + 155, gate_y + GATE_PAD))
    body = device.net("b")
    tied = body == device.net("g")
    ring_left, ring_right = centre_x - shape.ring[0], centre_x + shape.ring[0]
    pad_left = ring_left - MCON // 2 - 30 if tied else gate_x - METAL1_PAD // 2
    rects.append(Rect("metal1", pad_left, gate_y - METAL1_PAD // 2, gate_x + METAL1_PAD // 2, gate_y + METAL1_PAD // 2))
    rects.append(Rect("via1", gate_x - VIA1 // 2, gate_y - VIA1 // 2, gate_x + VIA1 // 2, gate_y + VIA1 // 2))
    pins.append(Pin(device.net("g"), gate_x, back, side))
    if tied:
        # The tap ring joins the gate through a contact on its left side
        rects.append(Rect("mcon", ring_left - MCON // 2, gate_y - MCON // 2, ring_left + MCON // 2, gate_y + MCON // 2))
    else:
        rects += [Rect("mcon", ring_right - MCON // 2, gate_y - MCON // 2, ring_right + MCON // 2, gate_y + MCON // 2),
                  Rect("metal1", ring_right - METAL1_PAD // 2, gate_y - METAL1_PAD // 2, ring_right + METAL1_PAD // 2, gate_y + METAL1_PAD // 2),
                  Rect("via1", ring_right - VIA1 // 2, gate_y - VIA1 // 2, ring_right + VIA1 // 2, gate_y + VIA1 // 2)]
        pins.append(Pin(body, ring_right, back, side))

    # Drains and sources: a via at the end of each contact column beside the channel
    for offset, role in shape.contacts:
        column = centre_x + offset
        y0, y1 = sorted((end, end - face * VIA1))
        rects += layout._via1(column, y0, y1)
        pins.append(Pin(device.net("d" if role == "d" else "s"), column, end + face * ENCLOSURE, side))
    return (centre_x, centre_y), rects, pins


def _stage_sheets(stage, instances, pins_of):
    """The metal3 plate of each phase port of each stage, in the block's coordinates."""
    sheets = {}
    for instance in instances:
        for port in ("CKA", "CKB"):
            label = next(label for label in stage.labels if label.text == port)
            sheet = next(rect for rect in stage.rects if rect.layer == "metal3"
                         and rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1)
            (ax, ay), (bx, by) = instance.to_parent(sheet.x0, sheet.y0), instance.to_parent(sheet.x1, sheet.y1)
            sheets[(instance.name, pins_of[instance.name][port])] = Rect("metal3", min(ax, bx), ay, max(ax, bx), by)
    return sheets


def _columns(pairs, start, names, direction, size):
    """The first diffusion contact of each column of a row group, and the left edge and width of its room, laid
    from start towards direction. A room holds its two transistors, left-aligned, with the wells around them."""
    columns = {}
    cursor = start
    previous = None
    for name in (names if direction > 0 else reversed(names)):
        nmos, pmos = pairs[name]
        shapes = [RowFet(device.kind, nm(device.width), nm(device.length), device.count) for device in (nmos, pmos)]
        vb = pmos.net("b") == "VB"
        # Room each side of a ring: half the n-well between p-wells and the gap to it, or half the spacing of
        # n-wells on different nets beyond the n-well of the PMOS, or half the gap between rings in one well
        side_n = size["cell_gap"] + size["separator"] // 2 if nmos.well else size["ring_gap"] // 2
        side_p = size["ring_gap"] // 2 if vb else NWELL_OVER_RING + size["well_space"] // 2
        side = max(side_n, side_p)
        room = 2 * side + max(2 * shape.outer[0] for shape in shapes)
        # A change of well between neighbours: the VB n-well keeps the n-well spacing from the last PMOS n-well of
        # its own, and an NMOS in the substrate keeps clear of the deep n-well's ring
        extra = 0
        if previous is not None:
            if previous[0] != vb:
                extra += 2 * NWELL_OVER_RING + size["well_space"]
            if previous[1] != bool(nmos.well):
                extra += size["ring_outside"] + size["ring_inside"] + size["ring_gap"]
        previous = (vb, bool(nmos.well))
        if direction > 0:
            left = cursor + extra
            cursor = left + room
        else:
            cursor -= extra + room
            left = cursor
        left -= left % layout.GRID
        # The ring's left edge lies outer + contacts[0] left of the first contact, alike for both kinds
        columns[name] = (left + side + shapes[0].outer[0] + shapes[0].contacts[0][0], left, room)
    return columns


def phases(cell):
    """The phase, 0 or 1, of every clock net of a cell: CLK is 0, an inverter's output is the opposite of its
    gates, and a capacitor's plates share one. The supplies have none."""
    links = [(device.net("g"), device.net("d"), 1) for device in cell.devices if device.kind != "mim"]
    links += [(device.net("top"), device.net("bottom"), 0) for device in cell.devices if device.kind == "mim"]
    found = {"CLK": 0}
    while True:
        grown = False
        for a, b, flip in links:
            if a in SUPPLIES or b in SUPPLIES:
                continue
            for one, other in ((a, b), (b, a)):
                if one in found:
                    if other not in found:
                        found[other] = found[one] ^ flip
                        grown = True
                    elif found[other] != found[one] ^ flip:
                        raise LayoutError(f"pump2: {one} and {other} are given both the same and opposite phases")
        if not grown:
            return found


def clock_nets(cell):
    """The clock nets that swing between VSS and VIN: CLK and the output of each PMOS whose source is VIN."""
    return {"CLK"} | {device.net("d") for device in cell.devices if device.kind == "pmos" and device.net("s") == "VIN"}


def clashes(order, spans, phase, clocks):
    """Pairs of neighbouring tracks that overlap and swing against each other, where either is one of clocks."""
    found = []
    for upper, lower in zip(order, order[1:]):
        (a0, a1), (b0, b1) = spans[upper], spans[lower]
        if a1 <= b0 or b1 <= a0:
            continue
        if (upper in clocks or lower in clocks) and upper in phase and lower in phase and phase[upper] != phase[lower]:
            found.append((upper, lower))
    return found


def _order(pins, nets, spans=None, phase=None, clocks=(), budget=ORDER_BUDGET):
    """Tracks from the top of the channel down: a wire from above must end above any wire from below that it meets,
    and no net of clocks lies next to a net that overlaps it and swings against it. Where that leaves a choice, the
    net with the most wires from above comes first, then the first in name order."""
    above = {net: set() for net in nets}
    for upper in (pin for pin in pins if pin.side < 0):
        for lower in (pin for pin in pins if pin.side > 0):
            if upper.net != lower.net and abs(upper.x - lower.x) < WIRE_PITCH:
                above[lower.net].add(upper.net)
    weight = {net: sum(pin.side for pin in pins if pin.net == net) for net in nets}
    spans = spans or {net: (0, 1) for net in nets}
    phase = phase or {}

    # Refuse wires that cross in a cycle, which no order can mend
    placed = set()
    while len(placed) < len(nets):
        ready = [net for net in nets if net not in placed and above[net] <= placed]
        if not ready:
            left = sorted(net for net in nets if net not in placed)
            raise LayoutError(f"pump2: the channel's wires cross in a cycle among the nets {', '.join(left)}")
        placed.update(ready)

    # Search depth first, the preferred net first, so that a clash can be undone by an earlier choice
    tried = 0

    def extend(order):
        nonlocal tried
        if len(order) == len(nets):
            return order
        ready = sorted((net for net in nets if net not in order and above[net] <= set(order)), key=lambda net: (weight[net], net))
        for net in ready:
            if order and clashes([order[-1], net], spans, phase, clocks):
                continue
            tried += 1
            if tried > budget:
                raise LayoutError(f"pump2: no order of the channel's tracks found in {budget} tries")
            found = extend(order + [net])
            if found:
                return found
        return None

    order = extend([])
    if order is None:
        raise LayoutError("pump2: no order of the channel's tracks keeps the wires from crossing and each clock net "
                          "off the nets that overlap it and swing against it")
    return order


def _wires_at(pins, tracks, y):
    """x spans of the metal2 wires of pins that pass the height y."""
    spans = []
    for pin in pins:
        top, bottom = max(pin.y, tracks[pin.net]), min(pin.y, tracks[pin.net])
        if bottom - METAL1_PAD // 2 <= y <= top + METAL1_PAD // 2:
            spans.append((pin.x - VIA1 // 2, pin.x + VIA1 // 2))
    return spans


def _clear(spans, x, half):
    return all(x + half + METAL2_SPACE <= x0 or x1 + METAL2_SPACE <= x - half for x0, x1 in spans)


@dataclasses.dataclass
class _Floor:
    """What the parts of the floorplan hand on to one another while pump2 is planned."""

    block: object
    size: dict
    pairs: dict
    capacitors: dict
    stage: Plan
    stage_size: dict
    cell: object
    rects: list = dataclasses.field(default_factory=list)
    kit_rects: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)
    placements: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    spans: dict = dataclasses.field(default_factory=dict)


def plan(block, settings=None):
    """Where every cell, device, wire and label of pump2 goes, in nm."""
    floor = _floor(block, settings)
    return Plan("pump2", floor.placements, floor.rects, floor.labels, floor.instances, kit_rects=floor.kit_rects)


def tracks(block, settings=None):
    """Each channel track as drawn, from the top down: its net, its height and its x span, in nm."""
    floor = _floor(block, settings)
    return [(net, floor.tracks[net], (min(floor.spans[net]), max(floor.spans[net]))) for net in floor.order]


def _floor(block, settings):
    size, pairs, capacitors = check(block, settings)
    floor = _Floor(block, size, pairs, capacitors, layout.plan(block, "stage"),
                   {key: nm(value) for key, value in layout.DEFAULTS.items()}, block.cell("pump2"))
    _stages(floor)
    _band(floor)
    _rows(floor)
    _deep_wells(floor)
    _channel(floor)
    _pmos_wells(floor)
    _wires(floor)
    _band_links(floor)
    _phase_stubs(floor)
    _straps(floor)
    _tracks(floor)
    _labels(floor)
    return floor


def _stages(floor):
    """XS1 as drawn, XS2 above it mirrored with their facing metal4 buses apart, the bridges of the phases' plates,
    and where the clock path feeds stage 1 and the band's top plates drop to the channel."""
    stage, size, cell = floor.stage, floor.size, floor.cell
    x0, y0, x1, y1 = stage.box
    floor.box = stage.box
    floor.lift = (y1 - y0) + size["stage_gap"]
    floor.pins_of = {instance.name: dict(instance.pins) for instance in cell.instances}
    floor.first = Instance("XS1", "stage", 0, 0, False, stage.box)
    floor.second = Instance("XS2", _second_cell(floor), 0, floor.lift, True, stage.box)
    floor.instances = [floor.first, floor.second]

    # Join each phase's plates on one side of both stages across the gap between them
    floor.sheets = _stage_sheets(stage, floor.instances, floor.pins_of)
    for phase in ("PHA", "PHB"):
        low, high = floor.sheets[("XS1", phase)], floor.sheets[("XS2", phase)]
        if (low.x0 < 0) != (high.x0 < 0):
            raise LayoutError(f"pump2: {phase} drives plates on both sides of the stages, which the mirrored upper stage cannot join")
        x_lo, x_hi = max(low.x0, high.x0), min(low.x1, high.x1)
        span = 4 * size["stub"]
        floor.rects.append(Rect("metal3", x_lo if low.x0 < 0 else x_hi - span, low.y1 - CAP_BOTTOM_SURROUND,
                                x_lo + span if low.x0 < 0 else x_hi, high.y0 + CAP_BOTTOM_SURROUND))

    # Pads of stage 1 that the clock path feeds from below: QB, VIN and QA, left to right
    floor.feeds = {net: _pad(floor, floor.first, net) for net in ("QB", "VIN", "QA")}
    for net in ("QA", "QB"):
        if floor.feeds[net][0] != _pad(floor, floor.second, net)[0]:
            raise LayoutError(f"pump2: the {net} pads of the two stages are not one above the other")
    if not floor.feeds["QB"][0] < floor.feeds["VIN"][0] < floor.feeds["QA"][0]:
        raise LayoutError("pump2: the stage's pads of QB, VIN and QA are not in that order from left to right")
    half_pad = layout.METAL4_PAD // 2
    drop = floor.stage_size["drop"]
    floor.drops = {"DN1": floor.feeds["QB"][0] + half_pad + size["pad_gap"] + drop // 2,
                   "DN2": floor.feeds["QA"][0] + half_pad + size["pad_gap"] + drop // 2,
                   "VB": floor.feeds["VIN"][0] - half_pad - size["pad_gap"] - drop // 2}


def _second_cell(floor):
    """Stage 2's cell, which may be a cell of its own in the stage's box, with the stage's pads and labels."""
    name = next(instance.cell for instance in floor.cell.instances if instance.name == "XS2")
    if name != "stage":
        own = layout.plan(floor.block, name)
        if (own.box, own.pads, own.labels) != (floor.stage.box, floor.stage.pads, floor.stage.labels):
            raise LayoutError(f"pump2: XS2's cell {name} must keep the stage's box, pads and labels")
    return name


def _pad(floor, instance, net):
    port = next(port for port, other in floor.pins_of[instance.name].items() if other == net and port in floor.stage.pads)
    return instance.to_parent(*floor.stage.pads[port])


def _band(floor):
    """The doubler's capacitors below stage 1, their top plates the unrelated-metal3 rule from the stage's plates:
    CD1 left of QB's gap, the reservoir between the gaps, CD2 right of QA's. A capacitor's right edge holds its
    bottom plate's contacts, so only its left edge needs the rule's room from a pad."""
    stage, size, feeds, drops = floor.stage, floor.size, floor.feeds, floor.drops
    x0, _, x1, _ = floor.box
    half_pad = layout.METAL4_PAD // 2
    drop = floor.stage_size["drop"]
    lowest = min(rect.y0 for rect in stage.rects if rect.layer == "metal3" and rect.x1 - rect.x0 > 20000)
    band_top = lowest - CAPM_TO_METAL3 + CAP_BOTTOM_SURROUND
    band_top -= band_top % layout.GRID
    doubler = floor.block.sizing["doubler"]
    tables = {"CD1": doubler["flying"], "CD2": doubler["flying"], "CVB": doubler["reservoir"]}
    arrays = {}
    for name, device in floor.capacitors.items():
        columns, rows = layout.arrangement(tables[name], device)
        arrays[name] = Array(nm(device.width), nm(device.length), columns, rows)
    clear_left = CAPM_TO_METAL3 - CAP_BOTTOM_SURROUND + layout.METAL3_PAD // 2
    clear_right = size["pad_gap"] + half_pad
    room = {"CD1": (x0 + size["stub"] + CAPM_TO_METAL3, min(feeds["QB"][0], drops["DN1"] - drop // 2 + half_pad) - clear_right),
            "CVB": (drops["DN1"] + clear_left, drops["VB"] - drop // 2 - size["pad_gap"]),
            "CD2": (drops["DN2"] + clear_left, x1 - size["stub"] - size["pad_gap"])}
    floor.band = {}
    for name, (left, right) in room.items():
        array = arrays[name]
        half_x, half_y = array.half
        if right - left < 2 * half_x:
            raise LayoutError(f"{name}: {um(2 * half_x)} um of capacitor does not fit the {um(right - left)} um "
                              f"that the pads and the phase stubs beside it leave")
        x = {"CD1": right - half_x, "CD2": left + half_x, "CVB": (left + right) // 2}[name]
        floor.band[name] = (array, x - x % layout.GRID, band_top - half_y)


def _rows(floor):
    """The clock path's columns, the left group left of QB's gap and the right group right of QA's, with the NMOS
    of each above the channel and its PMOS below it, placed with its ring's edge at 0 until the channel is known."""
    size, pairs, feeds, drops = floor.size, floor.pairs, floor.feeds, floor.drops
    x0, _, x1, _ = floor.box
    floor.columns = {**_columns(pairs, feeds["QB"][0] - size["group_gap"], LEFT, -1, size),
                     **_columns(pairs, drops["DN2"] + size["group_gap"], RIGHT, 1, size)}
    for name, (contact, left, width) in floor.columns.items():
        if left < x0 + size["stub"] + size["pad_gap"] or left + width > x1 - size["stub"] - size["pad_gap"]:
            raise LayoutError(f"pump2: the clock path's row reaches past the phase stubs at {name}")

    # Heights: the deep n-wells DNW_SPACE below stage 1's, the NMOS above the channel, the PMOS below it
    stage_dnw = next(rect for rect in floor.stage.rects if rect.layer == "dnwell")
    floor.shapes = {device.name: RowFet(device.kind, nm(device.width), nm(device.length), device.count)
                    for pair in pairs.values() for device in pair}
    tallest = max(2 * floor.shapes[nmos.name].outer[1] for nmos, _ in pairs.values())
    margin = size["cell_gap"] + size["ring_inside"]
    floor.dnw_top = min(stage_dnw.y0 - DNW_SPACE, stage_dnw.y0 - DNW_TO_NWELL - size["ring_outside"])
    floor.n_edge = floor.dnw_top - margin - tallest
    floor.dnw_bottom = floor.n_edge - margin

    floor.lower_rects, floor.lower_pins, floor.lower_places = [], [], []
    for name, (contact, left, width) in floor.columns.items():
        nmos, pmos = pairs[name]
        for device, side, edge, into, pinned, placed in ((nmos, -1, floor.n_edge, floor.rects, floor.pins, floor.placements),
                                                         (pmos, 1, 0, floor.lower_rects, floor.lower_pins, floor.lower_places)):
            shape = floor.shapes[device.name]
            centre, metal, found = _device_pins(device, shape, contact, edge, side)
            into += metal
            pinned += found
            placed.append(Placement(device.name, f"pump2_{device.name}", device.model, device.kind,
                                    _row_parameters(device, side), centre[0], centre[1], shape))


def _deep_wells(floor):
    """The deep n-well of each group with its ring, the n-wells between its p-wells, and a tap of the ring on VIN."""
    size, pairs, columns = floor.size, floor.pairs, floor.columns
    outside, inner = size["ring_outside"], size["ring_inside"]
    for names in (LEFT, RIGHT):
        inside = sorted((name for name in names if pairs[name][0].well), key=lambda name: columns[name][1])
        deep = Rect("dnwell", columns[inside[0]][1] + size["separator"] // 2 - inner, floor.dnw_bottom,
                    columns[inside[-1]][1] + columns[inside[-1]][2] - size["separator"] // 2 + inner, floor.dnw_top)
        floor.rects += [deep,
                        Rect("nwell", deep.x0 - outside, deep.y0 - outside, deep.x0 + inner, deep.y1 + outside),
                        Rect("nwell", deep.x1 - inner, deep.y0 - outside, deep.x1 + outside, deep.y1 + outside),
                        Rect("nwell", deep.x0 - outside, deep.y0 - outside, deep.x1 + outside, deep.y0 + inner),
                        Rect("nwell", deep.x0 - outside, deep.y1 - inner, deep.x1 + outside, deep.y1 + outside)]
        for name in inside[:-1]:
            split = columns[name][1] + columns[name][2]
            floor.rects.append(Rect("nwell", split - size["separator"] // 2, deep.y0, split + size["separator"] // 2, deep.y1))
        # Close each p-well down onto its transistor from above, because a body on the gate puts the well's
        # junction on the gate's net
        for name in inside:
            ring_top = floor.n_edge + 2 * floor.shapes[pairs[name][0].name].outer[1]
            if ring_top + size["cell_gap"] < deep.y1 - inner:
                left, width = columns[name][1], columns[name][2]
                floor.rects.append(Rect("nwell", left + size["separator"] // 2, ring_top + size["cell_gap"],
                                        left + width - size["separator"] // 2, deep.y1 - inner))
        tap = (deep.x0 + (inner - outside) // 2, deep.y0 + (inner - outside) // 2)
        floor.rects += _ntap(*tap)
        floor.pins.append(Pin("VIN", tap[0], tap[1], -1))


def _channel(floor):
    """A track for each net under the NMOS, in an order where no wire from above meets one from below, and the PMOS
    moved down below the last track."""
    size, x0, y0 = floor.size, floor.box[0], floor.box[1]
    half_pad = layout.METAL4_PAD // 2
    floor.channel_top = min(floor.dnw_bottom - size["ring_outside"] - size["channel_margin"],
                            y0 - size["pad_gap"] - half_pad - size["power"] // 2)
    pins = floor.pins + floor.lower_pins
    nets = sorted({pin.net for pin in pins} | CHANNEL_NETS)
    # Reach of each track: its pins, and the drops, feeds and stubs that the later parts put on it
    reach = {net: [pin.x for pin in pins if pin.net == net] for net in nets}
    for net, x in floor.drops.items():
        reach[net].append(x)
    for net, (x, _) in floor.feeds.items():
        reach[net].append(x)
    for phase in ("PHA", "PHB"):
        sheet = floor.sheets[("XS1", phase)]
        reach[phase].append(sheet.x0 if sheet.x0 < 0 else sheet.x1)
    for name, (array, x, _) in floor.band.items():
        reach[floor.capacitors[name].net("bottom")].append(_bottom_edge(name, array, x))
        reach[floor.capacitors[name].net("top")].append(floor.drops[floor.capacitors[name].net("top")])
    spans = {net: (min(xs), max(xs)) for net, xs in reach.items() if xs}
    spans.update({net: (x0, -x0) for net in nets if net not in spans})
    # Keep the nets on VB off their partners too, where an order allows it
    phase = phases(floor.cell)
    try:
        floor.order = _order(pins, nets, spans, phase, set(phase))
    except LayoutError:
        floor.order = _order(pins, nets, spans, phase, clock_nets(floor.cell))
    floor.tracks, floor.widths, cursor = {}, {}, floor.channel_top
    for net in floor.order:
        floor.widths[net] = size["power"] if net in WIDE else size["track"]
        floor.tracks[net] = cursor - floor.widths[net] // 2
        cursor -= floor.widths[net] + size["track_gap"]
    channel_bottom = cursor + size["track_gap"] - size["channel_margin"]
    p_edge = min(channel_bottom, floor.dnw_bottom - DNW_TO_NWELL - NWELL_OVER_RING)
    floor.p_edge = p_edge - p_edge % layout.GRID
    floor.rects += [dataclasses.replace(rect, y0=rect.y0 + floor.p_edge, y1=rect.y1 + floor.p_edge) for rect in floor.lower_rects]
    floor.placements += [dataclasses.replace(place, y=place.y + floor.p_edge) for place in floor.lower_places]
    floor.pins = [*floor.pins, *(dataclasses.replace(pin, y=pin.y + floor.p_edge) for pin in floor.lower_pins)]
    floor.spans = {net: [] for net in floor.order}


def _pmos_wells(floor):
    """The n-well of each PMOS of its own, which the kit's generator draws, and the one n-well under the PMOS on VB."""
    pairs = floor.pairs
    for place in floor.placements:
        if place.kind == "pmos" and pairs[_pair_name(place.name)][1].net("b") != "VB":
            half_x, half_y = place.shape.outer
            floor.kit_rects.append(Rect("nwell", place.x - half_x - NWELL_OVER_RING, place.y - half_y - NWELL_OVER_RING,
                                        place.x + half_x + NWELL_OVER_RING, place.y + half_y + NWELL_OVER_RING))
    vb = [place for place in floor.placements if place.kind == "pmos" and pairs[_pair_name(place.name)][1].net("b") == "VB"]
    if vb:
        floor.rects.append(Rect("nwell", min(place.x - place.shape.outer[0] for place in vb) - NWELL_OVER_RING,
                                min(place.y - place.shape.outer[1] for place in vb) - NWELL_OVER_RING,
                                max(place.x + place.shape.outer[0] for place in vb) + NWELL_OVER_RING,
                                floor.p_edge + NWELL_OVER_RING))


def _wires(floor):
    """From each transistor's pin to its net's track, with one via onto the track where two pins meet it at one x."""
    seen = set()
    for pin in floor.pins:
        y = floor.tracks[pin.net]
        floor.rects += layout._upright("metal2", pin.x, VIA1, pin.y, y + (-1 if pin.y > y else 1) * (VIA1 // 2 + ENCLOSURE))
        if (pin.net, pin.x) not in seen:
            seen.add((pin.net, pin.x))
            floor.rects.append(Rect("via1", pin.x - VIA1 // 2, y - VIA1 // 2, pin.x + VIA1 // 2, y + VIA1 // 2))
        floor.spans[pin.net] += [pin.x - METAL1_PAD // 2, pin.x + METAL1_PAD // 2]


def _reach(floor, net, x, y, top):
    """From net's track at x up to the metal top at (x, y), by a metal2 wire where y is off the track."""
    pins, tracks = floor.pins, floor.tracks
    if not _clear(_wires_at(pins, tracks, tracks[net]), x, 250) or (y != tracks[net] and not _clear(
            [span for level in range(min(y, tracks[net]), max(y, tracks[net]) + 1, 200) for span in _wires_at(pins, tracks, level)], x, 250)):
        raise LayoutError(f"pump2: the {net} connection at x = {um(x)} um meets a transistor's wire in the channel")
    floor.spans[net] += [x - 250, x + 250]
    found = layout.stack(x, tracks[net], "metal1", "metal2")
    if y != tracks[net]:
        found += layout._upright("metal2", x, VIA1, tracks[net], y)
    if top != "metal2":
        found += layout.stack(x, y, "metal2", top)
    return found


def _band_links(floor):
    """The band's capacitors with their top-plate buses below them, each dropped to its track in a gap, and each
    bottom plate reached from its track at the capacitor's edge beside a gap, where no transistor's wire runs: in its
    contacts' margin on the right, or just out of its left edge, clear of its top plate."""
    for name, (array, x, y) in floor.band.items():
        device = floor.capacitors[name]
        parameters = (("w", f"{device.width:g}"), ("l", f"{device.length:g}"), ("nx", array.columns), ("ny", array.rows))
        floor.placements.append(Placement(name, f"pump2_{name}", device.model, "mim", parameters, x, y, array))
        top = device.net("top")
        plates, _ = layout._plates(array, x, y, -1, floor.drops[top], floor.tracks[top], floor.stage_size)
        floor.rects += plates
        floor.rects += _reach(floor, top, floor.drops[top], floor.tracks[top], "metal2")
        bottom = device.net("bottom")
        half_x, half_y = array.half
        lo, hi = y - half_y + CAP_BOTTOM_SURROUND + VIA2, y + half_y - CAP_BOTTOM_SURROUND - VIA2
        at = min(max(floor.tracks[bottom], lo), hi)
        floor.rects += _reach(floor, bottom, _bottom_edge(name, array, x), at, "metal3")


def _bottom_edge(name, array, x):
    """Where a band capacitor's bottom plate meets its track: in its contacts' margin on the right, or for CD2 just
    out of its left edge."""
    half_x = array.half[0]
    return x + half_x - layout.METAL3_PAD // 2 if name != "CD2" else x - half_x - CAP_BOTTOM_SURROUND


def _phase_stubs(floor):
    """Metal3 stubs at the block's sides, from the phases' tracks up to stage 1's plates."""
    size = floor.size
    floor.stubs = {}
    for phase in ("PHA", "PHB"):
        sheet = floor.sheets[("XS1", phase)]
        x = sheet.x0 + size["stub"] // 2 if sheet.x0 < 0 else sheet.x1 - size["stub"] // 2
        floor.rects += _reach(floor, phase, x, floor.tracks[phase], "metal3")
        floor.stubs[phase] = Rect("metal3", x - size["stub"] // 2, floor.tracks[phase] - layout.METAL3_PAD // 2,
                                  x + size["stub"] // 2, sheet.y0 + CAP_BOTTOM_SURROUND)
        floor.rects.append(floor.stubs[phase])


def _straps(floor):
    """Stacks from the channel up to metal5, the straps to the stage pads, and the wires between the stages."""
    strap = floor.size["strap"]
    straps = {}
    for net, (x, y) in floor.feeds.items():
        floor.rects += _reach(floor, net, x, floor.tracks[net], "metal5")
        top = _pad(floor, floor.second, net)[1] if net != "VIN" else y
        straps[net] = Rect("metal5", x - strap // 2, floor.tracks[net], x + strap // 2, top)
    floor.out1, in2, floor.out2 = _pad(floor, floor.first, "V1"), _pad(floor, floor.second, "V1"), _pad(floor, floor.second, "VOUT")
    out1 = floor.out1
    straps["V1"] = Rect("metal5", out1[0] - strap // 2, out1[1], out1[0] + strap // 2, in2[1] + strap // 2)
    floor.rects.append(Rect("metal5", min(in2[0], out1[0]) - strap // 2, in2[1] - strap // 2,
                            max(in2[0], out1[0]) + strap // 2, in2[1] + strap // 2))
    floor.in2 = in2
    floor.top_edge = floor.lift + floor.box[3]
    straps["VOUT"] = Rect("metal5", floor.out2[0] - strap // 2, floor.out2[1], floor.out2[0] + strap // 2, floor.top_edge)
    floor.rects += straps.values()


def _tracks(floor):
    """Each track as long as the wires that reach it."""
    for net in floor.order:
        if not floor.spans[net]:
            raise LayoutError(f"pump2: nothing reaches the {net} track")
        half = floor.widths[net] // 2
        floor.rects.append(Rect("metal1", min(floor.spans[net]), floor.tracks[net] - half, max(floor.spans[net]), floor.tracks[net] + half))

    # Check the order again on the tracks as drawn, because it was chosen from the reaches that the later parts
    # were expected to add
    drawn = {net: (min(xs), max(xs)) for net, xs in floor.spans.items()}
    if found := clashes(floor.order, drawn, phases(floor.cell), clock_nets(floor.cell)):
        pairs = ", ".join(f"{upper} and {lower}" for upper, lower in found)
        raise LayoutError(f"pump2: the drawn tracks of {pairs} lie together and swing against each other")


def _labels(floor):
    """The ports and every probed net of the block, labelled on metal in the top cell."""
    labels, tracks, spans, cell = floor.labels, floor.tracks, floor.spans, floor.cell
    below = (tracks["VIN"] + floor.box[1]) // 2
    labels.append(Label("VIN", "metal5", floor.feeds["VIN"][0], max(below, tracks["VIN"] + METAL5_PAD)))
    labels.append(Label("VOUT", "metal5", floor.out2[0], floor.top_edge - METAL5_PAD))
    labels.append(Label("V1", "metal5", floor.out1[0], (floor.out1[1] + floor.in2[1]) // 2))
    for phase, stub in floor.stubs.items():
        labels.append(Label(phase, "metal3", (stub.x0 + stub.x1) // 2, (stub.y0 + stub.y1) // 2))
    # Label every other track too, because the benches tie each well's junction to the net of its tap
    for net in floor.order:
        if net not in {label.text for label in labels}:
            labels.append(Label(net, "metal1", min(spans[net]) + METAL1_PAD, tracks[net]))
    # A stage's inner nets on a patch of the top cell over the stage's own labelled metal, named as the
    # extracted netlist names them (XS1/N1 becomes XS1_N1), because Magic takes no / in a label
    for probe in (probe for probe in cell.probes if "." in probe):
        name, net = probe.split(".")
        instance = next(instance for instance in floor.instances if instance.name == name)
        inner = next(label for label in floor.stage.labels if label.text == net)
        x, y = instance.to_parent(inner.x, inner.y)
        half = PATCH // 2
        floor.rects.append(Rect(inner.layer, x - half, y - half, x + half, y + half))
        labels.append(Label(probe_label(probe), inner.layer, x, y))
    texts = {label.text for label in labels}
    missing = [net for net in (*cell.ports, *cell.probes) if probe_label(net) not in texts]
    if missing:
        raise LayoutError(f"pump2: {', '.join(missing)} would have no label in the top cell")
    order = [*cell.ports, *cell.probes]
    labels.sort(key=lambda label: order.index(label.text) if label.text in order else len(order))


def probe_label(net):
    """The top cell's label of a net of the block: a stage's inner net XS1.N1 as XS1_N1."""
    return net.replace(".", "_")


def _pair_name(device):
    return device[2:]


def build(block, folder="build", source="designs/pump2.toml", report=print):
    """Draw pump2 with Magic; the stage cell must be drawn into the same folder first, because pump2 places it."""
    return layout.build(block, folder, "pump2", source, report, drawing=plan(block))
