"""Accuracy runs in ngspice"""

import dataclasses
import math
import re
from pathlib import Path

from ginkgo_pump import design, executor, netlist
from ginkgo_pump import ngspice as runner
from ginkgo_pump import source as photodiode

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "accuracy"
CORNERS = ("tt", "ss", "ff")
FIGURES = ("bench_settled", "bench_vout_mean_v", "final_vout_mean_v", "settled_us", "vout_v", "vout_mean_v", "ripple_mv",
           "efficiency_pct", "vin_mean_v", "vin_current_ua", "voc_v", "source_mpp_uw", "t90_us")
SETTLE_WINDOWS = 40
WINDOWS = 200
STARTUP_PERIODS = 1500
TOLERANCE_MV = 1
COLLAPSE_WINDOWS = 10
COLLAPSED = "collapsed_vout_v"
DECK = "accuracy.sp"
LOG = "accuracy.log"
FIGURE_LINE = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*(.*?)\s*$")
# A tran that aborts leaves its meas lines averaging over the data it did reach
ABORTED = ("simulation(s) aborted", "Timestep too small")


class NotMeasured(RuntimeError):
    """A run that gave no figures: ngspice missing or failed, or its log unreadable."""


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    case: str
    corner: str


@dataclasses.dataclass(frozen=True)
class Measurement:
    case: str
    corner: str
    figures: dict
    seconds: float
    folder: Path


def cases(folder=CASES):
    """Names of the accuracy cases, the stems of their design files."""
    return sorted(path.stem for path in Path(folder).glob("*.toml"))


def kit_corners():
    """Corners that the kit's combined library defines."""
    try:
        library = runner.library()
    except runner.KitError as error:
        raise NotMeasured(str(error)) from None
    try:
        text = library.read_text()
    except OSError as error:
        raise NotMeasured(f"cannot read the kit library {library}: {error.strerror}") from None
    return tuple(re.findall(r"(?m)^\.lib\s+(\w+)\s*$", text))


def deck(block, corner, source, include, windows=WINDOWS, startup_periods=STARTUP_PERIODS,
         tolerance_mv=TOLERANCE_MV):
    """The accuracy deck of one block at one corner; include is the pump2 netlist seen from the run folder."""
    if windows <= SETTLE_WINDOWS:
        raise ValueError(f"the window limit {windows} must lie above the steady bench's {SETTLE_WINDOWS} windows")
    template = netlist.environment().get_template("accuracy.sp.j2")
    return template.render(source=source, corner=corner, request=block.request, bench=block.bench,
                           multiples=design.ideal_multiples(block), photodiode=photodiode, mpp_fractions=netlist.MPP_FRACTIONS,
                           netlist=include, settle_windows=SETTLE_WINDOWS, windows=windows,
                           startup_periods=startup_periods, tolerance_mv=tolerance_mv, collapse_windows=COLLAPSE_WINDOWS)


def parse(log):
    """Every figure of an accuracy log, or NotMeasured for anything that keeps one from being read."""
    lines = log.splitlines()

    # Refuse a log that reports a problem
    problems = [line.strip() for line in lines if line.lstrip().startswith("Error")]
    problems += [line.strip() for line in lines if runner.FAILED_MEASURE.match(line)]
    problems += [line.strip() for line in lines if any(mark in line for mark in ABORTED)]
    if problems:
        raise NotMeasured("ngspice reported: " + "; ".join(problems[:3]))

    # Collect the printed figures
    printed = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in (*FIGURES, COLLAPSED):
            continue
        name, text = match.groups()
        if printed.setdefault(name, text) != text:
            raise NotMeasured(f"{name} is printed twice, as {printed[name]} and {text}")

    # A collapsed pump prints its last VOUT and no other figure
    if COLLAPSED in printed:
        extra = sorted(set(printed) - {COLLAPSED, "bench_settled", "bench_vout_mean_v", "voc_v"})
        if extra:
            raise NotMeasured(f"{COLLAPSED} is printed beside {', '.join(extra)}")
        return {COLLAPSED: _number(COLLAPSED, printed)}

    # Read each as a finite number; a run whose preset start never met the
    # steady bench's rule has no bench figure, and says so
    expected = list(FIGURES)
    if _number("bench_settled", printed) == 0:
        expected.remove("bench_vout_mean_v")
    missing = [name for name in expected if name not in printed]
    if missing:
        raise NotMeasured(f"no {', '.join(missing)} in the log")
    figures = {name: _number(name, printed) for name in expected}
    if figures["bench_settled"] not in (0.0, 1.0):
        raise NotMeasured(f"bench_settled = {printed['bench_settled']}, neither 0 nor 1")
    return figures


def _number(name, printed):
    if name not in printed:
        raise NotMeasured(f"no {name} in the log")
    try:
        value = float(printed[name])
    except ValueError:
        raise NotMeasured(f"{name} = {printed[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise NotMeasured(f"{name} = {printed[name]} is not finite")
    return value


def measure(design_path, corner, folder, ngspice="ngspice", windows=WINDOWS, startup_periods=STARTUP_PERIODS):
    """Netlist one case, run its accuracy deck at corner in folder and read its figures."""
    design_path, folder = Path(design_path), Path(folder)
    if corner not in kit_corners():
        raise NotMeasured(f"corner {corner!r} is not in the kit library")
    block = design.load(design_path)

    # Write the netlists and the deck
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write(block, folder, source=str(design_path), benches_at=folder)
    text = deck(block, corner, str(design_path), "netlist/pump2.spice", windows, startup_periods)
    try:
        run = runner.run(text, folder, DECK, ngspice)
    except runner.RunError as error:
        raise NotMeasured(f"{design_path.stem} at {corner}: {error}") from None
    try:
        figures = parse(run.log)
    except NotMeasured as error:
        raise NotMeasured(f"{design_path.stem} at {corner}: {error} (deck {run.deck}, log {run.log_path})") from None
    return Measurement(design_path.stem, corner, figures, run.seconds, folder)


def _measure_point(point, folder, cases_folder, ngspice):
    return measure(Path(cases_folder) / f"{point.case}.toml", point.corner, Path(folder) / point.case / point.corner,
                   ngspice)


def measure_all(points, jobs, folder, report=print, cases_folder=CASES, ngspice="ngspice", scheduler=None):
    """Measure every point, jobs at a time or on the Dask scheduler at scheduler;
    return point -> Measurement or NotMeasured."""
    points = list(points)
    results = {}

    # Hand a cluster absolute paths, because every worker has its own working folder
    if scheduler is not None:
        folder, cases_folder = Path(folder).absolute(), Path(cases_folder).absolute()

    with executor.Pool(jobs, scheduler) as pool:
        pending = {pool.submit(_measure_point, point, folder, cases_folder, ngspice): point
                   for point in points}
        for future in pool.completed(pending):
            point = pending[future]
            try:
                result = future.result()
            except NotMeasured as error:
                result = error
                report(f"[{len(results) + 1}/{len(points)}] {point.case} {point.corner}: not measured, {error}")
            else:
                outcome = (f"collapsed to {result.figures[COLLAPSED]:.4f} V" if COLLAPSED in result.figures
                           else f"{result.figures['final_vout_mean_v']:.4f} V")
                report(f"[{len(results) + 1}/{len(points)}] {point.case} {point.corner}: {outcome}, {result.seconds:.1f} s")
            results[point] = result
    return {point: results[point] for point in points}
