"""Accuracy runs and their logs"""

import shlex
import tomllib

import pytest

from conftest import ROOT
from ginkgo_pump import design, netlist, verify
from ginkgo_pump import ngspice as runner

LOGS = ROOT / "tests" / "cases" / "verify"
PUMP2 = verify.CASES / "pump2.toml"


def stand_in(tmp_path, body):
    """A shell script in place of ngspice."""
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


# log parsing

def test_good_log_gives_every_figure():
    figures = verify.parse((LOGS / "good.txt").read_text())
    print(figures)
    assert list(figures) == list(verify.FIGURES)
    assert figures["bench_vout_mean_v"] == pytest.approx(1.225985)
    assert figures["final_vout_mean_v"] == pytest.approx(1.2286693261)
    assert figures["source_mpp_uw"] == pytest.approx(16.6123)
    assert figures["t90_us"] == pytest.approx(17.68324)


@pytest.mark.parametrize("log, reason", [
    ("garbled.txt", "vout_v = .* is not a number"),
    ("missing.txt", "no t90_us"),
    ("error.txt", "Error: the source's maximum power"),
    ("failed_measure.txt", "meas tran vinmean .* failed"),
    ("nan.txt", "ripple_mv = -nan is not finite"),
    ("inf.txt", "efficiency_pct = inf is not finite"),
    ("aborted.txt", "Timestep too small"),
])
def test_bad_log_gives_no_figures(log, reason):
    print(f"parsing {log}")
    with pytest.raises(verify.NotMeasured, match=reason):
        verify.parse((LOGS / log).read_text())


def test_unsettled_bench_still_gives_the_final_figures():
    figures = verify.parse((LOGS / "unsettled_bench.txt").read_text())
    print(figures)
    assert figures["bench_settled"] == 0
    assert "bench_vout_mean_v" not in figures
    assert figures["final_vout_mean_v"] == pytest.approx(1.2286693261)


def test_bench_settled_neither_zero_nor_one():
    text = (LOGS / "good.txt").read_text().replace("bench_settled = 1.0000000000e+00", "bench_settled = 2.0000000000e+00")
    with pytest.raises(verify.NotMeasured, match="neither 0 nor 1"):
        verify.parse(text)


def test_figure_printed_twice_with_two_values():
    text = (LOGS / "good.txt").read_text() + "t90_us = 2.0e+01\n"
    with pytest.raises(verify.NotMeasured, match="printed twice"):
        verify.parse(text)



def test_collapsed_log_gives_its_last_vout_alone():
    figures = verify.parse((LOGS / "collapsed.txt").read_text())
    print(figures)
    assert figures == {verify.COLLAPSED: pytest.approx(0.1654392)}


@pytest.mark.parametrize("change, reason", [
    (("collapsed_vout_v = 1.6543920000e-01", "collapsed_vout_v = low"), "is not a number"),
    (("collapsed_vout_v = 1.6543920000e-01", "collapsed_vout_v = 1.6543920000e-01\nvout_v = 1.2"), "printed beside vout_v"),
])
def test_garbled_collapse_gives_no_figures(change, reason):
    text = (LOGS / "collapsed.txt").read_text().replace(*change)
    with pytest.raises(verify.NotMeasured, match=reason):
        verify.parse(text)


# the accuracy deck's collapse rule on the stand-in block of the bench tests

STANDIN = ROOT / "tests" / "cases" / "benches" / "standin.spice"


@pytest.mark.parametrize("rate, collapsed", [(0.6, True), (0.28, False)])
def test_deck_calls_a_fall_below_vin_a_collapse(tmp_path, rate, collapsed):
    """VOUT falling at rate mV/us: through VIN within the window limit, or still above it at the end."""
    block = design.load(ROOT / "designs" / "pump2.toml")
    deck = verify.deck(block, "tt", "stand-in", str(STANDIN), windows=200, startup_periods=10)
    push = 2e-6 - 100e-12 * rate * 1e-3 / 1e-6
    deck = deck.replace(".control", f".param standin_gain=0 standin_ratio=0 standin_r=1e12 standin_push={push:g}\n.control", 1)
    print(f"VOUT falling at {rate} mV/us")
    log = runner.run(deck, tmp_path, "accuracy.sp").log
    if collapsed:
        figures = verify.parse(log)
        assert figures[verify.COLLAPSED] < 0.45
    else:
        with pytest.raises(verify.NotMeasured, match="did not settle"):
            verify.parse(log)


@pytest.mark.parametrize("gain, collapsed", [(0.98, True), (1.02, False)])
def test_deck_calls_a_vout_settled_below_vin_a_collapse(tmp_path, gain, collapsed):
    """VOUT settled at gain x VIN less 2 mV across 1 kOhm: just under VIN, or just over it."""
    block = design.load(ROOT / "designs" / "pump2.toml")
    deck = verify.deck(block, "tt", "stand-in", str(STANDIN), windows=60, startup_periods=10)
    deck = deck.replace(".control", f".param standin_gain={gain} standin_r=1k\n.control", 1)
    print(f"VOUT settles at {gain} x VIN less 2 mV")
    figures = verify.parse(runner.run(deck, tmp_path, "accuracy.sp").log)
    print(figures)
    if collapsed:
        assert list(figures) == [verify.COLLAPSED] and 0.43 < figures[verify.COLLAPSED] < 0.45
    else:
        assert verify.COLLAPSED not in figures and 0.45 < figures["vout_v"] < 0.47


# ngspice failures

def test_missing_ngspice(tmp_path):
    with pytest.raises(verify.NotMeasured, match="not found"):
        verify.measure(PUMP2, "tt", tmp_path / "run", ngspice=str(tmp_path / "no_such_ngspice"))


def test_ngspice_exits_non_zero(tmp_path):
    ngspice = stand_in(tmp_path, "echo 'stand-in failure' >&2\nexit 1")
    with pytest.raises(verify.NotMeasured, match="exited with 1"):
        verify.measure(PUMP2, "tt", tmp_path / "run", ngspice=ngspice)


def test_ngspice_prints_nothing(tmp_path):
    ngspice = stand_in(tmp_path, "exit 0")
    with pytest.raises(verify.NotMeasured, match="no bench_settled"):
        verify.measure(PUMP2, "tt", tmp_path / "run", ngspice=ngspice)


def test_unknown_corner(tmp_path):
    with pytest.raises(verify.NotMeasured, match="nocorner"):
        verify.measure(PUMP2, "nocorner", tmp_path / "run")


# measure_all, with a stand-in that prints the good log or fails

def test_measure_all_keeps_every_point(tmp_path):
    ngspice = stand_in(tmp_path, f"cat {shlex.quote(str(LOGS / 'good.txt'))}")
    points = [verify.Point("pump2", "tt"), verify.Point("light_load", "ss")]
    lines = []
    results = verify.measure_all(points, 2, tmp_path / "runs", report=lines.append, ngspice=ngspice)
    print("\n".join(lines))
    assert list(results) == points
    assert len(lines) == 2
    for point, result in results.items():
        assert isinstance(result, verify.Measurement)
        assert (result.case, result.corner) == (point.case, point.corner)
        assert result.folder == tmp_path / "runs" / point.case / point.corner
        assert (result.folder / verify.DECK).is_file() and (result.folder / verify.LOG).is_file()
        assert result.figures["t90_us"] == pytest.approx(17.68324)


def test_measure_all_returns_failures(tmp_path):
    ngspice = stand_in(tmp_path, "exit 1")
    points = [verify.Point("pump2", "tt"), verify.Point("pump2", "ff")]
    results = verify.measure_all(points, 2, tmp_path / "runs", ngspice=ngspice)
    print(results)
    assert all(isinstance(result, verify.NotMeasured) for result in results.values())


# the cases

def test_every_case_loads_and_netlists(tmp_path):
    names = verify.cases()
    print(f"{len(names)} cases: {' '.join(names)}")
    assert len(names) >= 12
    for name in names:
        path = verify.CASES / f"{name}.toml"
        lines = path.read_text().splitlines()
        assert lines[0].startswith("# "), f"{name} has no comment line"
        assert tomllib.loads(path.read_text())["base"] == "../../../designs/pump2.toml"
        block = design.load(path)
        assert block.request["stages"] == 2
        written = netlist.write(block, tmp_path / name, source=str(path), benches_at=tmp_path / name)
        deck = verify.deck(block, "tt", str(path), "netlist/pump2.spice")
        assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
        assert f"fclk={block.request['fclk']}" in deck and f"iload={block.request['iload']}" in deck
        print(f"  {name}: {len(written)} files, fclk {block.request['fclk']:g}, iload {block.request['iload']:g}")
