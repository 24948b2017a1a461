"""Photodiode harvester source."""

import math
import tempfile
from dataclasses import dataclass, field

from scipy.special import lambertw

from ginkgo_pump import ngspice as runner
from ginkgo_pump.physics import KELVIN, ModelDomainError, finite, thermal_voltage

DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
LIT_PHOTOCURRENT = 50e-6
TRIAL_AREA = 1e7
SIZING_STEPS = 4
VOC_LIMIT = 2e-3
CAP_REFERENCE = 27.0
CARD_KEYS = ["is", "jsw", "n", "ns", "tnom", "eg", "xti", "cjo", "cjp", "cta", "ctp"]


class SourceError(RuntimeError):
    """A source run that ngspice could not make, or whose output cannot be read."""


def _names(name):
    return {
        "diode": f"x{name}",
        "photo": f"i{name}",
        "size": f"x{name}_size",
        "size_source": f"v{name}_size",
        "size_node": f"{name}_size",
        "open": f"x{name}_open",
        "open_photo": f"i{name}_open",
        "open_node": f"{name}_open",
        "area": f"{name}_area",
        "iph": f"{name}_iph",
        "iph_lit": f"{name}_iph_lit",
    }


def _text(value):
    return value if isinstance(value, str) else f"{value:g}"


def source_lines(anode, cathode="0", photocurrent=LIT_PHOTOCURRENT,
                 lit_photocurrent=LIT_PHOTOCURRENT, supply="vdd", name="photodiode"):
    """SPICE lines of the source and of its two sizing replicas; currents in A or as {expressions}."""
    n = _names(name)
    diode = f"{DIODE} area={{{n['area']}}} perim={{4*sqrt({n['area']})}} rs_int=0"
    return [
        "* photodiode source",
        "* kit subckt pd2nw_05v5: area in um^2, perim in um of a square, no m or mult",
        "* rs_int=0 because the card's rs is per m^2 of area: with um^2 it becomes a ~1e16 S",
        "* series conductance that rounds the diode current out of the branch",
        "* the control lines set ns = n, else ngspice scales jsw over temperature with ns = 1",
        f".param {n['area']}={TRIAL_AREA:g} {n['iph']}={_text(photocurrent)} {n['iph_lit']}={_text(lit_photocurrent)}",
        f"{n['photo']} {cathode} {anode} dc {{{n['iph']}}}",
        f"{n['diode']} {anode} {cathode} {diode}",
        "* sizing replicas",
        f"{n['size_source']} {n['size_node']} 0 dc {{{supply}}}",
        f"{n['size']} {n['size_node']} 0 {diode}",
        f"{n['open_photo']} 0 {n['open_node']} dc {{{n['iph_lit']}}}",
        f"{n['open']} {n['open_node']} 0 {diode}",
    ]


def _emission_lines(name, indent=""):
    lines = []
    for key in ("diode", "size", "open"):
        instance = _names(name)[key]
        lines += [
            f"{indent}let source_emission = @{instance}:pdiode[n]",
            f"{indent}altermod @{instance}:pdiode[ns] = $&source_emission",
        ]
    return lines


def control_lines(steps=SIZING_STEPS, trial_area=TRIAL_AREA, limit=VOC_LIMIT, name="photodiode", after_reset=()):
    """.control lines that size the area, print voc_v and flag a miss; run the bench after them without a reset.
    after_reset are the bench's own lines that every reset undoes."""
    n = _names(name)
    return [
        "* size photodiode area",
        "* repeat the scaling, because the perimeter current grows only as the root of the area",
        "* keep the sizing vectors in const, because each op makes a new plot",
        "setplot const",
        f"let source_area_um2 = {trial_area:g}",
        f"let source_lit = @{n['open_photo']}[dc]",
        "let source_step = 0",
        f"while source_step < {steps}",
        f"  alterparam {n['area']} = $&source_area_um2",
        "  reset",
        *_emission_lines(name, "  "),
        *(f"  {line}" for line in after_reset),
        "  op",
        f"  let source_area_um2 = source_area_um2 * source_lit / (-i({n['size_source']}))",
        "  let source_step = source_step + 1",
        "end",
        f"alterparam {n['area']} = $&source_area_um2",
        "reset",
        *_emission_lines(name),
        *after_reset,
        "op",
        "* check open-circuit voltage",
        f"let voc_v = v({n['open_node']})",
        f"let vdd_v = v({n['size_node']})",
        "print source_area_um2",
        "print voc_v",
        "print vdd_v",
        f"if abs(voc_v - vdd_v) > {limit:g}",
        f"  echo Error: photodiode voc_v = $&voc_v V is more than {limit * 1e3:g} mV from vdd = $&vdd_v V",
        "end",
    ]


def reset_lines(name="photodiode", after_reset=()):
    """A reset for benches after the sizing lines; a bare reset drops the ns = n fix, and the bench's after_reset."""
    return ["reset", *_emission_lines(name), *after_reset]


def shockley(card, celsius, area, perimeter, volts):
    """Diode current in A: one emission coefficient for the bottom and the sidewall, card's eg, xti and tnom."""
    vt = thermal_voltage(celsius)
    ratio = (celsius + KELVIN) / (card["tnom"] + KELVIN)
    emission = card["n"]
    scale = math.exp((ratio - 1) * card["eg"] / (emission * vt) + card["xti"] / emission * math.log(ratio))
    saturation = (card["is"] * area + card["jsw"] * perimeter) * scale
    return [saturation * math.expm1(v / (emission * vt)) for v in volts]


def zero_bias_capacitance(card, celsius, area, perimeter):
    """Junction capacitance at 0 V in F, tlevc=1 temperature law."""
    rise = celsius - CAP_REFERENCE
    return card["cjo"] * area * (1 + card["cta"] * rise) + card["cjp"] * perimeter * (1 + card["ctp"] * rise)


@dataclass
class SourceRun:
    area: float
    voc_v: float
    vdd_v: float
    anode_v: float
    card: dict
    errors: list
    points: list = field(default_factory=list)
    tran_min: float = None
    tran_end: float = None
    log: str = ""

    @property
    def perimeter(self):
        return 4 * math.sqrt(self.area)


def default_library():
    try:
        return runner.library()
    except runner.KitError as error:
        raise SourceError(str(error)) from None


def source_deck(corner, celsius, vdd, photocurrent, area, volts, load, library, reset=False):
    """Test deck: the source alone, sized, probed through its sizing replica, then loaded."""
    n = _names("photodiode")
    steps = 0 if area else SIZING_STEPS
    lines = [
        "* photodiode source check",
        f".lib {library} {corner}",
        f".param vdd={vdd:g}",
        f".temp {celsius:g}",
        *source_lines("source", photocurrent=LIT_PHOTOCURRENT if reset else photocurrent),
        f"iload source 0 dc 0 pulse(0 {load:g} 5u 1u 1u 1 2)",
        ".control",
        *control_lines(steps=steps, trial_area=area or TRIAL_AREA),
    ]
    if reset:
        lines += [f"alterparam {n['iph']} = {photocurrent:g}", *reset_lines(), "op"]
    lines += ["let source_v = v(source)", "print source_v"]
    for key in CARD_KEYS:
        lines += [f"let card_{key} = @{n['size']}:pdiode[{key}]", f"print card_{key}"]
    for index, v in enumerate(volts):
        lines += [
            f"alter {n['size_source']} dc = {v:g}",
            "op",
            f"let probe_{index}_i = -i({n['size_source']})",
            f"let probe_{index}_cd = @d.{n['size']}.d{DIODE}[cd]",
            f"print probe_{index}_i probe_{index}_cd",
        ]
    if load:
        lines += [
            "tran 0.1u 40u",
            "meas tran tran_min min v(source)",
            "meas tran tran_end find v(source) at=39u",
            "print tran_min tran_end",
        ]
    return lines + [".endc", ".end", ""]


def parse(run, volts=(), celsius=27.0, load=0.0):
    """Read a check run into a SourceRun."""
    try:
        source = SourceRun(
            area=run.value("source_area_um2"),
            voc_v=run.value("voc_v"),
            vdd_v=run.value("vdd_v"),
            anode_v=run.value("source_v"),
            card={key: run.value(f"card_{key}") for key in CARD_KEYS},
            errors=run.errors,
            log=run.log,
        )
        laws = shockley(source.card, celsius, source.area, source.perimeter, volts)
        for index, (v, law) in enumerate(zip(volts, laws)):
            source.points.append((v, run.value(f"probe_{index}_i"), law, run.value(f"probe_{index}_cd")))
        if load:
            source.tran_min = run.value("tran_min")
            source.tran_end = run.value("tran_end")
    except runner.RunError as error:
        raise SourceError(str(error)) from None
    return source


def _run(deck, folder, ngspice):
    try:
        return runner.run(deck, folder, ngspice=ngspice)
    except runner.RunError as error:
        raise SourceError(str(error)) from None


def run_source(corner="tt", celsius=27.0, vdd=0.45, photocurrent=LIT_PHOTOCURRENT, area=None,
               volts=(), load=0.0, reset=False, ngspice="ngspice", library=None, folder=None):
    """Size the source (or take area in um^2 as given), then probe and load it.

    With reset, the source is sized lit and switched to photocurrent by alterparam and a reset,
    as a bench does for its dark case."""
    deck = source_deck(corner, celsius, vdd, photocurrent, area, volts, load,
                       library or default_library(), reset)
    if folder is not None:
        return parse(_run(deck, folder, ngspice), volts, celsius, load)
    with tempfile.TemporaryDirectory(prefix="source_") as temporary:
        return parse(_run(deck, temporary, ngspice), volts, celsius, load)


def check_law(corner="tt", celsius=27.0, area=None, volts=(0.1, 0.3, 0.45), **options):
    """Measured and Shockley currents (volts, measured A, law A) of the unlit diode at the lit area."""
    run = run_source(corner, celsius, photocurrent=0.0, area=area, volts=volts, **options)
    if run.errors:
        raise SourceError("; ".join(run.errors))
    return [(v, measured, law) for v, measured, law, _ in run.points]


# Photodiode law and its maximum power point, after "Self-powered image sensors with on-chip
# energy harvesting, image compression and compressive sensing", sections 4.3.1 and 4.3.2,
# with the shunt and series resistances left out.


@dataclass(frozen=True)
class SourceLaw:
    """I = Iph - Is (exp(V / (n VT)) - 1): photocurrent and saturation of the whole diode in A."""
    photocurrent: float
    saturation: float
    emission: float
    celsius: float = 27.0

    def __post_init__(self):
        for name in ("photocurrent", "saturation", "emission", "celsius"):
            finite(getattr(self, name), name)
        if self.photocurrent < 0 or self.saturation <= 0 or self.emission <= 0:
            raise ModelDomainError(f"source law needs Iph >= 0, Is > 0 and n > 0, not {self}")

    @property
    def slope(self):
        """n VT in V."""
        return self.emission * thermal_voltage(self.celsius)

    def current(self, volts):
        """Current in A delivered into the pump at the anode voltage."""
        finite(volts, "source voltage")
        try:
            diode = self.saturation * math.expm1(volts / self.slope)
        except OverflowError:
            raise ModelDomainError(f"diode current overflows at {volts!r} V") from None
        return finite(self.photocurrent - diode, "source current")

    def voltage(self, amps):
        """Anode voltage in V that delivers amps; below Iph + Is only."""
        finite(amps, "source current")
        excess = (self.photocurrent - amps) / self.saturation
        if not excess > -1:
            raise ModelDomainError(f"the source cannot deliver {amps!r} A, "
                                   f"the most is Iph + Is = {self.photocurrent + self.saturation:.6e} A")
        # Use log1p, so a current close to Iph keeps its small voltage
        return finite(self.slope * math.log1p(excess), "source voltage")

    def open_circuit_voltage(self):
        """Voc = n VT ln((Iph + Is) / Is), equation 4.6."""
        return self.voltage(0.0)

    def maximum_power_point(self):
        """(volts, amps, watts) at the maximum of V I, equations 4.4 and 4.5.

        dP/dV = 0 gives (1 + V/(n VT)) exp(V/(n VT)) = (Iph + Is) / Is, so with
        a = e (Iph + Is) / Is, Vmpp = n VT (W(a) - 1) and Impp = (Iph + Is) (1 - 1/W(a))."""
        total = self.photocurrent + self.saturation
        argument = finite(math.e * total / self.saturation, "Lambert W argument")
        root = complex(lambertw(argument, 0))
        if root.imag != 0 or not math.isfinite(root.real):
            raise ModelDomainError(f"Lambert W of {argument!r} is {root!r}, not a finite real")
        volts = finite(self.slope * (root.real - 1), "maximum power voltage")
        amps = finite(total * (1 - 1 / root.real), "maximum power current")
        return volts, amps, volts * amps

    @classmethod
    def from_open_circuit(cls, photocurrent, voc, emission, celsius=27.0):
        """The law whose open-circuit voltage is voc: Is = Iph / (exp(Voc / (n VT)) - 1)."""
        finite(voc, "open-circuit voltage")
        slope = emission * thermal_voltage(celsius)
        if not voc > 0:
            raise ModelDomainError(f"open-circuit voltage must be above 0 V, not {voc!r}")
        try:
            saturation = photocurrent / math.expm1(voc / slope)
        except OverflowError:
            raise ModelDomainError(f"no saturation current gives Voc = {voc!r} V") from None
        return cls(photocurrent, saturation, emission, celsius)


def law_from_run(run, photocurrent=LIT_PHOTOCURRENT, celsius=27.0):
    """The law of a sized source: the card's is and jsw at the run's area and perimeter, at celsius."""
    emission = run.card["n"]
    slope = emission * thermal_voltage(celsius)
    # Take Is from shockley at V = n VT, so the temperature law stays in one place
    current = shockley(run.card, celsius, run.area, run.perimeter, [slope])[0]
    return SourceLaw(photocurrent, current / math.expm1(1.0), emission, celsius)
