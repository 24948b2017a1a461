"""Least-area sizing tests"""

import math
import tomllib
import types

import numpy
import pytest

from conftest import ROOT
from ginkgo_pump import cli, design, model, sizing

REQUESTS = ROOT / "tests" / "cases" / "requests"
REPORT = ROOT / "doc" / "accuracy.md"
BASE = {"kit": "sky130", "stages": 2, "vin": 0.45, "fclk": 5e6, "iload": 2e-6, "cload": 100e-12, "vout_min": 0.9}


def request(**changes):
    table = {**BASE, **changes}
    return sizing.parse_request("case", {key: value for key, value in table.items() if value is not None})


def point(area, **values):
    return sizing.Point({}, 5e6, area, {tuple(key.rsplit("_at_", 1)): value for key, value in values.items()})


# requests

def test_pump2_request_reads():
    asked = sizing.load_request(REQUESTS / "pump2.toml")
    print(asked.limits)
    assert asked.limits == {"vout_min": 0.9, "efficiency_min": 45, "t90_max": 20, "ripple_max": 20, "area_max": 25000}
    assert asked.clock == (5e6, 5e6)
    assert [corner for row, corner in asked.rows() if row.key == "t90_max"] == list(sizing.CORNERS)


def test_committed_design_is_the_request_with_the_starting_sizes(tmp_path):
    topology = sizing.load_topology()
    asked = sizing.load_request(REQUESTS / "pump2.toml")
    sizing.write_design(tmp_path / "pump2.toml", asked, topology, topology["sizing"], 5e6, [])
    written = (tmp_path / "pump2.toml").read_text().lstrip()
    committed = (ROOT / "designs" / "pump2.toml").read_text()
    header = [line for line in committed.splitlines() if line.startswith("#")]
    print("\n".join(header))
    assert committed.split("\n\n", 1)[1] == written
    assert "t90 at ss" in " ".join(header) and "exits 1" in " ".join(header)


def test_request_just_below_and_at_and_past_the_ideal():
    print("(N + 1) x vin = 1.35 V")
    assert request(vout_min=1.349).limits["vout_min"] == 1.349
    for vout in (1.35, 1.351):
        with pytest.raises(sizing.RequestError, match=r"at or above \(N \+ 1\) x vin = 1.35 V"):
            request(vout_min=vout)


@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "not a readable TOML file"),
    ("nokit.toml", "kit 'nokit' is not on this machine"),
    ("above_ideal_1v40.toml", r"vout_min 1.4 V is at or above \(N \+ 1\) x vin = 1.35 V"),
    ("missing.toml", "no such request file"),
])
def test_refused_requests(name, message):
    print(name)
    with pytest.raises(sizing.RequestError, match=message):
        sizing.load_request(REQUESTS / name)


@pytest.mark.parametrize("changes, message", [
    ({"vin": -0.45}, "vin must be a positive number"),
    ({"fclk": [5e6, 1e6]}, "range .* is empty"),
    ({"fclk": [1e6]}, "a frequency or a range"),
    ({"stages": 3, "vout_min": 1.5}, "only two-stage pumps"),
    ({"stages": 2.0}, "stages must be a whole number"),
    ({"vout_max": 2.0}, "unknown request keys vout_max"),
    ({"t90_max": 20, "held": {"t90_max": {"corner": "ss", "limit": 42.25, "pending": "x"}}}, "unknown request keys held"),
])
def test_garbled_request_tables(changes, message):
    print(changes)
    with pytest.raises(sizing.RequestError, match=message):
        request(**changes)


def test_missing_topology_or_report_is_refused(tmp_path, capsys):
    for option in (["--topology", str(tmp_path / "none.toml")], ["--accuracy", str(tmp_path / "none.md")]):
        status = cli.main(["size", str(REQUESTS / "pump2.toml"), *option, "--build", str(tmp_path / "build")])
        error = capsys.readouterr().err.strip()
        print(option, error)
        assert status == 2 and "none." in error and "\n" not in error
    assert [path.name for path in tmp_path.iterdir()] == []


def test_refusal_writes_nothing(tmp_path, capsys):
    for name in ("above_ideal_1v40.toml", "nokit.toml", "garbled.toml", "missing.toml"):
        print(f"sizing {name}")
        status = cli.main(["size", str(REQUESTS / name), "--build", str(tmp_path / "build"), "--design", str(tmp_path / "out.toml")])
        error = capsys.readouterr().err.strip().splitlines()
        assert status != 0
        assert len(error) == 1 and error[0].startswith("ginkgo-pump: ")
        assert list(tmp_path.iterdir()) == []


# margins

def test_errors_from_the_accuracy_report():
    errors = sizing.expected_errors(sizing.read_errors(REPORT))
    print({key: round(value * 100, 1) for key, value in errors.items()})
    assert errors[("t90_us", "ss")] < -0.2
    assert errors[("efficiency_pct", "ss")] == errors[("efficiency_pct", "tt")]
    assert errors[("area_um2", sizing.LAYOUT)] == 0


def test_report_median_by_hand(tmp_path):
    report = tmp_path / "accuracy.md"
    rows = "\n".join(f"| case{i} | ss | {model:.4f} | 1.0000 | x | within |" for i, model in enumerate((1.10, 0.95, 1.02)))
    text = ["## vout_v", "", "| case | corner | model (V) | ngspice (V) | error | outcome |", "|---|---|---|---|---|---|", rows]
    for figure in ("t90_us", "efficiency_pct", "ripple_mv"):
        text += [f"## {figure}", "", "| a | tt | 2.0000 | 4.0000 | -50.0 % | miss |"]
    report.write_text("\n".join(text) + "\n")
    errors = sizing.expected_errors(sizing.read_errors(report))
    assert errors[("vout_v", "ss")] == pytest.approx(0.02)
    assert errors[("vout_v", "tt")] == pytest.approx(0.02)
    assert errors[("t90_us", "ff")] == pytest.approx(-0.5)


def test_report_skips_a_collapse_in_both(tmp_path):
    report = tmp_path / "accuracy.md"
    text = []
    for figure in ("vout_v", "t90_us", "efficiency_pct", "ripple_mv"):
        text += [f"## {figure}", "", "| a | tt | 2.0000 | 4.0000 | -50.0 % | miss |", "| b | ss | none | none | none | collapsed in both |"]
    report.write_text("\n".join(text) + "\n")
    errors = sizing.read_errors(report)
    assert errors[("vout_v", "tt")] == [pytest.approx(-0.5)] and ("vout_v", "ss") not in errors


@pytest.mark.parametrize("text, message", [
    ("## vout_v\n\n| a | tt | 1.0 |\n", "unparsed row"),
    ("## vout_v\n\n| a | tt | one | 1.0 | +0.0 % | within |\n", "unparsed figures"),
    ("## vout_v\n\n| a | tt | 1.0 | 1.0 | +0.0 % | not measured |\n", "not measured"),
    ("## vout_v\n\n| a | tt | 1.0 | 1.0 | +0.0 % | within |\n", "no rows for"),
])
def test_garbled_report_fails(tmp_path, text, message):
    report = tmp_path / "accuracy.md"
    report.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_errors(report)
    with pytest.raises(sizing.SizingError, match="cannot be read"):
        sizing.read_errors(tmp_path / "none.md")


def test_slack_just_either_side_of_each_limit():
    for row in sizing.ROWS.values():
        for error in (-0.3, 0.0, 0.05):
            edge = 10 * (1 + error)
            inside, outside = (edge * 1.0001, edge * 0.9999) if row.sense == "min" else (edge * 0.9999, edge * 1.0001)
            print(row.key, error, inside, outside)
            assert sizing.slack(row, inside, 10, error) > 0
            assert sizing.slack(row, outside, 10, error) < 0


def test_margin_raised_after_a_miss():
    asked = request(t90_max=20)
    errors = {("vout_v", corner): 0.02 for corner in sizing.CORNERS} | {("t90_us", corner): -0.1 for corner in sizing.CORNERS}
    predicted = {("vout_v", c): 1.2 for c in sizing.CORNERS} | {("t90_us", c): 17.0 for c in sizing.CORNERS}
    simulated = dict(predicted) | {("t90_us", "ss"): 25.0}
    updated, misses = sizing.adjust(asked, errors, predicted, simulated)
    print(updated, misses)
    assert [(row.key, corner) for row, corner in misses] == [("t90_max", "ss")]
    assert updated[("t90_us", "ss")] == pytest.approx(17 / 25 - 1)
    assert sizing.margin(sizing.ROWS["t90_max"], updated[("t90_us", "ss")]) > 0.1
    # rows that passed keep their margins while another row missed
    assert updated[("t90_us", "tt")] == -0.1 and updated[("vout_v", "ss")] == 0.02


def test_margin_lowered_after_a_pass_with_room():
    asked = request()
    errors = {("vout_v", corner): 0.05 for corner in sizing.CORNERS}
    predicted = {("vout_v", c): 1.0 for c in sizing.CORNERS}
    simulated = {("vout_v", "tt"): 0.99, ("vout_v", "ss"): 0.97, ("vout_v", "ff"): 0.90}
    updated, misses = sizing.adjust(asked, errors, predicted, simulated)
    print(updated)
    assert misses == []
    assert updated[("vout_v", "tt")] == pytest.approx(1 / 0.99 - 1)
    assert updated[("vout_v", "ss")] == pytest.approx(1 / 0.97 - 1)
    # ff passed with less room than its margin allowed for, so its margin stays
    assert updated[("vout_v", "ff")] == 0.05


def test_row_judged_at_the_parasitics_of_the_search():
    asked = request(efficiency_min=45)
    errors = {("vout_v", c): 0.0 for c in sizing.CORNERS} | {("efficiency_pct", "tt"): 0.03}
    schematic = {("vout_v", c): 1.2 for c in sizing.CORNERS} | {("efficiency_pct", "tt"): 48.0}
    extracted = dict(schematic) | {("efficiency_pct", "tt"): 45.5}
    # ngspice's schematic 47 % moved by the model's step of 48 % to 45.5 % is 44.55 %, below 45 %
    simulated = dict(schematic) | {("efficiency_pct", "tt"): 47.0}
    updated, misses = sizing.adjust(asked, errors, schematic, simulated, extracted)
    print(sizing.judged(simulated, schematic, extracted)[("efficiency_pct", "tt")], misses)
    assert [(row.key, corner) for row, corner in misses] == [("efficiency_min", "tt")]
    assert updated[("efficiency_pct", "tt")] == pytest.approx(48 / 47 - 1)
    # the same ngspice figure passes a schematic request
    assert sizing.adjust(request(efficiency_min=45, parasitics="schematic"), errors, schematic, simulated)[1] == []


def test_parasitics_must_be_known():
    with pytest.raises(sizing.RequestError, match="parasitics must be one of"):
        request(parasitics="drawn")


# picks

@pytest.mark.parametrize("areas", [(120.0, 100.0), (100.0, 120.0)])
def test_least_area_pick_in_both_orders(areas):
    points = [point(area) for area in areas]
    print(areas, sizing.least(points).area)
    assert sizing.least(points).area == 100.0
    assert sizing.least([]) is None


def test_binding_row_in_both_orders():
    for vout, ripple in ((0.95, 15.0), (1.2, 19.5)):
        asked = request(ripple_max=20)
        values = {("vout_v", c): vout for c in sizing.CORNERS} | {("ripple_mv", c): ripple for c in sizing.CORNERS}
        errors = {key: 0.0 for key in values}
        chosen = sizing.binding(asked, errors, sizing.Point({}, 5e6, 1.0, values))
        print(vout, ripple, chosen)
        assert chosen[0] == ("vout_min" if vout == 0.95 else "ripple_max")


# search with a stand-in model

class StandIn:
    """A pump whose VOUT rises with its one size, and that fails to converge below a size."""

    def __init__(self, unconverged_below=0.0):
        self.count = 0
        self.unconverged_below = unconverged_below

    def __call__(self, sizing_table, fclk, fresh=False, parasitics=None):
        self.count += 1
        size = sizing_table["size"]
        if size < self.unconverged_below:
            return sizing.Point(sizing_table, fclk, size, {}, "tt: Unconverged: no fixed point")
        values = {("vout_v", corner): 1.3 * size / (size + 1) for corner in sizing.CORNERS}
        values[("area_um2", sizing.LAYOUT)] = size
        return sizing.Point(sizing_table, fclk, size, values)


class OneSize:
    """A search space of one size, 0.1 to 100."""
    free_clock = False

    def bounds(self):
        return sizing.scipy.optimize.Bounds([math.log(0.1)], [math.log(100)])

    def decode(self, x):
        return {"size": round(math.exp(x[0]), 4)}, 5e6

    def encode(self, table, fclk):
        return numpy.array([math.log(table["size"])])


ERRORS = {("vout_v", corner): 0.0 for corner in sizing.CORNERS} | {("area_um2", sizing.LAYOUT): 0.0}


def test_search_finds_the_least_size():
    found = sizing.search(request(vout_min=0.9), OneSize(), ERRORS, StandIn(), numpy.array([math.log(20)]), evaluations=60)
    print(found.point.sizing, found.message)
    # VOUT = 1.3 s / (s + 1) reaches 0.9 V at s = 2.25
    assert found.point.sizing["size"] == pytest.approx(2.25, rel=0.02)


def test_unconverged_point_is_infeasible():
    stand_in = StandIn(unconverged_below=5.0)
    unconverged = stand_in({"size": 3.0}, 5e6)
    assert not sizing.feasible(request(), ERRORS, unconverged)
    assert set(sizing.slacks(request(), ERRORS, unconverged).values()) == {sizing.FAILED}
    found = sizing.search(request(vout_min=0.9), OneSize(), ERRORS, stand_in, numpy.array([math.log(20)]), evaluations=60)
    print(found.point.sizing)
    assert found.point.sizing["size"] >= 5.0


def fake_minimize(x_list, success=False):
    """scipy reporting failure after trying the given points."""
    def minimize(objective, start, **options):
        for x in x_list:
            objective(numpy.array([math.log(x)]))
        return types.SimpleNamespace(success=success, message="Iteration limit reached", x=start)
    return minimize


@pytest.mark.parametrize("tried", [[1.0, 10.0, 3.0], [1.0, 3.0, 10.0]])
def test_scipy_failure_is_judged_by_solving_again(tried):
    found = sizing.search(request(vout_min=0.9), OneSize(), ERRORS, StandIn(), numpy.array([math.log(20)]),
                          minimize=fake_minimize(tried))
    print(tried, found.message, found.point.sizing)
    assert "Iteration limit" in found.message
    assert found.point.sizing["size"] == 3.0
    for tried in ([1.0, 2.0], [2.0, 1.0]):
        failed = sizing.search(request(vout_min=1.25), OneSize(), ERRORS, StandIn(), numpy.array([math.log(0.5)]),
                               minimize=fake_minimize(tried))
        print(tried, failed.point, failed.best.sizing)
        assert failed.point is None
        assert failed.best.sizing["size"] == 2.0


def reading_low(volts, below):
    """An ngspice check that reads volts below the model on pumps smaller than below."""
    def checker(asked, topology, found, folder, jobs, scheduler, report):
        low = volts if found.sizing["size"] < below else 0.0
        return {("vout_v", c): found.values[("vout_v", c)] - low for c in sizing.CORNERS} | {("area_um2", sizing.LAYOUT): found.area}
    return checker


def test_starting_sizing_stands_when_no_round_passes():
    result = sizing.size(request(vout_min=0.9), {"sizing": {"size": 20.0}}, dict(ERRORS), "unused",
                         evaluator=StandIn(), checker=reading_low(0.5, 15), evaluations=60, space=OneSize())
    print([(entry.number, entry.search.point and entry.search.point.area, [row.key for row, _ in entry.misses])
           for entry in result.rounds])
    assert not [entry for entry in result.rounds[1:] if entry.simulated is not None and not entry.misses]
    assert result.accepted.number == 0 and result.accepted.search.point.area == 20.0


def test_rounds_raise_lower_and_accept_the_least_passing():
    result = sizing.size(request(vout_min=0.9), {"sizing": {"size": 20.0}}, dict(ERRORS), "unused",
                         evaluator=StandIn(), checker=reading_low(0.05, 2.6), evaluations=60, space=OneSize())
    print([(entry.number, entry.search.point.area, [row.key for row, _ in entry.misses]) for entry in result.rounds])
    # round 0 checks the starting sizing, which passes with no room to lower a margin
    assert [entry.number for entry in result.rounds] == [0, 1, 2, 3]
    assert [bool(entry.misses) for entry in result.rounds] == [False, True, False, True]
    # raised after the miss of round 1, lowered again after the pass with room of round 2
    assert result.rounds[2].errors[("vout_v", "ss")] == pytest.approx(0.9 / 0.85 - 1, rel=1e-3)
    assert result.rounds[3].errors[("vout_v", "ss")] == pytest.approx(0.0, abs=1e-9)
    assert result.accepted.number == 2
    assert result.accepted.search.point.area == pytest.approx(2.75, rel=0.02)


def checked_round(number, t90_ss, t90_tt=15.0):
    """A round whose point was checked in ngspice, with its start-up figures judged as given."""
    asked = request(t90_max=20)
    moved = {("vout_v", c): 1.1 for c in sizing.CORNERS} | {("t90_us", c): t90_tt for c in sizing.CORNERS}
    moved[("t90_us", "ss")] = t90_ss
    misses = [(row, corner) for row, corner in asked.rows() if sizing.slack(row, moved[(row.figure, corner)], 20 if row.key == "t90_max" else 0.9) < 0]
    found = sizing.Search(point(1.0), 1, "", None)
    # the schematic figure lies 0.02 us above the judged one, as the extracted wiring's step would move it
    simulated = moved | {("t90_us", "ss"): t90_ss + 0.02}
    return sizing.Round(number, dict(ERRORS), found, simulated=simulated, misses=misses, schematic=simulated, moved=moved)


@pytest.mark.parametrize("figures", [(42.25, 55.9), (55.9, 42.25)])
def test_unmet_row_named_with_its_best_figure_in_both_orders(figures):
    asked = request(t90_max=20)
    rounds = [checked_round(number, t90) for number, t90 in enumerate(figures)]
    short = sizing.shortfalls(sizing.Result(asked, None, rounds, 1.0, 2))
    print(figures, short)
    assert [(item.row.key, item.corner, item.best, item.limit) for item in short] == [("t90_max", "ss", 42.25, 20)]
    assert short[0].simulated == pytest.approx(42.27)
    assert short[0].round == figures.index(42.25)


def test_row_met_in_one_round_is_not_unmet_in_every_round():
    asked = request(t90_max=20)
    rounds = [checked_round(0, 42.25), checked_round(1, 19.9, t90_tt=20.5)]
    print([[(row.key, corner) for row, corner in entry.misses] for entry in rounds])
    assert sizing.shortfalls(sizing.Result(asked, None, rounds, 1.0, 2)) == []
    # a round never checked in ngspice names nothing
    unchecked = sizing.Round(2, dict(ERRORS), sizing.Search(None, 1, "", None))
    assert sizing.shortfalls(sizing.Result(asked, None, [unchecked], 1.0, 1)) == []


def test_failed_sizing_names_the_unmet_row_and_its_best_figure(capsys):
    asked = request(t90_max=20)
    no_point = sizing.Round(1, dict(ERRORS), sizing.Search(None, 400, "", None))
    result = sizing.Result(asked, None, [checked_round(0, 42.25), no_point], 1.0, 401)
    status = cli._unmet(asked, result, 1)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 1
    assert captured.err.count("\n") == 1
    assert "t90_max at ss, best 42.25 us (round 0) against 20 us" in captured.err
    assert "| t90_max | ss | 20 us | 42.25 us | 42.27 us | 0 |" in captured.out
    assert "round 1 found no point in the model" in captured.err


# sizes and area

def test_decoded_sizes_draw_and_load():
    topology = sizing.load_topology()
    space = sizing.Space(topology["sizing"], sizing.knobs(topology["sizing"]), (1e6, 5e6))
    for scale in (0.5, 1.0, 2.3):
        x = space.encode(topology["sizing"], 5e6) + math.log(scale)
        table, fclk = space.decode(numpy.clip(x, space.bounds().lb, space.bounds().ub))
        block = design.describe("pump2", sizing.design_data(request(fclk=fclk), topology, table, fclk))
        print(scale, table["flying"], table["pmos_switch"], fclk)
        assert model.stage_area(block) is not None
        assert 1e6 <= fclk <= 5e6


def test_seed_decodes_to_itself():
    topology = sizing.load_topology()
    space = sizing.Space(topology["sizing"], sizing.knobs(topology["sizing"]), (5e6, 5e6))
    table, fclk = space.decode(space.encode(topology["sizing"], 5e6))
    assert table == topology["sizing"] and fclk == 5e6


def test_written_design_reads_back(tmp_path):
    topology = sizing.load_topology()
    asked = sizing.load_request(REQUESTS / "pump2.toml")
    path = tmp_path / "pump2.toml"
    sizing.write_design(path, asked, topology, topology["sizing"], 5e6, ["written by a test"])
    text = path.read_text()
    assert text.startswith("# written by a test\n")
    data = tomllib.loads(text)
    assert data["sizing"] == topology["sizing"]
    assert data["request"]["t90_max"] == 20 and "held" not in data["request"]
    assert sizing.load_request(path).limits == asked.limits
    design.load(path)


def test_unreachable_scheduler_is_refused_before_the_search(tmp_path, capsys, monkeypatch):
    from ginkgo_pump import executor

    monkeypatch.setattr(executor, "CONNECT_TIMEOUT", 2)
    status = cli.main(["size", str(REQUESTS / "pump2.toml"), "--scheduler", "tcp://127.0.0.1:9",
                       "--build", str(tmp_path / "build"), "--design", str(tmp_path / "out.toml")])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 2
    assert captured.err.strip().count("\n") == 0 and "tcp://127.0.0.1:9" in captured.err
    assert "round 1" not in captured.out
    assert list(tmp_path.iterdir()) == []


def test_low_load_request_is_sized_and_met_in_ngspice(tmp_path, capsys):
    # One round of the second review's case 4, which a pump can meet
    target = tmp_path / "low_load_1v25.toml"
    status = cli.main(["size", str(REQUESTS / "low_load_1v25.toml"), "--rounds", "1", "--evaluations", "150", "--jobs", "3",
                       "--build", str(tmp_path / "build"), "--design", str(target)])
    out = capsys.readouterr().out
    print(out[-3000:])
    assert status == 0
    rows = [line for line in out.splitlines() if line.startswith("| vout_min |")]
    assert len(rows) == 3
    for line in rows:
        simulated = float(line.split("|")[7])
        assert simulated >= 1.25
    block = design.load(target)
    assert block.request["vout_min"] == 1.25 and 1e6 <= block.request["fclk"] <= 5e6


def test_table_of_sub_tables_has_no_header_of_its_own():
    lines = sizing._toml({"sizing": {"gate_drive": "doubler", "booster": {"capacitor": {"rows": 1}}}})
    print(lines)
    assert lines == ["[sizing]", 'gate_drive = "doubler"', "", "[sizing.booster.capacitor]", "rows = 1", ""]
