"""Stage layout generator"""

import dataclasses
import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, layout

METALS = {"metal1", "metal2", "metal3", "metal4", "metal5"}
STUDY = ROOT / "doc" / "startup_study"
DESIGNS = {"pump2": ROOT / "designs" / "pump2.toml",
           "first cut": STUDY / "a_first_cut.toml",
           "doubler": STUDY / "d_doubler.toml"}


@pytest.fixture(scope="module", params=sorted(DESIGNS))
def block(request):
    print(f"design: {request.param}")
    return design.load(DESIGNS[request.param])


@pytest.fixture(scope="module")
def doubler():
    return design.load(DESIGNS["doubler"])


def changed(block, name, **sizes):
    """The block with one device of the stage resized, past the checks of the design file."""
    stage = block.cell("stage")
    devices = tuple(dataclasses.replace(device, **sizes) if device.name == name else device for device in stage.devices)
    cells = tuple(dataclasses.replace(cell, devices=devices) if cell.name == "stage" else cell for cell in block.cells)
    return dataclasses.replace(block, cells=cells)


def rewired(block, name, terminal, net):
    """The block with one terminal of one device of the stage moved to another net."""
    device = next(device for device in block.cell("stage").devices if device.name == name)
    return changed(block, name, pins=tuple((end, net if end == terminal else old) for end, old in device.pins))


def placed(text):
    """{device: {parameter: value}} from the device list of a layout script."""
    found = {}
    for name, model, parameters in re.findall(r"^\s*\{name (\S+) cell \S+ model (\S+) parameters \{([^}]*)\}", text, re.M):
        words = parameters.split()
        found[name] = {"model": model, **dict(zip(words[::2], words[1::2]))}
    return found


def test_every_net_is_labelled_on_metal_as_a_port(block):
    stage = block.cell("stage")
    text = layout.script(block)
    labels = dict(re.findall(r"^\s*label (\S+) c (\S+)\n\s*port make$", text, re.M))
    print(f"labels: {labels}")
    for net in (*stage.ports, *stage.probes, *stage.nets()):
        assert net in labels, f"{net} has no port label"
        assert labels[net] in METALS, f"{net} is labelled on {labels[net]}"


def test_every_device_is_placed_with_its_size(block):
    found = placed(layout.script(block))
    for device in block.cell("stage").devices:
        print(f"{device.name}: {found.get(device.name)}")
        assert device.name in found, f"{device.name} is not placed"
        drawn = found[device.name]
        assert drawn["model"] == device.model
        assert float(drawn["w"]) == pytest.approx(device.width)
        assert float(drawn["l"]) == pytest.approx(device.length)
        if device.kind == "mim":
            assert int(drawn["nx"]) * int(drawn["ny"]) == device.count
        else:
            assert int(drawn["nf"]) == device.count


def drawn_rects(text):
    """(layer, x0, y0, x1, y1) of every ginkgo::rect line of a layout script, in um."""
    return [(layer, *map(float, corners))
            for layer, *corners in re.findall(r"^\s*ginkgo::rect (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)]


def test_every_drawn_rectangle_has_area(block):
    rects = drawn_rects(layout.script(block))
    empty = [rect for rect in rects if rect[3] <= rect[1] or rect[4] <= rect[2]]
    print(f"{len(rects)} rectangles, {len(empty)} with no area: {empty}")
    assert rects, "the script draws no rectangle"
    assert not empty


@pytest.mark.parametrize("corners, words", [
    ((0, 0, 0, 500), "has no area"),
    ((0, 0, 1, 500), None),
    ((0, 0, 260, 0), "has no area"),
    ((0, 0, 260, 1), None),
    ((130, 0, -130, 500), "is inverted"),
    ((0, 500, 260, 0), "is inverted"),
])
def test_plan_refuses_a_rectangle_without_area(corners, words):
    rect = layout.Rect("metal2", *corners)
    print(f"{rect}: {words or 'accepted'}")
    if words is None:
        assert layout.Plan("stage", [], [rect], []).rects == [rect]
    else:
        with pytest.raises(layout.LayoutError, match=words):
            layout.Plan("stage", [], [rect], [])


def test_plan_refuses_a_jog_of_zero_length(doubler, monkeypatch):
    # Deliberate test bug, in this test's process only: the wire helper as it was before
    # it dropped wires between equal heights
    def upright(layer, x, width, y0, y1):
        return [layout.Rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))]

    print("wires between equal heights drawn as before, with no area")
    monkeypatch.setattr(layout, "_upright", upright)
    with pytest.raises(layout.LayoutError, match="metal2 .* has no area"):
        layout.plan(doubler)


@pytest.mark.parametrize("name, sizes, words", [
    ("MN1", {"width": 0.4}, "below 0.42 um"),
    ("MP2", {"length": 0.3}, "below 0.35 um"),
    ("MP2", {"width": 3.99}, "no room for the source tracks"),
    ("MN2", {"width": 0.58}, "no room for the source vias"),
    ("MGA", {"width": 0.58}, "no room for the source vias"),
    ("MGB", {"length": 0.34}, "below 0.35 um"),
    ("MN1", {"count": 0}, "at least 1"),
    ("C1", {"width": 31.0}, "outside 2.0 to 30.0 um"),
    ("CGA", {"width": 30.01}, "outside 2.0 to 30.0 um"),
    ("CGB", {"length": 1.99}, "outside 2.0 to 30.0 um"),
    ("MP1", {"width": 12.345}, "not a multiple of 0.01 um"),
])
def test_bad_size_is_refused_before_drawing(doubler, tmp_path, name, sizes, words):
    print(f"{name} with {sizes}")
    with pytest.raises(layout.LayoutError, match=re.escape(words)):
        layout.build(changed(doubler, name, **sizes), tmp_path, report=print)
    assert not list(tmp_path.rglob("*.tcl")), "a script was written for a refused size"


@pytest.mark.parametrize("name, sizes", [
    ("MN2", {"width": 0.59}),
    ("MGA", {"width": 0.59, "count": 3}),
    ("MP2", {"width": 4.0}),
    ("CGB", {"width": 30.0, "length": 2.0}),
])
def test_size_at_a_limit_is_planned(doubler, name, sizes):
    print(f"{name} with {sizes}")
    drawing = layout.plan(changed(doubler, name, **sizes))
    assert name in {placement.name for placement in drawing.placements}


def test_booster_plates_on_the_clock_phases_are_refused(tmp_path):
    block = design.load(STUDY / "c_phases.toml")
    print("c_phases: booster bottom plates on CKA and CKB")
    with pytest.raises(layout.LayoutError, match="must be a net of its own"):
        layout.build(block, tmp_path, report=print)
    assert not list(tmp_path.rglob("*.tcl"))


@pytest.mark.parametrize("moves, words", [
    ([("MGA", "b", "GB")], "share a p-well"),
    ([("MGA", "b", "N1"), ("MN1", "b", "N1")], "tapped onto IN or onto its gate track GB"),
    ([("MGB", "g", "GB")], "its gate must be on GA, the other booster node"),
    ([("MN2", "g", "GB")], "must be on the two booster nodes"),
    ([("MP1", "g", "GB")], "its gate must be on N2, the other flying node"),
    ([("CGA", "top", "BA")], "must be the drain of one NMOS"),
    ([("CGA", "top", "GB")], "top plates on one net"),
    ([("MGB", "s", "OUT")], "every NMOS must have its source on one net"),
])
def test_unsupported_wiring_is_refused_before_drawing(doubler, tmp_path, moves, words):
    block = doubler
    for name, terminal, net in moves:
        print(f"{name}: {terminal} on {net}")
        block = rewired(block, name, terminal, net)
    with pytest.raises(layout.LayoutError, match=re.escape(words)):
        layout.build(block, tmp_path, report=print)
    assert not list(tmp_path.rglob("*.tcl"))


def test_a_stage_with_one_booster_is_refused(doubler):
    stage = doubler.cell("stage")
    devices = tuple(device for device in stage.devices if device.name not in ("CGB", "MGB"))
    block = dataclasses.replace(doubler, cells=(dataclasses.replace(stage, devices=devices),))
    print(f"stage of {', '.join(device.name for device in devices)}")
    with pytest.raises(layout.LayoutError, match="maybe two gate boosters"):
        layout.plan(block)


def with_bodies(block, terminal):
    """The block with every NMOS body on the net of another of its terminals."""
    for device in block.cell("stage").devices:
        if device.kind == "nmos":
            block = rewired(block, device.name, "b", device.net(terminal))
    return block


@pytest.mark.parametrize("terminal", ["g", "s"])
def test_body_taps_follow_the_description(block, terminal):
    drawing = layout.plan(with_bodies(block, terminal))
    source = next(label.y for label in drawing.labels if label.text == "IN")
    found = [rect for rect in drawing.rects if rect.layer == "mcon" and rect.y0 + rect.y1 == 2 * source]
    nmos = sum(device.kind == "nmos" for device in block.cell("stage").devices)
    print(f"NMOS bodies on their {terminal} net: {len(found)} taps on the IN track, {nmos} NMOS")
    assert len(found) == (nmos if terminal == "s" else 0)


SIZINGS = {
    "first cut": ("first cut", {}),
    "doubler, 6 um boosters": ("doubler", {}),
    "doubler, 10 um boosters": ("doubler", {"CGA": {"width": 10.0, "length": 10.0}, "CGB": {"width": 10.0, "length": 10.0}}),
    "doubler, 20 um flying units": ("doubler", {"C1": {"width": 20.0, "length": 20.0}, "C2": {"width": 20.0, "length": 20.0}}),
}


@pytest.mark.parametrize("sizing", sorted(SIZINGS))
def test_magic_draws_the_planned_stage(sizing, tmp_path):
    """Needs Magic and the kit; where either is missing this fails."""
    import klayout.db as db

    name, sizes = SIZINGS[sizing]
    block = design.load(DESIGNS[name])
    for device, size in sizes.items():
        block = changed(block, device, **size)
    print(f"drawing stage ({sizing}) with Magic into {tmp_path}")
    path = next(path for path in layout.build(block, tmp_path, report=print) if path.suffix == ".gds")
    assert path.is_file(), "no GDS came out"
    gds = db.Layout()
    gds.read(str(path))
    top = gds.cell("stage")
    assert top is not None, "the GDS has no cell stage"

    # Bounding box
    box = top.bbox()
    drawn = tuple(round(value * gds.dbu * 1000) for value in (box.left, box.bottom, box.right, box.top))
    planned = layout.plan(block).box
    print(f"planned box {planned} nm, drawn box {drawn} nm")
    assert drawn == planned

    # Devices and labels
    stage = block.cell("stage")
    cells = {gds.cell(instance.cell_index).name for instance in top.each_inst()}
    print(f"device cells in the GDS: {sorted(cells)}")
    assert cells == {f"stage_{device.name}" for device in stage.devices}
    texts = set()
    for index in gds.layer_indexes():
        texts |= {text.string for text in db.Texts(top.shapes(index)).each()}
    print(f"labels in the GDS: {sorted(texts)}")
    assert {*stage.ports, *stage.probes, *stage.nets()} <= texts
