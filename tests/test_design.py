"""Design reader"""

import copy
import tomllib

import pytest

from conftest import ROOT
from ginkgo_pump import design

CASES = ROOT / "tests" / "cases" / "designs"


def committed():
    return tomllib.loads((ROOT / "designs" / "pump2.toml").read_text())


def with_change(path, value):
    data = copy.deepcopy(committed())
    where = data
    for key in path[:-1]:
        where = where[key]
    where[path[-1]] = value
    return data


def test_committed_design_loads():
    block = design.load(ROOT / "designs" / "pump2.toml")
    assert [cell.name for cell in block.cells] == ["stage", "pump2"]
    assert block.cell("pump2").ports == ("VIN", "CLK", "VOUT", "VSS")
    assert block.cell("stage").ports == ("IN", "OUT", "CKA", "CKB", "BA", "BB")


def test_missing_file_fails():
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(CASES / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not a readable TOML"):
        design.load(CASES / "garbled.toml")


def test_unknown_kit_fails():
    with pytest.raises(design.DesignError, match="kit 'nokit' is not on this machine"):
        design.load(CASES / "nokit.toml")


@pytest.mark.parametrize("path, bad, good", [
    (("sizing", "nmos_switch", "length"), 0.349, 0.35),
    (("sizing", "pmos_switch", "length"), 0.349, 0.35),
    (("sizing", "nmos_switch", "width"), 0.419, 0.42),
    (("sizing", "buffer", "first", "nmos_width"), 0.419, 0.42),
    (("sizing", "buffer", "last", "length"), 0.349, 0.35),
    (("sizing", "flying", "width"), 30.01, 30.0),
    (("sizing", "flying", "length"), 1.99, 2.0),
    (("sizing", "flying", "rows"), 0, 1),
    (("request", "vout_min"), 1.35, 1.349),
    (("request", "iload"), 0.0, 1e-9),
    (("sizing", "booster", "nmos_width"), 0.419, 0.42),
    (("sizing", "booster", "length"), 0.349, 0.35),
    (("sizing", "booster", "capacitor", "width"), 1.99, 2.0),
    (("sizing", "booster", "capacitor", "length"), 30.01, 30.0),
    (("sizing", "doubler", "pmos_width"), 0.419, 0.42),
    (("sizing", "doubler", "flying", "columns"), 0, 1),
    (("sizing", "doubler", "reservoir", "width"), 30.01, 30.0),
    (("sizing", "buffer", "boost", "nmos_width"), 0.419, 0.42),
    (("sizing", "gate_drive"), "boosted", "doubler"),
    (("sizing", "booster", "body"), "drain", "gate"),
    (("sizing", "assist"), "diode", "none"),
    (("sizing", "doubler", "drive"), "clock", "own"),
    (("sizing", "buffer", "taper", "nmos_width"), 0.419, 0.42),
    (("sizing", "buffer", "taper", "pmos_width"), 0.419, 0.42),
    (("sizing", "buffer", "branch", "nmos_width"), 0.419, 0.42),
    (("sizing", "buffer", "branch", "pmos_width"), 0.419, 0.42),
    (("sizing", "buffer", "branch", "length"), 0.349, 0.35),
    (("sizing", "buffer", "doubler", "length"), 0.349, 0.35),
    (("sizing", "buffer", "doubler", "fingers"), 0, 1),
])
def test_limits_just_past_and_at(path, bad, good):
    print(f"{'.'.join(path)}: {bad!r} refused, {good!r} taken")
    with pytest.raises(design.DesignError):
        design.describe("pump2", with_change(path, bad))
    design.describe("pump2", with_change(path, good))


def test_missing_section_fails():
    data = committed()
    del data["sizing"]
    with pytest.raises(design.DesignError, match=r"\[sizing\] table is missing"):
        design.describe("pump2", data)


def test_body_choice_reaches_description():
    gate = design.describe("pump2", with_change(("sizing", "nmos_body"), "gate")).cell("stage")
    source = design.describe("pump2", committed()).cell("stage")
    by_name = lambda cell: {device.name: device for device in cell.devices}
    assert by_name(gate)["MN1"].net("b") == "GB"
    assert by_name(source)["MN1"].net("b") == "IN"
    with pytest.raises(design.DesignError, match="nmos_body"):
        design.describe("pump2", with_change(("sizing", "nmos_body"), "drain"))


def test_switch_nmos_sit_in_deep_nwell():
    stage = design.load(ROOT / "designs" / "pump2.toml").cell("stage")
    for device in stage.devices:
        assert bool(device.well) == (device.kind == "nmos")


STUDY = ROOT / "doc" / "startup_study"


def study(name):
    return tomllib.loads((STUDY / f"{name}.toml").read_text())


def test_base_keeps_what_the_variant_leaves():
    wide = design.load(STUDY / "b_wide.toml")
    switch = {device.name: device for device in wide.cell("stage").devices}["MN1"]
    print(f"b_wide MN1: {switch.width} um x {switch.count}")
    assert (switch.width, switch.count) == (15.0, 4)
    assert wide.request == design.load(STUDY / "a_first_cut.toml").request


@pytest.mark.parametrize("name, words", [("base_missing", "no such design file"), ("loop_a", "leads back to itself")])
def test_bad_base_fails(name, words):
    with pytest.raises(design.DesignError, match=words):
        design.load(CASES / f"{name}.toml")


def test_doubler_stage_reaches_description():
    block = design.load(STUDY / "d_doubler.toml")
    stage = block.cell("stage")
    devices = {device.name: device for device in stage.devices}
    assert stage.ports == ("IN", "OUT", "CKA", "CKB", "BA", "BB")
    assert {"GA", "GB"} <= set(stage.probes)
    assert devices["MN1"].pins == (("d", "N1"), ("g", "GB"), ("s", "IN"), ("b", "IN"))
    assert devices["MN2"].net("g") == "GA"
    assert devices["MGA"].pins == (("d", "GA"), ("g", "GB"), ("s", "IN"), ("b", "IN"))
    assert (devices["CGA"].net("bottom"), devices["CGB"].net("bottom")) == ("BA", "BB")
    assert devices["MP1"].net("g") == "N2"

    # The booster clocks alternate between the stages as the phases do
    pump = block.cell("pump2")
    first, second = (dict(instance.pins) for instance in pump.instances)
    assert (first["CKA"], first["BA"], first["BB"]) == ("PHA", "QA", "QB")
    assert (second["CKA"], second["BA"], second["BB"]) == ("PHB", "QB", "QA")
    parts = {device.name: device for device in pump.devices}
    assert parts["MPQB"].pins == (("d", "QB"), ("g", "DN1"), ("s", "VB"), ("b", "VB"))
    assert parts["MNQB"].net("b") == "VSS"
    assert parts["MND1"].well == "VIN"  # the clock path's one deep n-well, with the other NMOS on VIN
    assert {"VB", "QA", "QB"} <= set(pump.probes)


def test_phase_boosters_keep_the_stage_ports():
    stage = design.load(STUDY / "c_phases.toml").cell("stage")
    devices = {device.name: device for device in stage.devices}
    assert stage.ports == ("IN", "OUT", "CKA", "CKB")
    assert (devices["CGA"].net("bottom"), devices["CGB"].net("bottom")) == ("CKA", "CKB")
    assert devices["MN1"].net("b") == "GB"


def test_bypass_reaches_description():
    pump = design.load(STUDY / "e_bypass.toml").cell("pump2")
    bypass = {device.name: device for device in pump.devices}["MPE"]
    assert bypass.pins == (("d", "V1"), ("g", "VOUT"), ("s", "VIN"), ("b", "V1"))
    assert "MPE" not in {device.name for device in design.load(STUDY / "a_first_cut.toml").cell("pump2").devices}


def test_own_doubler_drive_and_taper_reach_description():
    block = design.load(ROOT / "designs" / "pump2.toml")
    parts = {device.name: device for device in block.cell("pump2").devices}
    assert (parts["CD1"].net("bottom"), parts["CD2"].net("bottom")) == ("DB", "DA")
    assert parts["MNDA"].pins == (("d", "DA"), ("g", "A0"), ("s", "VSS"), ("b", "A0"))
    assert parts["MPDB"].net("g") == "B0"

    # The taper sits between the minimum inverter and both chains
    assert parts["MNT1"].net("g") == "CK0" and parts["MNT2"].net("g") == "CKS"
    assert parts["MNX1"].net("g") == parts["MNA0"].net("g") == "CKT"
    assert parts["MNX0"].width == design.MIN_NMOS_WIDTH
    assert parts["MPT1"].width == parts["MNT1"].width

    # The doubler's NMOS switches have their bodies on their gates, the other doubler node
    assert parts["MND1"].pins == (("d", "DN1"), ("g", "DN2"), ("s", "VIN"), ("b", "DN2"))
    assert parts["MND2"].net("b") == parts["MND2"].net("g") == "DN1"

    # The branch inverter T2 has a size of its own; without its table it takes the second size
    assert (parts["MNT2"].width, parts["MPT2"].width) == (4.0, 4.0)
    assert (parts["MNX1"].width, parts["MPX1"].width) == (4.0, 2.0)
    data = committed()
    del data["sizing"]["buffer"]["branch"]
    plain = {device.name: device for device in design.describe("pump2", data).cell("pump2").devices}
    assert (plain["MNT2"].width, plain["MPT2"].width) == (4.0, 2.0)

    phases = design.load(STUDY / "d6_doubler_narrow_strong.toml").cell("pump2")
    earlier = {device.name: device for device in phases.devices}
    assert (earlier["CD1"].net("bottom"), earlier["CD2"].net("bottom")) == ("PHA", "PHB")
    assert "MNDA" not in earlier and "MNT1" not in earlier
    assert earlier["MNA0"].net("g") == "CK0"


def test_own_doubler_drive_needs_its_inverters():
    data = committed()
    del data["sizing"]["buffer"]["doubler"]
    with pytest.raises(design.DesignError, match=r"\[sizing.buffer.doubler\] table is missing"):
        design.describe("pump2", data)


@pytest.mark.parametrize("width, refused", [(0.419, True), (0.42, False)])
def test_bypass_width_limit(width, refused):
    data = design._read(STUDY / "e_bypass.toml")
    data["sizing"]["bypass"]["width"] = width
    print(f"bypass width {width} um, refused: {refused}")
    if refused:
        with pytest.raises(design.DesignError, match=r"\[bypass\] width"):
            design.describe("pump2", data)
    else:
        design.describe("pump2", data)


COMMITTED = ROOT / "designs" / "pump2.toml"


def parts(path):
    return {device.name: device for device in design.load(path).cell("pump2").devices}


def doubler_designs():
    """The committed design and every study variant that loads with gate_drive = "doubler"."""
    found = [COMMITTED]
    for path in sorted(STUDY.glob("*.toml")):
        try:
            block = design.load(path)
        except design.DesignError:
            continue
        if block.sizing.get("gate_drive") == "doubler":
            found.append(path)
    return found


# Plate drivers on VB
@pytest.mark.parametrize("side, middle_gate", [("A", "DB"), ("B", "DA")])
def test_last_inverters_take_vb_gates(side, middle_gate):
    pump = design.load(COMMITTED).cell("pump2")
    found = {device.name: device for device in pump.devices}
    nmos, pmos = found[f"MN{side}2"], found[f"MP{side}2"]
    print(f"MN{side}2 {nmos.pins} well {nmos.well}, MP{side}2 gate {pmos.net('g')}")
    assert (nmos.net("g"), nmos.net("b"), nmos.well) == (f"{side}N", f"{side}1", "VIN")
    assert pmos.net("g") == f"{side}1"
    assert found[f"MN{side}1"].net("g") == middle_gate
    assert f"{side}N" in pump.probes


@pytest.mark.parametrize("path", doubler_designs(), ids=lambda path: path.stem)
def test_r17_inverters_on_vb(path):
    print(f"R17: {path.relative_to(ROOT)}")
    devices = design.load(path).cell("pump2").devices
    on_vb = [device for device in devices if device.kind == "pmos" and device.net("s") == "VB"]
    drains = {device.net("d") for device in on_vb}

    # Leave out the doubler's own NMOS, whose sources are on VIN, so they form no inverter on VB;
    # a stacked pull-down's lower NMOS drains into the upper one's source
    pulldowns = [device for device in devices if device.kind == "nmos" and device.net("s") != "VIN" and device.net("d") in drains]
    pulldowns += [device for device in devices if device.kind == "nmos" and device.net("d") in {pull.net("s") for pull in pulldowns} - {"VSS"}]
    assert on_vb and pulldowns
    assert [device.name for device in on_vb if device.net("b") != "VB"] == []
    assert [device.name for device in pulldowns if device.net("b") != "VSS"] == []
    assert [device.name for device in on_vb
            if device.net("g") not in {"DN1", "DN2"} | (drains - {device.net("d")})] == []


def test_r18_clock_path_stays_on_vin():
    found = parts(COMMITTED)
    for name in ("X0", "T1", "T2", "DA", "DB"):
        nmos, pmos = found[f"MN{name}"], found[f"MP{name}"]
        print(f"R18: MP{name} source {pmos.net('s')}")
        assert pmos.net("s") == "VIN"
        assert "VB" not in {net for _, net in (*nmos.pins, *pmos.pins)}


# Refusals of the new options
@pytest.mark.parametrize("path, bad", [
    (("sizing", "plate_gate"), "vdd"),
    (("sizing", "middle_input"), "x"),
    (("sizing", "vb_input"), "x"),
    (("sizing", "boost_chain"), 3),
    (("sizing", "boost_chain"), True),
    (("sizing", "vb_nmos_stack"), 3),
    (("sizing", "vb_nmos_stack"), True),
    (("sizing", "doubler", "gate"), "x"),
    (("sizing", "doubler", "drive"), "x"),
])
def test_new_options_refuse_bad_values(path, bad):
    print(f"{'.'.join(path)} = {bad!r} refused")
    with pytest.raises(design.DesignError, match=f"{path[-1]} must be one of"):
        design.describe("pump2", with_change(path, bad))


def test_vb_plate_gates_need_the_doubler():
    data = design._read(STUDY / "a_first_cut.toml")
    data["sizing"]["plate_gate"] = "vb"
    with pytest.raises(design.DesignError, match="gate_drive must be doubler"):
        design.describe("pump2", data)


def test_plate_middle_input_needs_own_drive():
    with pytest.raises(design.DesignError, match="middle_input"):
        design.describe("pump2", with_change(("sizing", "doubler", "drive"), "phases"))


def test_plate_middle_input_needs_the_doubler():
    data = design._read(STUDY / "a_first_cut.toml")
    data["sizing"]["middle_input"] = "plate"
    data["sizing"]["doubler"] = {"drive": "own"}
    with pytest.raises(design.DesignError):
        design.describe("pump2", data)


def test_vb_plate_gates_need_predrivers():
    data = committed()
    del data["sizing"]["buffer"]["predriver"]
    with pytest.raises(design.DesignError, match=r"\[sizing.buffer.predriver\] table is missing"):
        design.describe("pump2", data)


@pytest.mark.parametrize("width, refused", [(0.419, True), (0.42, False)])
def test_predriver_width_limit(width, refused):
    data = with_change(("sizing", "buffer", "predriver", "nmos_width"), width)
    print(f"pre-driver nmos_width {width} um, refused: {refused}")
    if refused:
        with pytest.raises(design.DesignError, match=r"\[predriver\] nmos_width"):
            design.describe("pump2", data)
    else:
        design.describe("pump2", data)


# Study variants
def test_split_input_takes_the_plate():
    found = parts(STUDY / "f2_vb_split.toml")
    print(f"f2 MNAN gate {found['MNAN'].net('g')}, MPAN gate {found['MPAN'].net('g')}")
    assert found["CD1"].net("bottom") == "DB"
    assert (found["MNAN"].net("g"), found["MPAN"].net("g")) == ("DB", "DN1")


@pytest.mark.parametrize("path", [COMMITTED, STUDY / "f1_vb_plate_gates.toml"], ids=lambda path: path.stem)
def test_single_input_without_split(path):
    found = parts(path)
    print(f"{path.stem} MNAN and MPAN gates: {found['MNAN'].net('g')}, {found['MPAN'].net('g')}")
    assert found["MNAN"].net("g") == found["MPAN"].net("g")


def test_early_split_input_is_in_step_with_the_plate():
    found = parts(STUDY / "f3_vb_early.toml")
    driver = {device.net("d"): device for device in found.values() if device.kind == "nmos"}

    # Compare the inputs of the inverters that drive the split gate and the plate under DN1
    split_gate, plate = found["MNAN"].net("g"), found["CD1"].net("bottom")
    print(f"f3 split gate {split_gate}, plate {plate}")
    assert driver[split_gate].net("g") == driver[plate].net("g")


def test_boost_chain_adds_first_inverters():
    found = parts(STUDY / "k2_cold_boost_chain.toml")
    print(f"k2 MPQA gate {found['MPQA'].net('g')}, MPAN gate {found['MPAN'].net('g')}")
    assert {"MNQAI", "MPQAI", "MNQBI", "MPQBI"} <= set(found)
    assert found["MPQA"].net("g") == "QAI"
    assert found["MPAN"].net("g") == "QBI"


def test_boosted_doubler_gates():
    found = parts(STUDY / "g4_vb_flying_boosted_doubler.toml")
    print(f"g4 MND1 gate {found['MND1'].net('g')}")
    assert found["MND1"].net("g") == "GD1"
    assert (found["CGD1"].net("bottom"), found["CGD2"].net("bottom")) == ("QB", "QA")


def test_startup_mode_divider_and_drivers():
    pump = design.load(STUDY / "h1_startup_mode.toml").cell("pump2")
    found = {device.name: device for device in pump.devices}
    taps = ("VOUT", "VT1", "VQ", "VSS")
    for index, (top, bottom) in enumerate(zip(taps, taps[1:]), 1):
        divider = found[f"MV{index}"]
        print(f"MV{index} {divider.pins}")
        assert (divider.net("s"), divider.net("d"), divider.net("g"), divider.net("b")) == (top, bottom, bottom, top)
    assert {"SU", "VQ"} <= set(pump.probes)
    assert [(found[name].net("d"), found[name].net("g")) for name in ("MXAN", "MXAP")] == [("PHA", "XNA"), ("PHA", "XPA")]
    assert "SU" not in design.load(COMMITTED).cell("pump2").probes


def test_stacked_pull_downs_on_vb():
    found = parts(STUDY / "g9_vb_stacked.toml")
    print({name: found[name].pins for name in ("MNQA", "MSQA", "MNAN", "MSAN")})
    assert found["MNQA"].pins == (("d", "QA"), ("g", "DN2"), ("s", "QAS"), ("b", "VSS"))
    assert found["MSQA"].pins == (("d", "QAS"), ("g", "DN2"), ("s", "VSS"), ("b", "VSS"))
    assert found["MSAN"].net("g") == found["MNAN"].net("g") == "DN1"
    assert "MSQA" not in parts(COMMITTED)


def test_split_input_with_the_phases_on_the_doubler_takes_the_plate_under_each_node():
    data = design._read(STUDY / "f2_vb_split.toml")
    data["sizing"]["doubler"]["drive"] = "phases"
    found = {device.name: device for device in design.describe("split_phases", data).cell("pump2").devices}
    plates = {found["CD1"].net("top"): found["CD1"].net("bottom"), found["CD2"].net("top"): found["CD2"].net("bottom")}
    print(plates, found["MNQB"].net("g"), found["MNQA"].net("g"))
    assert found["MNQB"].net("g") == plates[found["MPQB"].net("g")] == "PHA"
    assert found["MNQA"].net("g") == plates[found["MPQA"].net("g")] == "PHB"
