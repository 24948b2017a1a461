"""Layout of the whole pump2 block"""

import dataclasses
import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, layout, model, pump_layout

METALS = {"metal1", "metal2", "metal3", "metal4", "metal5"}
PUMP2 = ROOT / "designs" / "pump2.toml"


@pytest.fixture(scope="module")
def block():
    return design.load(PUMP2)


def resized(block, name, cell="pump2", **sizes):
    """The block with one device of one cell resized, past the checks of the design file."""
    found = block.cell(cell)
    devices = tuple(dataclasses.replace(device, **sizes) if device.name == name else device for device in found.devices)
    assert name in {device.name for device in found.devices}, f"{cell} has no device {name}"
    cells = tuple(dataclasses.replace(item, devices=devices) if item.name == cell else item for item in block.cells)
    return dataclasses.replace(block, cells=cells)


def with_sizing(block, path, **values):
    """The block described again with one table of its sizing changed."""
    data = {"request": dict(block.request), "sizing": _copy(block.sizing), "bench": dict(block.bench)}
    table = data["sizing"]
    for key in path:
        table = table[key]
    table.update(values)
    return design.describe("pump2", data)


def _copy(table):
    return {key: _copy(value) if isinstance(value, dict) else value for key, value in table.items()}


def test_every_port_and_probed_net_is_labelled_on_metal_in_the_top_cell(block):
    drawing = pump_layout.plan(block)
    labels = {label.text: label.layer for label in drawing.labels}
    cell = block.cell("pump2")
    print(f"labels: {labels}")
    for net in (*cell.ports, *cell.probes):
        text = pump_layout.probe_label(net)
        assert text in labels, f"{net} has no label in the top cell"
        assert labels[text] in METALS, f"{net} is labelled on {labels[text]}"
    # Each label sits on a shape of its own layer drawn in the top cell
    for label in drawing.labels:
        under = [rect for rect in drawing.rects if rect.layer == label.layer
                 and rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1]
        assert under, f"{label.text} at ({label.x}, {label.y}) lies on no {label.layer} of the top cell"


def test_the_benches_probe_only_labelled_nets(block):
    texts = {label.text.lower() for label in pump_layout.plan(block).labels}
    for bench in ("steady", "startup", "leak"):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        probed = {name.replace(".", "_") for name in re.findall(r"xdut\.([a-z0-9_.]+)", deck, re.I)}
        print(f"{bench} probes {sorted(probed)}")
        assert probed <= texts, f"{bench} probes {sorted(probed - texts)}, which have no label in the top cell"


def test_no_shape_of_zero_width_or_height(block):
    drawing = pump_layout.plan(block)
    print(f"{len(drawing.rects)} shapes")
    assert all(rect.x1 > rect.x0 and rect.y1 > rect.y0 for rect in drawing.rects)


def test_every_device_is_placed_once_with_its_size(block):
    drawing = pump_layout.plan(block)
    placed = {placement.name: placement for placement in drawing.placements}
    devices = block.cell("pump2").devices
    assert sorted(placed) == sorted(device.name for device in devices)
    for device in devices:
        parameters = dict(placed[device.name].parameters)
        assert float(parameters["w"]) == device.width and float(parameters["l"]) == device.length
        assert parameters.get("nf", parameters.get("nx", 1) * parameters.get("ny", 1)) == device.count
    assert [(instance.name, instance.flip) for instance in drawing.instances] == [("XS1", False), ("XS2", True)]


def test_the_row_transistors_take_poly_contacts_beside_the_channel_only(block):
    for placement in pump_layout.plan(block).placements:
        if placement.kind == "mim":
            continue
        parameters = dict(placement.parameters)
        print(placement.name, parameters["topc"], parameters["botc"])
        assert (parameters["topc"], parameters["botc"]) == ((0, 1) if placement.kind == "nmos" else (1, 0))


def test_area_is_the_plan_of_the_whole_block(block):
    x0, y0, x1, y1 = pump_layout.plan(block).box
    by_hand = (x1 - x0) / 1000 * (y1 - y0) / 1000
    print(f"plan box {x1 - x0} nm by {y1 - y0} nm: {by_hand:,.1f} um2")
    assert model.block_area(block) == pytest.approx(by_hand, rel=1e-12)
    # Two stage cells alone are smaller than the block, which holds the doubler's band and the clock path too
    assert model.block_area(block) > 2 * model.stage_area(block)


# Sizes the floorplan cannot draw, each just past its limit, and the same just inside it

@pytest.mark.parametrize("name, sizes, words", [
    ("MNX0", {"width": 0.41}, "below 0.42 um"),
    ("MPA2", {"length": 0.34}, "below 0.35 um"),
    ("MNA1", {"count": 0}, "at least 1"),
    ("MPD1", {"width": 8.005}, "not a multiple of 0.01 um"),
])
def test_bad_transistor_is_refused_before_drawing(block, tmp_path, name, sizes, words):
    print(f"{name} with {sizes}")
    with pytest.raises(layout.LayoutError, match=re.escape(words)):
        pump_layout.build(resized(block, name, **sizes), tmp_path, report=print)
    assert not list(tmp_path.rglob("*.tcl")), "a script was written for a refused size"


@pytest.mark.parametrize("name, sizes", [("MNX0", {"width": 0.42}), ("MPA2", {"length": 0.35}), ("MPD1", {"width": 8.01})])
def test_transistor_at_a_limit_is_planned(block, name, sizes):
    drawing = pump_layout.plan(resized(block, name, **sizes))
    assert name in {placement.name for placement in drawing.placements}


# The doubler's capacitors: CD2 has 57.78 um between the drop of DN2 and the PHB stub, which two columns
# of 26.43 um units fill exactly (2 x (26.43 + 3.06) - 1.2 um); 26.44 um units do not fit
@pytest.mark.parametrize("side, fits", [(26.43, True), (26.44, False)])
def test_doubler_capacitor_just_inside_and_past_its_room(block, side, fits):
    changed = with_sizing(block, ("doubler", "flying"), width=side, length=side)
    print(f"doubler units of {side} um")
    if fits:
        assert {"CD1", "CD2"} <= {placement.name for placement in pump_layout.plan(changed).placements}
    else:
        with pytest.raises(layout.LayoutError, match="does not fit"):
            pump_layout.plan(changed)


@pytest.mark.parametrize("key, value, words", [
    ("plate_gate", "vin", "plate_gate = 'vb' only"),
    ("middle_input", "phase", "middle_input = 'plate' only"),
    ("boost_chain", 2, "boost_chain = 1 only"),
    ("vb_nmos_stack", 2, "vb_nmos_stack = 1 only"),
])
def test_a_topology_the_floorplan_does_not_draw_is_refused(block, key, value, words):
    data = {"request": dict(block.request), "sizing": _copy(block.sizing), "bench": dict(block.bench)}
    data["sizing"][key] = value
    if key == "boost_chain":
        data["sizing"]["buffer"]["boost_first"] = dict(data["sizing"]["buffer"]["boost"])
    changed = design.describe("pump2", data)
    print(f"{key} = {value}")
    with pytest.raises(layout.LayoutError, match=re.escape(words)):
        pump_layout.plan(changed)


def test_an_nmos_in_the_wrong_well_is_refused(block):
    device = next(device for device in block.cell("pump2").devices if device.name == "MNX0")
    changed = resized(block, "MNX0", well="VB")
    print(f"MNX0 in a deep n-well on VB, not {device.well}")
    with pytest.raises(layout.LayoutError, match="deep n-well is on VIN, not VB"):
        pump_layout.plan(changed)


def test_unknown_or_bad_settings_are_refused(block):
    with pytest.raises(layout.LayoutError, match="unknown pump2 layout settings: gap"):
        pump_layout.plan(block, {"gap": 1.0})
    with pytest.raises(layout.LayoutError, match="positive numbers of um: strap"):
        pump_layout.plan(block, {"strap": 0})
    with pytest.raises(layout.LayoutError, match="positive numbers of um: track"):
        pump_layout.plan(block, {"track": True})


def test_crossing_wires_in_the_channel_are_refused():
    upper = [pump_layout.Pin("A", 0, 100, -1), pump_layout.Pin("B", 2000, 100, -1)]
    lower = [pump_layout.Pin("B", 100, -100, 1), pump_layout.Pin("A", 2100, -100, 1)]
    print("A above B at x = 0, B above A at x = 2 um")
    with pytest.raises(layout.LayoutError, match="cycle"):
        pump_layout._order(upper + lower, ["A", "B"])
    # Apart by a wire pitch, they do not meet, and either order is taken
    apart = [pump_layout.Pin("B", pump_layout.WIRE_PITCH, -100, 1), pump_layout.Pin("A", 2000 + pump_layout.WIRE_PITCH, -100, 1)]
    assert sorted(pump_layout._order(upper + apart, ["A", "B"])) == ["A", "B"]


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_a_wire_from_above_ends_above_the_one_below_it_in_both_orders(first, second):
    pins = [pump_layout.Pin(first, 0, 100, -1), pump_layout.Pin(second, 100, -100, 1)]
    order = pump_layout._order(pins, [second, first])
    print(f"{first} from above meets {second} from below: tracks {order}")
    assert order.index(first) < order.index(second)


# The plan against the GDS that Magic draws, at two sizings

SIZINGS = {
    "pump2": {},
    "narrower doubler and wider plate drivers": {("doubler", "flying"): {"width": 20.0, "length": 20.0},
                                                 ("buffer", "last"): {"pmos_width": 8.0, "nmos_width": 1.5, "fingers": 7}},
}


@pytest.mark.parametrize("name", sorted(SIZINGS))
def test_magic_draws_the_planned_block(block, name, tmp_path):
    """Needs Magic and the kit; where either is missing this fails."""
    import klayout.db as db

    changed = block
    for path, values in SIZINGS[name].items():
        changed = with_sizing(changed, path, **values)
    print(f"drawing pump2 ({name}) with Magic into {tmp_path}")
    layout.build(changed, tmp_path, "stage", report=print)
    path = next(path for path in pump_layout.build(changed, tmp_path, report=print) if path.suffix == ".gds")
    gds = db.Layout()
    gds.read(str(path))
    top = gds.cell("pump2")
    assert top is not None, "the GDS has no cell pump2"
    box = top.bbox()
    drawn = tuple(round(value * gds.dbu * 1000) for value in (box.left, box.bottom, box.right, box.top))
    planned = pump_layout.plan(changed).box
    print(f"planned box {planned} nm, drawn box {drawn} nm")
    assert drawn == planned

    cells = {gds.cell(instance.cell_index).name for instance in top.each_inst()}
    print(f"cells placed in pump2: {sorted(cells)}")
    assert cells == {"stage", *(f"pump2_{device.name}" for device in changed.cell("pump2").devices)}
    texts = set()
    for index in gds.layer_indexes():
        texts |= {text.string for text in db.Texts(top.shapes(index)).each()}
    print(f"labels in the top cell: {sorted(texts)}")
    cell = changed.cell("pump2")
    assert {pump_layout.probe_label(net) for net in (*cell.ports, *cell.probes)} <= texts


def test_the_channel_keeps_each_clock_net_on_vin_off_its_inverter_output_and_its_other_phase(block):
    cell = block.cell("pump2")
    phase, clocks = pump_layout.phases(cell), pump_layout.clock_nets(cell)
    drawn = pump_layout.tracks(block)
    order = [net for net, _, _ in drawn]
    spans = {net: span for net, _, span in drawn}
    print(f"tracks from the top: {order}")
    assert {"PHA", "PHB", "A1", "DB", "B1", "DA", "A0", "CKT"} <= set(order)
    assert [height for _, height, _ in drawn] == sorted((height for _, height, _ in drawn), reverse=True)
    assert pump_layout.clashes(order, spans, phase, clocks) == []

    # Planted: A1 moved next to DB, its own inverter's input, with their spans overlapping
    planted = [net for net in order if net != "A1"]
    planted.insert(planted.index("DB") + 1, "A1")
    spans = {**spans, "A1": spans["DB"]}
    print(f"planted order: {planted}")
    assert ("DB", "A1") in pump_layout.clashes(planted, spans, phase, clocks)


def test_phases_follow_the_inverters_and_the_capacitors(block):
    phase = pump_layout.phases(block.cell("pump2"))
    print(phase)
    # An inverter's input and output differ, a capacitor's plates agree, and the two plate drivers' outputs differ
    assert phase["A1"] != phase["DB"] and phase["B1"] != phase["DA"]
    assert phase["DN1"] == phase["DB"] and phase["DN2"] == phase["DA"]
    assert phase["PHA"] != phase["PHB"] and phase["DA"] != phase["DB"]
    assert not set(pump_layout.SUPPLIES) & set(phase)


@pytest.mark.parametrize("nets", [["A", "B", "VIN"], ["B", "VIN", "A"]])
def test_free_tracks_keep_a_clock_net_off_one_of_the_other_phase(nets):
    order = pump_layout._order([], nets, phase={"A": 0, "B": 1}, clocks={"A"})
    print(f"free nets {nets}: tracks {order}")
    assert abs(order.index("A") - order.index("B")) > 1


@pytest.mark.parametrize("gap, clash", [(0, True), (10, False)])
def test_tracks_that_do_not_overlap_may_lie_together(gap, clash):
    """A lies above B by its wires; they clash only where their spans overlap, here by 10 nm or not at all."""
    pins = [pump_layout.Pin("A", 0, 100, -1), pump_layout.Pin("B", 100, -100, 1)]
    spans = {"A": (0, 1000), "B": (990 + gap, 3000)}
    print(f"spans {spans}")
    if clash:
        with pytest.raises(layout.LayoutError, match="no order"):
            pump_layout._order(pins, ["A", "B"], spans, {"A": 0, "B": 1}, {"A"})
    else:
        assert pump_layout._order(pins, ["A", "B"], spans, {"A": 0, "B": 1}, {"A"}) == ["A", "B"]


def test_a_clash_is_undone_by_an_earlier_choice():
    """Preferred first, A then B would clash; the search puts the supply between them."""
    pins = [pump_layout.Pin("A", 0, 100, -1), pump_layout.Pin("A", 0, 100, -1), pump_layout.Pin("VSS", 5000, 100, -1)]
    order = pump_layout._order(pins, ["A", "B", "VSS"], None, {"A": 0, "B": 1}, {"A", "B"})
    print(f"tracks {order}")
    assert order in (["A", "VSS", "B"], ["B", "VSS", "A"])


def test_every_shape_is_written_once(block):
    for drawing in (pump_layout.plan(block), layout.plan(block, "stage")):
        seen = set()
        twice = [rect for rect in drawing.rects if rect in seen or seen.add(rect)]
        print(f"{drawing.cell}: {len(drawing.rects)} shapes, {len(twice)} written twice")
        assert twice == []


def test_the_kit_drawn_nwells_are_held_but_not_painted(block):
    drawing = pump_layout.plan(block)
    script = layout.render(drawing)
    held = [rect for rect in drawing.kit_rects if rect.layer == "nwell"]
    pmos = [device for device in block.cell("pump2").devices if device.kind == "pmos" and device.net("b") != "VB"]
    print(f"{len(held)} n-wells held for {len(pmos)} PMOS in n-wells of their own")
    assert len(held) == len(pmos)
    painted = script.count("ginkgo::rect nwell ")
    assert painted == sum(rect.layer == "nwell" for rect in drawing.rects)
    for rect in held:
        assert f"ginkgo::rect nwell {layout.um(rect.x0)} {layout.um(rect.y0)} " not in script
    # Each held n-well still bounds the block and seats its PMOS for the junctions
    assert drawing.box[1] <= min(rect.y0 for rect in held)


def test_each_pwell_is_closed_down_onto_its_transistor(block):
    """The n-well above each gate-tied NMOS in a deep n-well starts cell_gap above its tap ring, or the ring
    of the deep n-well does where that is nearer."""
    drawing = pump_layout.plan(block)
    gap = layout.nm(pump_layout.DEFAULTS["cell_gap"])
    wells = [rect for rect in drawing.rects if rect.layer == "nwell"]
    deep = {device.name for device in block.cell("pump2").devices if device.kind == "nmos" and device.well}
    deep_nmos = [place for place in drawing.placements if place.name in deep]
    assert deep_nmos
    for place in deep_nmos:
        ring_top = place.y + place.shape.outer[1]
        above = [rect.y0 for rect in wells if rect.x0 <= place.x <= rect.x1 and rect.y0 >= ring_top]
        print(f"{place.name}: ring top {ring_top} nm, nearest n-well above at {min(above)} nm")
        assert min(above) - ring_top <= gap
        # No n-well reaches into the gap around the ring
        assert not [rect for rect in wells if rect.x0 < place.x < rect.x1 and ring_top < rect.y0 < ring_top + gap]


def test_drawn_tracks_that_clash_are_refused(block, monkeypatch):
    """Planted: the order is moved after its search, putting A1 under DB, so only the check on the drawn tracks sees it."""
    chosen = pump_layout._order

    def moved(*arguments, **keywords):
        order = [net for net in chosen(*arguments, **keywords) if net != "A1"]
        order.insert(order.index("DB") + 1, "A1")
        return order

    monkeypatch.setattr(pump_layout, "_order", moved)
    with pytest.raises(layout.LayoutError, match="DB and A1 lie together"):
        pump_layout.plan(block)
