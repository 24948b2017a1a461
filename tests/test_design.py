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
    assert block.cell("stage").ports == ("IN", "OUT", "CKA", "CKB")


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
])
def test_limits_just_past_and_at(path, bad, good):
    with pytest.raises(design.DesignError):
        design.describe("pump2", with_change(path, bad))
    design.describe("pump2", with_change(path, good))


def test_missing_section_fails():
    data = committed()
    del data["sizing"]
    with pytest.raises(design.DesignError, match=r"\[sizing\] table is missing"):
        design.describe("pump2", data)


def test_body_choice_reaches_description():
    gate = design.describe("pump2", committed()).cell("stage")
    source = design.describe("pump2", with_change(("sizing", "nmos_body"), "source")).cell("stage")
    by_name = lambda cell: {device.name: device for device in cell.devices}
    assert by_name(gate)["MN1"].net("b") == "N2"
    assert by_name(source)["MN1"].net("b") == "IN"
    with pytest.raises(design.DesignError, match="nmos_body"):
        design.describe("pump2", with_change(("sizing", "nmos_body"), "drain"))


def test_switch_nmos_sit_in_deep_nwell():
    stage = design.load(ROOT / "designs" / "pump2.toml").cell("stage")
    for device in stage.devices:
        assert bool(device.well) == (device.kind == "nmos")
