"""Stage layout generator"""

import dataclasses
import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, layout

METALS = {"metal1", "metal2", "metal3", "metal4", "metal5"}


@pytest.fixture(scope="module")
def block():
    return design.load(ROOT / "designs" / "pump2.toml")


def changed(block, name, **sizes):
    """The block with one device of the stage resized, past the checks of the design file."""
    stage = block.cell("stage")
    devices = tuple(dataclasses.replace(device, **sizes) if device.name == name else device for device in stage.devices)
    cells = tuple(dataclasses.replace(cell, devices=devices) if cell.name == "stage" else cell for cell in block.cells)
    return dataclasses.replace(block, cells=cells)


def placed(text):
    """{device: {parameter: value}} from the device list of a layout script."""
    found = {}
    for name, model, parameters in re.findall(r"^\s*\{name (\S+) cell \S+ model (\S+) parameters \{([^}]*)\}", text, re.M):
        words = parameters.split()
        found[name] = {"model": model, **dict(zip(words[::2], words[1::2]))}
    return found


def test_every_port_and_probe_is_labelled_on_metal(block):
    stage = block.cell("stage")
    text = layout.script(block)
    labels = dict(re.findall(r"^\s*label (\S+) c (\S+)\n\s*port make$", text, re.M))
    print(f"labels: {labels}")
    for net in (*stage.ports, *stage.probes):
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


@pytest.mark.parametrize("name, sizes, words", [
    ("MN1", {"width": 0.4}, "below 0.42 um"),
    ("MP2", {"length": 0.3}, "below 0.35 um"),
    ("MN2", {"width": 2.0}, "no room for the source tracks"),
    ("MN1", {"count": 0}, "at least 1"),
    ("C1", {"width": 31.0}, "outside 2.0 to 30.0 um"),
    ("MP1", {"width": 12.345}, "not a multiple of 0.01 um"),
])
def test_bad_size_is_refused_before_drawing(block, tmp_path, name, sizes, words):
    print(f"{name} with {sizes}")
    with pytest.raises(layout.LayoutError, match=re.escape(words)):
        layout.build(changed(block, name, **sizes), tmp_path, report=print)
    assert not list(tmp_path.rglob("*.tcl")), "a script was written for a refused size"


def with_bodies(block, terminal):
    """The block with both NMOS bodies on the net of another of their terminals."""
    for device in block.cell("stage").devices:
        if device.kind == "nmos":
            pins = tuple((end, device.net(terminal) if end == "b" else net) for end, net in device.pins)
            block = changed(block, device.name, pins=pins)
    return block


@pytest.mark.parametrize("terminal, taps", [("g", 0), ("s", 2)])
def test_body_taps_follow_the_description(block, terminal, taps):
    drawing = layout.plan(with_bodies(block, terminal))
    source = next(label.y for label in drawing.labels if label.text == "IN")
    found = [rect for rect in drawing.rects if rect.layer == "mcon" and rect.y0 + rect.y1 == 2 * source]
    print(f"NMOS bodies on their {terminal} net: {len(found)} taps on the IN track")
    assert len(found) == taps


def test_magic_draws_the_stage(block, tmp_path):
    """Needs Magic and the kit; where either is missing this fails."""
    import klayout.db as db

    print(f"drawing stage with Magic into {tmp_path}")
    path = next(path for path in layout.build(block, tmp_path, report=print) if path.suffix == ".gds")
    assert path.is_file(), "no GDS came out"
    gds = db.Layout()
    gds.read(str(path))
    top = gds.cell("stage")
    assert top is not None, "the GDS has no cell stage"
    texts = set()
    for index in gds.layer_indexes():
        texts |= {text.string for text in db.Texts(top.shapes(index)).each()}
    print(f"labels in the GDS: {sorted(texts)}")
    stage = block.cell("stage")
    assert {*stage.ports, *stage.probes} <= texts
