"""Clock path netlist and benches"""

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
