"""Photodiode source tests."""

import math
import stat
import sys
from pathlib import Path

import pytest

try:
    from ginkgo_pump import source
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from ginkgo_pump import source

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
    ("truncated_output.txt", "no voc_v value"),
])
def test_garbled_output(case, message, tmp_path):
    ngspice = fake_ngspice(tmp_path, case)
    with pytest.raises(source.SourceError, match=message):
        source.run_source("tt", 27, library="sky130.lib.spice", ngspice=ngspice, folder=tmp_path / "run")


def test_failed_ngspice(tmp_path):
    ngspice = fake_ngspice(tmp_path, "truncated_output.txt", code=1)
    with pytest.raises(source.SourceError, match="exited with 1"):
        source.run_source("tt", 27, library="sky130.lib.spice", ngspice=ngspice, folder=tmp_path / "run")
