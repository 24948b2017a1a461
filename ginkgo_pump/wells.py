"""Well junctions of the drawn block"""

import dataclasses

import klayout.db as db

from ginkgo_pump import layout, pump_layout

# The kit's junction models, with the model card inside each subcircuit. The benches clear the card's series
# resistance, because it is divided by an area given in um2 and the tiny resistance left quantises the diode's
# current to multiples of 2^-17 A
MODELS = {
    "pwell": ("sky130_fd_pr__model__parasitic__diode_pw2dn", "diodeint"),
    "deep": ("sky130_fd_pr__model__parasitic__diode_ps2dn", "sky130_fd_pr__model__parasitic__diode_ps2dn_diode"),
    "nwell": ("sky130_fd_pr__model__parasitic__diode_pd2nw", "diodeint"),
}
PORT_NODES = {"VIN": "vin", "CLK": "clk", "VOUT": "vout", "VSS": "0"}


class WellError(layout.LayoutError):
    """A plan whose wells cannot be tied to the description's nets."""


@dataclasses.dataclass(frozen=True)
class Junction:
    """One junction of a drawn well; the anode is the p side."""

    name: str
    kind: str
    anode: str
    cathode: str
    area_um2: float
    perimeter_um: float

    @property
    def model(self):
        return MODELS[self.kind][0]


def _region(plan, layer):
    found = db.Region()
    for rect in (*plan.rects, *plan.kit_rects):
        if rect.layer == layer:
            found.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return found.merged()


def _inside(polygon, placements):
    return [place for place in placements if polygon.inside(db.Point(place.x, place.y))]


def _one_net(what, nets):
    if len(set(nets)) != 1:
        raise WellError(f"{what} holds transistors on {', '.join(sorted(set(nets))) or 'no net'}, so it has no one net")
    return nets[0]


def _size(polygon):
    return polygon.area() / 1e6, polygon.perimeter() / 1e3


def cell_wells(plan, cell, prefix=""):
    """The junctions of one plan's own wells, on the cell's nets: each p-well to its deep n-well, each deep
    n-well with its rings to the substrate, and each n-well that no deep n-well holds to the substrate."""
    devices = {device.name: device for device in cell.devices}
    nmos = [place for place in plan.placements if place.kind == "nmos" and devices[place.name].well]
    pmos = [place for place in plan.placements if place.kind == "pmos"]
    deep, nwell = _region(plan, "dnwell"), _region(plan, "nwell")
    junctions, seated = [], set()

    # Deep n-wells, each with the n-well that touches it
    for number, polygon in enumerate(deep.each(), 1):
        footprint = (db.Region(polygon) + nwell.interacting(db.Region(polygon))).merged()
        if footprint.count() != 1:
            raise WellError(f"{cell.name}: deep n-well {number} and its n-well are not one shape")
        outline = next(iter(footprint.each()))
        held = _inside(polygon, nmos)
        cathode = _one_net(f"{cell.name}: deep n-well {number}", [devices[place.name].well for place in held])
        junctions.append(Junction(f"{prefix}deep{number}", "deep", "VSS", cathode, *_size(outline)))

        # P-wells: the deep n-well less its n-well, one for each pocket
        pockets = (db.Region(polygon) - nwell).merged()
        for index, pocket in enumerate(pockets.each(), 1):
            inside = _inside(pocket, nmos)
            if not inside:
                raise WellError(f"{cell.name}: p-well {index} of deep n-well {number} holds no transistor, so nothing ties it")
            anode = _one_net(f"{cell.name}: p-well {index} of deep n-well {number}", [devices[place.name].net("b") for place in inside])
            junctions.append(Junction(f"{prefix}pwell{number}_{index}", "pwell", anode, cathode, *_size(pocket)))
            seated |= {place.name for place in inside}

        # PMOS in the ring's n-well share the deep n-well's net
        for place in _inside(outline, pmos):
            if devices[place.name].net("b") != cathode:
                raise WellError(f"{cell.name}: {place.name} sits in the n-well of deep n-well {number} on {cathode}, "
                                f"but its body is on {devices[place.name].net('b')}")
            seated.add(place.name)

    # N-wells of their own
    for number, polygon in enumerate(nwell.not_interacting(deep).each(), 1):
        inside = _inside(polygon, pmos)
        if not inside:
            raise WellError(f"{cell.name}: n-well {number} holds no PMOS, so nothing ties it")
        cathode = _one_net(f"{cell.name}: n-well {number}", [devices[place.name].net("b") for place in inside])
        junctions.append(Junction(f"{prefix}nwell{number}", "nwell", "VSS", cathode, *_size(polygon)))
        seated |= {place.name for place in inside}

    # Every NMOS with a well and every PMOS must sit in a drawn well
    unseated = sorted({place.name for place in (*nmos, *pmos)} - seated)
    if unseated:
        raise WellError(f"{cell.name}: {', '.join(unseated)} sit in no well of the plan")
    return junctions


def junctions(block):
    """Every well junction of pump2, on pump2's nets, from the layout generator's plans."""
    cell = block.cell("pump2")
    found = cell_wells(pump_layout.plan(block), cell)
    stages = {}
    for instance in cell.instances:
        if instance.cell not in stages:
            stages[instance.cell] = cell_wells(layout.plan(block, instance.cell), block.cell(instance.cell))
        inner = stages[instance.cell]
        pins = dict(instance.pins)
        found += [dataclasses.replace(junction, name=f"{instance.name.lower()}_{junction.name}",
                                      anode=pins.get(junction.anode, junction.anode),
                                      cathode=pins.get(junction.cathode, junction.cathode)) for junction in inner]

    # Leave out a junction with both sides on one net, such as a doubler switch's p-well on VIN in a deep n-well on VIN
    return [junction for junction in found if junction.anode != junction.cathode]


def node(net):
    """A net of pump2 as the benches name it, where the block is instance xdut."""
    return PORT_NODES.get(net, f"xdut.{net.lower()}")


def deck_lines(found):
    """Instance lines of the junctions for a bench, areas in um2 and perimeters in um as the kit's cards take them."""
    return [f"xwell_{junction.name} {node(junction.anode)} {node(junction.cathode)} {junction.model} "
            f"area={junction.area_um2:.6g} perim={junction.perimeter_um:.6g}" for junction in found]


def rearm_lines(found):
    """Control lines that mend each junction's card after every reset, which restores the card. They clear its
    series resistance, and fold its sidewall capacitance into its bottom one at zero bias, because ngspice-45's
    sidewall charge jumps where the junction passes fc x php forward and the start-up transient then stops
    with a timestep too small. The sidewall current is kept."""
    lines = []
    for junction in found:
        card = f"@xwell_{junction.name}:{MODELS[junction.kind][1]}"
        lines += [f"let junction_cj = {card}[cj] + {card}[cjsw] * {junction.perimeter_um:.6g} / {junction.area_um2:.6g}",
                  f"altermod {card}[cj] = $&junction_cj",
                  f"altermod {card}[cjsw] = 0",
                  f"altermod {card}[rs] = 0"]
    return lines
