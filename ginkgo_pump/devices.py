"""Switch law and device fits"""

import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy
from scipy import optimize

from ginkgo_pump import executor, ngspice as runner, source
from ginkgo_pump.physics import ModelDomainError, finite, thermal_voltage

KINDS = ("nmos", "pmos")
BODIES = ("source", "gate")
REGIMES = ("steady", "startup")


@dataclasses.dataclass(frozen=True)
class Law:
    """One fit of the switch law: mu_cox in A/V^2, vth in V, n, at celsius."""
    mu_cox: float
    vth: float
    n: float
    celsius: float = 27.0

    def overdrive(self, vgs):
        """Vov = 2 n VT ln(1 + exp((VGS - VTH) / (2 n VT))), VGS - VTH well above threshold."""
        slope = 2 * self.n * thermal_voltage(self.celsius)
        finite(vgs, "VGS")
        # Use logaddexp, so a large overdrive does not overflow the exponential
        x = (vgs - self.vth) / slope
        return finite(slope * (max(x, 0.0) + math.log1p(math.exp(-abs(x)))), "overdrive")

    def resistance(self, width, length, vgs):
        """Ron = L / (mu_cox W Vov) in ohm, widths and lengths in um."""
        conductance = self.mu_cox * width / length * self.overdrive(vgs)
        if conductance <= 0:
            raise ModelDomainError(f"switch conductance is {conductance!r} at VGS {vgs} V")
        return finite(1 / conductance, "Ron")

    def knee(self, vgs):
        """VDS in V above which the start-up law saturates."""
        return self.overdrive(vgs) / (2 * self.n) + 2 * thermal_voltage(self.celsius)

    def current(self, width, length, vgs, vds):
        """Drain current in A that saturates with VDS: mu_cox W/L Vov Vk (1 - exp(-VDS/Vk)).

        At small VDS it is VDS / Ron; above the knee Vk it levels off, to
        mu_cox W/L Vov^2 / 2n in strong inversion. VGS is taken from the
        lower of the two channel terminals, so VDS is never negative."""
        if finite(vds, "VDS") < 0:
            raise ValueError(f"VDS {vds} V is negative; take VGS and VDS from the lower terminal")
        overdrive = self.overdrive(vgs)
        knee = overdrive / (2 * self.n) + 2 * thermal_voltage(self.celsius)
        value = self.mu_cox * width / length * overdrive * knee * -math.expm1(-vds / knee)
        return finite(value, "drain current")


# Device fits

KIT = "sky130"
MODELS = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-20, 27, 85)
WIDTH = 10.0
GENERATOR = "ginkgo_pump.devices"
DEFAULT_TABLE = Path(__file__).parent / "data" / "sky130_fits.toml"
DATA_FILE = "current.txt"

# Sweep of |VGS| (inner) and |VDS| (outer) in V
GATE_SWEEP = (0.25, 0.90, 0.01)
DRAIN_SWEEP = (0.05, 0.90, 0.05)

# Fit ranges in V
# The gate range runs to 0.90 V, past 0.55 V, because the chosen stage's NMOS switches see about
# 0.75 V of boosted gate drive. A fit over 0.25 V to 0.55 V read the current 36 % low at 0.75 V.
FIT_GATE = (0.25, 0.90)
STEADY_DRAIN = 0.05
STARTUP_DRAIN = (0.10, 0.90)
GRID_TOLERANCE = 1e-6
FIT_EVALUATIONS = 2000

ROW_KEYS = {"model": str, "kind": str, "body": str, "length": float, "corner": str, "celsius": float,
            "regime": str, "mu_cox": float, "vth": float, "n": float, "rms_error": float,
            "max_error": float, "points": int}
SOURCE_KEYS = {"corner": str, "celsius": float, "emission": float, "capacitance": float}
BODY_KEYS = {"kind": str, "length": float, "corner": str, "celsius": float, "volts": float, "current": float}
# Drive of a body-tied-to-gate buffer device, at which its body current is read
BODY_VOLTS = 0.45


class FitError(ValueError):
    """A fit that cannot be made or a table entry that cannot be read."""


@dataclasses.dataclass(frozen=True)
class Entry:
    """One device to fit: kind, body tie, length in um, corner and temperature."""
    kind: str
    body: str
    length: float
    corner: str
    celsius: float

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def name(self):
        return f"{self.kind} body={self.body} L={self.length:g} um {self.corner} {self.celsius:g} C"

    @property
    def folder_name(self):
        return f"{self.kind}_{self.body}_l{self.length:g}_{self.corner}_{self.celsius:g}c"


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Flat arrays of |VGS| and |VDS| in V, channel current and drain terminal current in A."""
    gate: numpy.ndarray
    drain: numpy.ndarray
    current: numpy.ndarray
    terminal: numpy.ndarray


@dataclasses.dataclass(frozen=True)
class Fit:
    """One regime's fit of one entry, with its relative errors over its points."""
    entry: Entry
    regime: str
    law: Law
    rms_error: float
    max_error: float
    points: int
    junction_ratio: float = 0.0


@dataclasses.dataclass(frozen=True)
class SourceFit:
    corner: str
    celsius: float
    emission: float
    capacitance: float


@dataclasses.dataclass(frozen=True)
class BodyFit:
    """Body current per um of width of a body-tied-to-gate device that is on, at BODY_VOLTS."""
    kind: str
    length: float
    corner: str
    celsius: float
    volts: float
    current: float


def sweep_values(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return numpy.linspace(start, stop, count)


def _check_entry(entry):
    if entry.kind not in KINDS:
        raise FitError(f"{entry.name}: kind must be one of {', '.join(KINDS)}")
    if entry.body not in BODIES:
        raise FitError(f"{entry.name}: body must be one of {', '.join(BODIES)}")
    if not (math.isfinite(entry.length) and entry.length > 0):
        raise FitError(f"{entry.name}: length must be a positive number of um")


def fit_deck(entry, library):
    """ngspice deck of the nested dc sweep of one entry.

    DATA_FILE holds |VGS| with each of the channel current, |VDS| and the drain terminal current."""
    _check_entry(entry)
    body = "0" if entry.body == "source" else "g"
    channel = f"@m.xswitch.m{entry.model}[id]"

    # Mirror the PMOS: its sources are reversed, so the swept values are |VGS| and |VDS|
    if entry.kind == "nmos":
        gate_source, drain_source, drain_sign = "vg g 0 dc 0", "vd d 0 dc 0", ""
    else:
        gate_source, drain_source, drain_sign = "vg 0 g dc 0", "vd 0 d dc 0", "-"
    return [
        f"* switch law fit {entry.name}",
        f".lib {library} {entry.corner}",
        f".temp {entry.celsius:g}",
        gate_source,
        drain_source,
        f"xswitch d g 0 {body} {entry.model} W={WIDTH:g} L={entry.length:g} nf=1",
        ".control",
        "* fit the channel current, because a gate-tied body's junctions also conduct at the drain",
        f"save {channel} i(vd) v(d)",
        "dc vg {:g} {:g} {:g} vd {:g} {:g} {:g}".format(*GATE_SWEEP, *DRAIN_SWEEP),
        f"let channel_current = {channel}",
        f"let drain_volts = {drain_sign}v(d)",
        "let terminal_current = -i(vd)",
        f"wrdata {DATA_FILE} channel_current drain_volts terminal_current",
        ".endc",
        ".end",
        "",
    ]


def parse_sweep(path):
    """Read a wrdata file of fit_deck: one block of the gate sweep per drain value, no blank lines.

    Every line holds gate, channel current, gate, drain, gate, terminal current; the file must
    hold the whole grid."""
    path = Path(path)
    gates = sweep_values(*GATE_SWEEP)
    drains = sweep_values(*DRAIN_SWEEP)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read sweep data {path}: {error.strerror}") from None
    expected = len(gates) * len(drains)
    if len(lines) != expected:
        raise FitError(f"{path} holds {len(lines)} lines, not the {expected} of the sweep")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path} line {number} is not numbers: {line!r}") from None
        if len(values) != 6:
            raise FitError(f"{path} line {number} holds {len(values)} columns, not 6: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number} holds a value that is not finite: {line!r}")
        rows.append(values)
    data = numpy.array(rows)

    # Check the grid, so a shifted or reordered block is never fitted
    grid_gate = numpy.tile(gates, len(drains))
    grid_drain = numpy.repeat(drains, len(gates))
    for column, grid, what in ((0, grid_gate, "gate"), (2, grid_gate, "gate"), (4, grid_gate, "gate"),
                               (3, grid_drain, "drain")):
        miss = numpy.abs(data[:, column] - grid) > GRID_TOLERANCE
        if miss.any():
            number = int(numpy.argmax(miss)) + 1
            raise FitError(f"{path} line {number}: {what} voltage {data[number - 1, column]:g} V is off the sweep grid")
    if (data[:, 1] <= 0).any():
        number = int(numpy.argmax(data[:, 1] <= 0)) + 1
        raise FitError(f"{path} line {number}: channel current {data[number - 1, 1]:g} A is not positive")
    return Sweep(gate=grid_gate, drain=grid_drain, current=data[:, 1], terminal=data[:, 5])


def run_entry(entry, folder, ngspice="ngspice", library=None):
    """Run the fit deck of one entry in folder and return its Sweep."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / DATA_FILE

    # Remove the data of an earlier run, so a failed run never reads it
    data.unlink(missing_ok=True)
    try:
        run = runner.run(fit_deck(entry, library or runner.library()), folder, ngspice=ngspice)
    except (runner.RunError, runner.KitError) as error:
        raise FitError(f"{entry.name}: {error}") from None

    # Refuse a run that printed an error, because ngspice still exits with 0 after one
    if run.errors:
        raise FitError(f"{entry.name}: ngspice printed {run.errors[0]!r} (log {run.log_path})")
    try:
        return parse_sweep(data)
    except FitError as error:
        raise FitError(f"{entry.name} in {folder}: {error}") from None


def regime_points(regime, sweep):
    """Mask of the sweep points that a regime fits."""
    gate = (sweep.gate >= FIT_GATE[0] - GRID_TOLERANCE) & (sweep.gate <= FIT_GATE[1] + GRID_TOLERANCE)
    if regime == "steady":
        return gate & (numpy.abs(sweep.drain - STEADY_DRAIN) <= GRID_TOLERANCE)
    if regime == "startup":
        return gate & (sweep.drain >= STARTUP_DRAIN[0] - GRID_TOLERANCE) & (sweep.drain <= STARTUP_DRAIN[1] + GRID_TOLERANCE)
    raise FitError(f"regime must be one of {', '.join(REGIMES)}, not {regime!r}")


def _log_current(parameters, regime, gate, drain, length, celsius, width):
    """Log of the law's current over arrays, the same formulas as Law."""
    log_mu_cox, vth, log_n = parameters
    n = math.exp(log_n)
    slope = 2 * n * thermal_voltage(celsius)
    x = (gate - vth) / slope

    # Take the log of the softplus directly where it underflows
    softplus = numpy.logaddexp(0.0, numpy.maximum(x, -30.0))
    log_overdrive = math.log(slope) + numpy.where(x < -30.0, x, numpy.log(softplus))
    log_scale = log_mu_cox + math.log(width / length) + log_overdrive
    if regime == "steady":
        return log_scale + numpy.log(drain)
    knee = numpy.exp(log_overdrive) / (2 * n) + 2 * thermal_voltage(celsius)
    return log_scale + numpy.log(knee) + numpy.log(-numpy.expm1(-drain / knee))


def law_current(law, regime, width, length, gate, drain):
    """Current in A of one point by the Law itself: VDS / Ron when steady, Law.current at start-up."""
    if regime == "steady":
        return drain / law.resistance(width, length, gate)
    return law.current(width, length, gate, drain)


def fit_regime(regime, sweep, length, celsius, width=WIDTH, entry=None):
    """Fit mu_cox, vth and n of one regime by least squares on the log of the current ratio."""
    mask = regime_points(regime, sweep)
    gate, drain, current = sweep.gate[mask], sweep.drain[mask], sweep.current[mask]
    name = entry.name if entry else f"{regime} fit"
    if len(current) < 3:
        raise FitError(f"{name}: {len(current)} points in the {regime} range, too few to fit")
    log_measured = numpy.log(current)

    # Fit the logs of mu_cox and n, so the three parameters are of one scale
    def residuals(parameters):
        return _log_current(parameters, regime, gate, drain, length, celsius, width) - log_measured

    start = numpy.array([math.log(1e-4), 0.5, math.log(0.8)])
    lower = numpy.array([math.log(1e-7), -1.0, math.log(0.05)])
    upper = numpy.array([math.log(1e-1), 2.0, math.log(20.0)])
    result = optimize.least_squares(residuals, start, bounds=(lower, upper), x_scale=1.0,
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=FIT_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"{name} {regime}: least squares did not converge ({result.message})")
    log_mu_cox, vth, log_n = (float(value) for value in result.x)
    law = Law(mu_cox=math.exp(log_mu_cox), vth=vth, n=math.exp(log_n), celsius=float(celsius))

    # Measure the errors with the Law itself
    errors = numpy.array([law_current(law, regime, width, length, float(g), float(d)) / i - 1
                          for g, d, i in zip(gate, drain, current)])
    rms = float(numpy.sqrt(numpy.mean(errors ** 2)))
    largest = float(numpy.max(numpy.abs(errors)))
    for value, what in ((law.mu_cox, "mu_cox"), (law.vth, "vth"), (law.n, "n"), (rms, "rms error"), (largest, "max error")):
        if not math.isfinite(value):
            raise FitError(f"{name} {regime}: {what} is {value!r}, not a finite number")
    return law, rms, largest, len(current)


def junction_ratio(regime, sweep):
    """Largest |terminal - channel| / channel drain current over a regime's points."""
    mask = regime_points(regime, sweep)
    return float(numpy.max(numpy.abs(sweep.terminal[mask] - sweep.current[mask]) / sweep.current[mask]))


def fit_entry(entry, sweep):
    """Both regimes' fits of one entry."""
    fits = []
    for regime in REGIMES:
        law, rms, largest, points = fit_regime(regime, sweep, entry.length, entry.celsius, WIDTH, entry)
        fits.append(Fit(entry, regime, law, rms, largest, points, junction_ratio(regime, sweep)))
    return fits


def _entry_job(entry, folder, ngspice, library):
    sweep = run_entry(entry, folder, ngspice, library)
    try:
        return fit_entry(entry, sweep)
    except (FitError, ModelDomainError) as error:
        raise FitError(f"{entry.name} in {folder}: {error}") from None


def read_emission(corner, celsius, folder, ngspice="ngspice", library=None):
    """Emission coefficient n of the photodiode's card, as ngspice reads it at corner and celsius."""
    name = f"photodiode {corner} {celsius:g} C"
    try:
        run = source.run_source(corner, celsius, volts=(), ngspice=ngspice, library=library, folder=folder)
    except source.SourceError as error:
        raise FitError(f"{name} in {folder}: {error}") from None
    if run.errors:
        raise FitError(f"{name} in {folder}: {'; '.join(run.errors)}")
    emission = run.card["n"]
    if not (math.isfinite(emission) and emission > 0):
        raise FitError(f"{name} in {folder}: emission coefficient {emission!r} is not a positive number")
    capacitance = source.zero_bias_capacitance(run.card, celsius, run.area, run.perimeter)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise FitError(f"{name} in {folder}: junction capacitance {capacitance!r} is not a positive number")
    return SourceFit(corner, float(celsius), float(emission), float(capacitance))


def body_deck(kind, length, corner, celsius, library):
    """Operating point of an on body-tied-to-gate device with its drain at its source: the gate
    source then carries the body current of both forward junctions."""
    model = MODELS[kind]
    # Give the diffusions the netlist's 0.29 um, because the junctions carry the body current
    diffusion = f"ad={WIDTH * 0.29:.4g} as={WIDTH * 0.29:.4g} pd={2 * (WIDTH + 0.29):.4g} ps={2 * (WIDTH + 0.29):.4g}"
    if kind == "nmos":
        lines = [f"vg g 0 dc {BODY_VOLTS:g}", f"xdevice 0 g 0 g {model} W={WIDTH:g} L={length:g} nf=1 {diffusion}"]
    else:
        lines = [f"vs s 0 dc {BODY_VOLTS:g}", f"xdevice s 0 s 0 {model} W={WIDTH:g} L={length:g} nf=1 {diffusion}"]
    probe = "i(vg)" if kind == "nmos" else "i(vs)"
    return [
        f"* body current of a body-tied-to-gate {kind} at {BODY_VOLTS:g} V",
        f".lib {library} {corner}",
        f".temp {celsius:g}",
        *lines,
        ".control",
        "op",
        f"let body_current = abs({probe}) / {WIDTH:g}",
        "print body_current",
        ".endc",
        ".end",
        "",
    ]


def read_body(kind, length, corner, celsius, folder, ngspice="ngspice", library=None):
    """Body current per um of a body-tied-to-gate device of kind, by one ngspice operating point."""
    name = f"{kind} body current L={length:g} um {corner} {celsius:g} C"
    try:
        run = runner.run(body_deck(kind, length, corner, celsius, library or runner.library()), folder, ngspice=ngspice)
        if run.errors:
            raise FitError(f"{name}: ngspice printed {run.errors[0]!r} (log {run.log_path})")
        current = run.value("body_current")
    except (runner.RunError, runner.KitError) as error:
        raise FitError(f"{name}: {error}") from None
    if not (math.isfinite(current) and current > 0):
        raise FitError(f"{name} in {folder}: body current {current!r} is not a positive number")
    return BodyFit(kind, float(length), corner, float(celsius), BODY_VOLTS, current)


def _describe(fit):
    law = fit.law
    return (f"{fit.entry.name} {fit.regime}: mu_cox {law.mu_cox:.4g} A/V^2, vth {law.vth:.4f} V, n {law.n:.4f}; "
            f"rms {fit.rms_error * 100:.2f} %, max {fit.max_error * 100:.2f} % over {fit.points} points; "
            f"junction current up to {fit.junction_ratio:.3g} of the channel")


def fit(kinds, bodies, lengths, corners, temperatures, jobs, folder, kit=KIT, report=print,
        ngspice="ngspice", library=None, scheduler=None):
    """Run and fit every entry, read every source emission and body current, jobs at a time or on
    the Dask scheduler at scheduler; return (fits, sources, bodies).

    fits holds one Fit per entry and regime, sources one SourceFit per corner and temperature,
    and bodies one BodyFit per kind, length, corner and temperature."""
    if kit != KIT:
        raise FitError(f"kit {kit!r} has no fit decks; the only kit is {KIT}")
    if jobs < 1:
        raise FitError(f"jobs must be at least 1, not {jobs}")
    entries = [Entry(kind, body, float(length), corner, float(celsius))
               for kind in kinds for body in bodies for length in lengths
               for corner in corners for celsius in temperatures]
    for entry in entries:
        _check_entry(entry)
    if library is None:
        try:
            library = runner.library()
        except runner.KitError as error:
            raise FitError(str(error)) from None
    folder = Path(folder)
    readings = [(corner, float(celsius)) for corner in corners for celsius in temperatures]
    bodies = [(kind, float(length), corner, float(celsius)) for kind in kinds for length in lengths
              for corner in corners for celsius in temperatures]
    total = len(entries) + len(readings) + len(bodies)
    done = 0
    fits, sources, currents = {}, {}, {}

    # Hand a cluster absolute paths, because every worker has its own working folder
    if scheduler is not None:
        folder = folder.absolute()

    with executor.Pool(jobs, scheduler) as pool:
        # Submit every run
        futures = {}
        for entry in entries:
            run_folder = folder / entry.folder_name
            futures[pool.submit(_entry_job, entry, run_folder, ngspice, library)] = (entry, run_folder)
        for corner, celsius in readings:
            run_folder = folder / f"source_{corner}_{celsius:g}c"
            futures[pool.submit(read_emission, corner, celsius, run_folder, ngspice, library)] = ((corner, celsius), run_folder)
        for body in bodies:
            kind, length, corner, celsius = body
            run_folder = folder / f"body_{kind}_l{length:g}_{corner}_{celsius:g}c"
            futures[pool.submit(read_body, kind, length, corner, celsius, run_folder, ngspice, library)] = (body, run_folder)

        # Collect them as they finish; an error leaves the pool, which cancels the runs not started
        for future in pool.completed(futures):
            key, run_folder = futures[future]
            result = future.result()
            done += 1
            report(f"[{done}/{total}] finished {run_folder}")
            if isinstance(key, Entry):
                fits[key] = result
                for one in result:
                    report(f"  {_describe(one)}")
            elif isinstance(result, BodyFit):
                currents[key] = result
                report(f"  {result.kind} L={result.length:g} um {result.corner} {result.celsius:g} C: body current "
                       f"{result.current * 1e9:.4g} nA/um at {result.volts:g} V")
            else:
                sources[key] = result
                report(f"  photodiode {key[0]} {key[1]:g} C: emission {result.emission:.6g}, "
                       f"junction capacitance {result.capacitance * 1e9:.4g} nF at the sized area")

    ordered_fits = [one for entry in entries for one in fits[entry]]
    ordered_sources = [sources[key] for key in readings]
    return ordered_fits, ordered_sources, [currents[key] for key in bodies]


def _number(value):
    if not math.isfinite(float(value)):
        raise FitError(f"table value {value!r} is not a finite number")
    return repr(float(value))


def write_table(entries, sources, path, command, bodies=()):
    """Write the fits and the source emissions as TOML, headed by the generator and command."""
    path = Path(path)
    lines = [
        "# Switch-law fits, photodiode emission coefficients and junction capacitances of the sky130 kit",
        f"# Generated by {GENERATOR} with: {command}",
        "# Generated file, not edited by hand; run the command again to remake it.",
        f"# Each fit is of W = {WIDTH:g} um at |VGS| {FIT_GATE[0]:g} V to {FIT_GATE[1]:g} V,"
        f" steady at |VDS| {STEADY_DRAIN:g} V, start-up at |VDS| {STARTUP_DRAIN[0]:g} V to {STARTUP_DRAIN[1]:g} V.",
        "# Each fit is of the channel current. junction_ratio is the largest drain junction current at the",
        "# terminal over the channel current; a gate-tied body's junctions conduct above about 0.6 V.",
        "# Errors are relative to the simulated current. The fitted n is about half the physical slope",
        "# factor, because the law's weak-inversion slope is 2 n VT.",
        "",
        f"kit = {json.dumps(KIT)}",
        f"generator = {json.dumps(GENERATOR)}",
        f"command = {json.dumps(command)}",
        f"width = {_number(WIDTH)}",
    ]
    for one in entries:
        entry = one.entry
        lines += [
            "",
            "[[fit]]",
            f'model = "{entry.model}"',
            f'kind = "{entry.kind}"',
            f'body = "{entry.body}"',
            f"length = {_number(entry.length)}",
            f'corner = "{entry.corner}"',
            f"celsius = {_number(entry.celsius)}",
            f'regime = "{one.regime}"',
            f"mu_cox = {_number(one.law.mu_cox)}",
            f"vth = {_number(one.law.vth)}",
            f"n = {_number(one.law.n)}",
            f"rms_error = {_number(one.rms_error)}",
            f"max_error = {_number(one.max_error)}",
            f"points = {int(one.points)}",
            f"junction_ratio = {_number(one.junction_ratio)}",
        ]
    for one in sources:
        lines += [
            "",
            "[[source]]",
            f'corner = "{one.corner}"',
            f"celsius = {_number(one.celsius)}",
            f"emission = {_number(one.emission)}",
            f"capacitance = {_number(one.capacitance)}",
        ]
    for one in bodies:
        lines += [
            "",
            "[[body]]",
            f'kind = "{one.kind}"',
            f"length = {_number(one.length)}",
            f'corner = "{one.corner}"',
            f"celsius = {_number(one.celsius)}",
            f"volts = {_number(one.volts)}",
            f"current = {_number(one.current)}",
        ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _row(table, keys, where):
    if not isinstance(table, dict):
        raise FitError(f"{where} is not a table")
    row = {}
    for key, kind in keys.items():
        if key not in table:
            raise FitError(f"{where} has no {key}")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise FitError(f"{where}: {key} = {value!r} is not a {kind.__name__}")
        if kind is float and not math.isfinite(value):
            raise FitError(f"{where}: {key} = {value!r} is not a finite number")
        row[key] = value
    return row


def _key(*values):
    return tuple(round(float(value), 6) if isinstance(value, (int, float)) else value for value in values)


class Fits:
    """Fitted laws and source emissions of one table."""

    def __init__(self, fits, sources, path, bodies=()):
        self.path = path
        self._bodies = {}
        for number, row in enumerate(bodies, 1):
            key = _key(row["kind"], row["length"], row["corner"], row["celsius"])
            if key in self._bodies:
                raise FitError(f"{path}: body {number} repeats {key}")
            self._bodies[key] = row["current"]
        self._laws = {}
        self._emissions = {}
        self._capacitances = {}
        for number, row in enumerate(fits, 1):
            key = _key(row["kind"], row["body"], row["length"], row["corner"], row["celsius"], row["regime"])
            if key in self._laws:
                raise FitError(f"{path}: fit {number} repeats {key}")
            self._laws[key] = Law(row["mu_cox"], row["vth"], row["n"], row["celsius"])
        for number, row in enumerate(sources, 1):
            key = _key(row["corner"], row["celsius"])
            if key in self._emissions:
                raise FitError(f"{path}: source {number} repeats {key}")
            self._emissions[key] = row["emission"]
            self._capacitances[key] = row["capacitance"]

    def law(self, kind, body, length, corner, celsius, regime):
        key = _key(kind, body, length, corner, celsius, regime)
        if key not in self._laws:
            raise FitError(f"{self.path} has no {regime} fit of {kind} body={body} L={length:g} um {corner} {celsius:g} C")
        return self._laws[key]

    def emission(self, corner, celsius):
        key = _key(corner, celsius)
        if key not in self._emissions:
            raise FitError(f"{self.path} has no photodiode emission at {corner} {celsius:g} C")
        return self._emissions[key]

    def body_current(self, kind, length, corner, celsius):
        """Body current per um of width of a body-tied-to-gate device that is on, A."""
        key = _key(kind, length, corner, celsius)
        if key not in self._bodies:
            raise FitError(f"{self.path} has no body current of {kind} L={length:g} um at {corner} {celsius:g} C")
        return self._bodies[key]

    def capacitance(self, corner, celsius):
        """Zero-bias junction capacitance of the photodiode at the area that sets its Voc to Vin, F."""
        key = _key(corner, celsius)
        if key not in self._capacitances:
            raise FitError(f"{self.path} has no photodiode capacitance at {corner} {celsius:g} C")
        return self._capacitances[key]


def load_table(path=DEFAULT_TABLE):
    """Read a table of write_table into Fits."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise FitError(f"cannot read fit table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"fit table {path} is not valid TOML: {error}") from None
    fits = data.get("fit")
    sources = data.get("source")
    if not isinstance(fits, list) or not fits:
        raise FitError(f"fit table {path} has no [[fit]] rows")
    if not isinstance(sources, list) or not sources:
        raise FitError(f"fit table {path} has no [[source]] rows")
    fits = [_row(table, ROW_KEYS, f"{path} fit {number}") for number, table in enumerate(fits, 1)]
    sources = [_row(table, SOURCE_KEYS, f"{path} source {number}") for number, table in enumerate(sources, 1)]
    bodies = data.get("body", [])
    if not isinstance(bodies, list):
        raise FitError(f"fit table {path}: [[body]] must be a list of tables")
    bodies = [_row(table, BODY_KEYS, f"{path} body {number}") for number, table in enumerate(bodies, 1)]
    return Fits(fits, sources, path, bodies)
