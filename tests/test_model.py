"""Pump model and solver tests"""

import dataclasses
import math
from pathlib import Path

import pytest

from ginkgo_pump import cli, design, devices, model, physics, solver

ROOT = Path(__file__).resolve().parents[1]
PUMP2 = ROOT / "designs" / "pump2.toml"
NOKIT = ROOT / "tests" / "cases" / "designs" / "nokit.toml"


@pytest.fixture(scope="module")
def fits():
    return devices.load_table()


@pytest.fixture(scope="module")
def block():
    return design.load(PUMP2)


@pytest.fixture(scope="module")
def pump(block, fits):
    return model.Pump(block, fits, model.Conditions.of(block, "tt"))


# solver

def test_solver_converges_on_a_contraction():
    state, iterations = solver.solve(lambda state: {"V": 0.5 * state["V"] + 0.3}, {"V": 0.0})
    print(f"converged to {state['V']:.7f} V in {iterations} iterations")
    # The averaged step shrinks the error by 3/4, so a step under 1 uV leaves an error under 3 uV
    assert state["V"] == pytest.approx(0.6, abs=3e-6)
    assert iterations < solver.LIMIT


def test_solver_stops_at_the_cap():
    # Average of old and new gives x -> (x + (x + 1)) / 2, which never settles
    with pytest.raises(solver.Unconverged) as caught:
        solver.solve(lambda state: {"V": state["V"] + 1.0}, {"V": 0.0})
    print(caught.value)
    assert caught.value.iterations == 200
    assert caught.value.residual == pytest.approx(0.5)


def test_solver_one_iteration_short_of_the_cap_converges():
    # Halve a 1 V error each step: below 1 uV after 20 steps, so a cap of 20 is enough and 19 is not
    update = lambda state: {"V": 0.0}
    state, iterations = solver.solve(update, {"V": 1.0}, limit=20)
    assert iterations == 20
    with pytest.raises(solver.Unconverged):
        solver.solve(update, {"V": 1.0}, limit=19)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_solver_refuses_a_non_finite_iterate(bad):
    with pytest.raises(physics.ModelDomainError, match="not a finite voltage"):
        solver.solve(lambda state: {"V": bad}, {"V": 0.4})


def test_solver_refuses_a_lost_node():
    with pytest.raises(physics.ModelDomainError, match="update returned"):
        solver.solve(lambda state: {"W": 0.4}, {"V": 0.4})


# stage law against hand calculations

def test_stage_resistance_in_the_slow_switching_limit(pump):
    # Tiny switch resistance: each side moves C per volt twice a period, so R = 1 / (2 f C)
    stage = dataclasses.replace(pump.stage, nmos=_strong(pump.stage.nmos), pmos=_strong(pump.stage.pmos))
    resistance = pump._resistance(stage, lambda vi, vo, lift: 1 / stage.nmos.resistance(0.9), 0.45, 0.8, 0.4, 90e-9)
    hand = 1 / (2 * 5e6 * stage.charge_cap)
    print(f"model {resistance:.1f} ohm, hand {hand:.1f} ohm")
    assert resistance == pytest.approx(hand, rel=1e-6)


def test_stage_resistance_in_the_fast_switching_limit(pump):
    # Weak switches: the charge per side is t (V / (Rn + Rp)), so R = (Rn + Rp) / (2 f t)
    weak = devices.Law(1e-9, 0.0, 5.0)
    fet = dataclasses.replace(pump.stage.nmos, steady=weak, startup=weak)
    stage = dataclasses.replace(pump.stage, nmos=fet, pmos=dataclasses.replace(fet, kind="pmos"))
    drive, on_time = 0.4, 90e-9
    # With the rise equal to vo - vi, the PMOS sees exactly the drive, with no span to average over
    resistance = pump._resistance(stage, lambda vi, vo, lift: 1 / fet.resistance(drive), 0.45, 0.85, drive, on_time)
    each = fet.resistance(drive)
    hand = 2 * each / (2 * 5e6 * on_time)
    print(f"model {resistance:.4g} ohm, hand {hand:.4g} ohm")
    assert resistance == pytest.approx(hand, rel=1e-3)


def _strong(fet):
    law = devices.Law(1.0, 0.0, 1.0)
    return dataclasses.replace(fet, steady=law, startup=law)


def test_plate_driver_adds_to_the_switches(pump):
    # Two capacitors on a plate node: each sees twice its driver's resistance, in series with its own switch
    stage = dataclasses.replace(pump.stage, nmos=_strong(pump.stage.nmos), pmos=_strong(pump.stage.pmos))
    conductance = lambda vi, vo, lift: 1 / stage.nmos.resistance(0.9)
    bare = pump._resistance(stage, conductance, 0.45, 0.8, 0.4, 90e-9)
    driven = pump._resistance(stage, conductance, 0.45, 0.8, 0.4, 90e-9, plate=(20e3, 20e3))
    tau = (20e3 + stage.nmos.resistance(0.9)) * stage.charge_cap
    a = math.exp(-90e-9 / tau)
    hand = 1 / (2 * 5e6 * stage.charge_cap * (1 - a) ** 2 / (1 - a * a))
    print(f"bare {bare:.1f} ohm, with 20 kohm drivers {driven:.1f} ohm, hand {hand:.1f} ohm")
    assert driven == pytest.approx(hand, rel=1e-3)
    assert driven > bare
    pull_down, pull_up = pump._plate_resistance("PHA", 0.45)
    nmos, pmos, count = pump.plates["PHA"]
    assert count == 2
    assert pull_down == pytest.approx(2 * nmos.resistance(0.45))


def test_ripple_of_an_instant_transfer(pump):
    # A transfer much faster than the half period: the load alone ramps VOUT down by iload / (2 f C)
    ripple = pump.ripple(1e-15)
    hand = 2e-6 / (2 * 5e6 * 100e-12)
    print(f"model {ripple * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
    assert ripple == pytest.approx(hand, rel=0.02)


def test_ripple_falls_as_the_transfer_slows(pump):
    fast, slow = pump.ripple(1e-9), pump.ripple(50e-9)
    print(f"ripple {fast * 1e3:.3f} mV at 1 ns, {slow * 1e3:.3f} mV at 50 ns")
    assert slow < fast


def test_mim_against_the_card():
    device = design.Device("C", design.MIM, (("top", "a"), ("bottom", "b")), 25.0, 25.0, 4)
    hand = 4 * 2e-15 * 25.15 * 25.15
    assert model.mim(device) == pytest.approx(hand, rel=1e-12)


# the pump

def test_pump2_steady_state(pump):
    result = pump.steady()
    print(f"VOUT {result.vout:.4f} V, VIN {result.state['VIN']:.4f} V, efficiency {result.efficiency:.2f} %, "
          f"ripple {result.ripple * 1e3:.2f} mV, {result.iterations} iterations")
    assert result.iterations < solver.LIMIT
    assert 0.9 < result.vout < 3 * 0.45
    assert 0 < result.efficiency < 100
    assert result.state["VIN"] < 0.45


def test_pumped_power_against_a_hand_calculation(pump):
    # Stage 1 draws iload from VIN, and each of the four plates gives K/(K + top) of the pumped charge
    result = pump.steady()
    vin, kick = result.state["VIN"], pump.stage.kick
    hand = vin * 2e-6 * (1 + 2 * kick)
    print(f"model {result.budget.pumped * 1e6:.4f} uW, hand {hand * 1e6:.4f} uW")
    assert result.budget.pumped == pytest.approx(hand, rel=1e-9)


def test_startup_reaches_its_target(pump):
    result = pump.steady()
    t90 = pump.startup(0.9 * result.vout_mean)
    print(f"t90 {t90 * 1e6:.2f} us")
    assert 1e-6 < t90 < 200e-6


def test_startup_that_runs_out_of_periods(pump):
    with pytest.raises(model.NoStart, match="in 5 periods"):
        pump.startup(1.0, on_time=80e-9, periods=5)


def test_target_above_the_ideal_never_starts(pump):
    with pytest.raises(model.NoStart):
        pump.startup(3 * 0.45 + 0.01, on_time=80e-9, periods=60)


def test_non_finite_condition_is_a_model_domain_error(block, fits):
    conditions = dataclasses.replace(model.Conditions.of(block, "tt"), iload=math.nan)
    with pytest.raises(physics.ModelDomainError):
        model.Pump(block, fits, conditions).steady()


def test_corner_missing_from_the_fits(block, fits):
    with pytest.raises(devices.FitError, match="at tt 50 C|tt 50 C"):
        model.Pump(block, fits, model.Conditions.of(block, "tt", celsius=50.0))


def test_stage_that_cannot_carry_its_load(block, fits):
    conditions = dataclasses.replace(model.Conditions.of(block, "tt"), iload=1e-3)
    with pytest.raises((model.Collapsed, solver.Unconverged)):
        model.Pump(block, fits, conditions).steady()


# command line

def test_solve_prints_every_corner(capsys):
    status = cli.main(["solve", str(PUMP2)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    for corner in ("tt", "ss", "ff"):
        assert f"solving pump2 at {corner}" in output
        assert f"| {corner} | " in output
    assert "| pumped |" in output and "| total PIN |" in output
    assert "worst corners: lowest VOUT at ss, longest t90 at ss" in output


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 1.23, "ss": 1.15}
    rows = [(corner, values[corner]) for corner in order]
    assert model.worst(rows, lambda row: -row[1])[0] == "ss"
    assert model.worst(rows, lambda row: row[1])[0] == "tt"


def test_solve_refuses_nokit(capsys):
    status = cli.main(["solve", str(NOKIT)])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "nokit" in error


# extracted wiring

def test_wiring_ratios_against_a_hand_calculation():
    text = (Path(__file__).parent / "cases" / "model" / "extracted_stage.spice").read_text()
    ratios = model.wiring_ratios(text)
    flying = 2e-15 * 10.15 * 10.15
    print({key: f"{value:.6f}" for key, value in ratios.items()})
    assert ratios["bottom"] == pytest.approx((2e-15 + 4e-15) / 2 / flying)
    assert ratios["top"] == pytest.approx((1e-15 + 3e-15) / 2 / flying)
    assert ratios["coupling"] == pytest.approx(10e-15 / flying)


def test_wiring_ratios_without_a_flying_capacitor():
    with pytest.raises(design.DesignError, match="no MIM device from N1 to CKA"):
        model.wiring_ratios("* empty\n.subckt stage IN OUT\n.ends\n")


def test_extracted_wiring_lowers_the_output(block, fits):
    schematic = model.Pump(block, fits, model.Conditions.of(block, "tt")).steady()
    extracted = model.Pump(block, fits, model.Conditions.of(block, "tt", parasitics="extracted")).steady()
    print(f"efficiency {schematic.efficiency:.2f} % schematic, {extracted.efficiency:.2f} % with the extracted wiring")
    assert extracted.budget.bottom_plate > 0 == schematic.budget.bottom_plate
    assert extracted.efficiency < schematic.efficiency


# root finder

def test_root_against_a_hand_value():
    root = model._root(lambda x: x * x - 2.0, 0.0, 2.0)
    assert root == pytest.approx(math.sqrt(2.0), abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (1.0, 0.0)])
def test_root_in_either_order(low, high):
    assert model._root(lambda x: 0.3 - x, low, high) == pytest.approx(0.3, abs=1e-9)


def test_root_without_a_sign_change():
    with pytest.raises(physics.ModelDomainError, match="no sign change"):
        model._root(lambda x: x + 1.0, 0.0, 1.0)


def test_predriver_load_costs_a_gate_swung_to_vb(block, fits):
    """VB's pre-drivers draw C x level twice a period from VB, which costs VIN (1 + kick) a coulomb at VIN."""
    pump = model.Pump(block, fits, model.Conditions.of(block, "tt"))
    state = pump.steady().state
    vb, vin, f = state["VB"], state["VIN"], pump.conditions.fclk
    loaded, level = pump._booster_load(vb, vin)
    cap, pump.predriver_node = pump.predriver_node, 0.0
    bare, _ = pump._booster_load(vb, vin)
    energy = (loaded - bare) * vin * (1 + pump.pump_doubler.kick) / (2 * f)
    print(f"pre-driver nodes {cap * 1e15:.1f} fF a phase at {level:.3f} V: {energy / (cap * vin ** 2):.2f} x C VIN^2 a swing")
    assert cap > 0
    assert loaded - bare == pytest.approx(2 * f * cap * level, rel=1e-9)
    assert 3.0 < energy / (cap * vin ** 2) < 4.5


def test_plate_drivers_on_vb_pull_down_with_vb(block, fits):
    pump = model.Pump(block, fits, model.Conditions.of(block, "tt"))
    assert pump.vb_gated == {"PHA", "PHB"}
    pump.vb_level = 0.8
    assert pump._gate("PHA", 0.45) == 0.8 and pump._gate("A1", 0.45) == 0.45
    pump.vb_level = 0.3
    assert pump._gate("PHA", 0.45) == 0.45
    earlier = model.Pump(design.load(ROOT / "doc" / "startup_study" / "d15_doubler_taper_ratioed.toml"), fits,
                         model.Conditions.of(block, "tt"))
    assert earlier.vb_gated == set() and earlier.predriver_node == 0.0


# Clock path of the committed design at tt in ngspice: VIN's power less stage 1's input and the plate
# drivers' supply, over the steady window (doc/runs/clock_power, written by doc/startup_study/power.py)
MEASURED_CLOCK_PATH = 1.373e-6


def test_clock_path_power_against_ngspice(pump):
    budget = pump.steady().budget
    modelled = budget.gate_drive + budget.buffer_gates + budget.crowbar
    print(f"clock path: model {modelled * 1e6:.3f} uW (gate drive {budget.gate_drive * 1e6:.3f}, buffer gates "
          f"{budget.buffer_gates * 1e6:.3f}, crowbar {budget.crowbar * 1e6:.3f}), ngspice {MEASURED_CLOCK_PATH * 1e6:.3f} uW")
    assert 0.7 < modelled / MEASURED_CLOCK_PATH < 1.4
