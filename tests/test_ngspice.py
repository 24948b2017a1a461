"""ngspice runner and the package's imports"""

import ast
import os
import stat

import pytest

from conftest import ROOT
from ginkgo_pump import ngspice

PACKAGE = ROOT / "ginkgo_pump"
DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
{extra}
.endc
.end
"""


def stand_in(folder, body):
    """An executable that stands in for ngspice and runs body."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


# runs

def test_deck_runs_in_its_folder_on_one_thread(tmp_path):
    run = ngspice.run(DIVIDER.format(extra="echo threads $num_threads"), tmp_path / "run")
    print(f"{run.seconds:.2f} s, log {run.log_path}")
    assert run.deck == tmp_path / "run" / ngspice.DECK and run.log_path == tmp_path / "run" / ngspice.LOG
    assert run.log_path.read_text() == run.log
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "threads 1" in run.log
    assert run.value("half") == pytest.approx(0.75, rel=1e-9)
    assert run.errors == [] and run.seconds > 0


def test_thread_count_held_against_a_user_init_in_home(tmp_path, monkeypatch):
    # Point ngspice at the run folder, so an init file in HOME that asks for more threads is not read
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=4\n")
    monkeypatch.setenv("HOME", str(home))
    run = ngspice.run(DIVIDER.format(extra="echo threads $num_threads"), tmp_path / "run")
    print(run.log.strip().splitlines()[-1])
    assert "threads 1" in run.log and "threads 4" not in run.log


def test_one_thread_is_asked_on_the_command_line(tmp_path):
    run = ngspice.run("* stand-in\n.end\n", tmp_path / "run", ngspice=stand_in(tmp_path, 'echo "argv $*"\necho "omp $OMP_NUM_THREADS"'))
    print(run.log)
    assert "argv -b -D num_threads=1 deck.sp" in run.log and "omp 1" in run.log


def test_missing_ngspice_names_the_deck_and_its_log(tmp_path):
    with pytest.raises(ngspice.RunError, match="not found") as raised:
        ngspice.run(DIVIDER.format(extra=""), tmp_path, ngspice=str(tmp_path / "no_such_ngspice"))
    print(raised.value)
    assert str(tmp_path / ngspice.DECK) in str(raised.value) and str(tmp_path / ngspice.LOG) in str(raised.value)
    assert "not found" in (tmp_path / ngspice.LOG).read_text()


def test_failing_deck_names_the_deck_and_its_log(tmp_path):
    deck = DIVIDER.format(extra="").replace("r2 b 0 3k", "x2 b 0 no_such_subcircuit")
    with pytest.raises(ngspice.RunError, match="exited with 1") as raised:
        ngspice.run(deck, tmp_path, "broken.sp")
    print(raised.value)
    assert "broken.sp" in str(raised.value) and "broken.log" in str(raised.value)
    assert (tmp_path / "broken.log").is_file()


def test_stand_in_that_exits_non_zero(tmp_path):
    with pytest.raises(ngspice.RunError, match="exited with 3"):
        ngspice.run(DIVIDER.format(extra=""), tmp_path / "run", ngspice=stand_in(tmp_path, "echo broken >&2\nexit 3"))


# figures

def test_failed_measure_is_an_error_and_its_figure_is_missing(tmp_path):
    deck = DIVIDER.format(extra="").replace("op\n", "tran 1n 10n\nmeas tran never when v(b)=5\n")
    run = ngspice.run(deck, tmp_path)
    print(run.errors)
    assert any("never" in line and "failed" in line for line in run.errors)
    with pytest.raises(ngspice.RunError, match="printed no never") as raised:
        run.value("never")
    assert str(run.log_path) in str(raised.value)


@pytest.mark.parametrize("printed, message", [
    ("half = 4.5#0e-01", "not a finite number"),
    ("half = nan", "not a finite number"),
    ("halves = 0.75", "printed no half"),
    ("", "printed no half"),
])
def test_garbled_or_missing_figure(tmp_path, printed, message):
    run = ngspice.run("* stand-in\n.end\n", tmp_path / "run", ngspice=stand_in(tmp_path, f"echo '{printed}'"))
    with pytest.raises(ngspice.RunError, match=message):
        run.value("half")


def test_figure_with_a_plot_prefix(tmp_path):
    run = ngspice.run("* stand-in\n.end\n", tmp_path / "run", ngspice=stand_in(tmp_path, "echo 'const.half = 7.5e-01'"))
    assert run.value("half") == 0.75


def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.KitError, match="PDK_ROOT"):
        ngspice.library()


# imports

def imports(path):
    """The package's modules that one module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "ginkgo_pump":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("ginkgo_pump."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("ginkgo_pump.")}
    return found - {path.stem}


def graph():
    return {path.stem: imports(path) for path in sorted(PACKAGE.glob("*.py"))}


def cycles(edges):
    """Every module that lies on a circle of imports."""
    def reach(start):
        seen, todo = set(), list(edges.get(start, ()))
        while todo:
            name = todo.pop()
            if name not in seen:
                seen.add(name)
                todo += edges.get(name, ())
        return seen
    return sorted(name for name in edges if name in reach(name))


def test_no_two_modules_import_each_other():
    edges = graph()
    for name, used in edges.items():
        print(f"{name}: {', '.join(sorted(used)) or '-'}")
    assert cycles(edges) == []


def test_circle_check_finds_a_circle_of_two_and_of_three():
    assert cycles({"devices": {"source"}, "source": {"devices"}, "model": {"devices"}}) == ["devices", "source"]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": set()}) == ["a", "b", "c"]


def test_lowest_module_imports_nothing_of_the_package():
    edges = graph()
    assert edges["physics"] == set()
    assert edges["ngspice"] == set()


def test_one_runner_starts_ngspice():
    starters = sorted(path.name for path in PACKAGE.glob("*.py") if '"-b"' in path.read_text())
    print(starters)
    assert starters == ["ngspice.py"]
