"""Well junctions of the drawn block"""

import dataclasses
import math
import os
import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, layout, netlist, ngspice, pump_layout, wells

PUMP2 = ROOT / "designs" / "pump2.toml"
KIT_DIODES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous", "models_diodes.spice")


@pytest.fixture(scope="module")
def block():
    return design.load(PUMP2)


def test_stage_pwell_against_a_hand_reading_of_the_plan(block):
    """The left p-well of the stage lies between the ring inside the deep n-well and the PMOS n-well."""
    plan = layout.plan(block, "stage")
    deep = next(rect for rect in plan.rects if rect.layer == "dnwell")
    inside = layout.nm(layout.DEFAULTS["ring_inside"])
    middle = next(rect for rect in plan.rects if rect.layer == "nwell" and rect.x0 < 0 < rect.x1 and rect.y0 == deep.y0)
    width, height = (middle.x0 - (deep.x0 + inside)) / 1e3, (deep.y1 - inside - (deep.y0 + inside)) / 1e3
    print(f"left p-well by hand: {width} um by {height} um")
    found = {junction.name: junction for junction in wells.cell_wells(plan, block.cell("stage"))}
    pocket = found["pwell1_1"]
    print(f"planned: {pocket}")
    assert (pocket.anode, pocket.cathode) == ("IN", "OUT")
    assert pocket.area_um2 == pytest.approx(width * height, rel=1e-9)
    assert pocket.perimeter_um == pytest.approx(2 * (width + height), rel=1e-9)

    # The deep n-well with its ring reaches ring_outside beyond the deep n-well on every side
    outside = layout.nm(layout.DEFAULTS["ring_outside"])
    across, up = (deep.x1 - deep.x0 + 2 * outside) / 1e3, (deep.y1 - deep.y0 + 2 * outside) / 1e3
    assert found["deep1"].area_um2 == pytest.approx(across * up, rel=1e-9)
    assert found["deep1"].perimeter_um == pytest.approx(2 * (across + up), rel=1e-9)
    assert (found["deep1"].anode, found["deep1"].cathode) == ("VSS", "OUT")


def test_pump2_junctions_take_the_stage_nets_of_each_instance(block):
    found = wells.junctions(block)
    pairs = {(junction.kind, junction.anode, junction.cathode) for junction in found if junction.name.startswith("xs")}
    print(f"stage junctions: {sorted(pairs)}")
    assert pairs == {("pwell", "VIN", "V1"), ("deep", "VSS", "V1"), ("pwell", "V1", "VOUT"), ("deep", "VSS", "VOUT")}
    assert all(junction.anode != junction.cathode for junction in found)

    # Every NMOS with its body on its gate puts its gate's p-well against VIN, and every PMOS body of its own an n-well
    cell = block.cell("pump2")
    gated = {device.net("g") for device in cell.devices if device.kind == "nmos" and device.well and device.net("b") == device.net("g")}
    pockets = {junction.anode for junction in found if junction.kind == "pwell" and junction.cathode == "VIN"}
    print(f"gate-tied p-wells: {sorted(gated)}; p-wells on VIN: {sorted(pockets)}")
    assert gated <= pockets
    bodies = {device.net("b") for device in cell.devices if device.kind == "pmos"}
    assert bodies == {junction.cathode for junction in found if junction.kind == "nwell"}


def _without(plan, layer, keep=lambda rect: False):
    return dataclasses.replace(plan, rects=[rect for rect in plan.rects if rect.layer != layer or keep(rect)])


def test_a_deep_nwell_missing_from_the_plan_fails(block):
    plan = _without(layout.plan(block, "stage"), "dnwell")
    with pytest.raises(wells.WellError, match="sit in no well"):
        wells.cell_wells(plan, block.cell("stage"))


def test_a_pmos_nwell_missing_from_the_plan_fails(block):
    plan = pump_layout.plan(block)
    own = [rect for rect in plan.kit_rects if rect.layer == "nwell"]
    clock = next(place for place in plan.placements if place.name == "MPX0")
    lost = next(rect for rect in own if rect.x0 < clock.x < rect.x1 and rect.y0 < clock.y < rect.y1)
    plan = dataclasses.replace(plan, kit_rects=[rect for rect in plan.kit_rects if rect != lost])
    with pytest.raises(wells.WellError, match="MPX0"):
        wells.cell_wells(plan, block.cell("pump2"))


def test_a_pwell_holding_two_body_nets_fails(block):
    """Without the n-well between the clock path's p-wells, two pockets become one with two nets."""
    plan = pump_layout.plan(block)
    deep = [rect for rect in plan.rects if rect.layer == "dnwell"]
    separators = [rect for rect in plan.rects if rect.layer == "nwell" and any(
        rect.y0 == one.y0 and rect.y1 == one.y1 and one.x0 < rect.x0 and rect.x1 < one.x1 for one in deep)]
    print(f"{len(separators)} separators taken out")
    assert separators
    plan = dataclasses.replace(plan, rects=[rect for rect in plan.rects if rect not in separators])
    with pytest.raises(wells.WellError, match="no one net"):
        wells.cell_wells(plan, block.cell("pump2"))


def test_bench_lines_name_the_benches_nodes():
    junction = wells.Junction("xs2_pwell1_1", "pwell", "V1", "VOUT", 98.065, 46.66)
    deep = wells.Junction("deep1", "deep", "VSS", "VIN", 644.8767, 118.24)
    print(wells.deck_lines([junction, deep]))
    assert wells.deck_lines([junction, deep]) == [
        "xwell_xs2_pwell1_1 xdut.v1 vout sky130_fd_pr__model__parasitic__diode_pw2dn area=98.065 perim=46.66",
        "xwell_deep1 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=644.877 perim=118.24"]
    card = "@xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode"
    assert wells.rearm_lines([deep]) == [f"let junction_cj = {card}[cj] + {card}[cjsw] * 118.24 / 644.877",
                                         f"altermod {card}[cj] = $&junction_cj", f"altermod {card}[cjsw] = 0",
                                         f"altermod {card}[rs] = 0"]


def test_the_benches_carry_every_junction_and_rearm_it_after_every_reset(block):
    found = wells.junctions(block)
    for bench in netlist.BENCHES:
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        lines = deck.splitlines()
        print(f"{bench}: {sum(line.startswith('xwell_') for line in lines)} junctions")
        assert [line for line in lines if line.startswith("xwell_")] == wells.deck_lines(found)
        resets = [number for number, line in enumerate(lines) if line.strip() == "reset"]
        assert resets
        rearm = wells.rearm_lines(found)
        for number in resets:
            following = [line.strip() for line in lines[number + 1:number + 1 + 6 + len(rearm)] if "@xwell_" in line]
            assert following == rearm, f"{bench}: the reset at line {number + 1} is not followed by the junctions' lines"


def test_a_design_the_floorplan_does_not_draw_says_so_in_its_benches():
    block = design.load(ROOT / "doc" / "startup_study" / "d15_doubler_taper_ratioed.toml")
    deck = netlist.bench_deck(block, "steady")
    assert "xwell_" not in deck and "altermod @xwell" not in deck
    assert re.search(r"(?m)^\* no well junctions: the floorplan does not draw this design \(.+\)$", deck)


def _card(subcircuit):
    """js, jsw and n of a junction's card in the kit, read at run time."""
    text = open(KIT_DIODES).read()
    body = text[text.index(f".subckt  {subcircuit} "):]
    body = body[:body.index(".ends")]
    return [float(re.search(rf"(?m)^\+ {key} = (\S+)", body)[1]) for key in ("js", "jsw", "n")]


@pytest.mark.parametrize("kind, volts", [("pwell", 0.6), ("deep", 0.55), ("nwell", 0.6)])
def test_junction_follows_the_diode_law_of_its_card(kind, volts, tmp_path):
    """At the cards' own 30 C a forward junction carries (js area + jsw perimeter) (exp(V / n VT) - 1)."""
    junction = wells.Junction("probe", kind, "VIN", "VSS", 98.065, 46.66)
    deck = "\n".join([
        f"* {kind} junction against the diode law",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 30",
        f"Vbias vin 0 {volts}",
        *wells.deck_lines([junction]),
        ".control",
        "set num_threads=1",
        "reset",
        *wells.rearm_lines([junction]),
        "op",
        "let junction_a = -i(vbias)",
        "print junction_a",
        ".endc",
        ".end", ""])
    run = ngspice.run(deck, tmp_path, "junction.sp")
    measured = run.value("junction_a")
    js, jsw, emission = _card(junction.model)
    thermal = 1.380649e-23 * 303.15 / 1.602176634e-19
    expected = (js * junction.area_um2 + jsw * junction.perimeter_um) * math.expm1(volts / (emission * thermal))
    print(f"{kind}: {measured:.4g} A in ngspice, {expected:.4g} A by the law")
    assert measured == pytest.approx(expected, rel=0.02)


def _sweep(tmp_path, junction, biases, mended):
    """Capacitance and charge of one junction at each bias, with or without the benches' mending lines."""
    device = f"@d.xwell_{junction.name}.d{junction.model}"
    deck = [f"* {junction.kind} junction charge against bias",
            ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
            "Vbias vin 0 0", *wells.deck_lines([junction]), ".control", "set num_threads=1", "reset",
            *(wells.rearm_lines([junction]) if mended else []),
            f"foreach bias {' '.join(f'{bias:g}' for bias in biases)}", "  alter vbias dc = $bias", "  op",
            f"  let junction_cap = {device}[cd]", f"  let junction_charge = {device}[charge]",
            "  echo point $bias $&junction_cap $&junction_charge", "end", ".endc", ".end", ""]
    log = ngspice.run("\n".join(deck), tmp_path, "sweep.sp").log
    points = [tuple(map(float, found)) for found in re.findall(r"(?m)^point (\S+) (\S+) (\S+)$", log)]
    assert len(points) == len(biases), log[-2000:]
    return points


@pytest.mark.parametrize("kind", ["pwell", "deep", "nwell"])
def test_mended_junction_keeps_its_zero_bias_capacitance_and_a_smooth_charge(kind, tmp_path):
    """The mended card holds the kit's A x cj + P x cjsw at zero bias, and its charge rises with its capacitance
    across fc x php, where ngspice-45's sidewall charge of the unmended card steps."""
    junction = wells.Junction("probe", kind, "VIN", "VSS", 98.065, 46.66)
    biases = [0.0] + [0.24 + 0.005 * step for step in range(13)]
    kit = _sweep(tmp_path / "kit", junction, biases, mended=False)
    mended = _sweep(tmp_path / "mended", junction, biases, mended=True)
    print(f"zero bias: kit {kit[0][1]:.4g} F, mended {mended[0][1]:.4g} F")
    assert mended[0][1] == pytest.approx(kit[0][1], rel=1e-6)

    # Each step of charge lies within 2 % of the trapezoid of the capacitance either side of it
    def steps(points):
        return [(b[2] - a[2]) / ((a[1] + b[1]) / 2 * (b[0] - a[0])) for a, b in zip(points[1:], points[2:])]
    print(f"charge steps over C dV: kit {[round(s, 3) for s in steps(kit)]}, mended {[round(s, 3) for s in steps(mended)]}")
    assert all(abs(step - 1) < 0.02 for step in steps(mended))
    assert any(abs(step - 1) > 0.5 for step in steps(kit)), "the unmended card no longer steps: ngspice may be mended"
