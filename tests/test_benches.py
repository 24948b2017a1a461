"""Bench measurements on a stand-in block"""

import dataclasses
import math
import re

import pytest

from conftest import ROOT
from ginkgo_pump import design, netlist, ngspice

STANDIN = ROOT / "tests" / "cases" / "benches" / "standin.spice"
CLOAD = 100e-12
ILOAD = 2e-6
RESISTANCE = 228e3


def run_bench(tmp_path, bench, fraction=None, mpp_fractions=netlist.MPP_FRACTIONS, source=ROOT / "designs" / "pump2.toml", **standin):
    """Run one bench, written for the design file source, on the stand-in; return its printed values and its error lines."""
    values, errors, _ = run_outcome(tmp_path, bench, fraction, mpp_fractions, source, **standin)
    return values, errors


def run_outcome(tmp_path, bench, fraction=None, mpp_fractions=netlist.MPP_FRACTIONS, source=ROOT / "designs" / "pump2.toml",
                standin_file=STANDIN, vdd=None, **standin):
    """As run_bench, with the outcome lines too (Collapsed, Not reached); vdd, where given, is the source's open circuit."""
    block = design.load(source)
    if fraction is not None:
        block = dataclasses.replace(block, bench={"start_fraction": fraction})
    deck = netlist.bench_deck(block, bench, mpp_fractions=mpp_fractions, junctions=([], "the stand-in has no wells"))
    deck = deck.replace("../build/netlist/pump2.spice", str(standin_file))
    settings = " ".join(f"standin_{key}={value:g}" for key, value in standin.items())
    if vdd is not None:
        settings = f"vdd={vdd:g} {settings}".strip()
    deck = deck.replace(".control", f".param {settings}\n.control", 1) if settings else deck
    print(f"running {bench} with {settings or 'default stand-in'}")
    text = ngspice.run(deck, tmp_path, "bench.sp").log
    values = {name: float(number) for name, number in re.findall(r"(?m)^(?:\w+\.)?(\w+) = (\S+)$", text)}
    errors = re.findall(r"(?m)^Error: .*", text)
    outcomes = re.findall(r"(?m)^(?:Collapsed|Not reached): .*", text)
    print("\n".join(errors + outcomes))
    return values, errors, outcomes


def test_settles_from_below_after_a_start_above(tmp_path):
    """Review case: settled 0.894 V, started at 0.909 V; the figure must not read above the settled value."""
    settled = 3 * 0.45 - ILOAD * RESISTANCE
    values, errors = run_bench(tmp_path, "steady", fraction=0.909 / 1.35)
    assert not errors, errors
    assert values["starts"] >= 2, "the bench did not restart lower after VOUT fell"
    assert values["vout_v"] <= settled + 0.5e-3
    assert values["drift_mv_per_us"] >= 0
    assert abs(values["drift_mv_per_us"]) < 0.5


@pytest.mark.parametrize("vdd, fraction", [(0.30, 0.40), (0.45, 0.40)])
def test_start_follows_the_input(tmp_path, vdd, fraction):
    """The start lies at a fraction of the ideal VOUT of the run's own input, 0.36 V at 0.30 V, so it settles in its
    first start from below; a start at that fraction of 1.35 V (0.54 V) would lie above the 0.444 V it settles to,
    fall, and end its start. The maximum power search covers the source at either input."""
    settled = 3 * vdd - ILOAD * RESISTANCE
    values, errors, _ = run_outcome(tmp_path, "steady", fraction=fraction, vdd=vdd)
    assert not errors, errors
    assert fraction * 3 * vdd < settled
    assert values["starts"] == 1
    assert values["vout_v"] <= settled + 0.5e-3
    assert "mpp_efficiency_pct" in values


def test_figures_against_hand_calculation(tmp_path):
    """An ideal x3 pump behind 228 kOhm: VOUT, efficiency and drift by hand."""
    values, errors = run_bench(tmp_path, "steady", fraction=0.6)
    assert not errors, errors
    vin = values["vin_min_v"]
    settled = 3 * vin - ILOAD * RESISTANCE
    rate = values["drift_mv_per_us"] * 1e-3 / 1e-6
    # the window's mean lies below the settled value by drift x tau
    assert values["vout_v"] == pytest.approx(settled - rate * RESISTANCE * CLOAD, abs=3e-3)
    # POUT / PIN of an ideal pump is VOUT / (3 VIN)
    assert values["efficiency_pct"] == pytest.approx(100 * values["vout_v"] / (3 * vin), abs=0.5)
    # maximum power of I = iph (1 - expm1(V / n VT) / expm1(VOC / n VT)), VT at 27 C
    slope = values["source_emission"] * 1.380649e-23 * 300.15 / 1.602176634e-19
    curve = [volts * 50e-6 * (1 - math.expm1(volts / slope) / math.expm1(values["voc_v"] / slope))
             for volts in (step * 1e-5 for step in range(30000, 45000))]
    assert values["source_mpp_uw"] == pytest.approx(max(curve) * 1e6, rel=3e-3)
    # POUT at the VOUT pin carries the load and the charging of the 100 pF
    mean = values["vout_v"] + values["ripple_mv"] * 1e-3 / 2
    pout = mean * (ILOAD + CLOAD * rate)
    assert values["mpp_efficiency_pct"] == pytest.approx(100 * pout / (values["source_mpp_uw"] * 1e-6), rel=0.005)
    # an exponential rise over a window w has a peak-to-peak of the mean-to-mean step x (w/tau) / (e^(w/tau) - 1)
    tau, window = RESISTANCE * CLOAD * 1e6, 4.0
    step = values["drift_mv_per_us"] * window
    assert values["ripple_mv"] == pytest.approx(step * (window / tau) / math.expm1(window / tau), abs=0.05)


@pytest.mark.parametrize("drift, settles", [(0.45, True), (0.55, False)])
def test_drift_limit_either_side(tmp_path, drift, settles):
    """A constant drift just inside and just past 0.5 mV/us."""
    push = ILOAD + CLOAD * drift * 1e-3 / 1e-6
    values, errors = run_bench(tmp_path, "steady", gain=0, ratio=0, draw=1e-6, r=1e12, push=push)
    if settles:
        assert not errors, errors
        assert values["drift_mv_per_us"] == pytest.approx(drift, rel=0.05)
    else:
        assert any("no settled window" in line for line in errors)
        assert "vout_v" not in values and "efficiency_pct" not in values


@pytest.mark.parametrize("fractions", [["0.600", "0.620", "0.640", "0.660"], ["0.920", "0.940", "0.960", "0.980"]],
                         ids=["ends_below", "starts_above"])
def test_source_power_at_the_end_of_its_range_fails(tmp_path, fractions):
    """A search range that ends below, or starts above, the maximum power point must not give a figure."""
    values, errors = run_bench(tmp_path, "steady", fraction=0.6, mpp_fractions=fractions)
    assert any("end of the searched range" in line for line in errors)


def test_always_falling_is_collapsed_with_no_figure(tmp_path):
    push = ILOAD - CLOAD * 1.0 * 1e-3 / 1e-6
    values, errors, outcomes = run_outcome(tmp_path, "steady", gain=0, ratio=0, draw=1e-6, r=1e12, push=push)
    assert not errors, errors
    assert any("fell from every one of 4 starts" in line for line in outcomes)
    assert "vout_v" not in values and "efficiency_pct" not in values
    assert values["vout_collapsed_v"] < 0.7 * 1.35


@pytest.mark.parametrize("ratio, collapsed", [(1.29, True), (1.31, False)])
def test_vb_floor_either_side(tmp_path, ratio, collapsed):
    """A VB held just under the floor of 1.3 x VIN is a collapsed pump; just over it the pump settles."""
    values, errors, outcomes = run_outcome(tmp_path, "steady", fraction=0.6, vb0=ratio)
    assert not errors, errors
    if collapsed:
        assert any("fell from every one of 4 starts" in line for line in outcomes)
        assert "vout_v" not in values
        assert values["vb_collapsed_v"] == pytest.approx(ratio * 0.45, rel=0.02)
    else:
        assert not outcomes
        assert values["starts"] == 1 and "vout_v" in values


@pytest.mark.parametrize("windows, collapsed", [(2, False), (3, True)])
def test_vb_dip_either_side_of_its_window_count(tmp_path, windows, collapsed):
    """VB drops to 1.2 x VIN from 8 us for two windows of 4 us, or three, and 10 ns past the last window's end,
    which each window's highest value takes in: the third ends the start."""
    values, errors, outcomes = run_outcome(tmp_path, "steady", fraction=0.6, dip=1.2, dipfrom=8e-6, dipto=(2 + windows) * 4e-6 + 10e-9)
    assert not errors, errors
    if collapsed:
        assert any("fell from every one of 4 starts" in line for line in outcomes)
        assert "vout_v" not in values
    else:
        assert not outcomes
        assert values["starts"] == 1 and "vout_v" in values


@pytest.mark.parametrize("dip, settles", [(0.09, True), (0.11, False)])
def test_fall_below_the_first_window_either_side(tmp_path, dip, settles):
    """VOUT falls dip mV from the first window to the second, then rises and holds: a fall of 0.1 mV or
    more below the first window ends the start, and every start falls the same way."""
    slope = CLOAD * 1e3
    values, errors, outcomes = run_outcome(tmp_path, "steady", gain=0, ratio=0, draw=1e-6, r=1e12, push=ILOAD,
                                           rise=-dip / 4 * slope, turn=8e-6, fall=1 * slope, stop=20e-6)
    assert not errors, errors
    if settles:
        assert not outcomes
        assert values["starts"] == 1
    else:
        assert any("fell from every one of 4 starts" in line for line in outcomes)
        assert "vout_v" not in values


@pytest.mark.parametrize("fall, settles", [(0.005, True), (0.0075, False)])
def test_slow_fall_after_a_rise_either_side_of_the_span_limit(tmp_path, fall, settles):
    """VOUT rises 2 mV/us for 20 us, then falls at fall mV/us, well inside the 0.5 mV/us drift limit. Over the
    5 windows that pass (16 us) it falls fall x 16 mV, which counts only under 0.1 mV."""
    slope = CLOAD * 1e3
    values, errors, outcomes = run_outcome(tmp_path, "steady", gain=0, ratio=0, draw=1e-6, r=1e12, push=ILOAD,
                                           rise=2 * slope, turn=20e-6, fall=-fall * slope)
    if settles:
        assert not errors and not outcomes, errors + outcomes
        assert values["starts"] == 1 and values["settled_us"] == pytest.approx(44, abs=0.01)
        assert values["drift_mv_per_us"] == pytest.approx(-fall, rel=0.05)
    else:
        assert "vout_v" not in values and "efficiency_pct" not in values


@pytest.mark.parametrize("stop, settles", [(56e-6, True), (60e-6, False)])
def test_falls_in_a_row_either_side(tmp_path, stop, settles):
    """After a rise VOUT falls at 0.02 mV/us in 9 windows in a row, or 10, then creeps up: the tenth ends the start."""
    slope = CLOAD * 1e3
    values, errors, outcomes = run_outcome(tmp_path, "steady", gain=0, ratio=0, draw=1e-6, r=1e12, push=ILOAD,
                                           rise=2 * slope, turn=20e-6, fall=-0.02 * slope, stop=stop, after=0.001 * slope)
    if settles:
        assert not errors and not outcomes, errors + outcomes
        assert values["starts"] == 1
    else:
        assert "vout_v" not in values
        assert "starts" not in values


def test_startup_against_hand_calculation(tmp_path):
    """From 0 V an RC of 228 kOhm and 100 pF reaches 90 % of its settled value after about tau ln(10)."""
    values, errors = run_bench(tmp_path, "startup", ratio=0)
    assert not errors, errors
    final = 3 * 0.45 - ILOAD * RESISTANCE
    target = 0.9 * values["vout_settled_v"]
    expected = RESISTANCE * CLOAD * math.log(final / (final - target)) * 1e6
    assert values["t90_us"] == pytest.approx(expected, rel=0.03)
    assert 0.85 * RESISTANCE * CLOAD * math.log(10) * 1e6 < values["t90_us"] <= RESISTANCE * CLOAD * math.log(10) * 1e6 * 1.01


def test_startup_of_a_collapsed_pump_gives_no_figure(tmp_path):
    """A block whose settling run falls from every start has no target, so no start-up is run."""
    values, errors, outcomes = run_outcome(tmp_path, "startup", r=2e6, ratio=0)
    assert not errors, errors
    assert any(line.startswith("Collapsed: in the settling run") for line in outcomes)
    assert "t90_us" not in values and "startup_stop_us" not in values


def _target(values):
    return 0.9 * values["vout_settled_v"]


def test_startup_ramp_against_hand_calculation(tmp_path):
    """From 0 V a ramp of 20 mV/us reaches 90 % of the settled VOUT after target / slope."""
    values, errors, outcomes = run_outcome(tmp_path, "startup", ratio=0, r=1, slope=20e3)
    assert not errors and not outcomes, errors + outcomes
    print(f"target {_target(values)} V")
    assert values["t90_us"] == pytest.approx(_target(values) / 20e3 * 1e6, rel=0.005)


@pytest.mark.parametrize("slope, stop_us", [(1200, 20), (1260, 150)])
def test_not_reached_either_side_of_the_rise_limit(tmp_path, slope, stop_us):
    """The rule stops a start-up whose VOUT rose by less than 2 % of the target over 100 periods; the
    limit for a ramp is 0.02 x target / 99 periods. Just under it the run stops at the first check after
    100 periods (20 us); just over it the run goes on to 750 periods (150 us) and falls short there."""
    values, errors, outcomes = run_outcome(tmp_path, "startup", ratio=0, r=1, slope=slope)
    assert not errors, errors
    limit = 0.02 * _target(values) / (99 * 0.2e-6)
    print(f"ramp {slope} V/s against a limit of {limit:.1f} V/s")
    assert (slope < limit) == (stop_us == 20)
    assert len(outcomes) == 1 and outcomes[0].startswith("Not reached:")
    assert "t90_us" not in values
    assert values["startup_stop_us"] == pytest.approx(stop_us, abs=0.01)
    assert values["vout_stalled_v"] == pytest.approx(slope * stop_us * 1e-6, rel=0.01)


def test_start_up_that_stalls_under_its_target_is_not_reached(tmp_path):
    """A ramp that stops at 0.5 V, under the target, ends at the check 100 periods after it stopped rising."""
    values, errors, outcomes = run_outcome(tmp_path, "startup", ratio=0, r=1, slope=0.1e6, plateau=0.5)
    assert not errors, errors
    assert any("over the last 100 periods" in line for line in outcomes)
    assert "t90_us" not in values
    assert values["vout_stalled_v"] == pytest.approx(0.5, rel=0.01)
    assert 25 <= values["startup_stop_us"] <= 30


def test_a_missing_vb_waveform_fails(tmp_path):
    """A block with no VB node under a design that has one stops ngspice at the starting state."""
    folder = tmp_path / "standin"
    folder.mkdir()
    lost = folder / "standin.spice"
    lost.write_text(STANDIN.read_text().replace("Bvb VB VSS", "Bvb VBLOST VSS"))
    with pytest.raises(ngspice.RunError, match="exited with 1"):
        run_outcome(tmp_path, "steady", fraction=0.6, standin_file=lost)


@pytest.mark.parametrize("bench, stops", [("startup", {"breakup": 3e-6}), ("steady", {"breaksettle": 6e-6})])
def test_a_transient_that_gives_up_is_an_error(tmp_path, bench, stops):
    """Found on the extracted block: a start-up transient that stopped at 87 ns with a timestep too small was
    read as not reached. A source that turns into no number stops the transient the same way, and the bench
    must give an error and no outcome."""
    try:
        values, errors, outcomes = run_outcome(tmp_path, bench, **stops)
        text = "\n".join(errors + outcomes)
    except ngspice.RunError as error:
        print(f"ngspice failed: {error}")
        text = error.log.read_text()
        values = {name: number for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    assert re.search(r"(?m)^Error: the (start-up )?transient stopped at", text)
    assert not re.search(r"(?m)^(Not reached|Collapsed):", text)
    assert "t90_us" not in values and "vout_v" not in values


def test_a_garbled_vout_waveform_fails(tmp_path):
    """A VOUT that is not a number gives an error and no figure."""
    folder = tmp_path / "standin"
    folder.mkdir()
    garbled = folder / "standin.spice"
    garbled.write_text(STANDIN.read_text().replace("Bth th VSS V = ", "Bth th VSS V = sqrt(-1 - time) + "))
    values, errors, outcomes = run_outcome(tmp_path, "steady", fraction=0.6, standin_file=garbled)
    assert errors
    assert "vout_v" not in values and not outcomes


@pytest.mark.parametrize("standin, worst", [
    ({"leak": 10e-9, "clock": 20e-9}, 30.0),
    ({"leak": 30e-9, "clock": -20e-9}, 30.0),
    ({"leak": 5e-9, "light": 20e-9}, 25.0),
    ({"leak": 25e-9, "light": -20e-9}, 25.0),
])
def test_leak_picks_the_worst_in_either_order(tmp_path, standin, worst):
    values, errors = run_bench(tmp_path, "leak", gain=0, ratio=0, r=1e12, **standin)
    assert not errors, errors
    assert values["reverse_na"] == pytest.approx(worst, abs=0.5)


@pytest.mark.parametrize("ratio, reaches", [(1.79, False), (1.81, True), (2.0, True)])
def test_vb_time_to_18_vin_against_hand_calculation(tmp_path, ratio, reaches):
    """VB ramping to ratio x VIN over 4 us reaches 1.8 x VIN after 4 us x 1.8 / ratio, or never."""
    values, errors = run_bench(tmp_path, "startup", ratio=0, vb0=0, vb=ratio, vbrise=4e-6)
    assert not errors, errors
    assert values["vb_peak_v"] == pytest.approx(ratio * values["vin_min_v"], rel=0.05)
    if reaches:
        assert values["vb_18_us"] == pytest.approx(4 * 1.8 / ratio, rel=0.02)
        assert values["vb_min_v"] == pytest.approx(1.8 * values["vin_min_v"], rel=0.05)
    else:
        assert "vb_18_us" not in values and "vb_min_v" not in values


@pytest.mark.parametrize("wave", [0.05, -0.05])
def test_vb_lowest_in_the_settled_window_in_either_order(tmp_path, wave):
    """A VB of 2 x VIN with a 5 % ripple reads 1.9 x VIN at its lowest, whether the ripple rises or dips first."""
    values, errors = run_bench(tmp_path, "steady", fraction=0.6, vb0=0, vb=2.0, vbrise=1e-9, vbwave=wave)
    assert not errors, errors
    vin = values["vin_min_v"]
    assert values["vb_min_v"] == pytest.approx(2.0 * 0.95 * vin, rel=0.01)


@pytest.mark.parametrize("mode, settles", [(0.0, True), (0.45, True), (0.55, False)])
def test_steady_window_with_the_start_up_mode_on_does_not_count(tmp_path, mode, settles):
    """With a start-up mode (study variant h1) a window counts only while SU stays below VIN / 2."""
    values, errors = run_bench(tmp_path, "steady", fraction=0.6, source=ROOT / "doc" / "startup_study" / "h1_startup_mode.toml", su=mode)
    if settles:
        assert not errors, errors
        assert values["mode_max_v"] == pytest.approx(mode * values["vin_min_v"], abs=2e-3)
    else:
        assert any("no settled window" in line for line in errors)
        assert "vout_v" not in values


def test_vb_already_above_18_vin_at_the_start(tmp_path):
    """Found by a probe with VB held at 2 x VIN: a VB above 1.8 x VIN from the first point reads 0 us, not a failed measure."""
    values, errors = run_bench(tmp_path, "startup", ratio=0, vb0=2.0)
    assert not errors, errors
    assert values["vb_18_us"] == 0
    assert "t90_us" in values
