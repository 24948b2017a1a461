"""Per-net wiring report"""

import pytest

from conftest import ROOT
from ginkgo_pump import cli, design, ngspice, physics, wiring

CASES = ROOT / "tests" / "cases" / "wiring"
NMOS, PMOS, MIM = design.NMOS, design.PMOS, design.MIM


@pytest.fixture(scope="module")
def kit():
    return wiring.read_kit(CASES / "kit")


@pytest.fixture(scope="module")
def block():
    """A top cell with one net of each domain and one stage of a flying capacitor and a switch."""
    stage = design.Cell("stage", ("IN", "OUT", "CK"), (
        design.Device("C1", MIM, (("top", "N1"), ("bottom", "CK")), 10.0, 10.0, 1),
        design.Device("MN1", NMOS, (("d", "N1"), ("g", "CK"), ("s", "IN"), ("b", "IN")), 1.0, 0.35, 1)))
    top = design.Cell("pump2", ("VIN", "CLK", "VOUT", "VSS"), (
        design.Device("MPA", PMOS, (("d", "A"), ("g", "CLK"), ("s", "VIN"), ("b", "VIN")), 1.0, 0.35, 1),
        design.Device("MPB", PMOS, (("d", "B"), ("g", "A"), ("s", "VB"), ("b", "VB")), 1.0, 0.35, 1),
        design.Device("MNC", NMOS, (("d", "C"), ("g", "B"), ("s", "VSS"), ("b", "VSS")), 2.0, 0.5, 3),
        design.Device("CB", MIM, (("top", "B"), ("bottom", "VSS")), 10.0, 10.0, 1),
        design.Device("CVB", MIM, (("top", "VB"), ("bottom", "VSS")), 5.0, 5.0, 1)),
        (design.Instance("XS1", "stage", (("IN", "VIN"), ("OUT", "V1"), ("CK", "A"))),))
    return design.Design("tiny", {}, {}, {}, (stage, top))


# ranking

@pytest.mark.parametrize("case, bigger, smaller", [("ranked.spice", "a", "b"), ("ranked_reversed.spice", "b", "a")])
def test_bigger_wiring_first_in_either_order(case, bigger, smaller, block, kit):
    extraction = wiring.read_extraction(CASES / case)
    rows = wiring.report(extraction, wiring.read_swings(CASES / "swings.csv"), wiring.schematic(block, kit))
    print(f"{case}: " + ", ".join(f"{row.net} {row.total * 1e15:.1f} fF" for row in rows))
    assert [row.net for row in rows] == [bigger, smaller]
    assert rows[0].total == pytest.approx(100e-15) and rows[1].total == pytest.approx(70e-15)
    assert rows[0].ground == pytest.approx(60e-15) and rows[0].couplings == ((smaller, pytest.approx(40e-15)),)
    assert wiring.table(rows)[2].startswith(f"| {bigger.upper()} |")


# unreadable inputs

def test_missing_extraction_fails(tmp_path, capsys):
    missing = tmp_path / "pump2.spice"
    with pytest.raises(wiring.WiringError, match="no such extraction"):
        wiring.read_extraction(missing)
    status = cli.main(["wiring", str(ROOT / "designs" / "pump2.toml"), "--extracted", str(missing),
                       "--swings", str(CASES / "swings.csv")])
    printed = capsys.readouterr()
    print(f"exit {status}: {printed.err.strip()}")
    assert status == 2 and "no such extraction" in printed.err and "| net |" not in printed.out


def test_garbled_capacitor_fails():
    with pytest.raises(wiring.WiringError, match=r"garbled.spice:4: unreadable capacitor value '4O.0e-15'") as raised:
        wiring.read_extraction(CASES / "garbled.spice")
    print(raised.value)


@pytest.mark.parametrize("table, message", [
    ("swings_extra.csv", "names nets that .* lacks: qa"),
    ("swings_short.csv", "no swing for nets with wiring: b"),
])
def test_swing_table_and_extraction_must_agree(table, message, block, kit):
    extraction = wiring.read_extraction(CASES / "ranked.spice")
    with pytest.raises(wiring.WiringError, match=message) as raised:
        wiring.report(extraction, wiring.read_swings(CASES / table), wiring.schematic(block, kit))
    print(raised.value)


# figures

def test_power_against_a_hand_calculation(block, kit):
    # 100 fF swung by 0.45 V at 5 MHz
    rows = wiring.report(wiring.read_extraction(CASES / "ranked.spice"), wiring.read_swings(CASES / "swings.csv"),
                         wiring.schematic(block, kit), clock=5e6)
    row = rows[0]
    print(f"{row.net}: {row.total * 1e15:.1f} fF, {row.swing} V, {row.power * 1e6:.5f} uW")
    assert row.net == "a" and row.power == pytest.approx(0.10125e-6, rel=1e-9)
    assert wiring.table(rows)[2].endswith("| 0.101 |")


def test_device_load_against_a_hand_calculation(block, kit):
    # B carries MNC's gate, 2 um x 0.5 um x 3 fingers at 3.9 x e0 / 4 nm, and the top plate of CB, 10 um x 10 um grown by 0.1 um
    gate = 3.9 * 8.8541878128e-12 / 4.0e-9 * 1e-12 * 2.0 * 0.5 * 3
    plate = 2e-15 * 10.1 * 10.1
    load = wiring.schematic(block, kit).load
    print(f"b: {load['b'] * 1e15:.3f} fF against {(gate + plate) * 1e15:.3f} fF by hand")
    assert gate == pytest.approx(25.898e-15, rel=1e-4) and plate == pytest.approx(204.02e-15, rel=1e-4)
    assert load["b"] == pytest.approx(gate + plate, rel=1e-9)
    assert load["xs1_n1"] == pytest.approx(plate, rel=1e-9)
    assert kit.oxide[PMOS] == pytest.approx(3.9 * physics.VACUUM_PERMITTIVITY / 5.0e-9 * 1e-12, rel=1e-9)


def test_oxide_and_plate_terms_of_the_installed_kit():
    kit = wiring.read_kit(ngspice.library().parent)
    print(", ".join(f"{model} {value * 1e15:.2f} fF/um2" for model, value in kit.oxide.items())
          + f", MIM {kit.mim_area * 1e15:.2f} fF/um2 grown by {kit.mim_growth:.2f} um")
    assert all(5e-15 < value < 12e-15 for value in kit.oxide.values())
    assert 1e-15 < kit.mim_area < 3e-15 and 0 <= kit.mim_growth < 1


# supply domains

def test_supply_domain_rule(block, kit):
    domain = wiring.schematic(block, kit).domain
    print(sorted(domain.items()))
    assert domain == {"vin": "stage", "v1": "stage", "xs1_n1": "stage", "vb": "VB", "b": "VB",
                      "clk": "VIN", "a": "VIN", "c": "none", "vout": "none", "vss": "none"}
