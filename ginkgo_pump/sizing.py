"""Least-area sizing"""

import copy
import dataclasses
import functools
import json
import math
import re
import statistics
import time
import tomllib
from pathlib import Path

import numpy
import scipy.optimize

from ginkgo_pump import design, devices, executor, model, solver, verify

CORNERS = ("tt", "ss", "ff")
LAYOUT = "layout"
TOPOLOGY = Path(__file__).parent / "data" / "topology.toml"
ROUNDS = 3
EVALUATIONS = 400
# Trust-region radii of the search, in natural-log units of each size
FIRST_STEP = 0.25
LAST_STEP = 2e-3
# Least gain of area that starts the search again from its best point
RESTART_GAIN = 0.005
GRID = 0.01
FINGER = 4.0
UNIT = 20.0
MIM_UNIT = design.MIM_SIDE[1] ** 2
FAILED = -1.0


class RequestError(design.DesignError):
    """A request that no search is started for."""


class SizingError(RuntimeError):
    """A search that could not be judged, such as an ngspice check that gave no figure."""


# Rows a request can bind: figure of the model and the accuracy deck, sense, unit and corners
@dataclasses.dataclass(frozen=True)
class Row:
    key: str
    figure: str
    sense: str
    unit: str
    corners: tuple


ROWS = {row.key: row for row in (
    Row("vout_min", "vout_v", "min", "V", CORNERS),
    Row("efficiency_min", "efficiency_pct", "min", "%", ("tt",)),
    Row("t90_max", "t90_us", "max", "us", CORNERS),
    Row("ripple_max", "ripple_mv", "max", "mV", CORNERS),
    Row("area_max", "area_um2", "max", "um2", (LAYOUT,)),
)}
CONDITIONS = ("kit", "stages", "vin", "fclk", "iload", "cload", "parasitics")


# Request

@dataclasses.dataclass(frozen=True)
class Request:
    name: str
    table: dict
    limits: dict
    clock: tuple

    @property
    def stages(self):
        return self.table["stages"]

    @property
    def parasitics(self):
        return self.table.get("parasitics", "extracted")

    def rows(self):
        for key in self.limits:
            for corner in ROWS[key].corners:
                yield ROWS[key], corner


def load_request(path):
    """Read a request file, or a design file whose [request] is the request."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RequestError(f"{path}: no such request file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RequestError(f"{path}: cannot be read ({error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RequestError(f"{path}: not a readable TOML file ({error})") from None
    if not isinstance(data.get("request"), dict):
        raise RequestError(f"{path}: the [request] table is missing")
    return parse_request(path.stem, data["request"], str(path))


def _number(table, key, where):
    return design._positive(table, key, where, RequestError)


def parse_request(name, table, where="request"):
    """Check a [request] table and refuse, before any search, a request that no pump can meet."""
    known = set(CONDITIONS) | set(ROWS)
    if unknown := sorted(set(table) - known):
        raise RequestError(f"{where}: unknown request keys {', '.join(unknown)}; known keys: {', '.join(sorted(known))}")
    design.check_request(table, where, RequestError, clock=False)

    # Clock, fixed or searched
    clock = table.get("fclk")
    if isinstance(clock, list):
        if len(clock) != 2:
            raise RequestError(f"{where}: fclk must be a frequency or a range [lowest, highest], not {clock!r}")
        low, high = (_number({"fclk": value}, "fclk", where) for value in clock)
        if low >= high:
            raise RequestError(f"{where}: the fclk range {low:g} Hz to {high:g} Hz is empty")
        clock = (low, high)
    else:
        clock = (_number(table, "fclk", where),) * 2

    limits = {key: _number(table, key, where) for key in ROWS if key in table}
    if table.get("parasitics", "extracted") not in model.PARASITICS:
        raise RequestError(f"{where}: parasitics must be one of {', '.join(model.PARASITICS)}")

    return Request(name, dict(table), limits, clock)


# Margins from the accuracy report

REPORT_ROW = re.compile(r"^\|\s*(\w+)\s*\|\s*(\w+)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*\|\s*(\S+(?: %)?)\s*\|\s*([\w ]+?)\s*\|$")


def read_errors(path):
    """Signed model errors, (model - ngspice) / ngspice, by figure and corner, from an accuracy report."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: the accuracy report cannot be read ({error})") from None
    errors = {}
    wanted = {row.figure for row in ROWS.values() if row.figure != "area_um2"}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("## "):
            section = line[3:].strip() if line[3:].strip() in wanted else None
            continue
        if section is None or not line.startswith("|") or line.startswith("|---") or line.startswith("| case "):
            continue
        match = REPORT_ROW.match(line)
        if not match:
            raise SizingError(f"{path}:{number}: unparsed row in section {section}: {line}")
        case, corner, predicted, simulated, _, outcome = match.groups()
        if outcome == "not measured":
            raise SizingError(f"{path}:{number}: {case} at {corner} was not measured, so the report gives no error")
        if predicted == "none":
            continue
        try:
            predicted, simulated = float(predicted), float(simulated)
        except ValueError:
            raise SizingError(f"{path}:{number}: unparsed figures in section {section}: {line}") from None
        if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0 or predicted <= 0:
            raise SizingError(f"{path}:{number}: figures must be positive and finite: {line}")
        errors.setdefault((section, corner), []).append(predicted / simulated - 1)
    if missing := sorted(wanted - {figure for figure, _ in errors}):
        raise SizingError(f"{path}: no rows for {', '.join(missing)}")
    return errors


def expected_errors(measured):
    """The median error of each figure at each corner; a corner the report does not cover takes the figure's median over all."""
    expected = {}
    for row in ROWS.values():
        if row.figure == "area_um2":
            expected[(row.figure, LAYOUT)] = 0.0
            continue
        every = [error for (figure, _), values in measured.items() if figure == row.figure for error in values]
        for corner in CORNERS:
            expected[(row.figure, corner)] = statistics.median(measured.get((row.figure, corner), every))
    return expected


def margin(row, error):
    """A row's margin: the expected error on the side that would pass a failing pump."""
    return error if row.sense == "min" else -error


def slack(row, value, limit, error=0.0):
    """Relative room of a figure against its limit once the expected error is taken out; negative fails."""
    corrected = value / (1 + error)
    return corrected / limit - 1 if row.sense == "min" else 1 - corrected / limit


def judged(simulated, predicted, searched):
    """ngspice's figures moved by the model's own step from schematic to the request's parasitics."""
    return {key: value * searched[key] / predicted[key] if key in searched and key in predicted else value
            for key, value in simulated.items()}


def adjust(request, errors, predicted, simulated, searched=None):
    """Expected errors after an ngspice check, and the rows it missed.

    predicted holds the model's schematic figures, which the schematic-level
    ngspice figures measure the model's error against. A row is judged on the
    ngspice figure moved by the model's step to the parasitics of the search
    (searched), where those differ. A missed row takes the observed error,
    which raises its margin. When every row passes, a row whose observed error
    leaves room takes it too, which lowers its margin."""
    misses, observed = [], {}
    moved = judged(simulated, predicted, searched or predicted)
    for row, corner in request.rows():
        if corner == LAYOUT:
            continue
        key = (row.figure, corner)
        observed[key] = predicted[key] / simulated[key] - 1
        if slack(row, moved[key], request.limits[row.key]) < 0:
            misses.append((row, corner))
    updated = dict(errors)
    for (row, corner) in misses:
        updated[(row.figure, corner)] = observed[(row.figure, corner)]
    if not misses:
        for row, corner in request.rows():
            key = (row.figure, corner)
            if key in observed and margin(row, observed[key]) < margin(row, errors[key]):
                updated[key] = observed[key]
    return updated, misses


# Sizes the search moves

@dataclasses.dataclass(frozen=True)
class Knob:
    name: str
    path: tuple
    kind: str
    low: float
    high: float
    widths: tuple = ()
    # Widest finger, or largest unit side of an array, um
    finger: float = 0.0

    def table(self, sizing):
        for key in self.path:
            sizing = sizing[key]
        return sizing

    def value(self, sizing):
        table = self.table(sizing)
        if self.kind == "array":
            return table["width"] * table["length"] * table["columns"] * table["rows"]
        return table[self.widths[0][0]] * table["fingers"]

    def apply(self, sizing, value):
        table = self.table(sizing)
        if self.kind == "array":
            units = max(1, math.ceil(value / self.finger ** 2 - 1e-9))
            rows = math.isqrt(units)
            columns = math.ceil(units / rows)
            side = min(design.MIM_SIDE[1], max(design.MIM_SIDE[0], _grid(math.sqrt(value / (rows * columns)))))
            table.update(width=side, length=side, columns=columns, rows=rows)
            return
        fingers = max(1, math.ceil(max(value * ratio for _, ratio, _ in self.widths) / self.finger - 1e-9))
        table["fingers"] = fingers
        for key, ratio, least in self.widths:
            table[key] = max(least, _grid(value * ratio / fingers))


def _grid(value):
    return round(round(value / GRID) * GRID, 2)


def knobs(sizing):
    """What the search sizes, with bounds in um or um2 and the seed's width ratios kept."""
    from ginkgo_pump import layout

    stage_nmos = layout.LEAST_NMOS / 1000
    stage_pmos = layout.DEFAULTS["least_finger"]

    def table(path):
        found = sizing
        for key in path:
            found = found[key]
        return found

    # Add fingers no wider than the seed's, or 4 um where the seed's are narrower
    def fet(name, path, keys, least, low, high):
        found = table(path)
        first = found[keys[0]]
        finger = max(max(found[key] for key in keys), FINGER)
        return Knob(name, path, "fet", low, high, tuple((key, found[key] / first, least[key]) for key in keys), finger)

    def inverter(stage, high):
        return fet(f"buffer {stage}", ("buffer", stage), ("nmos_width", "pmos_width"),
                   {"nmos_width": design.MIN_NMOS_WIDTH, "pmos_width": design.MIN_PMOS_WIDTH}, design.MIN_NMOS_WIDTH, high)

    # Add units no larger than the seed's, or 20 um a side where the seed's are smaller
    def array(name, path, low, high):
        found = table(path)
        unit = min(design.MIM_SIDE[1], max(found["width"], found["length"], UNIT))
        return Knob(name, path, "array", low, high, finger=unit)

    return (
        fet("NMOS switch", ("nmos_switch",), ("width",), {"width": stage_nmos}, stage_nmos, 40.0),
        fet("PMOS switch", ("pmos_switch",), ("width",), {"width": stage_pmos}, stage_pmos, 200.0),
        array("flying capacitor", ("flying",), 16.0, 9 * MIM_UNIT),
        fet("booster NMOS", ("booster",), ("nmos_width",), {"nmos_width": stage_nmos}, stage_nmos, 20.0),
        array("booster capacitor", ("booster", "capacitor"), 4.0, MIM_UNIT),
        fet("doubler", ("doubler",), ("nmos_width", "pmos_width"),
            {"nmos_width": design.MIN_NMOS_WIDTH, "pmos_width": design.MIN_PMOS_WIDTH}, design.MIN_NMOS_WIDTH, 60.0),
        array("doubler flying capacitor", ("doubler", "flying"), 4.0, 4 * MIM_UNIT),
        array("doubler reservoir", ("doubler", "reservoir"), 4.0, 4 * MIM_UNIT),
        inverter("second", 40.0),
        inverter("middle", 100.0),
        inverter("last", 200.0),
        inverter("boost", 60.0),
        inverter("doubler", 60.0),
    )


@dataclasses.dataclass(frozen=True)
class Space:
    """Natural logs of the sizes, and of the clock where the request leaves it free."""
    seed: dict
    knobs: tuple
    clock: tuple

    @property
    def free_clock(self):
        return self.clock[0] < self.clock[1]

    def bounds(self):
        low = [math.log(knob.low) for knob in self.knobs]
        high = [math.log(knob.high) for knob in self.knobs]
        if self.free_clock:
            low.append(math.log(self.clock[0]))
            high.append(math.log(self.clock[1]))
        return scipy.optimize.Bounds(low, high)

    def encode(self, sizing, fclk):
        x = [math.log(knob.value(sizing)) for knob in self.knobs]
        if self.free_clock:
            x.append(math.log(fclk))
        return numpy.clip(numpy.array(x), self.bounds().lb, self.bounds().ub)

    def decode(self, x):
        sizing = copy.deepcopy(self.seed)
        for knob, value in zip(self.knobs, x):
            knob.apply(sizing, math.exp(value))
        fclk = float(f"{math.exp(x[-1]):.4g}") if self.free_clock else self.clock[0]
        return sizing, fclk


# Model figures of one point

@dataclasses.dataclass
class Point:
    sizing: dict
    fclk: float
    area: float
    values: dict
    failure: str = ""

    @property
    def converged(self):
        return not self.failure


def point_key(sizing, fclk):
    return json.dumps([sizing, fclk], sort_keys=True)


@functools.lru_cache(maxsize=4)
def _fits(path):
    return devices.load_table(path)


def design_data(request, topology, sizing, fclk):
    table = dict(request.table)
    table["fclk"] = fclk
    return {"request": table, "sizing": sizing, "bench": dict(topology.get("bench", {}))}


def solve_corner(data, corner, startup, fits_path, parasitics="schematic"):
    """Model figures of one design at one corner, or the reason it has none."""
    block = design.describe("pump2", data)
    pump = model.Pump(block, _fits(str(fits_path)), model.Conditions.of(block, corner, parasitics=parasitics))
    try:
        steady = pump.steady()
        values = {"vout_v": steady.vout, "efficiency_pct": steady.efficiency, "ripple_mv": steady.ripple * 1e3}
        if startup:
            half = 0.5 / pump.conditions.fclk
            values["t90_us"] = pump.startup(0.9 * steady.vout_mean, on_time=half - steady.edge - steady.skew) * 1e6
    except (solver.Unconverged, model.Collapsed, model.NoStart) as error:
        return None, f"{corner}: {type(error).__name__}: {error}"
    return values, ""


class Evaluator:
    """Model figures of points at every corner, a corner to a worker, cached by the sizes they decode to."""

    def __init__(self, request, topology, fits_path, jobs=3, solve=solve_corner):
        self.request, self.topology, self.fits_path = request, topology, str(fits_path)
        self.solve = solve
        self.startup = "t90_max" in request.limits
        self.pool = executor.Pool(min(jobs, len(CORNERS))) if jobs > 1 else None
        self.cache = {}
        self.count = 0

    def close(self):
        if self.pool is not None:
            self.pool.close(cancel=True)

    def __call__(self, sizing, fclk, fresh=False, parasitics=None):
        parasitics = parasitics or self.request.parasitics
        key = point_key(sizing, fclk)
        if not fresh and key in self.cache:
            return self.cache[key]
        data = design_data(self.request, self.topology, sizing, fclk)
        block = design.describe("pump2", data)
        area = model.block_area(block)
        if area is None:
            point = Point(sizing, fclk, math.inf, {}, "the layout generator cannot draw this block")
        else:
            values, failure = {("area_um2", LAYOUT): area}, ""
            if self.pool is None:
                results = [self.solve(data, corner, self.startup, self.fits_path, parasitics) for corner in CORNERS]
            else:
                futures = [self.pool.submit(self.solve, data, corner, self.startup, self.fits_path, parasitics)
                           for corner in CORNERS]
                results = [future.result() for future in futures]
            for corner, (figures, reason) in zip(CORNERS, results):
                if figures is None:
                    failure = failure or reason
                    continue
                values.update({(figure, corner): value for figure, value in figures.items()})
            point = Point(sizing, fclk, area, values, failure)
        self.count += 1
        if not fresh:
            self.cache[key] = point
        return point


def slacks(request, errors, point):
    """Room of every row at every corner with its margin; FAILED for each row of a point with no result."""
    if not point.converged:
        return {(row.key, corner): FAILED for row, corner in request.rows()}
    return {(row.key, corner): slack(row, point.values[(row.figure, corner)], request.limits[row.key],
                                     errors[(row.figure, corner)])
            for row, corner in request.rows()}


def feasible(request, errors, point):
    return point.converged and min(slacks(request, errors, point).values()) >= 0


def least(points):
    """The point of least area, the first of equals; None when there is none."""
    points = list(points)
    return model.worst(points, lambda point: -point.area) if points else None


def binding(request, errors, point, corner=None):
    """The row and corner with the least room, over every corner or at one."""
    room = {key: value for key, value in slacks(request, errors, point).items() if corner in (None, key[1])}
    return min(room, key=room.get)


# Search

@dataclasses.dataclass
class Search:
    point: Point
    evaluations: int
    message: str
    best: Point
    # Search vector the point was decoded from
    x: numpy.ndarray = None


def search(request, space, errors, evaluate, start, report=print, evaluations=EVALUATIONS, minimize=scipy.optimize.minimize):
    """Least area under every row with its margin, derivative-free; the least-area point the model meets every row at,
    solved afresh, or None."""
    reference = evaluate(*space.decode(start)).area
    reference = reference if math.isfinite(reference) else 1.0
    seen, vectors = {}, {}
    smallest = [math.inf, None]

    def point_of(x):
        sizing, fclk = space.decode(x)
        point = evaluate(sizing, fclk)
        key = point_key(sizing, fclk)
        if key in seen:
            return point
        seen[key] = point
        vectors[key] = numpy.array(x, dtype=float)
        meets = feasible(request, errors, point)
        if meets and point.area < smallest[0]:
            smallest[:] = point.area, key
            report(f"  point {len(seen)}: area {point.area:,.0f} um2 meets every row, the least so far")
        elif len(seen) % 10 == 0:
            if meets:
                state = "meets every row"
            else:
                state = point.failure or "misses {} at {}".format(*binding(request, errors, point))
            report(f"  point {len(seen)}: area {point.area:,.0f} um2, {state}")
        return point

    def objective(x):
        point = point_of(x)
        return point.area / reference if math.isfinite(point.area) else 10.0

    def constraints(x):
        return numpy.array(list(slacks(request, errors, point_of(x)).values()))

    # Start again from the least-area point while a pass gains, within the count of evaluations
    x, spent, before = start, 0, math.inf
    while True:
        result = minimize(objective, x, method="COBYQA", bounds=space.bounds(),
                          constraints=[scipy.optimize.NonlinearConstraint(constraints, 0.0, numpy.inf)],
                          options={"maxfev": evaluations - spent, "initial_tr_radius": FIRST_STEP, "final_tr_radius": LAST_STEP})
        spent += getattr(result, "nfev", evaluations)
        report(f"  scipy: {'success' if result.success else 'failure'}, {result.message}")
        if not math.isfinite(smallest[0]) or smallest[0] > before * (1 - RESTART_GAIN) or evaluations - spent <= 2 * len(x) + 1:
            break
        report(f"  starting again from {smallest[0]:,.0f} um2")
        before, x = smallest[0], vectors[smallest[1]]

    # Take the least-area point that met every row, solved afresh, since scipy's flag proves nothing
    candidates = sorted((point for point in seen.values() if feasible(request, errors, point)), key=lambda point: point.area)
    closest = max(seen.values(), key=lambda point: min(slacks(request, errors, point).values())) if seen else None
    for candidate in candidates:
        again = evaluate(candidate.sizing, candidate.fclk, fresh=True)
        if feasible(request, errors, again):
            return Search(again, len(seen), str(result.message), closest, vectors[point_key(candidate.sizing, candidate.fclk)])
        report(f"  area {candidate.area:,.0f} um2 does not meet every row when solved afresh")
    return Search(None, len(seen), str(result.message), closest)


# ngspice check

def write_design(path, request, topology, sizing, fclk, header):
    """A design file: the request with its clock, the sizing and the bench start."""
    data = design_data(request, topology, sizing, fclk)
    lines = [f"# {line}" if line else "#" for line in header]
    lines.append("")
    lines += _toml(data)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def _toml(table, prefix=()):
    scalars = [(key, value) for key, value in table.items() if not isinstance(value, dict)]
    tables = [(key, value) for key, value in table.items() if isinstance(value, dict)]

    # Give a table its header only where it holds values of its own
    lines = []
    if prefix and (scalars or not tables):
        lines = [f"[{'.'.join(prefix)}]", *(f"{key} = {_toml_value(value)}" for key, value in scalars), ""]
    for key, value in tables:
        lines += _toml(value, (*prefix, key))
    return lines


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(value)
    return str(value)


def check(request, topology, point, folder, jobs, scheduler=None, report=print, measure=verify.measure_all):
    """Simulate a point in schematic-level ngspice at every corner; its figures by figure and corner."""
    folder = Path(folder)
    write_design(folder / "candidate.toml", request, topology, point.sizing, point.fclk,
                 ["Candidate of the sizing search, written by ginkgo_pump.sizing."])
    points = [verify.Point("candidate", corner) for corner in CORNERS]
    measured = measure(points, jobs, folder / "runs", report=lambda line: report("  " + line), cases_folder=folder,
                       scheduler=scheduler)
    simulated = {("area_um2", LAYOUT): point.area}
    for spot in points:
        result = measured[spot]
        if isinstance(result, verify.NotMeasured):
            raise SizingError(f"the ngspice check at {spot.corner} gave no figure: {result}")
        for row in ROWS.values():
            if row.figure != "area_um2":
                simulated[(row.figure, spot.corner)] = result.figures[row.figure]
    return simulated


# Rounds

@dataclasses.dataclass
class Round:
    number: int
    errors: dict
    search: Search
    simulated: dict = None
    misses: list = dataclasses.field(default_factory=list)
    # The model's schematic figures of the point, which the check measures its error against
    schematic: dict = None
    # ngspice's figures moved to the parasitics of the search, on which each row is judged
    moved: dict = None


@dataclasses.dataclass
class Result:
    request: Request
    accepted: Round
    rounds: list
    seconds: float
    evaluations: int


def size(request, topology, errors, folder, jobs=2, scheduler=None, fits_path=None, report=print,
         rounds=ROUNDS, evaluations=EVALUATIONS, evaluator=None, checker=check, space=None):
    """Check the starting sizing, then search, simulate and adjust the margins up to rounds times; the least-area
    sizing whose simulated figures meet every row is accepted."""
    started = time.perf_counter()
    space = space or Space(topology["sizing"], knobs(topology["sizing"]), request.clock)
    fclk = request.clock[0] if not space.free_clock else math.sqrt(request.clock[0] * request.clock[1])
    start = space.encode(topology["sizing"], fclk)
    own = evaluator is None
    evaluate = evaluator or Evaluator(request, topology, fits_path or devices.DEFAULT_TABLE, jobs)
    history = []

    def simulate(entry):
        """Run the check on a round's point and adjust the margins by what it shows."""
        point = entry.search.point
        entry.simulated = checker(request, topology, point, Path(folder) / f"round{entry.number}", jobs, scheduler, report)
        entry.schematic = point.values
        if request.parasitics != "schematic":
            schematic = evaluate(point.sizing, point.fclk, fresh=True, parasitics="schematic")
            if not schematic.converged:
                raise SizingError(f"the model has no schematic result at the point of round {entry.number}: {schematic.failure}")
            entry.schematic = schematic.values
        updated, entry.misses = adjust(request, entry.errors, entry.schematic, entry.simulated, point.values)
        entry.moved = judged(entry.simulated, entry.schematic, point.values)
        for corner in CORNERS:
            report(f"  ngspice at {corner}: " + ", ".join(
                f"{row.figure} {entry.simulated[(row.figure, corner)]:.4g}" for row in ROWS.values()
                if (row.figure, corner) in entry.simulated))
        if entry.misses:
            report(f"round {entry.number}: ngspice misses " + ", ".join(f"{row.key} at {corner}" for row, corner in entry.misses))
        else:
            report(f"round {entry.number}: ngspice meets every row")
        return updated

    try:
        # Check the starting sizing first, so that it stands as a candidate and its own errors set the margins
        seed = evaluate(*space.decode(start), fresh=True)
        if seed.converged:
            report(f"round 0: the starting sizing, {seed.area:,.0f} um2 at {seed.fclk / 1e6:g} MHz; checking it in ngspice")
            entry = Round(0, dict(errors), Search(seed, 1, "the starting sizing", seed, start))
            history.append(entry)
            errors = simulate(entry)
        else:
            report(f"round 0: the model has no result at the starting sizing ({seed.failure}), so it is not checked")

        for number in range(1, rounds + 1):
            report(f"round {number}: margins " + ", ".join(
                f"{row.key} {corner} {margin(row, errors[(row.figure, corner)]) * 100:+.1f} %"
                for row, corner in request.rows() if corner != LAYOUT))
            found = search(request, space, errors, evaluate, start, report, evaluations)
            entry = Round(number, dict(errors), found)
            history.append(entry)
            if found.point is None:
                report(f"round {number}: no sizing meets every row in the model")
                break
            report(f"round {number}: least area {found.point.area:,.0f} um2 at {found.point.fclk / 1e6:g} MHz; "
                   "checking it in ngspice")
            updated = simulate(entry)
            if updated == errors:
                break
            errors, start = updated, found.x
    finally:
        if own:
            evaluate.close()
    passed = [entry for entry in history if entry.simulated is not None and not entry.misses]
    accepted = None
    if passed:
        chosen = least(entry.search.point for entry in passed)
        accepted = next(entry for entry in passed if entry.search.point is chosen)
    return Result(request, accepted, history, time.perf_counter() - started, evaluate.count)


@dataclasses.dataclass(frozen=True)
class Shortfall:
    row: Row
    corner: str
    limit: float
    # The judged figure and the schematic-level ngspice figure it was moved from
    best: float
    simulated: float
    round: int


def shortfalls(result):
    """Rows that every round checked in ngspice missed, each with its best judged figure and the round that gave it."""
    checked = [entry for entry in result.rounds if entry.simulated is not None]
    found = []
    for row, corner in result.request.rows():
        if not checked or any((row, corner) not in entry.misses for entry in checked):
            continue
        limit = result.request.limits[row.key]
        key = (row.figure, corner)
        best = model.worst(checked, lambda entry: slack(row, entry.moved[key], limit))
        found.append(Shortfall(row, corner, limit, best.moved[key], best.simulated[key], best.number))
    return found


def load_topology(path=TOPOLOGY):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RequestError(f"{path}: the topology cannot be read ({error})") from None
