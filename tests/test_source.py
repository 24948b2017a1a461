"""Photodiode source tests."""

import math
import stat
import sys
from pathlib import Path

import pytest

try:
    from ginkgo_pump import netlist, physics, source
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from ginkgo_pump import netlist, physics, source

CASES = Path(__file__).resolve().parent / "cases" / "source"
VDD = 0.45
LOAD = 15e-6
TEMPERATURES = [-20, 27, 85]
LIT_VOLTS = (0.1, 0.3, 0.45)
DARK_VOLTS = (0.0, 0.1)

# Allow 0.2 % because ngspice evaluates the same exponential at the probed voltage and prints
# 10 digits; this catches a factor of 2 and the 0.6-0.8 % sidewall shift of the kit's default ns.
RELATIVE = 2e-3
# Allow 1 pA so that ngspice's gmin (1e-12 S) at up to 0.5 V never counts as a law error.
FLOOR = 1e-12

_runs = {}


def lit_run(celsius, tmp_path_factory):
    if celsius not in _runs:
        folder = tmp_path_factory.mktemp(f"source_lit_{celsius}")
        print(f"running lit source at {celsius} C in {folder}")
        _runs[celsius] = source.run_source("tt", celsius, vdd=VDD, volts=LIT_VOLTS, load=LOAD, folder=folder)
    return _runs[celsius]


def assert_law(points):
    for volts, measured, law, _ in points:
        print(f"  {volts:.2f} V  measured {measured:.6e} A  law {law:.6e} A")
        assert abs(measured - law) <= RELATIVE * abs(law) + FLOOR


def area_for_voc(card, celsius, voc, current):
    area = 1e7
    for _ in range(30):
        law = source.shockley(card, celsius, area, 4 * math.sqrt(area), [voc])[0]
        area *= current / law
    return area


@pytest.mark.parametrize("celsius", TEMPERATURES)
def test_law(celsius, tmp_path_factory):
    run = lit_run(celsius, tmp_path_factory)
    print(f"law at {celsius} C, area {run.area:.4e} um^2")
    assert_law(run.points)


@pytest.mark.parametrize("celsius", TEMPERATURES)
def test_voc(celsius, tmp_path_factory):
    run = lit_run(celsius, tmp_path_factory)
    print(f"voc at {celsius} C: {run.voc_v:.6f} V, source node {run.anode_v:.6f} V")
    assert run.errors == []
    assert run.vdd_v == pytest.approx(VDD, abs=1e-9)
    assert abs(run.voc_v - VDD) <= source.VOC_LIMIT
    assert run.anode_v == pytest.approx(run.voc_v, abs=1e-6)


@pytest.mark.parametrize("celsius", TEMPERATURES)
def test_transient(celsius, tmp_path_factory):
    run = lit_run(celsius, tmp_path_factory)
    print(f"{LOAD * 1e6:g} uA load at {celsius} C: min {run.tran_min:.5f} V, end {run.tran_end:.5f} V")
    assert 0.3 < run.tran_min < run.voc_v - 0.5e-3


def test_dark(tmp_path_factory):
    lit = lit_run(27, tmp_path_factory)
    folder = tmp_path_factory.mktemp("source_dark")
    print(f"running dark source at 27 C in {folder}")
    run = source.run_source("tt", 27, vdd=VDD, photocurrent=0.0, volts=DARK_VOLTS, reset=True, folder=folder)
    assert run.errors == []
    assert run.area == pytest.approx(lit.area, rel=1e-6)
    assert abs(run.anode_v) < 1e-6
    assert_law(run.points)
    capacitance = source.zero_bias_capacitance(run.card, 27, run.area, run.perimeter)
    print(f"  zero-bias capacitance {run.points[0][3]:.5e} F, card {capacitance:.5e} F")
    assert run.points[0][3] == pytest.approx(capacitance, rel=RELATIVE)


@pytest.mark.parametrize("offset, flagged", [(2.2e-3, True), (1.8e-3, False)])
def test_voc_limit(offset, flagged, tmp_path_factory):
    lit = lit_run(27, tmp_path_factory)
    area = area_for_voc(lit.card, 27, VDD + offset, source.LIT_PHOTOCURRENT)
    folder = tmp_path_factory.mktemp("source_offset")
    print(f"running fixed area {area:.5e} um^2 for a {offset * 1e3:g} mV offset in {folder}")
    run = source.run_source("tt", 27, vdd=VDD, area=area, folder=folder)
    print(f"  voc {run.voc_v:.6f} V, errors {run.errors}")
    assert run.voc_v - VDD == pytest.approx(offset, abs=0.05e-3)
    assert bool(run.errors) is flagged
    if flagged:
        assert run.errors[0].startswith("Error: photodiode voc_v")


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(source.SourceError, match="not found"):
        source.run_source("tt", 27, library="sky130.lib.spice", folder=tmp_path)


def fake_ngspice(folder, case, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cat '{CASES / case}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.mark.parametrize("case, message", [
    ("garbled_output.txt", "voc_v = '4.50#0271577e-01'"),
    ("truncated_output.txt", "printed no voc_v"),
])
def test_garbled_output(case, message, tmp_path):
    ngspice = fake_ngspice(tmp_path, case)
    with pytest.raises(source.SourceError, match=message):
        source.run_source("tt", 27, library="sky130.lib.spice", ngspice=ngspice, folder=tmp_path / "run")


def test_failed_ngspice(tmp_path):
    ngspice = fake_ngspice(tmp_path, "truncated_output.txt", code=1)
    with pytest.raises(source.SourceError, match="exited with 1"):
        source.run_source("tt", 27, library="sky130.lib.spice", ngspice=ngspice, folder=tmp_path / "run")


# Photodiode law

# Take n from the kit's pd2nw_05v5 card and Is from a source sized for Vin at 27 C
EMISSION = 1.3632
SIZED = source.SourceLaw.from_open_circuit(source.LIT_PHOTOCURRENT, VDD, EMISSION, 27)
GRID_STEP = 1e-5


def brute_force(law):
    """Highest V I on a 0.01 mV grid from 0 V to Voc."""
    steps = int(law.open_circuit_voltage() / GRID_STEP) + 1
    return max((k * GRID_STEP * law.current(k * GRID_STEP), k * GRID_STEP) for k in range(steps + 1))


@pytest.mark.parametrize("photocurrent", [50e-6, 5e-6])
def test_law_mpp(photocurrent):
    law = source.SourceLaw(photocurrent, SIZED.saturation, EMISSION, 27)
    volts, amps, watts = law.maximum_power_point()
    best_watts, best_volts = brute_force(law)
    print(f"mpp at {photocurrent * 1e6:g} uA: Lambert W {volts:.6f} V {watts * 1e6:.6f} uW, "
          f"grid {best_volts:.5f} V {best_watts * 1e6:.6f} uW")
    assert abs(volts - best_volts) <= 0.05e-3
    assert watts == pytest.approx(best_watts, rel=1e-4)
    assert amps == pytest.approx(law.current(volts), rel=1e-12)
    assert watts == pytest.approx(volts * amps, rel=1e-15)


def test_law_inverse_and_voc():
    law = source.SourceLaw(50e-6, 1e-12, EMISSION, 27)
    # Keep to forward bias and allow 1 nV, because near 0 V and below the current rounds to Iph + Is
    for volts in (0.0, 0.1, 0.3, 0.364, 0.5, 0.62):
        back = law.voltage(law.current(volts))
        print(f"  {volts:+.3f} V -> {law.current(volts):.9e} A -> {back:+.12f} V")
        assert back == pytest.approx(volts, abs=1e-9)

    # Check by hand: VT = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.86492579 mV,
    # n VT = 35.25906684 mV, ln((50e-6 + 1e-12) / 1e-12) = 17.72753358, Voc = 0.62505629 V
    print(f"voc {law.open_circuit_voltage():.9f} V, by hand 0.625056291 V")
    assert law.slope == pytest.approx(0.03525906684, abs=1e-11)
    assert law.open_circuit_voltage() == pytest.approx(0.625056291, abs=1e-9)


@pytest.mark.parametrize("celsius", TEMPERATURES)
@pytest.mark.parametrize("voc", [0.3, VDD, 0.6])
def test_law_from_open_circuit(voc, celsius):
    law = source.SourceLaw.from_open_circuit(source.LIT_PHOTOCURRENT, voc, EMISSION, celsius)
    print(f"voc {voc} V at {celsius} C: Is {law.saturation:.6e} A, back {law.open_circuit_voltage():.12f} V")
    assert law.open_circuit_voltage() == pytest.approx(voc, abs=1e-12)


@pytest.mark.parametrize("amps", [
    SIZED.photocurrent + SIZED.saturation,
    2 * SIZED.photocurrent,
    math.inf,
    math.nan,
])
def test_law_domain(amps):
    print(f"asking the source for {amps!r} A")
    with pytest.raises(physics.ModelDomainError):
        SIZED.voltage(amps)


def test_law_nan_volts():
    print("asking the source for its current at NaN V")
    with pytest.raises(physics.ModelDomainError):
        SIZED.current(math.nan)


def test_law_against_ngspice(tmp_path):
    volts = [round(float(text) * VDD, 6) for text in netlist.MPP_FRACTIONS]
    step = volts[1] - volts[0]
    print(f"running lit source at 27 C, {len(volts)} operating points from {volts[0]} V to {volts[-1]} V, in {tmp_path}")
    run = source.run_source("tt", 27, vdd=VDD, volts=volts, folder=tmp_path)
    assert run.errors == []
    assert len(run.points) == len(volts)
    law = source.law_from_run(run, source.LIT_PHOTOCURRENT, 27)

    # Compare open-circuit voltages
    voc = law.open_circuit_voltage()
    print(f"  voc: law {voc:.6f} V, ngspice {run.voc_v:.6f} V, Is {law.saturation:.5e} A, n {law.emission}")
    assert abs(voc - run.voc_v) <= 1e-3

    # Search the operating points as the steady bench does
    powers = [(v * (source.LIT_PHOTOCURRENT - diode), v) for v, diode, _, _ in run.points]
    best_watts, best_volts = max(powers)
    assert volts[1] <= best_volts <= volts[-2]
    mpp_volts, _, mpp_watts = law.maximum_power_point()
    print(f"  mpp: law {mpp_volts:.5f} V {mpp_watts * 1e6:.5f} uW, "
          f"ngspice {best_volts:.3f} V {best_watts * 1e6:.5f} uW")
    assert mpp_watts == pytest.approx(best_watts, rel=5e-3)
    assert abs(mpp_volts - best_volts) <= 2e-3 + step
