"""Netlist generator"""

import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, netlist

ALLOWED = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"}


@pytest.fixture(scope="module")
def block():
    return design.load(ROOT / "designs" / "pump2.toml")


def lines(text):
    """Netlist lines with continuations joined."""
    return text.replace("\n+", " ").split("\n")


def devices(text):
    return [line.split() for line in lines(text) if line.startswith("XM") or line.startswith("XC")]


def value(words, key):
    for word in words:
        if word.lower().startswith(key.lower() + "="):
            return float(word.split("=", 1)[1])
    raise AssertionError(f"{key} missing from {' '.join(words)}")


def test_only_allowed_devices(block):
    text = netlist.cell_netlist(block, "pump2")
    models = {words[5] if words[0].startswith("XM") else words[3] for words in devices(text)}
    assert models <= ALLOWED
    assert not re.search(r"(?im)^[rclvieg]\w*\s", text), "an ideal element in the block"


def test_length_and_width_bounds(block):
    for words in devices(netlist.cell_netlist(block, "pump2")):
        if words[0].startswith("XM"):
            assert value(words, "L") >= 0.35
            assert value(words, "W") >= 0.42


def test_pin_order(block):
    text = netlist.cell_netlist(block, "pump2")
    assert ".subckt stage IN OUT CKA CKB BA BB" in text
    assert ".subckt pump2 VIN CLK VOUT VSS" in text
    assert text.index(".subckt stage") < text.index(".subckt pump2")


def test_stage_nets(block):
    found = {words[0]: words for words in devices(netlist.cell_netlist(block, "stage"))}
    assert found["XC1"][1:3] == ["N1", "CKA"]
    assert found["XC2"][1:3] == ["N2", "CKB"]
    assert found["XCGA"][1:3] == ["GA", "BA"]
    assert found["XCGB"][1:3] == ["GB", "BB"]
    assert found["XMN1"][1:5] == ["N1", "GB", "IN", "IN"]
    assert found["XMN2"][1:5] == ["N2", "GA", "IN", "IN"]
    assert found["XMGA"][1:5] == ["GA", "GB", "IN", "IN"]
    assert found["XMGB"][1:5] == ["GB", "GA", "IN", "IN"]
    assert found["XMP1"][1:5] == ["N1", "N2", "OUT", "OUT"]
    assert found["XMP2"][1:5] == ["N2", "N1", "OUT", "OUT"]


def test_first_cut_stage_nets():
    first = design.load(ROOT / "doc" / "startup_study" / "a_first_cut.toml")
    found = {words[0]: words for words in devices(netlist.cell_netlist(first, "stage"))}
    assert found["XMN1"][1:5] == ["N1", "N2", "IN", "N2"]
    assert found["XMN2"][1:5] == ["N2", "N1", "IN", "N1"]
    assert "XCGA" not in found


def test_stages_chain_and_alternate_phases(block):
    text = netlist.cell_netlist(block, "pump2")
    assert "XS1 VIN V1 PHA PHB QA QB stage" in text
    assert "XS2 V1 VOUT PHB PHA QB QA stage" in text


def test_multiplier_carries_fingers(block):
    stage = {device.name: device for device in block.cell("stage").devices}
    found = {words[0]: words for words in devices(netlist.cell_netlist(block, "stage"))}
    assert value(found["XMN1"], "m") == stage["MN1"].count
    assert value(found["XC1"], "m") == stage["C1"].count


def test_instance_with_wrong_ports_fails(block):
    broken = design.Instance("XS9", "stage", (("IN", "VIN"), ("OUT", "V1")))
    with pytest.raises(design.DesignError, match="XS9 connects"):
        netlist.connections(block, broken)


def test_benches_probe_only_described_nets(block):
    """Every inner net a bench names must be a probe of pump2, so the layout labels it."""
    probes = {probe.lower() for probe in block.cell("pump2").probes}
    for bench in netlist.BENCHES:
        deck = netlist.bench_deck(block, bench)
        named = set(re.findall(r"v\(xdut\.([\w.]+)\)", deck, re.I))
        assert {net.lower() for net in named} <= probes, bench


def test_benches_include_the_netlist_from_where_they_run(block, tmp_path):
    netlist.write(block, tmp_path / "study", benches_at=tmp_path / "study" / "benches")
    deck = (tmp_path / "study" / "benches" / "steady.sp").read_text()
    assert ".include ../netlist/pump2.spice" in deck
    assert ".include ../build/netlist/pump2.spice" in netlist.bench_deck(block, "steady")


def test_committed_benches_are_current(block):
    for bench in netlist.BENCHES:
        committed = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert committed == netlist.bench_deck(block, bench), f"benches/{bench}.sp is stale: run make benches"
