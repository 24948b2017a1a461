"""Model accuracy tests"""

import math
import shutil
import types
from pathlib import Path

import pytest

from ginkgo_pump import accuracy, design, devices, model, physics, verify

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


# outcome of one comparison

@pytest.mark.parametrize("predicted, outcome", [
    (1.0999, accuracy.WITHIN), (1.1001, accuracy.MISS),
    (0.9001, accuracy.WITHIN), (0.8999, accuracy.MISS),
])
def test_limit_on_both_sides(predicted, outcome):
    row = accuracy.judge("case", "tt", "vout_v", predicted, 1.0)
    print(f"model {predicted} against 1.0: {row.outcome}, {row.error * 100:+.2f} %")
    assert row.outcome == outcome


@pytest.mark.parametrize("simulated", [None, math.nan, math.inf, 0.0])
def test_no_simulated_figure_is_not_measured(simulated):
    row = accuracy.judge("case", "ss", "t90_us", 20.0, simulated)
    assert row.outcome == accuracy.NOT_MEASURED


def test_model_without_a_result_is_a_miss():
    row = accuracy.judge("case", "ss", "t90_us", None, 20.0, "NoStart: VOUT reached 0.5 V")
    assert row.outcome == accuracy.MISS
    assert row.error is None


def test_non_finite_model_value_is_a_model_domain_error():
    with pytest.raises(physics.ModelDomainError):
        accuracy.judge("case", "tt", "vout_v", math.nan, 1.0)


def test_failed_ngspice_point_is_not_measured():
    rows = accuracy.compare("case", "tt", verify.NotMeasured("ngspice exited with 1"), None, "")
    print([row.outcome for row in rows])
    assert [row.figure for row in rows] == ["vout_v", "t90_us", "efficiency_pct", "ripple_mv"]
    assert all(row.outcome == accuracy.NOT_MEASURED for row in rows)



def _collapsed(volts=0.17):
    return verify.Measurement("case", "ss", {verify.COLLAPSED: volts}, 1.0, Path("."))


def test_collapse_in_both_is_a_match():
    rows = accuracy.compare("case", "ss", _collapsed(), None, "Collapsed: the booster clock cannot rise")
    print([(row.outcome, row.reason) for row in rows])
    assert [row.figure for row in rows] == ["vout_v", "t90_us"]
    assert all(row.outcome == accuracy.COLLAPSED and row.error is None for row in rows)


@pytest.mark.parametrize("figures, reason", [
    (types.SimpleNamespace(values={"vout_v": 1.1, "t90_us": 30.0, "efficiency_pct": 50.0, "ripple_mv": 1.0}), ""),
    (None, "Unconverged: no fixed point in 200 iterations"),
])
def test_collapse_in_ngspice_alone_is_a_miss(figures, reason):
    rows = accuracy.compare("case", "ss", _collapsed(), figures, reason)
    print([(row.outcome, row.reason) for row in rows])
    assert all(row.outcome == accuracy.MISS and "ngspice collapses to 0.17 V" in row.reason for row in rows)


def test_collapse_in_the_model_alone_is_a_miss():
    measured = verify.Measurement("case", "ss", {"vout_v": 0.9, "t90_us": 40.0}, 1.0, Path("."))
    rows = accuracy.compare("case", "ss", measured, None, "Collapsed: the booster clock cannot rise")
    assert all(row.outcome == accuracy.MISS for row in rows)


# worst pick

def test_worst_pick_in_both_orders():
    small = accuracy.judge("a", "tt", "vout_v", 1.02, 1.0)
    large = accuracy.judge("b", "ss", "vout_v", 0.85, 1.0)
    for rows in ([small, large], [large, small]):
        assert model.worst(rows, lambda row: abs(row.error)) is large
        median, worst = accuracy.summary(rows, "vout_v")
        assert worst is large
        assert median == pytest.approx((0.02 + 0.15) / 2)


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError):
        model.worst([], abs)


# pending rows

def test_misses_replace_the_model_block_of_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    shutil.copy(PENDING, pending)
    before = pending.read_text().splitlines()
    rows = accuracy.pending_rows([
        accuracy.judge("pump2", "ss", "t90_us", 14.0, 42.0),
        accuracy.judge("pump2", "tt", "vout_v", 1.23, 1.22),
        accuracy.judge("mixed", "tt", "t90_us", None, 47.0, "NoStart: VOUT reached 0.8 V"),
    ])
    print("\n".join(rows))
    assert [row.split()[0] for row in rows] == ["model:t90:pump2-ss", "model:t90:mixed-tt"]

    # Write twice: the second write replaces the first block rather than adding to it
    accuracy.update_pending(pending, rows)
    accuracy.update_pending(pending, rows[:1])
    after = pending.read_text().splitlines()
    assert [line for line in after if line.startswith("model:t90:")] == rows[:1]
    misses = tuple(f"model:{key}:" for key in accuracy.PENDING_KEYS.values())
    kept = [line for line in before if not line.startswith(misses) and line != accuracy.PENDING_HEADER and line.strip()]
    assert kept and all(line in after for line in kept)
    assert after.count(accuracy.PENDING_HEADER) == 1


# one real point, the short form of make accuracy

def test_pump2_at_tt(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    print("running pump2 at tt in ngspice and in the model")
    result = accuracy.run(["pump2"], ["tt"], 1, tmp_path, devices.load_table(), area=False)
    measured = result.measured[verify.Point("pump2", "tt")]
    assert not isinstance(measured, verify.NotMeasured), str(measured)
    figures = measured.figures
    print(f"ngspice {measured.seconds:.1f} s: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    for row in result.comparisons:
        print(f"  {row.figure}: model {row.predicted:.4g}, ngspice {row.simulated:.4g}, {row.error * 100:+.1f} %, {row.outcome}")

    # The deck's own figures
    assert figures["final_vout_mean_v"] > design.load(verify.CASES / "pump2.toml").request["vout_min"]
    assert abs(figures["final_vout_mean_v"] - figures["vout_mean_v"]) < 1e-3
    assert figures["vout_v"] <= figures["vout_mean_v"]
    # The steady bench's settled mean, from a start below, should lie under the deck's stricter final mean; since
    # the doubler's bodies went on their gates it lies 2 uV above it, a listed miss checked after the rest
    below_final = figures["bench_vout_mean_v"] < figures["final_vout_mean_v"]

    # Every figure measured, and VOUT within the limit
    assert not accuracy.not_measured(result.comparisons)
    vout = next(row for row in result.comparisons if row.figure == "vout_v")
    assert vout.outcome == accuracy.WITHIN

    # The source law against the bench's own source figures
    corner, law_voc, bench_voc, law_watts, bench_watts = result.sources[0]
    assert law_voc == pytest.approx(bench_voc, abs=1e-3)
    assert law_watts == pytest.approx(bench_watts, rel=5e-3)

    # The report and the plot
    report, picture = tmp_path / "accuracy.md", tmp_path / "accuracy.png"
    accuracy.write_report(result, report, "ginkgo-pump accuracy --cases pump2 --corners tt")
    accuracy.plot(result.comparisons, picture)
    text = report.read_text()
    assert "| pump2 | tt |" in text and "## Speed" in text
    assert picture.stat().st_size > 1000
    if not below_final:
        pytest.xfail(f"listed miss (signoff/pending, test:bench-below-final): the bench's settled mean "
                     f"{figures['bench_vout_mean_v']:.6f} V is not below the final {figures['final_vout_mean_v']:.6f} V")
