"""Start-up timeline of pump2"""

import dataclasses
import math
from pathlib import Path

import numpy

# A window is 20 clock periods, as in the benches
WINDOW_PERIODS = 20

# AN and BN count as giving the plate drivers' NMOS its gate drive from 0.66 V, because at ss and 27 C one
# finger of that NMOS (1 um by 0.35 um, body on its PMOS gate at VIN 0.45 V, VDS 0.45 V) carries half of its
# current at the designed 0.75 V of drive from VGS = 0.663 V (probe deck "Plate-driver NMOS current against
# its gate drive at ss" of the timeline runs)
GATE_DRIVE = 0.66

VB_FRACTIONS = (0.5, 0.9)
VOUT_FRACTIONS = (0.25, 0.5, 0.75, 0.9)

# Vectors of the table that the probe deck writes: VIN, the current into the block from the source and
# the currents out of VIN into the clock path, its plate drivers and stage 1, then the nodes
BOOSTERS = ("xs1_ga_v", "xs1_gb_v", "xs2_ga_v", "xs2_gb_v")
VECTORS = ("vin_v", "i_vin", "i_clock", "i_plate", "i_stages", "vout_v", "vb_v", "an_v", "bn_v") + BOOSTERS

# Nets of the extracted block, by the name before the extraction's "__label" suffix
VIN_NET = "vin"
STAGE_NETS = ("xs1_n1", "xs1_n2", "xs1_ga", "xs1_gb")
PLATE_NETS = ("pha", "phb")


class TimelineError(ValueError):
    """A waveform table or netlist that cannot be read, or a figure that cannot be computed."""


# Waveform table

def read_table(path, names=VECTORS):
    """Columns of a wrdata file written with wr_vecnames: a header of time and name pairs, then rows.

    Returns a dict of numpy arrays: "time" and each of names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TimelineError(f"cannot read the waveform table {path}: {error.strerror}") from None
    if not lines:
        raise TimelineError(f"{path} is empty")
    header = lines[0].split()
    if not header or len(header) % 2 or header[0::2] != ["time"] * (len(header) // 2):
        raise TimelineError(f"{path}: the header is not wrdata's pairs of time and a vector: {lines[0]!r}")
    columns = header[1::2]
    missing = [name for name in names if name not in columns]
    if missing:
        raise TimelineError(f"{path} holds no vector {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise TimelineError(f"{path} line {number} holds {len(fields)} columns, not {len(header)}: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TimelineError(f"{path} line {number} is not numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TimelineError(f"{path} line {number} holds a value that is not finite: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise TimelineError(f"{path} holds {len(rows)} rows, too few for a waveform")

    data = numpy.array(rows)
    time = data[:, 0]
    # wrdata writes the time again before each vector; a column that differs means a garbled file
    for k in range(2, data.shape[1], 2):
        if not numpy.array_equal(data[:, k], time):
            number = int(numpy.argmax(data[:, k] != time)) + 2
            raise TimelineError(f"{path} line {number}: the time before {header[k + 1]} differs from the first")
    if (numpy.diff(time) <= 0).any():
        number = int(numpy.argmax(numpy.diff(time) <= 0)) + 3
        raise TimelineError(f"{path} line {number}: time does not increase")
    table = {"time": time}
    for k, name in enumerate(columns):
        if name in names:
            table[name] = data[:, 2 * k + 1]
    return table


# Events

@dataclasses.dataclass(frozen=True)
class Crossing:
    """First rising crossing of a level, in s; at_start when the waveform starts at or above it. A start-up that
    stalls leaves a level never reached: time is None and highest holds the waveform's highest value."""
    time: float | None
    at_start: bool
    highest: float | None = None


def first_rise(time, values, level, what):
    """First time values reach level, interpolated linearly between the samples around it.

    A waveform that starts at or above the level has no rising crossing: its outcome is the first sample's
    time with at_start set. One that never reaches the level is an error."""
    if not math.isfinite(level):
        raise TimelineError(f"{what}: the level {level!r} is not a number")
    above = values >= level
    if above[0]:
        return Crossing(float(time[0]), True)
    if not above.any():
        raise TimelineError(f"{what} never reaches {level:.4g} V; its highest value is {values.max():.4g} V")
    k = int(numpy.argmax(above))
    t0, t1, v0, v1 = time[k - 1], time[k], values[k - 1], values[k]
    return Crossing(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), False)


def lowest(time, values):
    """Lowest sample and its time; the first of equal lows."""
    k = int(numpy.argmin(values))
    return float(values[k]), float(time[k])


def longest_interval(events):
    """Events (name, time in s) in time order, and the longest gap between consecutive ones.

    Equal times keep their given order. Returns (ordered events, (earlier name, later name, span)), the
    first of equal gaps."""
    if len(events) < 2:
        raise TimelineError(f"{len(events)} events make no interval")
    for name, time in events:
        if not math.isfinite(time):
            raise TimelineError(f"event {name} has no time: {time!r}")
    ordered = sorted(events, key=lambda event: event[1])
    best = None
    for (name0, time0), (name1, time1) in zip(ordered, ordered[1:]):
        if best is None or time1 - time0 > best[2]:
            best = (name0, name1, time1 - time0)
    return ordered, best


# Windows

def windows(time, window):
    """(start, stop) of each window from the first time to the last; the last one may be short."""
    if not (math.isfinite(window) and window > 0):
        raise TimelineError(f"window {window!r} s is not a positive time")
    count = math.ceil((time[-1] - time[0]) / window - 1e-9)
    return [(time[0] + k * window, min(time[0] + (k + 1) * window, time[-1])) for k in range(count)]


def _span(time, values, start, stop):
    """Samples from start to stop, with the values at both ends interpolated."""
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)]))
    return t, v


def window_mean(time, values, start, stop):
    t, v = _span(time, values, start, stop)
    return float(numpy.trapezoid(v, t) / (stop - start))


def window_range(time, values, start, stop):
    """Lowest and highest value from start to stop."""
    _, v = _span(time, values, start, stop)
    return float(v.min()), float(v.max())


@dataclasses.dataclass(frozen=True)
class Power:
    """Mean power in W drawn from VIN over one window: the total from the source, the clock path (plate
    drivers included), its plate drivers, stage 1, and the rest, which no device current on VIN explains."""
    start: float
    stop: float
    total: float
    clock: float
    plate: float
    stages: float

    @property
    def rest(self):
        return self.total - self.clock - self.stages


def power_split(table, window):
    """Power drawn from VIN window by window, as VIN times each current, drawn power positive."""
    time, vin = table["time"], table["vin_v"]
    rows = []
    for start, stop in windows(time, window):
        figures = [window_mean(time, vin * table[name], start, stop) for name in ("i_vin", "i_clock", "i_plate", "i_stages")]
        rows.append(Power(start, stop, *figures))
    return rows


# Energy

def load_current(vout, iload):
    """The benches' load sink: iload that falls to zero below about 50 mV, so it never pulls VOUT below 0 V."""
    return iload * numpy.tanh(numpy.maximum(vout, 0.0) / 0.01)


def _reach(table, names, stop):
    """The table's time and the end of the span to integrate, stop or the table's last time."""
    missing = [name for name in ("time", *names) if name not in table]
    if missing:
        raise TimelineError(f"the start-up table holds no {', '.join(missing)}")
    time = table["time"]
    stop = time[-1] if stop is None else stop
    if not time[0] < stop <= time[-1]:
        raise TimelineError(f"the start-up table runs from {time[0]!r} s to {time[-1]!r} s, not to {stop!r} s")
    return time, stop


def startup_efficiency(table, cload, iload, stop=None):
    """Energy delivered at VOUT up to stop (into cload and the load) over the energy drawn from VIN.

    The table's VOUT starts at 0 V, as in the startup bench; stop defaults to the table's last time."""
    for what, value in (("cload", cload), ("iload", iload)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise TimelineError(f"{what} {value!r} is not a number of at least 0")
    time, stop = _reach(table, ("vin_v", "i_vin", "vout_v"), stop)
    vout = table["vout_v"]
    drawn = window_mean(time, table["vin_v"] * table["i_vin"], time[0], stop) * (stop - time[0])
    if not drawn > 0:
        raise TimelineError(f"VIN gave {drawn!r} J over the start-up, so no efficiency follows")
    stored = 0.5 * cload * (float(numpy.interp(stop, time, vout)) ** 2 - float(vout[0]) ** 2)
    loaded = window_mean(time, vout * load_current(vout, iload), time[0], stop) * (stop - time[0])
    return (stored + loaded) / drawn


def released_energy(table, law, stop=None):
    """Energy in J that the source gave beyond its DC law up to stop: what its own capacitance released as VIN sagged.

    law is a ginkgo_pump.source.SourceLaw; the DC law's current at each VIN is Iph - Is (exp(V / n VT) - 1)."""
    time, stop = _reach(table, ("vin_v", "i_vin"), stop)
    vin = table["vin_v"]
    dc = law.photocurrent - law.saturation * numpy.expm1(vin / law.slope)
    return window_mean(time, vin * (table["i_vin"] - dc), time[0], stop) * (stop - time[0])


def shortest_rise(power, efficiency, cload, iload, target, stored=0.0):
    """Shortest time in s for VOUT to rise from 0 V to target when efficiency x power reaches VOUT, into cload
    and a load of iload, with stored J more from the source at the start.

    cload V dV/dt = a - iload V with a = efficiency x power, so from V0 the time is F(target) - F(V0) with
    F(V) = cload (-V/iload - (a/iload^2) ln(1 - iload V/a)), and cload (target^2 - V0^2) / (2 a) without a load.
    The stored energy, at the same efficiency, counts as if it had charged cload to V0 at once, which no
    start-up can beat."""
    for what, value in (("power", power), ("cload", cload), ("target", target)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TimelineError(f"{what} {value!r} is not a positive number")
    for what, value in (("iload", iload), ("stored", stored)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise TimelineError(f"{what} {value!r} is not a number of at least 0")
    if not (isinstance(efficiency, (int, float)) and 0 < efficiency <= 1):
        raise TimelineError(f"efficiency {efficiency!r} is not a fraction above 0 and at most 1")
    delivered = efficiency * power
    start = math.sqrt(2 * efficiency * stored / cload)
    if start >= target:
        return 0.0
    if iload == 0:
        return cload * (target ** 2 - start ** 2) / (2 * delivered)
    if iload * target / delivered >= 1:
        raise TimelineError(f"{delivered * 1e6:.4g} uW at VOUT cannot hold {iload * 1e6:.4g} uA at {target:.4g} V, "
                            f"so VOUT never reaches it")

    def rise(volts):
        return cload * (-volts / iload - delivered / iload ** 2 * math.log1p(-iload * volts / delivered))

    return rise(target) - rise(start)


# Timeline

@dataclasses.dataclass(frozen=True)
class Timeline:
    vin_low: float
    vin_low_time: float
    vb_settled: float
    vout_settled: float
    vb: dict
    an: Crossing
    bn: Crossing
    vout: dict
    events: list
    longest: tuple
    boosters: list
    power: list


def timeline(table, vb_settled, vout_settled, fclk, stalled=False):
    """Every figure of the timeline from a start-up table, VB's and VOUT's settled means in V and the clock in Hz.

    stalled takes a start-up that the bench called not reached: a level that no waveform reaches is then an
    outcome of its own, never reached, and not an error."""
    for what, value in (("VB's settled mean", vb_settled), ("the settled VOUT", vout_settled), ("the clock", fclk)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TimelineError(f"{what} {value!r} is not a positive number")
    time = table["time"]
    # The bench's clock starts at 0 s; ngspice's first row may come a step later
    if time[0] < 0:
        raise TimelineError(f"the table starts at {time[0]!r} s, before the clock")
    vin_low, vin_low_time = lowest(time, table["vin_v"])
    def rise(values, level, what):
        try:
            return first_rise(time, values, level, what)
        except TimelineError:
            if not stalled or not math.isfinite(level):
                raise
            return Crossing(None, False, float(values.max()))

    vb = {f: rise(table["vb_v"], f * vb_settled, f"VB ({f:.0%} of its settled mean)") for f in VB_FRACTIONS}
    an = rise(table["an_v"], GATE_DRIVE, "AN")
    bn = rise(table["bn_v"], GATE_DRIVE, "BN")
    vout = {f: rise(table["vout_v"], f * vout_settled, f"VOUT ({f:.0%} of its settled value)") for f in VOUT_FRACTIONS}

    # The start-up's steps; VIN's lowest point is a state along the way, not a step, so it splits no interval
    events = [("clock start", 0.0)]
    events += [(f"VB {f:.0%}", crossing.time) for f, crossing in vb.items()]
    events += [("AN drive", an.time), ("BN drive", bn.time)]
    events += [(f"VOUT {f:.0%}", crossing.time) for f, crossing in vout.items()]
    # Close a stalled start-up at the table's end, so that its last interval shows the stall
    if stalled:
        events = [event for event in events if event[1] is not None] + [("stalled at the end", float(time[-1]))]
    ordered, longest = longest_interval(events)

    window = WINDOW_PERIODS / fclk
    boosters = [(start, stop, [window_range(time, table[name], start, stop) for name in BOOSTERS])
                for start, stop in windows(time, window)]
    return Timeline(vin_low, vin_low_time, vb_settled, vout_settled, vb, an, bn, vout, ordered, longest,
                    boosters, power_split(table, window))


def _when(crossing):
    if crossing.time is None:
        return f"never reached (highest {crossing.highest:.4f} V)"
    if crossing.at_start:
        return f"at the start ({crossing.time * 1e6:.3f} us), already at or above it"
    return f"at {crossing.time * 1e6:.3f} us"


def report(line):
    """The timeline as printed lines, times in us from the clock's start."""
    out = [f"VIN lowest            {line.vin_low:.4f} V at {line.vin_low_time * 1e6:.3f} us",
           f"VB settled mean       {line.vb_settled:.4f} V (settling run)"]
    out += [f"VB {f:.0%} ({f * line.vb_settled:.4f} V)".ljust(22) + _when(c) for f, c in line.vb.items()]
    out += [f"AN to {GATE_DRIVE:.2f} V".ljust(22) + _when(line.an), f"BN to {GATE_DRIVE:.2f} V".ljust(22) + _when(line.bn)]
    out += [f"VOUT settled          {line.vout_settled:.4f} V (settling run)"]
    out += [f"VOUT {f:.0%} ({f * line.vout_settled:.4f} V)".ljust(22) + _when(c) for f, c in line.vout.items()]
    out += ["steps in time order: " + ", ".join(f"{name} {time * 1e6:.3f}" for name, time in line.events)]
    name0, name1, span = line.longest
    total = line.events[-1][1] - line.events[0][1]
    out += [f"longest interval: {name0} to {name1}, {span * 1e6:.3f} us of {total * 1e6:.3f} us"]

    out += ["booster nodes per window, lowest and highest (V)",
            "from_us  to_us   " + "  ".join(f"{name[:-2]:>13s}" for name in BOOSTERS)]
    for start, stop, ranges in line.boosters:
        out += [f"{start * 1e6:6.2f} {stop * 1e6:6.2f}  " + "  ".join(f"{low:6.3f} {high:6.3f}" for low, high in ranges)]

    out += ["power drawn from VIN per window (uW); clock includes its plate drivers; rest = total - clock - stages",
            "from_us  to_us    total    clock    plate   stages     rest  rest_%"]
    for row in line.power:
        if not row.total > 0:
            raise TimelineError(f"VIN gave {row.total!r} W from {row.start * 1e6:.2f} us, so the rest has no share")
        out += [f"{row.start * 1e6:6.2f} {row.stop * 1e6:6.2f} " + " ".join(
            f"{value * 1e6:8.3f}" for value in (row.total, row.clock, row.plate, row.stages, row.rest))
            + f"{100 * row.rest / row.total:7.1f}"]
    return out


# Device currents out of VIN in the extracted block

@dataclasses.dataclass(frozen=True)
class Device:
    """A transistor of the extracted block with a drain, source or body on VIN."""
    name: str
    model: str
    sign: int
    on_vin: str
    part: str


def _base(net):
    return net.split("__")[0].lower()


def vin_devices(text):
    """Transistors of an extracted pump2 with d, s or b on VIN, each in its part: "stages" when its other
    channel terminal is a stage-1 flying or booster node, "plate" for a PMOS whose other one is a plate,
    "clock" otherwise."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not any(line.lower().startswith(".subckt pump2 ") for line in lines):
        raise TimelineError("the netlist holds no subckt pump2")

    devices = []
    driven = set()
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        if model.startswith("sky130_fd_pr__nfet"):
            sign = 1
        elif model.startswith("sky130_fd_pr__pfet"):
            sign = -1
        else:
            continue
        nets = dict(zip("dgsb", (_base(net) for net in fields[1:5])))
        on_vin = "".join(terminal for terminal in "dsb" if nets[terminal] == VIN_NET)
        if not on_vin:
            continue
        channel = {nets["d"], nets["s"]} - {VIN_NET}
        if channel & set(STAGE_NETS):
            part = "stages"
            driven |= channel
        elif channel & set(PLATE_NETS) and sign < 0:
            part = "plate"
        else:
            part = "clock"
        devices.append(Device(fields[0].lower(), model, sign, on_vin, part))

    missing = [net for net in STAGE_NETS if net not in driven]
    if missing:
        raise TimelineError(f"no device on VIN reaches the stage-1 node {', '.join(missing)}")
    for part in ("clock", "plate"):
        if not any(device.part == part for device in devices):
            raise TimelineError(f"the netlist holds no {part} device on VIN")
    return devices


def element(device, path="xdut"):
    """ngspice name of the kit device's inner M element, in the instance path or at the top level."""
    return f"@m.{path}.{device.name}.m{device.model}" if path else f"@m.{device.name}.m{device.model}"


def vin_current(device, path="xdut"):
    """ngspice expression of the current in A out of VIN into the device's terminals on VIN.

    The kit's BSIM4 gives id as the channel current in the direction it flows, whichever terminal is the
    drain, so its sign comes from vds: into d it is sign * id * sgn(vds), sign +1 for NMOS and -1 for PMOS.
    ibd and ibs flow from body to drain and source in an NMOS and the other way in a PMOS. Capacitive
    currents are left out, in the rest."""
    m = element(device, path)
    on = device.on_vin
    channel = device.sign * (("d" in on) - ("s" in on))
    drain = device.sign * (("b" in on) - ("d" in on))
    source = device.sign * (("b" in on) - ("s" in on))
    terms = []
    if channel:
        terms.append(f"{channel} * {m}[id] * (({m}[vds] gt 0) - ({m}[vds] lt 0))")
    if drain:
        terms.append(f"{drain} * {m}[ibd]")
    if source:
        terms.append(f"{source} * {m}[ibs]")
    return " + ".join(terms) if terms else "0"


def saved(device, path="xdut"):
    """The device parameters that vin_current reads."""
    m = element(device, path)
    return [f"{m}[{name}]" for name in ("id", "vds", "ibd", "ibs")]
