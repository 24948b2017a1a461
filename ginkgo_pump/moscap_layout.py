"""MOS capacitors under the flying capacitors"""

import dataclasses

from ginkgo_pump import design as designs
from ginkgo_pump import layout, pump_layout
from ginkgo_pump.layout import (CAP_BOTTOM_SURROUND, CAPM_TO_METAL3, CONTACT, GRID, MCON, METAL1_PAD, METAL2_SPACE,
                                METAL3_PAD, PADS, VIA1, LayoutError, Placement, Rect, nm, um)
from ginkgo_pump.pump_layout import DNW_SPACE, GATE_PAD, GATE_VIA, RowFet

# Metal1 of the bar over the facing tap rings, beyond the centre of their contacts (met1 over mcon: 0.06)
BAR_OVER_TAP = MCON // 2 + 60
# Into the diffusion, where a drain or source column's metal is lengthened to the bar
COLUMN_OVERLAP = 100
# Half the width of the metal1 that the kit's generator puts on a contact column
COLUMN_METAL = 115
# A via stack's metal2 pad to the gate wire beside it
STACK_TO_SPINE = PADS["metal2"] // 2 + VIA1 // 2 + METAL2_SPACE
STACK_PITCH = PADS["metal2"] + METAL2_SPACE


def units(cell):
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


def check(cell, found, roles):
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
        layout._on_grid(first, first.width, "finger width")
        layout._on_grid(first, first.length, "length")


def add(drawing, found, hung, buses, deep, size):
    """The plan of a stage with the MOS capacitors under its flying capacitors: under each unit an NMOS whose
    drains, sources and tap ring reach the bottom plate in the gap between the rows, and whose gate wire runs to
    the top plate's bus, all in one deep n-well for each capacitor. The box stays the stage's."""
    box = drawing.box
    rects, placements = list(drawing.rects), list(drawing.placements)
    for capacitor, array, x, y, sign, _ in hung:
        if capacitor.name not in found:
            continue
        devices = found[capacitor.name]
        shapes, wires, wells = _under(drawing.cell, capacitor, array, x, y, sign, devices, buses[capacitor.name], deep, box, size)
        placements += shapes
        rects += wires + wells
    planned = dataclasses.replace(drawing, placements=placements, rects=rects)
    if planned.box != box:
        raise LayoutError(f"{drawing.cell}: the MOS capacitors reach out of the stage's box")
    return planned


def _under(cell, capacitor, array, x, y, sign, devices, bus, deep, box, size):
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
            parameters = pump_layout._parameters(device, face)
            placements.append(Placement(device.name, f"{cell}_{device.name}", device.model, "nmos", parameters,
                                        centre_x, centre_y, shape))
            wires += _device_metal(shape, centre_x, centre_y, face, middle, spine, inward, size)
            gates.append(centre_y - face * shape.shift + face * shape.gate_row)

        # Gate wire down to the bus
        far = gates[1] if sign < 0 else gates[0]
        wires += layout._upright("metal2", spine, VIA1, far, island_y)
        wires += layout._drop(spine, island_y)

        # Via stacks in the row gap
        last = None
        for offset, _ in shape.contacts:
            at = centre_x + offset
            if abs(at - spine) < STACK_TO_SPINE or (last is not None and at - last < STACK_PITCH):
                continue
            wires += layout.stack(at, middle, "metal1", "metal3")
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
        wires += pump_layout._ntap(tap, middle)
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
    wires += layout.stack(spine, gate_y, "metal1", "metal2")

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
