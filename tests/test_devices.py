"""Switch law and device fit tests"""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

try:
    from ginkgo_pump import devices, physics
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from ginkgo_pump import devices, physics

CASES = Path(__file__).resolve().parent / "cases" / "devices"
LAW = devices.Law(mu_cox=2.5e-4, vth=0.55, n=0.75, celsius=27.0)
WIDTH = 10.0
LENGTH = 0.35
ENTRY = ("nmos", "source", 0.35, "tt", 27)
# Allow 2 % between a fresh run and the committed table, for a rebuilt ngspice or kit patch
TABLE_TOLERANCE = 0.02


def slope(law):
    return 2 * law.n * physics.thermal_voltage(law.celsius)


# Switch law

@pytest.mark.parametrize("vgs", [0.9, 1.2, 1.8])
def test_strong_inversion(vgs):
    hand = LENGTH / (LAW.mu_cox * WIDTH * (vgs - LAW.vth))
    ron = LAW.resistance(WIDTH, LENGTH, vgs)
    print(f"VGS {vgs} V: Ron {ron:.6g} ohm, hand {hand:.6g} ohm")
    assert ron == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("below", [5.5, 7.0, 10.0])
def test_weak_inversion(below):
    vgs = LAW.vth - below * slope(LAW)
    hand = slope(LAW) * math.exp((vgs - LAW.vth) / slope(LAW))
    overdrive = LAW.overdrive(vgs)
    print(f"VGS {vgs:.4f} V: Vov {overdrive:.6e} V, hand {hand:.6e} V")
    assert overdrive == pytest.approx(hand, rel=1e-2)


def test_threshold_continuous():
    # Step 1 nV each side: Vov rises at most 1 V/V, so it may move 2 nV at most
    step = 1e-9
    above = LAW.overdrive(LAW.vth + step)
    below = LAW.overdrive(LAW.vth - step)
    print(f"Vov at VTH +- {step:g} V: {above!r} V, {below!r} V")
    assert math.isfinite(above) and math.isfinite(below)
    assert 0 < above - below <= 2 * step
    assert above == pytest.approx(slope(LAW) * math.log(2), rel=1e-6)
    ron_above = LAW.resistance(WIDTH, LENGTH, LAW.vth + step)
    ron_below = LAW.resistance(WIDTH, LENGTH, LAW.vth - step)
    assert abs(ron_above - ron_below) <= 1e-6 * ron_above


@pytest.mark.parametrize("vgs", [math.nan, math.inf, -math.inf])
def test_nonfinite_vgs(vgs):
    print(f"VGS {vgs}")
    with pytest.raises(physics.ModelDomainError):
        LAW.overdrive(vgs)
    with pytest.raises(physics.ModelDomainError):
        LAW.resistance(WIDTH, LENGTH, vgs)
    with pytest.raises(physics.ModelDomainError):
        LAW.current(WIDTH, LENGTH, vgs, 0.1)


@pytest.mark.parametrize("vgs", [0.3, 0.55, 0.75, 0.9])
def test_startup_law(vgs):
    # Check small VDS against VDS / Ron, where 1 - exp(-x) is x within x / 2
    vds = 1e-5
    small = LAW.current(WIDTH, LENGTH, vgs, vds)
    linear = vds / LAW.resistance(WIDTH, LENGTH, vgs)
    print(f"VGS {vgs} V: {small:.6e} A at {vds:g} V, VDS/Ron {linear:.6e} A")
    assert small == pytest.approx(linear, rel=1e-3)

    # Check that it levels off at mu_cox W/L Vov Vk, the knee being below 0.3 V here
    level = LAW.mu_cox * WIDTH / LENGTH * LAW.overdrive(vgs) * LAW.knee(vgs)
    currents = [LAW.current(WIDTH, LENGTH, vgs, vds) for vds in (0.5, 5.0, 20.0)]
    print(f"  levels {', '.join(f'{value:.6e}' for value in currents)} A, limit {level:.6e} A")
    assert LAW.knee(vgs) < 0.3
    assert currents[0] < currents[1] <= currents[2]
    assert currents[1] == pytest.approx(level, rel=1e-6)
    assert currents[2] == pytest.approx(level, rel=1e-12)


def test_negative_vds():
    with pytest.raises(ValueError, match="negative"):
        LAW.current(WIDTH, LENGTH, 0.8, -0.01)


# Fits

def synthetic_sweep(law, length):
    """The fit deck's grid, with currents made by the law itself."""
    gates = devices.sweep_values(*devices.GATE_SWEEP)
    drains = devices.sweep_values(*devices.DRAIN_SWEEP)
    gate = numpy.tile(gates, len(drains))
    drain = numpy.repeat(drains, len(gates))
    steady = numpy.array([devices.law_current(law, "steady", devices.WIDTH, length, g, d) for g, d in zip(gate, drain)])
    startup = numpy.array([devices.law_current(law, "startup", devices.WIDTH, length, g, d) for g, d in zip(gate, drain)])
    return (devices.Sweep(gate, drain, steady, steady), devices.Sweep(gate, drain, startup, startup))


@pytest.mark.parametrize("truth", [devices.Law(2.5e-4, 0.55, 0.75, 27.0), devices.Law(5.5e-5, 0.42, 1.1, -20.0),
                                   devices.Law(1.9e-4, 0.48, 0.65, 85.0)])
def test_fit_recovers_law(truth):
    sweeps = dict(zip(devices.REGIMES, synthetic_sweep(truth, LENGTH)))
    for regime, sweep in sweeps.items():
        law, rms, largest, points = devices.fit_regime(regime, sweep, LENGTH, truth.celsius)
        print(f"{regime}: {law}, rms {rms:.2e}, max {largest:.2e} over {points} points")
        assert points == (66 if regime == "steady" else 66 * 17)
        assert law.mu_cox == pytest.approx(truth.mu_cox, rel=1e-4)
        assert law.vth == pytest.approx(truth.vth, abs=1e-5)
        assert law.n == pytest.approx(truth.n, rel=1e-4)
        assert rms < 1e-6 and largest < 1e-5


@pytest.mark.parametrize("case, message", [("garbled.txt", "line 501 is not numbers"),
                                           ("truncated.txt", "holds 701 lines, not the 1188")])
def test_parser_refuses(case, message):
    with pytest.raises(devices.FitError, match=message) as error:
        devices.parse_sweep(CASES / case)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("value, message", [("nan", "not finite"), ("-1.0e-09", "not positive"),
                                            ("inf", "not finite")])
def test_parser_refuses_value(value, message, tmp_path):
    # Mend the garbled line of the case, then spoil one current
    lines = (CASES / "garbled.txt").read_text().splitlines()
    lines[500] = " 6.3000000000e-01  5.3e-05  6.3000000000e-01  4.0000000000e-01  6.3000000000e-01  5.3e-05"
    (tmp_path / "mended.txt").write_text("\n".join(lines) + "\n")
    devices.parse_sweep(tmp_path / "mended.txt")
    fields = lines[800].split()
    fields[1] = value
    lines[800] = "  ".join(fields)
    (tmp_path / "spoiled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(devices.FitError, match=message) as error:
        devices.parse_sweep(tmp_path / "spoiled.txt")
    print(f"{value}: {error.value}")


def test_parser_refuses_missing(tmp_path):
    with pytest.raises(devices.FitError, match="cannot read"):
        devices.parse_sweep(tmp_path / "current.txt")


# Table

def test_missing_table(tmp_path):
    with pytest.raises(devices.FitError, match="cannot read fit table"):
        devices.load_table(tmp_path / "none.toml")


def test_garbled_table():
    with pytest.raises(devices.FitError, match="not valid TOML") as error:
        devices.load_table(CASES / "garbled_table.toml")
    print(error.value)


def test_table_without_entry(tmp_path):
    entry = devices.Entry("nmos", "source", 0.35, "tt", 27.0)
    fits = [devices.Fit(entry, regime, LAW, 0.05, 0.1, 66) for regime in devices.REGIMES]
    sources = [devices.SourceFit("tt", 27.0, 1.3, 7e-9)]
    path = devices.write_table(fits, sources, tmp_path / "fits.toml", "test_devices")
    table = devices.load_table(path)
    assert table.law("nmos", "source", 0.35, "tt", 27, "steady") == LAW
    assert table.emission("tt", 27) == 1.3
    for ask in [("nmos", "source", 0.35, "ss", 27, "steady"), ("pmos", "source", 0.35, "tt", 27, "steady"),
                ("nmos", "gate", 0.35, "tt", 27, "startup"), ("nmos", "source", 0.5, "tt", 27, "steady")]:
        with pytest.raises(devices.FitError, match="has no") as error:
            table.law(*ask)
        print(error.value)
    with pytest.raises(devices.FitError, match="emission at ff 85 C"):
        table.emission("ff", 85)
    with pytest.raises(devices.FitError, match="no body current of nmos"):
        table.body_current("nmos", 0.35, "tt", 27)


def test_table_with_a_body_current(tmp_path):
    entry = devices.Entry("nmos", "gate", 0.35, "tt", 27.0)
    fits = [devices.Fit(entry, regime, LAW, 0.05, 0.1, 66) for regime in devices.REGIMES]
    sources = [devices.SourceFit("tt", 27.0, 1.3, 7e-9)]
    bodies = [devices.BodyFit("nmos", 0.35, "tt", 27.0, 0.45, 1.4e-9), devices.BodyFit("nmos", 0.35, "tt", 85.0, 0.45, 6.9e-8)]
    table = devices.load_table(devices.write_table(fits, sources, tmp_path / "fits.toml", "test_devices", bodies))
    assert table.body_current("nmos", 0.35, "tt", 27) == 1.4e-9
    assert table.body_current("nmos", 0.35, "tt", 85) == 6.9e-8
    with pytest.raises(devices.FitError, match="no body current of pmos"):
        table.body_current("pmos", 0.35, "tt", 27)


def test_committed_table():
    text = devices.DEFAULT_TABLE.read_text()
    assert text.startswith("# ")
    assert "ginkgo_pump.devices" in text.splitlines()[1] and "ginkgo-pump fit" in text.splitlines()[1]
    assert "not edited by hand" in text
    data = tomllib.loads(text)
    keys = {(row["kind"], row["body"], row["length"], row["corner"], row["celsius"], row["regime"])
            for row in data["fit"]}
    print(f"{len(data['fit'])} fit rows, {len(keys)} distinct, {len(data['source'])} source rows")
    assert len(data["fit"]) == len(keys) == 36 * 2
    assert len(data["source"]) == 9
    for row in data["fit"]:
        assert row["model"] == devices.MODELS[row["kind"]]
        for key in ("mu_cox", "vth", "n", "rms_error", "max_error", "junction_ratio"):
            assert math.isfinite(row[key]), row
        assert row["mu_cox"] > 0 and row["n"] > 0 and row["points"] > 0
    for row in data["source"]:
        assert math.isfinite(row["emission"]) and row["emission"] > 0
    assert len(data["body"]) == 2 * 9
    for row in data["body"]:
        assert math.isfinite(row["current"]) and row["current"] > 0 and row["volts"] == devices.BODY_VOLTS

    # Look every entry up through load_table
    table = devices.load_table()
    for kind in devices.KINDS:
        for body in devices.BODIES:
            for corner in devices.CORNERS:
                for celsius in devices.TEMPERATURES:
                    for regime in devices.REGIMES:
                        assert isinstance(table.law(kind, body, 0.35, corner, celsius, regime), devices.Law)
                    assert table.emission(corner, celsius) > 0
                assert table.body_current(kind, 0.35, corner, celsius) > 0


# Runs

def test_wrong_kit(tmp_path):
    with pytest.raises(devices.FitError, match="nokit"):
        devices.fit(["nmos"], ["source"], [0.35], ["tt"], [27], 1, tmp_path / "fits", kit="nokit")
    assert not (tmp_path / "fits").exists()


def test_missing_ngspice(tmp_path):
    folder = tmp_path / "fits"
    missing = str(tmp_path / "no-ngspice")
    with pytest.raises(devices.FitError) as error:
        devices.fit(["nmos"], ["source"], [0.35], ["tt"], [27], 2, folder, ngspice=missing)
    print(error.value)
    assert "not found" in str(error.value)
    assert re.search(rf"deck {re.escape(str(folder))}/\S+/deck\.sp, log {re.escape(str(folder))}/\S+/deck\.log", str(error.value))


def test_real_entry(tmp_path):
    lines = []

    def report(line):
        print(line)
        lines.append(line)

    kind, body, length, corner, celsius = ENTRY
    fits, sources, bodies = devices.fit([kind], [body], [length], [corner], [celsius], 2, tmp_path / "fits", report=report)
    assert [fit.regime for fit in fits] == list(devices.REGIMES)
    assert len(sources) == 1 and len(bodies) == 1
    assert sum("finished" in line for line in lines) == 3
    table = devices.load_table()
    for fit in fits:
        assert math.isfinite(fit.rms_error) and fit.rms_error < 0.2
    steady = fits[0].law
    committed = table.law(kind, body, length, corner, celsius, "steady")
    print(f"fresh {steady}\ncommitted {committed}")
    assert steady.mu_cox == pytest.approx(committed.mu_cox, rel=TABLE_TOLERANCE)
    assert steady.vth == pytest.approx(committed.vth, rel=TABLE_TOLERANCE)
    assert steady.n == pytest.approx(committed.n, rel=TABLE_TOLERANCE)
    assert sources[0].emission == pytest.approx(table.emission(corner, celsius), rel=1e-9)
    assert bodies[0].current == pytest.approx(table.body_current(kind, length, corner, celsius), rel=1e-9)


def test_body_current_rises_with_temperature(tmp_path):
    # A forward junction at a fixed 0.45 V carries more current when hot; the diode law with a
    # 1.12 V gap gives about x110 from 27 C to 85 C, and the kit's n+ junctions about x50
    table = devices.load_table()
    cold, room, hot = (table.body_current("nmos", 0.35, "tt", celsius) for celsius in (-20, 27, 85))
    print(f"nmos body current {cold:.3g}, {room:.3g}, {hot:.3g} A/um at -20, 27, 85 C")
    assert cold < room < hot
    assert 10 < hot / room < 300


def test_body_current_without_ngspice(tmp_path):
    with pytest.raises(devices.FitError, match="not found"):
        devices.read_body("nmos", 0.35, "tt", 27, tmp_path / "body", ngspice=str(tmp_path / "no-ngspice"))
