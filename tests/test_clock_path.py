"""Clock path netlist and benches"""

import importlib.util
import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, netlist

COMMITTED = ROOT / "designs" / "pump2.toml"
STARTUP_MODE = ROOT / "doc" / "startup_study" / "h1_startup_mode.toml"


def test_plate_driver_line_and_plain_instances():
    lines = netlist.cell_netlist(design.load(COMMITTED), "pump2").splitlines()
    instances = [line for line in lines if line.startswith("XS")]
    print(f"{len(instances)} stage instances: {instances}")
    assert any(line.startswith("XMNA2 PHA AN VSS A1 ") for line in lines)
    assert instances and [line for line in instances if " m=" in line] == []


@pytest.mark.parametrize("path, bench, present, absent", [
    (COMMITTED, "steady", ("vb_min_v",), ("mode_max_v",)),
    (STARTUP_MODE, "steady", ("mode_max_v", "modemax < 0.5 * vinmean"), ()),
    (COMMITTED, "startup", ("vb_18_us", "vb_peak_v"), ()),
], ids=["committed-steady", "h1-steady", "committed-startup"])
def test_bench_measures(path, bench, present, absent):
    deck = netlist.bench_deck(design.load(path), bench)
    print(f"{path.stem} {bench}: wants {present}, refuses {absent}")
    assert [word for word in present if word not in deck] == []
    assert [word for word in absent if word in deck] == []


# power split of the start-up study

def _power_script():
    spec = importlib.util.spec_from_file_location("power", ROOT / "doc" / "startup_study" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_power_split_feeds_the_stage_input_plates_and_plate_drivers():
    power = _power_script()
    block = design.load(ROOT / "designs" / "pump2.toml")
    text = power.split_netlist(netlist.cell_netlist(block, "pump2"))
    print("\n".join(line for line in text.splitlines() if line.startswith(("XS", "V", "XMPA2", "XMPB2"))))
    assert "XS1 VINS V1 PHA1 PHB1 QA QB stage" in text and "XS2 V1 VOUT PHB2 PHA2 QB QA stage" in text
    assert {"VSTAGE VIN VINS 0", "VPLATE VIN VINP 0", "VPPHA1 PHA PHA1 0", "VPPHB2 PHB PHB2 0"} <= set(text.splitlines())
    assert re.search(r"^XMPA2 PHA A1 VINP ", text, re.M) and re.search(r"^XMPB2 PHB B1 VINP ", text, re.M)
    bench = power.split_bench(netlist.bench_deck(block, "steady"))
    assert ".include pump2.spice" in bench and "print stage_uw plate_driver_loss_uw clock_path_uw vin_uw" in bench


@pytest.mark.parametrize("change, words", [
    (("XS1 VIN ", "XS9 VIN "), "no stage instance XS1"),
    (("XMPA2 PHA A1 VIN ", "XMPA2 PHA A1 VB "), "1 plate driver PMOS"),
    ((".ends pump2", ".ends"), "no .ends pump2"),
])
def test_power_split_refuses_a_netlist_it_cannot_rewire(change, words):
    power = _power_script()
    text = netlist.cell_netlist(design.load(ROOT / "designs" / "pump2.toml"), "pump2").replace(*change)
    with pytest.raises(power.SplitError, match=words):
        power.split_netlist(text)


def test_power_split_refuses_a_bench_without_its_figure_line():
    power = _power_script()
    bench = netlist.bench_deck(design.load(ROOT / "designs" / "pump2.toml"), "steady").replace("print vout_v", "print vmin")
    with pytest.raises(power.SplitError, match="no pump2 include or no figure line"):
        power.split_bench(bench)
