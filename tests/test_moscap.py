"""MOS capacitors under stage 2's flying capacitors"""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from ginkgo_pump import design, devices, layout, model, netlist, pump_layout, sizing, wells

PUMP2 = ROOT / "designs" / "pump2.toml"
VARIANT = ROOT / "tests" / "cases" / "designs" / "pump2_moscap.toml"
TABLE = tomllib.loads(VARIANT.read_text())["sizing"]["moscap"]


@pytest.fixture(scope="module")
def block():
    return design.load(VARIANT)


@pytest.fixture(scope="module")
def committed():
    return design.load(PUMP2)


def with_table(table):
    """The committed design's tables with [sizing.moscap] set to table."""
    data = tomllib.loads(PUMP2.read_text())
    data["sizing"]["moscap"] = table
    return data


def described(**sizes):
    return design.describe("pump2", with_table({**TABLE, **sizes}))


def changed(block, name, **values):
    """The block with one device of stage2 changed, past the checks of the design file."""
    parts = tuple(dataclasses.replace(device, **values) if device.name == name else device for device in block.cell("stage2").devices)
    return with_devices(block, parts)


def with_devices(block, parts):
    cells = tuple(dataclasses.replace(cell, devices=parts) if cell.name == "stage2" else cell for cell in block.cells)
    return dataclasses.replace(block, cells=cells)


# Description

def test_each_unit_of_stage_2_carries_one_mos_capacitor(block):
    stage, second = block.cell("stage"), block.cell("stage2")
    added = [device for device in second.devices if device not in stage.devices]
    print("\n".join(f"{device.name} {device.pins} well {device.well}" for device in added))
    assert second.devices[:len(stage.devices)] == stage.devices
    assert (second.ports, second.probes) == (stage.ports, stage.probes)
    assert [device.name for device in added] == [f"MC{side}_{unit}" for side in (1, 2) for unit in range(4)]
    for device in added:
        node, plate = ("N1", "CKA") if device.name.startswith("MC1") else ("N2", "CKB")
        assert device.model == design.NMOS
        assert dict(device.pins) == {"d": plate, "g": node, "s": plate, "b": plate}
        assert device.well == plate
        assert (device.width, device.length, device.count) == (TABLE["width"], TABLE["length"], TABLE["fingers"])
    cells = {instance.name: instance.cell for instance in block.cell("pump2").instances}
    assert cells == {"XS1": "stage", "XS2": "stage2"}


@pytest.mark.parametrize("sizes, bad, good, words", [
    ({}, {"length": 0.349}, {"length": 0.35}, "length 0.349 um is below 0.35 um"),
    ({}, {"width": 0.419}, {"width": 0.42}, "width 0.419 um is below 0.42 um"),
    ({"fingers": 1}, {"length": 20.21}, {"length": 20.2}, "length 20.21 um is above 20.2 um"),
])
def test_sizes_just_past_the_kit_models_are_refused(sizes, bad, good, words):
    print(f"{bad} refused, {good} taken")
    with pytest.raises(design.DesignError, match=re.escape(words)):
        described(**sizes, **bad)
    assert described(**sizes, **good).cell("stage2")


def test_a_mos_capacitor_at_the_kit_limits_is_planned():
    block = described(width=0.42, length=0.35, fingers=1)
    drawing = layout.plan(block, "stage2")
    placed = {placement.name: dict(placement.parameters) for placement in drawing.placements if placement.name.startswith("MC")}
    print(placed)
    assert len(placed) == 8
    assert all((parameters["w"], parameters["l"], parameters["nf"]) == ("0.42", "0.35", 1) for parameters in placed.values())
    assert drawing.box == layout.plan(block, "stage").box
    assert [instance.cell for instance in pump_layout.plan(block).instances] == ["stage", "stage2"]


@pytest.mark.parametrize("table, words", [
    (3.0, "the [sizing.moscap] table is missing"),
    ({"width": 25.3, "length": 11.8}, "fingers must be a whole number"),
    ({"width": "wide", "length": 11.8, "fingers": 2}, "width must be a positive number"),
    ({"width": 25.3, "length": 11.8, "fingers": 0}, "fingers must be a whole number"),
])
def test_a_missing_or_garbled_table_is_refused(table, words):
    print(f"[sizing.moscap] = {table!r}")
    with pytest.raises(design.DesignError, match=re.escape(words)):
        design.describe("pump2", with_table(table))


# Floorplan

# Under stage 2's C1 the upper row has 26.8 um from the gap between the rows to the deep n-well's room at the stage's
# edge, which a finger of 25.37 um fills with its tap ring; each column has 25.51 um across, which two fingers of
# 11.81 um fill
@pytest.mark.parametrize("sizes, fits, words", [
    ({"width": 25.37}, True, ""), ({"width": 25.38}, False, "along does not fit"),
    ({"length": 11.81}, True, ""), ({"length": 11.82}, False, "across does not fit"),
])
def test_a_size_just_past_the_room_under_a_unit_is_refused_before_drawing(sizes, fits, words, tmp_path):
    block = described(**sizes)
    print(f"MOS capacitors of {sizes}")
    if fits:
        assert len([placement for placement in layout.plan(block, "stage2").placements if placement.name.startswith("MC")]) == 8
        return
    with pytest.raises(layout.LayoutError, match=words):
        layout.build(block, tmp_path, "stage2", report=print)
    assert not list(tmp_path.rglob("*.tcl")), "a script was written for a refused size"


@pytest.mark.parametrize("values, words", [
    ({"width": 0.41}, "below 0.42 um"),
    ({"length": 0.34}, "below 0.35 um"),
    ({"length": 20.3, "count": 1}, "above 20.2 um"),
    ({"width": 25.305}, "not a multiple of 0.01 um"),
])
def test_the_layout_refuses_a_size_the_description_did_not_check(block, values, words, tmp_path):
    changed_block = block
    for name in (device.name for device in block.cell("stage2").devices if device.name.startswith("MC")):
        changed_block = changed(changed_block, name, **values)
    print(f"every MOS capacitor with {values}")
    with pytest.raises(layout.LayoutError, match=re.escape(words)):
        layout.build(changed_block, tmp_path, "stage2", report=print)
    assert not list(tmp_path.rglob("*.tcl"))


def test_a_capacitor_with_mos_capacitors_under_some_units_only_is_refused(block):
    partial = with_devices(block, tuple(device for device in block.cell("stage2").devices if device.name != "MC1_3"))
    print("MC1_3 left out")
    with pytest.raises(layout.LayoutError, match="under every unit or under none"):
        layout.plan(partial, "stage2")


def test_a_miswired_mos_capacitor_is_refused(block):
    device = next(device for device in block.cell("stage2").devices if device.name == "MC1_0")
    pins = tuple((terminal, "N2" if terminal == "g" else net) for terminal, net in device.pins)
    with pytest.raises(layout.LayoutError, match="has its gate on N1"):
        layout.plan(changed(block, "MC1_0", pins=pins), "stage2")


def test_stage_2_keeps_the_stage_box_pads_and_labels(block):
    stage, second = layout.plan(block, "stage"), layout.plan(block, "stage2")
    print(f"box {second.box}, pads {second.pads}")
    assert (second.box, second.pads, second.labels) == (stage.box, stage.pads, stage.labels)
    # Each capacitor's MOS capacitors lie in a deep n-well of their own, dnwell.3 from the stage's
    deep = [rect for rect in second.rects if rect.layer == "dnwell"]
    assert len(deep) == 3
    middle, *sides = sorted(deep, key=lambda rect: abs(rect.x0 + rect.x1))
    for rect in sides:
        gap = max(middle.x0 - rect.x1, rect.x0 - middle.x1)
        print(f"deep n-well {rect}: {gap} nm from the stage's")
        assert gap >= layout.DNW_SPACE


def test_a_design_without_the_table_is_unchanged(block, committed):
    assert [cell.name for cell in committed.cells] == ["stage", "pump2"]
    assert {instance.cell for instance in committed.cell("pump2").instances} == {"stage"}
    assert block.cell("stage") == committed.cell("stage")
    assert layout.script(block, "stage") == layout.script(committed, "stage")

    # The block's netlist differs by stage 2's own cell and the instance that takes it, and by nothing else
    text = netlist.cell_netlist(block, "pump2")
    own = re.search(r"\.subckt stage2 .*?\.ends stage2\n", text, re.S)[0]
    print(f"stage2's subcircuit: {len(own.splitlines())} lines")
    assert text.replace(own, "").replace(" stage2\n", " stage\n") == netlist.cell_netlist(committed, "pump2")


def test_the_benches_carry_the_deep_nwells_of_the_mos_capacitors(block):
    found = wells.junctions(block)
    added = [junction for junction in found if junction.name.startswith("xs2") and junction.cathode in ("PHA", "PHB")]
    print("\n".join(str(junction) for junction in added))
    assert sorted((junction.kind, junction.anode, junction.cathode) for junction in added) == [("deep", "VSS", "PHA"), ("deep", "VSS", "PHB")]

    # Each with the area of its deep n-well and ring as planned, by hand
    outside = layout.nm(layout.DEFAULTS["ring_outside"])
    drawing = layout.plan(block, "stage2")
    planned = sorted((rect.x1 - rect.x0 + 2 * outside) * (rect.y1 - rect.y0 + 2 * outside) / 1e6
                     for rect in drawing.rects if rect.layer == "dnwell" and rect.x0 != -rect.x1)
    assert planned == pytest.approx(sorted(junction.area_um2 for junction in added), rel=1e-9)
    deck = netlist.bench_deck(block, "steady")
    for junction in added:
        assert f"xwell_{junction.name} 0 xdut.{junction.cathode.lower()} {junction.model}" in deck


def test_the_model_and_the_sizing_take_a_design_with_the_table(block, committed):
    fits = devices.load_table()
    figures = model.Pump(block, fits, model.Conditions.of(block, "tt")).steady()
    plain = model.Pump(committed, fits, model.Conditions.of(committed, "tt")).steady()
    print(f"VOUT {figures.vout:.4f} V with the table, {plain.vout:.4f} V without")
    # The model leaves the MOS capacitors out, so it gives the figures of the design without them
    assert figures.vout == pytest.approx(plain.vout, rel=1e-12)
    assert model.block_area(block) == model.block_area(committed)

    topology = sizing.load_topology()
    topology["sizing"]["moscap"] = dict(TABLE)
    asked = sizing.load_request(ROOT / "tests" / "cases" / "requests" / "pump2.toml")
    point = sizing.Evaluator(asked, topology, devices.DEFAULT_TABLE, jobs=1)(topology["sizing"], 5e6)
    print(f"sizing point: area {point.area} um2, failure {point.failure!r}")
    assert point.converged and point.area == model.block_area(committed)


# Netlist against layout

def _joined(text):
    return text.replace("\n+", " ").splitlines()


def _extracted_moscaps(text):
    """{instance: [(d, g, s, b, w, l) of each finger]} of the MOS capacitors in Magic's hierarchical extraction."""
    cells, current = {}, None
    for line in _joined(text):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], {"ports": words[2:], "devices": [], "instances": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            if "sky130_fd_pr__nfet_01v8_lvt" in plain:
                current["devices"].append((*plain[1:5], float(sizes["w"]), float(sizes["l"])))
            else:
                current["instances"].append((plain[0][1:], plain[1:-1], plain[-1]))
    found = {}
    for name, nets, cell in cells["stage2"]["instances"]:
        inner = cells[cell]
        if not name.startswith("MC"):
            continue
        outer = dict(zip(inner["ports"], nets))
        found[name] = [(*(outer[net] for net in device[:4]), *device[4:]) for device in inner["devices"]]
    return found


def test_the_netlist_and_the_layout_place_the_same_mos_capacitors(block, tmp_path):
    """Needs Magic and the kit; where either is missing this fails."""
    described_lines = {}
    for line in _joined(netlist.cell_netlist(block, "stage2")):
        words = line.split()
        if words and words[0].startswith("XMC"):
            sizes = {word.split("=")[0].lower(): float(word.split("=")[1]) for word in words if "=" in word}
            described_lines[words[0][1:]] = (tuple(words[1:5]), sizes["w"], sizes["l"], int(sizes["m"]))
    print(f"netlist: {described_lines}")

    # Draw stage2 and extract it by cell, so that each MOS capacitor keeps its name
    gds = next(path for path in layout.build(block, tmp_path, "stage2", report=print) if path.suffix == ".gds")
    script = tmp_path / "extract.tcl"
    script.write_text(f"drc off\ngds read {gds}\nload stage2\nselect top cell\nextract path {tmp_path}\nextract do local\n"
                      f"extract all\next2spice lvs\next2spice -o {tmp_path / 'stage2.spice'}\nquit -noprompt\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), str(layout.MAGICRC))
    print(f"extracting stage2 with Magic in {tmp_path}")
    subprocess.run([shutil.which("magic") or "magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(script)],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    drawn = _extracted_moscaps((tmp_path / "stage2.spice").read_text())
    print(f"layout: {drawn}")

    assert sorted(drawn) == sorted(described_lines)
    for name, (nets, width, length, fingers) in described_lines.items():
        found = drawn[name]
        assert len(found) == fingers, f"{name}: {len(found)} fingers drawn"
        for finger in found:
            assert finger[:4] == nets, f"{name}: a finger on {finger[:4]}"
            assert finger[4:] == (width, length)


def test_lvs_passes_on_the_block_that_carries_the_mos_capacitors(tmp_path):
    build = tmp_path / "build"
    for command in ("netlist", "layout"):
        print(f"ginkgo-pump {command} of {VARIANT.name}")
        subprocess.run([sys.executable, "-m", "ginkgo_pump", command, str(VARIANT), "--build", str(build)],
                       cwd=ROOT, check=True, capture_output=True, text=True)

    # Sign off the variant with stage2 as a cell of its own, as the committed configuration does the stage
    config = (ROOT / "signoff" / "pump2.toml").read_text()
    config = config.replace('cells = ["stage", "pump2"]', 'cells = ["stage", "stage2", "pump2"]')
    config = config.replace('[[cell]]\nname = "pump2"', '[[cell]]\nname = "stage2"\nlayout = "$build/gds/stage2.gds"\n'
                            'ports = "IN OUT CKA CKB BA BB"\nparasitics = "rc"\n\n[[cell]]\nname = "pump2"')
    config = config.replace('build = "build"', f'build = "{build}"')
    assert "stage2.gds" in config and str(build) in config
    (tmp_path / "pump2_moscap.toml").write_text(config)
    run = subprocess.run(["signoff", "run", str(tmp_path / "pump2_moscap.toml"), "--only", "lvs"], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout[-600:])
    assert re.search(r"^PASS\s+lvs\s+6 of 6", run.stdout, re.MULTILINE)
    assert "stage2.area_um2" in run.stdout
