"""Charge-balance model of the pump"""

import dataclasses
import math

from ginkgo_pump import design as designs
from ginkgo_pump import devices, physics, solver
from ginkgo_pump import source as photodiode
from ginkgo_pump.physics import finite

# Kit figures
# MIM: the nominal card of cap_mim_m3_1, C = ca (w + dw) (l + dw)
MIM_AREA_CAP = 2e-15
MIM_GROWTH = 0.15
# Gate: mean cgg per um^2 over a swing from 0 V to 0.45 V, and to the 0.75 V of
# a boosted gate (doc/runs/gate_charge.sp at tt: 2.0, 2.6, 4.6, 5.8 and 6.4 fF/um^2
# at 0, 0.225, 0.45, 0.6 and 0.75 V)
GATE_AREA_CAP = 2.97e-15
BOOSTED_GATE_AREA_CAP = 4.03e-15
# Drain junction per um of width at 0.45 V reverse bias, with the 0.29 um
# diffusion the netlist gives (capbd of a 10 um device, 4.5 fF at tt)
JUNCTION_CAP = 0.45e-15
# Body tied to the gate: input and output charge of an inverter per um of
# device width, gate and junctions together, at 0.45 V (doc/runs/inverter_charge.sp
# at tt, 27 C: 3.25 fF and 0.95 fF); the drain junction sees the output and the
# body swing apart, so it counts about twice
BODY_GATE_INPUT_CAP = 3.25e-15
BODY_GATE_DRAIN_CAP = 0.95e-15

CLOCK_EDGE = 5e-9
STARTUP_STEPS = 8
STARTUP_PERIODS = 4000
PARASITICS = ("schematic", "extracted")

# Wiring of the extracted stage per farad of flying capacitance: bottom plate
# to substrate, top plate to substrate, and top-to-bottom coupling beside the
# MIM device; wiring_ratios read them from the RC extraction that signoff made
# of the d15 stage at commit 1b43187 (4 x 25 um units a side)
EXTRACTED = {"bottom": 0.008974, "top": 0.001797, "coupling": 0.045346}


class Collapsed(RuntimeError):
    """A stage cannot carry its current at any output, so the pump has no steady state."""


class NoStart(RuntimeError):
    """VOUT did not reach its target within the period count."""

    def __init__(self, periods, vout, target):
        super().__init__(f"VOUT reached {vout:.4f} V of {target:.4f} V in {periods} periods")
        self.periods = periods
        self.vout = vout
        self.target = target


@dataclasses.dataclass(frozen=True)
class Conditions:
    vin: float
    fclk: float
    iload: float
    cload: float
    iph: float = photodiode.LIT_PHOTOCURRENT
    corner: str = "tt"
    celsius: float = 27.0
    parasitics: str = "schematic"

    @classmethod
    def of(cls, block, corner="tt", celsius=27.0, parasitics="schematic"):
        request = block.request
        return cls(request["vin"], request["fclk"], request["iload"], request["cload"],
                   corner=corner, celsius=celsius, parasitics=parasitics)


@dataclasses.dataclass(frozen=True)
class Fet:
    kind: str
    body: str
    width: float
    length: float
    steady: devices.Law
    startup: devices.Law
    body_leak: float = 0.0

    @property
    def gate_cap(self):
        if self.body == "gate":
            return BODY_GATE_INPUT_CAP * self.width
        return GATE_AREA_CAP * self.width * self.length

    @property
    def junction_cap(self):
        return (BODY_GATE_DRAIN_CAP if self.body == "gate" else JUNCTION_CAP) * self.width

    def resistance(self, vgs):
        return self.steady.resistance(self.width, self.length, vgs)

    def current(self, vgs, vds):
        return self.startup.current(self.width, self.length, vgs, vds)

    def body_current(self):
        """Forward current of a body tied to the gate, at the 0.45 V drive, while the device is on."""
        return self.body_leak * self.width if self.body == "gate" else 0.0


def mim(device):
    return device.count * MIM_AREA_CAP * (device.width + MIM_GROWTH) * (device.length + MIM_GROWTH)


@dataclasses.dataclass(frozen=True)
class Stage:
    """A cross-coupled stage: flying capacitance, plate parasitics and switches of one side."""
    flying: float
    top: float
    bottom: float
    nmos: Fet
    pmos: Fet
    boosted: bool
    booster: float = 0.0
    booster_node: float = 0.0

    @property
    def charge_cap(self):
        return self.flying + self.top

    @property
    def kick(self):
        """Share of a bottom-plate step that reaches the top plate."""
        return self.flying / self.charge_cap

    @property
    def boost(self):
        """Share of a booster-clock step that reaches the NMOS gate."""
        return self.booster / (self.booster + self.booster_node) if self.boosted else 0.0


@dataclasses.dataclass
class Budget:
    """Steady-state power drawn at VIN and CLK, W, by what it pays for."""
    pumped: float = 0.0
    top_plate: float = 0.0
    bottom_plate: float = 0.0
    gate_drive: float = 0.0
    buffer_gates: float = 0.0
    crowbar: float = 0.0
    body: float = 0.0
    clock_pin: float = 0.0

    @property
    def total(self):
        return sum(dataclasses.astuple(self))


@dataclasses.dataclass
class Steady:
    state: dict
    iterations: int
    vout_mean: float
    vout: float
    ripple: float
    efficiency: float
    input_current: float
    budget: Budget
    edge: float
    skew: float
    gate_drive: float


def _fet(device, fits, conditions, body):
    kind, corner, celsius = device.kind, conditions.corner, conditions.celsius
    leak = fits.body_current(kind, device.length, corner, celsius) if body == "gate" else 0.0
    return Fet(kind, body, device.width * device.count, device.length,
               fits.law(kind, body, device.length, corner, celsius, "steady"),
               fits.law(kind, body, device.length, corner, celsius, "startup"), leak)


def _body(device):
    """source or gate: how the device's body is tied."""
    pins = dict(device.pins)
    return "gate" if pins["b"] == pins["g"] and pins["g"] != pins["s"] else "source"


def _node_cap(cell, node, fets, boosted=False):
    """Gate and drain-junction capacitance that the cell's transistors hang on a node."""
    total = 0.0
    for device in cell.devices:
        if device.kind == "mim":
            continue
        fet = fets[device.name]
        pins = dict(device.pins)
        if pins["g"] == node:
            total += fet.gate_cap * (BOOSTED_GATE_AREA_CAP / GATE_AREA_CAP if boosted and fet.body != "gate" else 1.0)
        if pins["d"] == node:
            total += fet.junction_cap
    return total


class Pump:
    """The model of one block at one corner, temperature and set of conditions."""

    def __init__(self, block, fits, conditions):
        if conditions.parasitics not in PARASITICS:
            raise designs.DesignError(f"parasitics must be one of {', '.join(PARASITICS)}")
        sizing = block.sizing
        drive = sizing.get("gate_drive", "cross")
        if drive not in ("cross", "doubler") or sizing.get("assist", "none") != "none":
            raise designs.DesignError(f"{block.name}: the model covers the cross and doubler gate drives without an assist")
        self.block = block
        self.conditions = conditions
        self.doubler = drive == "doubler"
        emission = fits.emission(conditions.corner, conditions.celsius)
        self.source = photodiode.SourceLaw.from_open_circuit(conditions.iph, conditions.vin, emission, conditions.celsius)
        self.source_cap = fits.capacitance(conditions.corner, conditions.celsius)
        wiring = EXTRACTED if conditions.parasitics == "extracted" else {"bottom": 0.0, "top": 0.0, "coupling": 0.0}

        # Transistors of both cells
        self.stage_cell, self.top_cell = block.cell("stage"), block.cell("pump2")
        self.fets = {}
        for cell in (self.stage_cell, self.top_cell):
            for device in cell.devices:
                if device.kind != "mim":
                    self.fets[(cell.name, device.name)] = _fet(device, fits, conditions, _body(device))
        stage_fets = {name: fet for (cell, name), fet in self.fets.items() if cell == "stage"}
        top_fets = {name: fet for (cell, name), fet in self.fets.items() if cell == "pump2"}
        self.top_fets = top_fets

        top = {device.name: device for device in self.top_cell.devices}

        # Stage, one side of it. Both stages are taken as the stage cell, so the MOS capacitors of stage 2's own
        # cell ([sizing.moscap]) and the junctions of their deep n-wells are left out of the flying capacitance.
        parts = {device.name: device for device in self.stage_cell.devices}
        flying = mim(parts["C1"])
        booster_cap = mim(parts["CGA"]) if drive == "doubler" else 0.0
        self.stage = Stage(
            flying=flying * (1 + wiring["coupling"]),
            top=_node_cap(self.stage_cell, "N1", stage_fets) + wiring["top"] * flying,
            bottom=wiring["bottom"] * flying,
            nmos=stage_fets["MN1"], pmos=stage_fets["MP1"], boosted=drive == "doubler",
            booster=booster_cap,
            booster_node=_node_cap(self.stage_cell, "GB", stage_fets, boosted=True) if drive == "doubler" else 0.0)

        # Doubler of the booster clocks, as a stage of its own from VIN to VB
        if self.doubler:
            self.pump_doubler = Stage(
                flying=mim(top["CD1"]) * (1 + wiring["coupling"]),
                top=_node_cap(self.top_cell, "DN1", top_fets) + wiring["top"] * mim(top["CD1"]),
                bottom=wiring["bottom"] * mim(top["CD1"]),
                nmos=top_fets["MND1"], pmos=top_fets["MPD1"], boosted=False)
            self.reservoir = mim(top["CVB"])
            self.boost_n, self.boost_p = top_fets["MNQB"], top_fets["MPQB"]
            self.boost_node = _node_cap(self.top_cell, "QA", top_fets)

            # Other inverters on VB (pre-drivers of the plate drivers' NMOS), per phase
            outputs = {dict(device.pins)["d"] for device in self.top_cell.devices
                       if device.kind == "pmos" and dict(device.pins)["s"] == "VB"} - {"VB", "QA", "QB", "DN1", "DN2"}
            self.predriver_node = sum(_node_cap(self.top_cell, node, top_fets) for node in outputs) / 2
            self.vb_nodes = outputs
        else:
            self.predriver_node, self.vb_nodes = 0.0, set()
        self.vb_level = conditions.vin

        # Inverters of the clock buffers, by output node
        self.inverters, self.vb_gated = [], set()
        for device in self.top_cell.devices:
            pins = dict(device.pins)
            if device.kind == "nmos" and pins["s"] == "VSS" and device.name.startswith("MN") and f"MP{device.name[2:]}" in top:
                partner = top[f"MP{device.name[2:]}"]
                if dict(partner.pins)["s"] == "VIN":
                    # A plate driver whose NMOS gate is on VB follows the VIN-level gate of its PMOS
                    source = dict(partner.pins)["g"] if pins["g"] in self.vb_nodes else pins["g"]
                    self.inverters.append((pins["d"], source, top_fets[device.name], top_fets[partner.name]))
                    if pins["g"] in self.vb_nodes:
                        self.vb_gated.add(pins["d"])
        self.node_caps = {output: _node_cap(self.top_cell, output, top_fets) for output, *_ in self.inverters}

        # Inverters that drive flying capacitors' bottom plates, with the count each drives
        drivers = {output: (nmos, pmos) for output, _, nmos, pmos in self.inverters}
        self.plates = {}
        for cell, multiple in ((self.stage_cell, 2), (self.top_cell, 1)):
            for device in cell.devices:
                if device.kind == "mim" and device.name in ("C1", "C2", "CD1", "CD2"):
                    bottom = dict(device.pins)["bottom"]
                    node = {"CKA": "PHA", "CKB": "PHB"}.get(bottom, bottom)
                    if node not in drivers:
                        raise designs.DesignError(f"{block.name}: no inverter drives the bottom plate {node}")
                    count = self.plates.get(node, (None, None, 0))[2] + multiple
                    self.plates[node] = (*drivers[node], count)

    # Switch and buffer figures

    def _drive(self, fet, volts):
        """Mean of the saturated currents through an inverter's half at full and half drain swing."""
        return 0.5 * (fet.current(volts, volts / 2) + fet.current(volts, volts))

    def _edges(self, vin, plate_charge):
        """Edge time of every buffer output, s, and the crowbar charge of every inverter per period, C.

        Each output's rise is its charge over its PMOS's drive and its fall the
        charge over its NMOS's; the returned edges map each output to (rise, fall)."""
        edges, crowbar = {}, 0.0
        order = {output: source for output, source, *_ in self.inverters}
        for output, source, nmos, pmos in self._ordered():
            load = self.node_caps[output] * vin + plate_charge.get(output, 0.0)
            edges[output] = (finite(load / self._drive(pmos, vin), "buffer rise"),
                             finite(load / self._drive(nmos, self._gate(output, vin)), "buffer fall"))
            input_edge = sum(edges[source]) / 2 if source in order else CLOCK_EDGE
            peak = min(nmos.current(vin / 2, vin / 2), pmos.current(vin / 2, vin / 2))
            crowbar += 2 * peak * input_edge / 3
        return edges, crowbar

    def _ordered(self):
        outputs = {output for output, *_ in self.inverters}
        done, ordered = set(), []
        while len(ordered) < len(self.inverters):
            count = len(ordered)
            for inverter in self.inverters:
                output, source = inverter[0], inverter[1]
                if output not in done and (source not in outputs or source in done):
                    ordered.append(inverter)
                    done.add(output)
            if len(ordered) == count:
                raise designs.DesignError(f"{self.block.name}: the clock buffers form a loop")
        return ordered

    def boost_level(self, vb, vin, low=None):
        """High level of a booster clock, V: the boost inverter's PMOS against its NMOS, whose
        gate sits at the low level of the doubler node that drives it (VIN unless given)."""
        if vb <= 0:
            return 0.0
        low = vin if low is None else low
        vsg = max(vb - low, 0.0)
        return _root(lambda level: self.boost_p.current(vsg, vb - level) - self.boost_n.current(low, level), 0.0, vb)

    def _doubler_lows(self, vb, vin, points=8):
        """Low level of a doubler node through its half period, V: kicked down from VB by the
        doubler's own step, it charges back to VIN."""
        start = min(max(vb - vin * self.pump_doubler.kick, 0.0), vin)
        return [start + (vin - start) * index / (points - 1) for index in range(points)]

    def _booster_load(self, vb, vin):
        """Current the booster clocks draw from VB, A, and their high level, V."""
        stage, f = self.stage, self.conditions.fclk
        lows = self._doubler_lows(vb, vin)
        level = self.boost_level(vb, vin, sum(lows) / len(lows))
        charge = self._vb_charge(level)
        return 2 * f * charge + self._static(vb, vin, level), level

    def _gate(self, node, vin):
        """Gate drive of the NMOS that pulls a buffer output down, V: VB's level where a pre-driver
        on VB drives it, never below VIN, from which VB is precharged."""
        return max(self.vb_level, vin) if node in self.vb_gated else vin

    def _plate_resistance(self, node, vin):
        """Resistance each flying capacitor on a plate node sees through its driver, ohm:
        (pull-down, pull-up), the driver's own Ron times the capacitors it drives at once."""
        nmos, pmos, count = self.plates[node]
        return count * nmos.resistance(self._gate(node, vin)), count * pmos.resistance(vin)

    def _plate_limit(self, node, vin):
        """Saturated current each flying capacitor on a plate node can draw through its driver, A."""
        nmos, pmos, count = self.plates[node]
        return nmos.current(self._gate(node, vin), vin) / count, pmos.current(vin, vin) / count

    def _vb_charge(self, level):
        """Charge that VB gives each half period, C: a booster clock with its two booster
        capacitors, and the pre-drivers on VB."""
        stage = self.stage
        return 2 * stage.booster * level * (1 - stage.boost) + (self.boost_node + self.predriver_node) * level

    def _boost_rise(self, vb, vin, level):
        """Time a booster clock takes to rise to its level, s: the charge it moves over its
        PMOS's current less its NMOS's, both at half the level."""
        if level <= 0:
            return 0.0
        charge = self._vb_charge(level)
        net = self.boost_p.current(max(vb - vin, 0.0), vb - level / 2) - self.boost_n.current(vin, level / 2)
        if net <= 0:
            raise Collapsed(f"the booster clock cannot rise: {net * 1e6:.3g} uA net at half its level")
        return finite(charge / net, "booster clock rise")

    def _doubler_output(self, vin, swing, on_time):
        """VB at which the doubler carries the booster load that VB itself sets, V; 0 V where it carries none."""
        doubler = self.pump_doubler
        plate = self._plate_resistance(self._doubler_plates()[0], vin)

        def excess(vb):
            try:
                out, _ = self._output(doubler, lambda vi, vo, lift: _conductance(doubler.nmos, vo - vi, lift), vin, swing,
                                      self._booster_load(vb, vin)[0], on_time, "doubler", plate)
            except Collapsed:
                out = 0.0
            return out - vb

        low, high = 0.0, vin + swing * doubler.kick
        if excess(high) >= 0:
            return high
        return _root(excess, low, high)

    def _static(self, vb, vin, level):
        """Current through the boost inverter whose input sits low, A, averaged as that input
        charges from its kicked-down level back to VIN."""
        if vb <= 0:
            return 0.0
        lows = self._doubler_lows(vb, vin)
        return sum(self.boost_n.current(low, level) for low in lows) / len(lows)

    def _resistance(self, stage, nmos_conductance, vi, vo, rise, on_time, plate=(0.0, 0.0)):
        """Output resistance of a stage, ohm, from the periodic charge and transfer of each side.

        With a = exp(-t/(Rn C)) and b = exp(-t/(Rp C)) over the conduction time t,
        each side delivers C (1 - a)(1 - b) / (1 - ab) per volt of the gap between
        the kicked input and the output, twice a period. Rn and Rp hold the
        plate driver's pull-down and pull-up, which carry the same charge. A gate
        on the other flying node sees 2K - (vo - vi) at the start of a transfer
        and vo - vi at its end, and a boosted gate sees its boost plus
        K - (vo - vi) down to its boost; the conductance is averaged over that
        span, because below threshold the start of the transfer carries most of
        the charge."""
        cap = stage.charge_cap
        lift = max(rise - (vo - vi), 0.0)
        charge = 1 / nmos_conductance(vi, vo, lift) + plate[0]
        deliver = 1 / _conductance(stage.pmos, vo - vi, 2 * lift) + plate[1]
        a = math.exp(-on_time / (charge * cap))
        b = math.exp(-on_time / (deliver * cap))
        if a * b >= 1:
            raise Collapsed(f"the switches of a stage carry no charge in {on_time * 1e9:.3g} ns")
        share = (1 - a) * (1 - b) / (1 - a * b)
        return finite(1 / (2 * self.conditions.fclk * cap * share), "stage resistance")

    def _output(self, stage, nmos_conductance, vi, swing, current, on_time, name, plate=(0.0, 0.0), points=24):
        """The highest output at which a stage carries current: vo = vi + K - I R(vo)."""
        rise = swing * stage.kick

        def gap(vo):
            return vo - vi - rise + current * self._resistance(stage, nmos_conductance, vi, vo, rise, on_time, plate)

        # Scan down from the open-circuit output for the first sign change, then close in on it
        high = vi + rise
        if gap(high) <= 0:
            return high, self._resistance(stage, nmos_conductance, vi, high, rise, on_time, plate)
        for index in range(1, points + 1):
            low = vi + rise * (1 - index / points)
            if gap(low) <= 0:
                break
            high = low
        else:
            raise Collapsed(f"{name} cannot carry {current * 1e6:.3g} uA from {vi:.4f} V at any output")
        vo = _root(gap, low, high)
        return vo, self._resistance(stage, nmos_conductance, vi, vo, rise, on_time, plate)

    # Steady state

    def evaluate(self, state):
        """One update of the node voltages, with the currents and losses behind it."""
        c = self.conditions
        f, half = c.fclk, 0.5 / c.fclk
        vin, v1, vout = state["VIN"], state["V1"], state["VOUT"]
        vb = state.get("VB", 0.0)
        self.vb_level = vb
        stage = self.stage

        # Charge each bottom plate takes per period, before the edges are known
        pumped = c.iload / (2 * f)
        plate = {}
        top_loss = stage.flying * vin * (1 - stage.kick)
        per_plate = 2 * (stage.kick * pumped + top_loss + stage.bottom * vin)
        for node in ("PHA", "PHB"):
            plate[node] = per_plate
        if self.doubler:
            doubler = self.pump_doubler
            doubler_top = doubler.flying * vin * (1 - doubler.kick)
            vb_current, _ = self._booster_load(vb, vin)
            for node in self._doubler_plates():
                plate[node] = doubler.kick * vb_current / (2 * f) + doubler_top + doubler.bottom * vin
        edges, crowbar = self._edges(vin, plate)
        edge, skew = self._timing(edges)
        on_time = half - edge - skew
        if on_time <= 0:
            raise Collapsed(f"the phases leave no conduction time: edge {edge * 1e9:.1f} ns, skew {skew * 1e9:.1f} ns")
        swing = vin * min(1.0, half / edge) if edge > 0 else vin

        # Doubler, solved against the booster load it carries at its own output
        update = {}
        vb_draw, level = 0.0, 0.0
        if self.doubler:
            vb = self._doubler_output(vin, swing, on_time)
            vb_draw, level = self._booster_load(vb, vin)
            update["VB"] = vb
        gate_vgs = level * stage.boost

        # Stages, last first, each output solved against its own switch drive
        # A boosted gate follows its booster clock, which rises over boost_rise; a
        # cross-coupled gate sees the other flying node
        boost_rise = self._boost_rise(vb, vin, level) if self.doubler else 0.0

        def nmos_conductance(vi, vo, lift):
            if not stage.boosted:
                return _conductance(stage.nmos, vo - vi, lift)
            settled = _conductance(stage.nmos, gate_vgs, lift)
            if boost_rise <= 0:
                return settled
            ramp = min(boost_rise, on_time)
            rising = sum(_conductance(stage.nmos, gate_vgs * (index + 0.5) / 8, lift) for index in range(8)) / 8
            return (rising * ramp + settled * (on_time - ramp)) / on_time

        plate = self._plate_resistance("PHA", vin)
        update["VOUT"], resistance_2 = self._output(stage, nmos_conductance, v1, swing, c.iload, on_time, "stage 2", plate)
        update["V1"], _ = self._output(stage, nmos_conductance, vin, swing, c.iload, on_time, "stage 1", plate)

        # Input current and budget
        budget = Budget()
        budget.pumped = vin * 3 * c.iload * stage.kick + vin * c.iload * (1 - stage.kick)
        budget.top_plate = vin * 4 * f * top_loss
        budget.bottom_plate = vin * 4 * f * stage.bottom * vin
        if self.doubler:
            budget.gate_drive = vin * vb_draw * (1 + doubler.kick) + vin * 2 * f * (doubler_top + doubler.bottom * vin)
        internal = sum(self.node_caps[node] for node in self.node_caps)
        budget.buffer_gates = vin * f * internal * vin
        budget.crowbar = vin * f * crowbar
        from_vin, from_clock = self._body_currents()
        budget.body = vin * from_vin
        budget.clock_pin = vin * from_clock
        input_current = (budget.total - budget.clock_pin) / vin
        update["VIN"] = self.source.voltage(input_current)
        return update, dict(budget=budget, input_current=input_current, edge=edge, skew=skew,
                            gate_drive=gate_vgs if stage.boosted else v1 - vin,
                            ripple_tau=stage.charge_cap / _conductance(stage.pmos, vout - v1, 2 * max(swing * stage.kick - (vout - v1), 0.0)),
                            swing=swing)

    def _first(self):
        for output, source, nmos, pmos in self.inverters:
            if source == "CLK":
                return nmos
        raise designs.DesignError(f"{self.block.name}: no inverter takes CLK")

    def _doubler_plates(self):
        plates = [dict(device.pins)["bottom"] for device in self.top_cell.devices if device.name in ("CD1", "CD2")]
        return plates

    def _arrival(self, node, edges, rising):
        """Time from a CLK edge to the middle of a buffer output's edge, s; rising names the output's edge."""
        sources = {output: source for output, source, *_ in self.inverters}
        total = 0.0
        while node in sources:
            rise, fall = edges[node]
            total += (rise if rising else fall) / 2
            node, rising = sources[node], not rising
        return total

    def _timing(self, edges):
        """(edge, skew) of the phases, s: the slower phase edge, and the mean of the two transitions'
        skews between PHA and PHB, each of which takes conduction time off its half period."""
        edge = max(*edges.get("PHA", (0.0, 0.0)), *edges.get("PHB", (0.0, 0.0)))
        skews = [abs(self._arrival("PHA", edges, rising) - self._arrival("PHB", edges, not rising)) for rising in (True, False)]
        return edge, sum(skews) / 2

    def ideal(self):
        vin = self.conditions.vin
        state = {"VIN": vin, "V1": 2 * vin, "VOUT": 3 * vin}
        if self.doubler:
            state["VB"] = 2 * vin
        return state

    def steady(self, limit=solver.LIMIT):
        state, iterations = solver.solve(lambda state: self.evaluate(state)[0], self.ideal(), limit=limit)
        _, details = self.evaluate(state)
        c = self.conditions
        ripple = self.ripple(details["ripple_tau"])
        budget = details["budget"]
        efficiency = 100 * state["VOUT"] * c.iload / budget.total
        return Steady(state, iterations, state["VOUT"], state["VOUT"] - ripple / 2, ripple,
                      finite(efficiency, "efficiency"), details["input_current"], budget,
                      details["edge"], details["skew"], details["gate_drive"])

    def ripple(self, tau, points=64):
        """Peak-to-peak VOUT, V: each half period one side delivers iload/2f, decaying with time constant tau."""
        c = self.conditions
        half = 0.5 / c.fclk
        delivered = c.iload * half
        total = -math.expm1(-half / tau)
        values = []
        for index in range(points + 1):
            t = half * index / points
            values.append((delivered * -math.expm1(-t / tau) / total - c.iload * t) / c.cload)
        return max(values) - min(values)

    # Start-up

    def startup(self, target, on_time=None, periods=STARTUP_PERIODS, steps=STARTUP_STEPS, trace=None):
        """Time from clock start until VOUT first reaches target, s, period by period.

        Every node but VIN starts at 0 V. Within each half period the switches
        follow the saturating start-up law. At the end of each period VIN moves by
        the source law's current less the charge the pump drew, over the
        photodiode's junction capacitance. A list given as trace collects
        (time, VOUT, VIN, VB, V1) at the end of every period."""
        c = self.conditions
        half = 0.5 / c.fclk
        stage = self.stage
        if on_time is None:
            on_time = half - self.steady().edge
        dt = on_time / steps
        cap = stage.charge_cap
        vin = self.source.voltage(0.0)
        vout, vb = 0.0, 0.0
        # Top plates: (stage 1, stage 2, doubler) x (side on PHA, side on PHB)
        tops = [[0.0, 0.0], [0.0, 0.0], [0.0, 0.0]]
        caps = [cap, cap, self.pump_doubler.charge_cap if self.doubler else cap]
        kicks = [stage.kick, stage.kick, self.pump_doubler.kick if self.doubler else 0.0]
        vb_cap = (self.reservoir + self.boost_node) if self.doubler else 1.0
        doubler = self.pump_doubler if self.doubler else None
        flyings = [stage.flying, stage.flying, doubler.flying if doubler else 0.0]
        bottoms = [stage.bottom, stage.bottom, doubler.bottom if doubler else 0.0]
        for period in range(periods):
            swing = vin
            self.vb_level = vb
            drawn = self._fixed_charge(vin)
            pull_down, pull_up = self._plate_resistance("PHA", vin)
            sink, source = self._plate_limit("PHA", vin)
            if doubler:
                plate = self._doubler_plates()[0]
                doubler_down, doubler_up = self._plate_resistance(plate, vin)
                doubler_sink, doubler_source = self._plate_limit(plate, vin)
            for phase in (0, 1):
                # Kick the plates: the side on the rising phase goes up, the other down,
                # and the rising buffers pay for the part of the step the top plates lose
                high, low = phase, 1 - phase
                for index in range(3):
                    tops[index][high] += swing * kicks[index]
                    if period or phase:
                        tops[index][low] -= swing * kicks[index]
                    drawn += flyings[index] * swing * (1 - kicks[index]) + bottoms[index] * swing
                level = self.boost_level(vb, vin) if self.doubler else 0.0
                rise = self._boost_rise(vb, vin, level) if self.doubler else 0.0
                if self.doubler:
                    vb -= self._vb_charge(level) / vb_cap
                # Sides are indexed by the phase on their plates, so in each half period both
                # stages deliver their high side and charge their low side
                for step in range(steps):
                    # Let the booster clock ramp up to its level
                    boost = level * stage.boost * (min(1.0, (step + 0.5) * dt / rise) if rise > 0 else 1.0)
                    c1, d1 = tops[0][low], tops[0][high]
                    c2, d2 = tops[1][low], tops[1][high]
                    gate_1 = vin + boost if stage.boosted else d1
                    moved = _settle(_nmos(stage.nmos, gate_1, vin, c1), vin - c1, cap, math.inf, dt, pull_down, sink)
                    tops[0][low] += moved / cap
                    drawn += moved
                    v1, moved = self._chain(d1, c2, c1, boost, d2, dt, pull_down + pull_up, min(sink, source))
                    tops[0][high] -= moved / cap
                    tops[1][low] += moved / cap
                    drawn += moved * kicks[0]
                    moved = _settle(_pmos(stage.pmos, c2, d2, vout), d2 - vout, cap, c.cload, dt, pull_up, source)
                    tops[1][high] -= moved / cap
                    drawn += moved * kicks[1]
                    before = vout
                    vout += moved / c.cload - c.iload * math.tanh(max(vout, 0.0) / 0.01) * dt / c.cload
                    if doubler:
                        cd, dd = tops[2][low], tops[2][high]
                        moved = _settle(_nmos(doubler.nmos, dd, vin, cd), vin - cd, caps[2], math.inf, dt,
                                        doubler_down, doubler_sink)
                        tops[2][low] += moved / caps[2]
                        drawn += moved
                        moved = _settle(_pmos(doubler.pmos, cd, dd, vb), dd - vb, caps[2], vb_cap, dt, doubler_up, doubler_source)
                        tops[2][high] -= moved / caps[2]
                        drawn += moved * kicks[2]
                        vb += moved / vb_cap - self._static(vb, vin, level) * dt / vb_cap
                    if vout >= target:
                        elapsed = (2 * period + phase) * half + (half - on_time)
                        share = (target - before) / (vout - before) if vout > before else 1.0
                        return elapsed + (step + share) * dt
            if trace is not None:
                trace.append(((period + 1) / c.fclk, vout, vin, vb, v1))
            # Let the photodiode's junction capacitance carry what its current does not
            vin += (self.source.current(vin) - drawn * c.fclk) / c.fclk / self.source_cap
            if vin <= 0:
                raise NoStart(period, vout, target)
        raise NoStart(periods, vout, target)

    def _fixed_charge(self, vin):
        """Charge per period that the buffers draw from VIN whatever the stages do: gates, crowbar and bodies."""
        _, crowbar = self._edges(vin, {})
        internal = sum(self.node_caps.values())
        return internal * vin + crowbar + self._body_currents()[0] / self.conditions.fclk

    def _body_currents(self):
        """Mean body current of the body-tied-to-gate devices, A: (drawn from VIN, drawn from CLK).

        Each is on half the time. The CLK pin feeds the first NMOS's body, and its
        gate charge comes back on every falling edge, so that body current is the CLK pin's."""
        first = self._first()
        total = sum(fet.body_current() for fet in self.top_fets.values()) / 2
        return total - first.body_current() / 2, first.body_current() / 2

    def _chain(self, high_node, low_node, gate_p, boost, gate_n_cross, dt, resistance=0.0, limit=math.inf):
        """Stage 1's delivering side through V1 into stage 2's charging side: (V1, charge moved)."""
        stage = self.stage
        cap = stage.charge_cap

        def imbalance(v1):
            gate = v1 + boost if stage.boosted else gate_n_cross
            return _pmos(stage.pmos, gate_p, high_node, v1) - _nmos(stage.nmos, gate, v1, low_node)

        low, high = sorted((high_node, low_node))
        v1 = _root(imbalance, low, high, tolerance=1e-6)
        current = _pmos(stage.pmos, gate_p, high_node, v1)
        return v1, _settle(current, high_node - low_node, cap, cap, dt, resistance, limit)


def _root(function, low, high, tolerance=1e-9, limit=100):
    """A root of function between low and high, where its signs differ, by regula falsi with
    the Illinois step; the bracket never widens, so a smooth function converges in a few steps."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise physics.ModelDomainError(f"no sign change between {low:.6g} V and {high:.6g} V")
    side = 0
    for _ in range(limit):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if abs(high - low) < tolerance or f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
    raise physics.ModelDomainError(f"no root within {tolerance:g} V after {limit} steps")


def _conductance(fet, drive, span, points=5):
    """Mean steady-law conductance of a switch whose drive falls linearly from drive + span to drive, S."""
    return sum(1 / fet.resistance(drive + span * index / (points - 1)) for index in range(points)) / points


def _nmos(fet, gate, a, b):
    """Current from a to b through an NMOS, A."""
    if a >= b:
        return fet.current(gate - b, a - b)
    return -fet.current(gate - a, b - a)


def _pmos(fet, gate, a, b):
    """Current from a to b through a PMOS, A."""
    if a >= b:
        return fet.current(a - gate, a - b)
    return -fet.current(b - gate, b - a)


def _settle(current, gap, first, second, dt, resistance=0.0, limit=math.inf):
    """Charge a current moves in dt between two capacitors gap volts apart, never past equal voltages.

    The current is taken as a conductance current / gap in series with the
    plate drivers' resistance, so the move is exponential toward equal
    voltages: exact for a resistor, and equal to current x dt while that is
    small against the gap's charge. The drivers' saturated current limits it."""
    if gap == 0 or current == 0:
        return 0.0
    series = first if math.isinf(second) else first * second / (first + second)
    if current / gap <= 0:
        return current * dt
    conductance = 1 / (gap / current + resistance)
    moved = series * gap * -math.expm1(-conductance * dt / series)
    return finite(math.copysign(min(abs(moved), limit * dt), moved), "start-up charge")


def wiring_ratios(text):
    """EXTRACTED's ratios from the text of an extracted stage netlist, the mean of its two sides."""
    import re

    flying, wiring = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("X") and "sky130_fd_pr__cap_mim_m3_1" in fields:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            pair = tuple(re.sub(r"__.*", "", net).upper() for net in fields[1:3])
            device = designs.Device("C", designs.MIM, (("top", pair[0]), ("bottom", pair[1])),
                                    float(sizes["w"]), float(sizes["l"]), int(float(sizes.get("mult", 1))))
            flying[pair] = flying.get(pair, 0.0) + mim(device)
        elif fields[0].startswith("C") and len(fields) >= 4:
            nets = tuple(sorted(re.sub(r"__.*", "", net).upper() for net in fields[1:3]))
            wiring[nets] = wiring.get(nets, 0.0) + float(fields[3])
    ratios = {"bottom": [], "top": [], "coupling": []}
    for top, bottom in (("N1", "CKA"), ("N2", "CKB")):
        cap = flying.get((top, bottom))
        if not cap:
            raise designs.DesignError(f"the extracted netlist has no MIM device from {top} to {bottom}")
        ratios["bottom"].append(wiring.get(tuple(sorted((bottom, "UNTIED_SUBSTRATE"))), 0.0) / cap)
        ratios["top"].append(wiring.get(tuple(sorted((top, "UNTIED_SUBSTRATE"))), 0.0) / cap)
        ratios["coupling"].append(wiring.get(tuple(sorted((top, bottom))), 0.0) / cap)
    return {key: sum(values) / len(values) for key, values in ratios.items()}


def worst(items, key):
    """The item with the largest key; the first of equals."""
    items = list(items)
    if not items:
        raise ValueError("no items to pick the worst of")
    chosen = items[0]
    for item in items[1:]:
        if key(item) > key(chosen):
            chosen = item
    return chosen


def block_area(block):
    """Area of the whole pump2 block by the layout generator's own plan, um^2, or None where it cannot draw the block."""
    from ginkgo_pump import layout, pump_layout

    try:
        x0, y0, x1, y1 = pump_layout.plan(block).box
    except layout.LayoutError:
        return None
    return (x1 - x0) * (y1 - y0) / 1e6


def stage_area(block):
    """Area of one stage cell by the layout generator's own plan, um^2, or None where it cannot draw the stage."""
    from ginkgo_pump import layout

    try:
        x0, y0, x1, y1 = layout.plan(block, "stage").box
    except layout.LayoutError:
        return None
    return (x1 - x0) * (y1 - y0) / 1e6


@dataclasses.dataclass
class Figures:
    """The model's figures of one block at one corner, in the benches' units."""
    corner: str
    celsius: float
    steady: Steady
    t90_us: float
    area_um2: float = None

    @property
    def values(self):
        steady = self.steady
        return {"vout_v": steady.vout, "vout_mean_v": steady.vout_mean, "efficiency_pct": steady.efficiency,
                "ripple_mv": steady.ripple * 1e3, "t90_us": self.t90_us, "area_um2": self.area_um2}


def figures(block, fits, corner="tt", celsius=27.0, parasitics="schematic", area=None):
    """Steady state, start-up to 90 % of the steady mean VOUT, and the area of the whole block by its layout plan.

    Raises solver.Unconverged, Collapsed or NoStart where the point has no result."""
    pump = Pump(block, fits, Conditions.of(block, corner, celsius, parasitics))
    steady = pump.steady()
    half = 0.5 / pump.conditions.fclk
    t90 = pump.startup(0.9 * steady.vout_mean, on_time=half - steady.edge - steady.skew)
    if area is None:
        area = block_area(block)
    return Figures(corner, celsius, steady, t90 * 1e6, area)
