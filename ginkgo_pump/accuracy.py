"""Model accuracy against ngspice"""

import dataclasses
import datetime
import math
import statistics
import subprocess
import time
from pathlib import Path

from ginkgo_pump import design, model, physics, solver, verify

LIMIT = 0.10
WITHIN, MISS, NOT_MEASURED, COLLAPSED = "within", "miss", "not measured", "collapsed in both"
# Figure, the corners it is compared at, and its unit
COMPARED = (("vout_v", ("tt", "ss", "ff"), "V"), ("t90_us", ("tt", "ss", "ff"), "us"),
            ("efficiency_pct", ("tt",), "%"), ("ripple_mv", ("tt",), "mV"))
PENDING_KEYS = {"vout_v": "vout", "t90_us": "t90", "efficiency_pct": "efficiency", "ripple_mv": "ripple"}
PENDING_HEADER = "# Model misses against ngspice, from make accuracy (doc/accuracy.md)"
AREA_CASE = "pump2"


@dataclasses.dataclass(frozen=True)
class Comparison:
    case: str
    corner: str
    figure: str
    predicted: float
    simulated: float
    outcome: str
    reason: str = ""

    @property
    def error(self):
        if self.predicted is None or self.simulated is None:
            return None
        return (self.predicted - self.simulated) / self.simulated


def judge(case, corner, figure, predicted, simulated, reason="", limit=LIMIT):
    """One comparison: within limit of ngspice, a miss, or not measured when ngspice gave no figure."""
    if simulated is None or isinstance(simulated, bool) or not math.isfinite(simulated) or simulated == 0:
        return Comparison(case, corner, figure, predicted, None, NOT_MEASURED, reason or f"ngspice gave {simulated!r}")
    if predicted is None:
        return Comparison(case, corner, figure, None, simulated, MISS, reason or "the model has no result")
    if not math.isfinite(predicted):
        raise physics.ModelDomainError(f"{case} {corner} {figure}: the model gave {predicted!r}")
    error = (predicted - simulated) / simulated
    return Comparison(case, corner, figure, predicted, simulated, WITHIN if abs(error) <= limit else MISS, reason)


def model_point(path, corner, fits):
    """The model's figures of one case at one corner, or the reason it has none, with its wall seconds."""
    block = design.load(path)
    started = time.perf_counter()
    try:
        result = model.figures(block, fits, corner)
    except (solver.Unconverged, model.Collapsed, model.NoStart) as error:
        return None, f"{type(error).__name__}: {error}", time.perf_counter() - started
    return result, "", time.perf_counter() - started


def compare(case, corner, measured, figures, reason):
    """Every comparison of one point; measured is a verify.Measurement or verify.NotMeasured."""
    rows = []
    for figure, corners, _ in COMPARED:
        if corner not in corners:
            continue
        predicted = figures.values[figure] if figures is not None else None
        if isinstance(measured, verify.NotMeasured):
            rows.append(judge(case, corner, figure, predicted, None, f"ngspice: {measured}"))
        elif verify.COLLAPSED in measured.figures:
            # Match a collapse only where the model collapses too
            fell = f"ngspice collapses to {measured.figures[verify.COLLAPSED]:.3g} V"
            if figures is None and reason.startswith(f"{model.Collapsed.__name__}:"):
                rows.append(Comparison(case, corner, figure, None, None, COLLAPSED, f"{fell}; the model: {reason}"))
            else:
                rows.append(Comparison(case, corner, figure, predicted, None, MISS,
                                       f"{fell}; the model " + (f"has no result ({reason})" if figures is None else "does not")))
        else:
            rows.append(judge(case, corner, figure, predicted, measured.figures.get(figure), reason))
    return rows


@dataclasses.dataclass
class Run:
    comparisons: list
    measured: dict
    modelled: dict
    model_seconds: dict
    sources: list
    area: tuple
    seconds: float


def run(cases, corners, jobs, folder, fits, report=print, area=True, scheduler=None):
    """Measure every case at every corner in ngspice, solve each by the model, and compare them."""
    started = time.perf_counter()
    folder = Path(folder)
    points = [verify.Point(case, corner) for case in cases for corner in corners]
    report(f"simulating {len(points)} points in ngspice, " + (f"on the Dask scheduler at {scheduler}" if scheduler else f"{jobs} at a time"))
    measured = verify.measure_all(points, jobs, folder, report=report, scheduler=scheduler)

    # Model every point
    modelled, seconds, comparisons = {}, {}, []
    for point in points:
        figures, reason, elapsed = model_point(verify.CASES / f"{point.case}.toml", point.corner, fits)
        modelled[point], seconds[point] = (figures, reason), elapsed
        report(f"modelled {point.case} at {point.corner} in {elapsed:.2f} s" + (f": {reason}" if reason else ""))
        comparisons += compare(point.case, point.corner, measured[point], figures, reason)

    # Source law against each bench's own source figures
    sources = []
    for point in points:
        result = measured[point]
        if point.case != AREA_CASE or isinstance(result, verify.NotMeasured):
            continue
        block = design.load(verify.CASES / f"{point.case}.toml")
        pump = model.Pump(block, fits, model.Conditions.of(block, point.corner))
        _, _, watts = pump.source.maximum_power_point()
        sources.append((point.corner, pump.source.open_circuit_voltage(), result.figures["voc_v"],
                        watts * 1e6, result.figures["source_mpp_uw"]))

    # Area law against the stage Magic draws
    drawn = _drawn_area(verify.CASES / f"{AREA_CASE}.toml", folder / "layout", report) if area else None
    return Run(comparisons, measured, modelled, seconds, sources, drawn, time.perf_counter() - started)


def _drawn_area(path, folder, report):
    """(planned, drawn) area of the whole block in um^2: the generator's plan and the GDS box Magic wrote."""
    import klayout.db as db
    from ginkgo_pump import layout, pump_layout

    block = design.load(path)
    layout.build(block, folder, "stage", report=report)
    gds_path = next(item for item in pump_layout.build(block, folder, report=report) if item.suffix == ".gds")
    gds = db.Layout()
    gds.read(str(gds_path))
    box = gds.cell("pump2").bbox()
    drawn = box.width() * box.height() * gds.dbu * gds.dbu
    return model.block_area(block), drawn


def summary(comparisons, figure):
    """(median |error|, worst comparison) of a figure's measured comparisons that have a model value."""
    rows = [row for row in comparisons if row.figure == figure and row.error is not None]
    if not rows:
        return None, None
    return statistics.median(abs(row.error) for row in rows), model.worst(rows, lambda row: abs(row.error))


def pending_rows(comparisons):
    """signoff/pending rows of every miss."""
    rows = []
    for row in comparisons:
        if row.outcome != MISS:
            continue
        key = f"model:{PENDING_KEYS[row.figure]}:{row.case}-{row.corner}"
        unit = {figure: unit for figure, _, unit in COMPARED}[row.figure]
        if row.predicted is None:
            text = f"no model result ({row.reason}); ngspice {row.simulated:.4g} {unit}"
        else:
            text = f"model {row.predicted:.4g} {unit} against ngspice {row.simulated:.4g} {unit}, {row.error * 100:+.1f} %"
        rows.append(f"{key:<40} {text}")
    return rows


def update_pending(path, rows):
    """Replace the model-miss block of the pending list with rows, keeping every other line."""
    path = Path(path)
    lines = path.read_text().splitlines()
    prefixes = tuple(f"model:{key}:" for key in PENDING_KEYS.values())
    kept = [line for line in lines if not line.startswith(prefixes) and line != PENDING_HEADER]
    while kept and not kept[-1].strip():
        kept.pop()
    block = ["", PENDING_HEADER, *rows] if rows else []
    path.write_text("\n".join(kept + block) + "\n")


def plot(comparisons, path):
    """Predicted against simulated VOUT and t90, one panel each."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4.5))
    for axis, (name, unit) in zip(axes, (("vout_v", "V"), ("t90_us", "us"))):
        rows = [row for row in comparisons if row.figure == name and row.error is not None]
        for corner, marker in (("tt", "o"), ("ss", "v"), ("ff", "^")):
            chosen = [row for row in rows if row.corner == corner]
            axis.scatter([row.simulated for row in chosen], [row.predicted for row in chosen], marker=marker, label=corner)
        values = [value for row in rows for value in (row.simulated, row.predicted)]
        if values:
            low, high = min(values), max(values)
            axis.plot([low, high], [low, high], color="black", linewidth=0.8)
            axis.fill_between([low, high], [low * (1 - LIMIT), high * (1 - LIMIT)], [low * (1 + LIMIT), high * (1 + LIMIT)],
                              color="grey", alpha=0.2, label="within 10 %")
        if name == "t90_us":
            axis.set_xscale("log")
            axis.set_yscale("log")
        axis.set_xlabel(f"ngspice {name} ({unit})")
        axis.set_ylabel(f"model {name} ({unit})")
        axis.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def commit():
    """The checked-out commit, marked when the work tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with uncommitted changes" if dirty else "")


def _value(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def write_report(result, path, command):
    """doc/accuracy.md: every point with its outcome, the summary, the source, area, bench and speed checks."""
    comparisons = result.comparisons
    lines = [
        "# Model accuracy against ngspice",
        "",
        f"<!-- Generated by ginkgo_pump.accuracy with `{command}` at {commit()} on "
        f"{datetime.date.today().isoformat()}; run it again rather than editing this file. -->",
        "",
        f"This report compares the pump model (`ginkgo-pump solve`) with schematic-level ngspice runs of the same sizing. "
        f"The run that made it was `{command}` at {commit()}, and it took {result.seconds:.0f} s. "
        f"Each case in `tests/cases/accuracy/` is simulated at every corner with the accuracy deck "
        f"(`ginkgo_pump/templates/accuracy.sp.j2`), which runs until VOUT lies within 1 mV of its final value, and then starts the pump from 0 V. "
        f"A comparison is within when the model lies within {LIMIT * 100:.0f} % of ngspice. "
        f"A miss is listed here and in `signoff/pending`, and does not fail the run. "
        f"Not measured means that ngspice gave no figure, and it fails the run.",
        "",
        "VOUT is the lowest VOUT over the last window, and t90 is the time from clock start to 90 % of the final mean VOUT. "
        "A model point with no result (unconverged, collapsed or not started) counts as a miss. "
        f"A pump whose VOUT falls through each of its last {verify.COLLAPSE_WINDOWS} windows to below VIN, or settles below VIN, has collapsed in ngspice. "
        "Where the model finds it collapsed too, the point is collapsed in both, a match with no error; where the model does not, it is a miss.",
        "",
        "## Summary",
        "",
        "| figure | corners | within | collapsed in both | miss | not measured | median error | worst error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for figure, corners, _ in COMPARED:
        rows = [row for row in comparisons if row.figure == figure]
        median, worst_row = summary(comparisons, figure)
        counts = [sum(row.outcome == outcome for row in rows) for outcome in (WITHIN, COLLAPSED, MISS, NOT_MEASURED)]
        worst_text = (f"{worst_row.error * 100:+.1f} % ({worst_row.case}, {worst_row.corner})" if worst_row else "none")
        median_text = f"{median * 100:.1f} %" if median is not None else "none"
        lines.append(f"| {figure} | {', '.join(corners)} | {' | '.join(map(str, counts))} | {median_text} | {worst_text} |")
    lines += ["", "The plot of predicted against simulated VOUT and t90 is written to `build/accuracy/accuracy.png` by the same run.", ""]

    # Per figure
    for figure, corners, unit in COMPARED:
        lines += [f"## {figure}", "", f"| case | corner | model ({unit}) | ngspice ({unit}) | error | outcome |", "|---|---|---|---|---|---|"]
        for row in comparisons:
            if row.figure != figure:
                continue
            error = f"{row.error * 100:+.1f} %" if row.error is not None else "none"
            outcome = row.outcome + (f" ({row.reason})" if row.reason and row.outcome not in (WITHIN, COLLAPSED) else "")
            lines.append(f"| {row.case} | {row.corner} | {_value(row.predicted, 4)} | {_value(row.simulated, 4)} | {error} | {outcome} |")
        lines.append("")

    # Source law
    lines += ["## Source law against the bench's source", "",
              "The model's photodiode law (open-circuit voltage by the reference dissertation's equation 4.6, maximum power point by the Lambert W function of its section 4.3.2) "
              "is compared with the `voc_v` and `source_mpp_uw` that the accuracy deck prints, the latter by the steady bench's own operating-point search at every 0.5 % of the open-circuit voltage. "
              "The law's saturation current is set so that its open-circuit voltage is VIN, as the bench sizes its diode, so the Voc columns check the bench's sizing, "
              "and the maximum power columns check the law.", "",
              "| corner | Voc, law (V) | Voc, ngspice (V) | maximum power, law (uW) | maximum power, ngspice (uW) |", "|---|---|---|---|---|"]
    for corner, law_voc, bench_voc, law_mpp, bench_mpp in result.sources:
        lines.append(f"| {corner} | {law_voc:.4f} | {bench_voc:.4f} | {law_mpp:.3f} | {bench_mpp:.3f} |")
    lines.append("")

    # Area
    if result.area:
        planned, drawn = result.area
        lines += ["## Area", "",
                  f"The model takes the block's area from the layout generator's plan of every cell: {planned:,.1f} um2 for the "
                  f"`{AREA_CASE}` case. Magic drew the same block in this run into a GDS whose bounding box is {drawn:,.1f} um2 "
                  f"({(planned - drawn) / drawn * 100:+.2f} %).", ""]

    # Bench window against the final value
    lines += ["## Steady bench window against the final value", "",
              "The sign-off steady bench accepts the first window whose mean moves less than 0.5 mV/us. "
              "The table gives how far that window's mean lies below the final value of the same run (positive: the bench reads low).", "",
              "| case | tt (mV) | ss (mV) | ff (mV) |", "|---|---|---|---|"]
    cases = sorted({point.case for point in result.measured})
    for case in cases:
        cells = []
        for corner in ("tt", "ss", "ff"):
            measured = result.measured.get(verify.Point(case, corner))
            if measured is None:
                cells.append("not run")
            elif isinstance(measured, verify.NotMeasured):
                cells.append("not measured")
            elif "bench_vout_mean_v" not in measured.figures:
                cells.append("no settled window")
            else:
                cells.append(f"{(measured.figures['final_vout_mean_v'] - measured.figures['bench_vout_mean_v']) * 1e3:+.1f}")
        lines.append(f"| {case} | " + " | ".join(cells) + " |")
    lines.append("")

    # Speed
    point = verify.Point(AREA_CASE, "tt")
    measured = result.measured.get(point)
    if point in result.model_seconds and measured is not None and not isinstance(measured, verify.NotMeasured):
        model_seconds = result.model_seconds[point]
        lines += ["## Speed", "",
                  f"In this run the model solved `{AREA_CASE}` at tt (steady state and start-up) in {model_seconds:.2f} s. "
                  f"ngspice took {measured.seconds:.1f} s for the same point's accuracy deck, which holds the settling transient, "
                  f"the start-up transient and the source's operating points, so the model was {measured.seconds / model_seconds:.0f} times faster.", ""]

    # Misses
    rows = pending_rows(comparisons)
    lines += ["## Misses", "", "Each miss is a row of `signoff/pending`:", "", "```", *(rows or ["(none)"]), "```", ""]
    Path(path).write_text("\n".join(lines))


def not_measured(comparisons):
    return [row for row in comparisons if row.outcome == NOT_MEASURED]
