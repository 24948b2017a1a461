"""Block description"""

import dataclasses
import math
import tomllib
from pathlib import Path

KITS = ("sky130",)
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIN_LENGTH = 0.35
MIN_NMOS_WIDTH = 0.42
MIN_PMOS_WIDTH = 0.42
# The longest nfet_01v8_lvt that the kit's combined models bin; ngspice finds no model for a longer one
MAX_NMOS_LENGTH = 20.2
MIM_SIDE = (2.0, 30.0)
BODIES = ("gate", "source")
DEEP_NWELLS = ("output",)
BUFFER_STAGES = ("first", "second", "middle", "last")
GATE_DRIVES = ("cross", "phases", "doubler")
ASSISTS = ("none", "bypass")
DOUBLER_DRIVES = ("phases", "own", "early")
PLATE_GATES = ("vin", "vb")
BOOST_CHAINS = (1, 2)
VB_INPUTS = ("node", "split")
VB_NMOS_STACKS = (1, 2)
DOUBLER_GATES = ("cross", "boosted")
MIDDLE_INPUTS = ("phase", "plate")


class DesignError(ValueError):
    """A request or sizing that cannot describe a block."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple
    width: float
    length: float
    count: int = 1
    well: str = ""

    @property
    def kind(self):
        return "mim" if self.model == MIM else "nmos" if self.model == NMOS else "pmos"

    def net(self, terminal):
        return dict(self.pins)[terminal]


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple = ()
    instances: tuple = ()
    probes: tuple = ()

    def nets(self):
        found = dict.fromkeys(self.ports)
        for part in (*self.devices, *self.instances):
            found.update(dict.fromkeys(net for _, net in part.pins))
        for device in self.devices:
            if device.well:
                found[device.well] = None
        return tuple(found)


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    request: dict
    sizing: dict
    bench: dict
    cells: tuple

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise DesignError(f"{self.name} has no cell {name}")


def load(path):
    """Read a design file and describe its block."""
    path = Path(path)
    return describe(path.stem, _read(path), str(path))


def _read(path, seen=()):
    """A design file's tables, over those of the file its base key names."""
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML file ({error})") from None
    base = data.pop("base", None)
    if base is None:
        return data
    if not isinstance(base, str):
        raise DesignError(f"{path}: base must name a design file")
    below = (path.parent / base).resolve()
    if below in seen or below == path.resolve():
        raise DesignError(f"{path}: base {base} leads back to itself")
    return _merge(_read(below, (*seen, path.resolve())), data)


def _merge(below, above):
    merged = dict(below)
    for key, value in above.items():
        merged[key] = _merge(below[key], value) if isinstance(value, dict) and isinstance(below.get(key), dict) else value
    return merged


def describe(name, data, where="design"):
    for section in ("request", "sizing"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{where}: the [{section}] table is missing")
    request, sizing = data["request"], data["sizing"]
    check_request(request, where)
    if sizing.get("nmos_body") not in BODIES:
        raise DesignError(f"{where}: nmos_body must be one of {', '.join(BODIES)}")
    for key in ("buffer_nmos_body", "buffer_pmos_body"):
        if sizing.get(key) not in BODIES:
            raise DesignError(f"{where}: {key} must be one of {', '.join(BODIES)}")
    if sizing.get("deep_nwell") not in DEEP_NWELLS:
        raise DesignError(f"{where}: deep_nwell must be one of {', '.join(DEEP_NWELLS)}")
    _check_fet(sizing, "nmos_switch", MIN_NMOS_WIDTH, where, "width")
    _check_fet(sizing, "pmos_switch", MIN_PMOS_WIDTH, where, "width")
    buffer = _table(sizing, "buffer", where)
    for stage in BUFFER_STAGES + tuple(stage for stage in ("taper", "branch") if stage in buffer):
        _check_fet(buffer, stage, MIN_NMOS_WIDTH, where, "nmos_width", f"sizing.buffer.{stage}")
        _check_fet(buffer, stage, MIN_PMOS_WIDTH, where, "pmos_width", f"sizing.buffer.{stage}")
    _check_array(_table(sizing, "flying", where), where, "sizing.flying")
    drive = sizing.get("gate_drive", "cross")
    if drive not in GATE_DRIVES:
        raise DesignError(f"{where}: gate_drive must be one of {', '.join(GATE_DRIVES)}")
    if drive != "cross":
        booster = _table(sizing, "booster", where)
        _check_fet(sizing, "booster", MIN_NMOS_WIDTH, where, "nmos_width")
        _check_array(_table(booster, "capacitor", where, "sizing.booster.capacitor"), where, "sizing.booster.capacitor")
        if booster.get("body") not in BODIES:
            raise DesignError(f"{where}: [sizing.booster] body must be one of {', '.join(BODIES)}")
    if drive == "doubler":
        doubler = _table(sizing, "doubler", where)
        _check_fet(sizing, "doubler", MIN_NMOS_WIDTH, where, "nmos_width")
        _check_fet(sizing, "doubler", MIN_PMOS_WIDTH, where, "pmos_width")
        if doubler.get("body") not in BODIES:
            raise DesignError(f"{where}: [sizing.doubler] body must be one of {', '.join(BODIES)}")
        _check_array(_table(doubler, "flying", where, "sizing.doubler.flying"), where, "sizing.doubler.flying")
        _check_array(_table(doubler, "reservoir", where, "sizing.doubler.reservoir"), where, "sizing.doubler.reservoir")
        _check_fet(buffer, "boost", MIN_NMOS_WIDTH, where, "nmos_width", "sizing.buffer.boost")
        _check_fet(buffer, "boost", MIN_PMOS_WIDTH, where, "pmos_width", "sizing.buffer.boost")
        if doubler.get("drive", "phases") not in DOUBLER_DRIVES:
            raise DesignError(f"{where}: [sizing.doubler] drive must be one of {', '.join(DOUBLER_DRIVES)}")
        if doubler.get("drive", "phases") in ("own", "early"):
            _check_fet(buffer, "doubler", MIN_NMOS_WIDTH, where, "nmos_width", "sizing.buffer.doubler")
            _check_fet(buffer, "doubler", MIN_PMOS_WIDTH, where, "pmos_width", "sizing.buffer.doubler")
        if doubler.get("gate", "cross") not in DOUBLER_GATES:
            raise DesignError(f"{where}: [sizing.doubler] gate must be one of {', '.join(DOUBLER_GATES)}")
        if isinstance(sizing.get("boost_chain", 1), bool) or sizing.get("boost_chain", 1) not in BOOST_CHAINS:
            raise DesignError(f"{where}: boost_chain must be one of {', '.join(map(str, BOOST_CHAINS))}")
        if sizing.get("boost_chain", 1) == 2:
            _check_fet(buffer, "boost_first", MIN_NMOS_WIDTH, where, "nmos_width", "sizing.buffer.boost_first")
            _check_fet(buffer, "boost_first", MIN_PMOS_WIDTH, where, "pmos_width", "sizing.buffer.boost_first")
    if sizing.get("middle_input", "phase") not in MIDDLE_INPUTS:
        raise DesignError(f"{where}: middle_input must be one of {', '.join(MIDDLE_INPUTS)}")
    if sizing.get("middle_input", "phase") == "plate" and (drive != "doubler" or sizing["doubler"].get("drive", "phases") != "own"):
        raise DesignError(f"{where}: middle_input = \"plate\" needs the doubler's own plate drivers (drive = \"own\")")
    if isinstance(sizing.get("vb_nmos_stack", 1), bool) or sizing.get("vb_nmos_stack", 1) not in VB_NMOS_STACKS:
        raise DesignError(f"{where}: vb_nmos_stack must be one of {', '.join(map(str, VB_NMOS_STACKS))}")
    if sizing.get("vb_input", "node") not in VB_INPUTS:
        raise DesignError(f"{where}: vb_input must be one of {', '.join(VB_INPUTS)}")
    plate_gate = sizing.get("plate_gate", "vin")
    if plate_gate not in PLATE_GATES:
        raise DesignError(f"{where}: plate_gate must be one of {', '.join(PLATE_GATES)}")
    if plate_gate == "vb":
        if drive != "doubler":
            raise DesignError(f"{where}: plate_gate = \"vb\" needs VB, so gate_drive must be doubler")
        _check_fet(buffer, "predriver", MIN_NMOS_WIDTH, where, "nmos_width", "sizing.buffer.predriver")
        _check_fet(buffer, "predriver", MIN_PMOS_WIDTH, where, "pmos_width", "sizing.buffer.predriver")
    if "startup" in sizing:
        startup = _table(sizing, "startup", where)
        _check_fet(startup, "divider", MIN_PMOS_WIDTH, where, "width", "sizing.startup.divider")
        for part in ("trigger", "gates", "drivers"):
            _check_fet(startup, part, MIN_NMOS_WIDTH, where, "nmos_width", f"sizing.startup.{part}")
            _check_fet(startup, part, MIN_PMOS_WIDTH, where, "pmos_width", f"sizing.startup.{part}")
    assist = sizing.get("assist", "none")
    if assist not in ASSISTS:
        raise DesignError(f"{where}: assist must be one of {', '.join(ASSISTS)}")
    if assist == "bypass":
        _check_fet(sizing, "bypass", MIN_PMOS_WIDTH, where, "width")
    bench = data.get("bench", {"start_fraction": 0.8})
    fraction = bench.get("start_fraction")
    if not isinstance(fraction, (int, float)) or not 0 < fraction < 1:
        raise DesignError(f"{where}: [bench] start_fraction must lie between 0 and 1")
    stage = _stage(sizing)
    if "moscap" not in sizing:
        return Design(name, request, sizing, bench, (stage, _pump(sizing)))
    _check_fet(sizing, "moscap", MIN_NMOS_WIDTH, where, "width")
    if sizing["moscap"]["length"] > MAX_NMOS_LENGTH:
        raise DesignError(f"{where}: [moscap] length {sizing['moscap']['length']} um is above {MAX_NMOS_LENGTH} um, where the kit has no model")
    second = _moscap_stage(stage, sizing["moscap"])
    return Design(name, request, sizing, bench, (stage, second, _pump(sizing, second.name)))


def _table(parent, key, where, name=None):
    if not isinstance(parent.get(key), dict):
        raise DesignError(f"{where}: the [{name or 'sizing.' + key}] table is missing")
    return parent[key]


def check_request(request, where, error=DesignError, clock=True):
    """The conditions of a [request] table; refuse what no pump of its stage count reaches.

    clock=False leaves fclk to the caller, which may take a range."""
    kit = request.get("kit")
    if kit not in KITS:
        raise error(f"{where}: kit {kit!r} is not on this machine; known kits: {', '.join(KITS)}")
    stages = request.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise error(f"{where}: stages must be a whole number of at least 1, not {stages!r}")
    for key in ("vin", "iload", "cload", "vout_min") + (("fclk",) if clock else ()):
        _positive(request, key, f"{where} [request]", error)
    ideal = (stages + 1) * request["vin"]
    if request["vout_min"] >= ideal:
        raise error(f"{where}: vout_min {request['vout_min']:g} V is at or above (N + 1) x vin = {ideal:g} V "
                    f"for N = {stages} stages, so no such pump reaches it")
    if stages != 2:
        raise error(f"{where}: only two-stage pumps are described, not stages = {stages}")


def _positive(table, key, where, error=DesignError):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise error(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _check_array(table, where, name):
    """A MIM capacitor drawn as columns by rows of equal units."""
    for key in ("width", "length"):
        _positive(table, key, f"{where} [{name}]")
        if not MIM_SIDE[0] <= table[key] <= MIM_SIDE[1]:
            raise DesignError(f"{where}: [{name}] unit {key} {table[key]} um is outside {MIM_SIDE[0]} to {MIM_SIDE[1]} um")
    for key in ("columns", "rows"):
        if not isinstance(table.get(key), int) or isinstance(table.get(key), bool) or table[key] < 1:
            raise DesignError(f"{where}: [{name}] {key} must be a whole number of at least 1")


def _check_fet(parent, key, least_width, where, width_key, name=None):
    table = _table(parent, key, where, name)
    for name in (width_key, "length"):
        _positive(table, name, f"{where} [{key}]")
    if table["length"] < MIN_LENGTH:
        raise DesignError(f"{where}: [{key}] length {table['length']} um is below {MIN_LENGTH} um")
    if table[width_key] < least_width:
        raise DesignError(f"{where}: [{key}] {width_key} {table[width_key]} um is below {least_width} um, where the kit has no model")
    if not isinstance(table.get("fingers"), int) or table["fingers"] < 1:
        raise DesignError(f"{where}: [{key}] fingers must be a whole number of at least 1")


def _capacitor(name, top, bottom, table):
    """A MIM capacitor of the table's columns by rows of equal units."""
    return Device(name, MIM, (("top", top), ("bottom", bottom)), table["width"], table["length"], table["columns"] * table["rows"])


def _stage(sizing):
    """One cross-coupled stage: flying nodes N1 and N2, pumped from IN to OUT."""
    nmos, pmos, flying = sizing["nmos_switch"], sizing["pmos_switch"], sizing["flying"]
    drive = sizing.get("gate_drive", "cross")
    well = "OUT"
    devices = []
    for node, other, phase in (("N1", "N2", "CKA"), ("N2", "N1", "CKB")):
        side = node[-1]
        # Drive each NMOS gate from the other flying node, or from the booster node of the other phase
        gate = other if drive == "cross" else "G" + ("B" if side == "1" else "A")
        body = gate if sizing["nmos_body"] == "gate" else "IN"
        devices.append(_capacitor(f"C{side}", node, phase, flying))
        devices.append(Device(f"MN{side}", NMOS, (("d", node), ("g", gate), ("s", "IN"), ("b", body)),
                              nmos["width"], nmos["length"], nmos["fingers"], well))
        devices.append(Device(f"MP{side}", PMOS, (("d", node), ("g", other), ("s", "OUT"), ("b", "OUT")),
                              pmos["width"], pmos["length"], pmos["fingers"]))
    ports, probes = ("IN", "OUT", "CKA", "CKB"), ("N1", "N2")
    if drive != "cross":
        booster = sizing["booster"]
        capacitor = booster["capacitor"]
        kicks = {"phases": ("CKA", "CKB"), "doubler": ("BA", "BB")}[drive]
        for node, other, kick in (("GA", "GB", kicks[0]), ("GB", "GA", kicks[1])):
            body = other if booster["body"] == "gate" else "IN"
            devices.append(_capacitor(f"C{node}", node, kick, capacitor))
            devices.append(Device(f"M{node}", NMOS, (("d", node), ("g", other), ("s", "IN"), ("b", body)),
                                  booster["nmos_width"], booster["length"], booster["fingers"], well))
        ports = ports + kicks if drive == "doubler" else ports
        probes = probes + ("GA", "GB")
    return Cell("stage", ports, tuple(devices), probes=probes)


def moscap(capacitor, unit, table):
    """The MOS capacitor under one unit of a flying capacitor: an NMOS with its gate on the top plate's node and
    its drain, source and body on the bottom plate's net, in an isolated p-well."""
    top, bottom = capacitor.net("top"), capacitor.net("bottom")
    # Put the deep n-well on the bottom plate too. Its p-well then has no junction across it, and only the deep
    # n-well's junction to the substrate is switched by the phase, as one more load on the plate's driver.
    return Device(moscap_name(capacitor, unit), NMOS, (("d", bottom), ("g", top), ("s", bottom), ("b", bottom)),
                  table["width"], table["length"], table["fingers"], bottom)


def moscap_name(capacitor, unit):
    return f"M{capacitor.name}_{unit}"


def _moscap_stage(stage, table):
    """Stage 2's own cell: the stage with a MOS capacitor under each unit of its flying capacitors, whose bias
    stays near 2 x VIN, where stage 1's sees VIN alone."""
    flying = [device for device in stage.devices if device.kind == "mim" and device.net("top") in ("N1", "N2")]
    added = tuple(moscap(capacitor, unit, table) for capacitor in flying for unit in range(capacitor.count))
    return dataclasses.replace(stage, name="stage2", devices=stage.devices + added)


def _inverter(name, size, source, target, body, pmos_body):
    well = "VIN" if body == "gate" else ""
    return (Device(f"MN{name}", NMOS, (("d", target), ("g", source), ("s", "VSS"), ("b", source if body == "gate" else "VSS")),
                   size["nmos_width"], size["length"], size["fingers"], well),
            Device(f"MP{name}", PMOS, (("d", target), ("g", source), ("s", "VIN"), ("b", source if pmos_body == "gate" else "VIN")),
                   size["pmos_width"], size["length"], size["fingers"]))


def _pump(sizing, second="stage"):
    """Two stages and their clock buffers, powered from VIN, with the booster clocks where the stage has them;
    second names the cell of stage 2."""
    buffer = sizing["buffer"]
    drive = sizing.get("gate_drive", "cross")
    # Give both phase chains three inverters, so PHA and PHB are skewed by the
    # delay of X1 alone; a wider skew lets both flying nodes of a stage sit high
    # together and discharge back through the NMOS switches.
    chain = (("X0", "first", "CLK", "CK0"), ("X1", "second", "CK0", "CKI"),
             ("A0", "second", "CK0", "A0"), ("A1", "middle", "A0", "A1"), ("A2", "last", "A1", "PHA"),
             ("B0", "second", "CKI", "B0"), ("B1", "middle", "B0", "B1"), ("B2", "last", "B1", "PHB"))
    if "taper" in buffer:
        # Put two inverters between the minimum inverter and the chains, so it
        # drives one small gate rather than both second-size inverters; the
        # second of them, which feeds both chains, may have a size of its own
        branch = "branch" if "branch" in buffer else "second"
        chain = (("X0", "first", "CLK", "CK0"), ("T1", "taper", "CK0", "CKS"), ("T2", branch, "CKS", "CKT"),
                 *((name, size, "CKT" if source == "CK0" else source, target) for name, size, source, target in chain[1:]))
    bodies = sizing["buffer_nmos_body"], sizing["buffer_pmos_body"]
    plate_gate = sizing.get("plate_gate", "vin")
    if sizing.get("middle_input", "phase") == "plate":
        # Take the middle inverters' inputs from the doubler plates, the nodes that the
        # pre-drivers on VB follow, so that each plate driver's PMOS turns on only after
        # its NMOS has turned off
        chain = tuple((name, size, {"A1": "DB", "B1": "DA"}.get(target, source), target) for name, size, source, target in chain)
    devices = [device for name, size, source, target in chain
               if not (plate_gate == "vb" and size == "last")
               for device in _inverter(name, buffer[size], source, target, *bodies)]
    if plate_gate == "vb":
        devices += _plate_drivers(sizing)
    stage1 = [("IN", "VIN"), ("OUT", "V1"), ("CKA", "PHA"), ("CKB", "PHB")]
    stage2 = [("IN", "V1"), ("OUT", "VOUT"), ("CKA", "PHB"), ("CKB", "PHA")]
    probes = ["V1", "PHA", "PHB", "XS1.N1", "XS1.N2", "XS2.N1", "XS2.N2"]
    if drive != "cross":
        probes += ["XS1.GA", "XS1.GB", "XS2.GA", "XS2.GB"]
    if drive == "doubler":
        devices += _doubler(sizing)
        if sizing["doubler"].get("drive", "phases") == "own":
            # Drive the doubler from inverters beside the last phase inverters, so its
            # plates leave PHA and PHB and its clocks keep step with them
            devices += [*_inverter("DA", buffer["doubler"], "A0", "DA", *bodies), *_inverter("DB", buffer["doubler"], "B0", "DB", *bodies)]
        elif sizing["doubler"].get("drive", "phases") == "early":
            # Drive the doubler one inverter earlier, beside A0 and B0, so that each doubler
            # node is in step with the phase input that the level shifter beside it takes
            devices += [*_inverter("DA", buffer["doubler"], "CKI", "DA", *bodies),
                        *_inverter("DB", buffer["doubler"], "CKT" if "taper" in buffer else "CK0", "DB", *bodies)]
        stage1 += [("BA", "QA"), ("BB", "QB")]
        stage2 += [("BA", "QB"), ("BB", "QA")]
        probes += ["VB", "QA", "QB", "DN1", "DN2"]
        if plate_gate == "vb":
            probes += ["AN", "BN"]
    if "startup" in sizing:
        middles = {device.net("d"): device.net("g") for device in devices if device.name in ("MNA1", "MNB1")}
        devices += _startup_mode(sizing["startup"], middles)
        probes += ["SU", "VQ"]
    if sizing.get("assist", "none") == "bypass":
        bypass = sizing["bypass"]
        # Precharge V1 from VIN while VOUT is low; VOUT on the gate turns it off once pumped
        devices.append(Device("MPE", PMOS, (("d", "V1"), ("g", "VOUT"), ("s", "VIN"), ("b", "V1")),
                              bypass["width"], bypass["length"], bypass["fingers"]))
    stages = (Instance("XS1", "stage", tuple(stage1)), Instance("XS2", second, tuple(stage2)))
    return Cell("pump2", ("VIN", "CLK", "VOUT", "VSS"), tuple(devices), stages, tuple(probes))


def _doubler(sizing):
    """A small cross-coupled doubler from VIN to VB, and two inverters on VB that
    level-shift its flying nodes into the booster clocks QA and QB (0 V to VB)."""
    doubler, boost = sizing["doubler"], sizing["buffer"]["boost"]
    flying, reservoir = doubler["flying"], doubler["reservoir"]
    plates = _doubler_plates(doubler)
    devices = []
    boosted = doubler.get("gate", "cross") == "boosted"
    for (node, other), phase in zip((("DN1", "DN2"), ("DN2", "DN1")), plates):
        side = node[-1]
        body = other if doubler["body"] == "gate" else "VIN"
        # A boosted doubler NMOS takes its gate from a booster node of its own, kicked by the
        # booster clock that is high while its plate is low, so it sees about VB - VIN more drive
        gate = f"GD{side}" if boosted else other
        devices.append(_capacitor(f"CD{side}", node, phase, flying))
        devices.append(Device(f"MND{side}", NMOS, (("d", node), ("g", gate), ("s", "VIN"), ("b", body)),
                              doubler["nmos_width"], doubler["length"], doubler["fingers"], "VIN"))
        devices.append(Device(f"MPD{side}", PMOS, (("d", node), ("g", other), ("s", "VB"), ("b", "VB")),
                              doubler["pmos_width"], doubler["length"], doubler["fingers"]))
    devices.append(_capacitor("CVB", "VB", "VSS", reservoir))
    if boosted:
        booster = sizing["booster"]
        for node, other, kick in (("GD1", "GD2", "QB"), ("GD2", "GD1", "QA")):
            devices.append(_capacitor(f"C{node}", node, kick, booster["capacitor"]))
            devices.append(Device(f"M{node}", NMOS, (("d", node), ("g", other), ("s", "VIN"), ("b", "VIN")),
                                  booster["nmos_width"], booster["length"], booster["fingers"], "VB"))
    # The inverters' NMOS keep their bodies on VSS: a gate-tied body would conduct at the low input level, VIN
    if sizing.get("boost_chain", 1) == 1:
        pairs = (("QB", "DN1", boost), ("QA", "DN2", boost))
    else:
        # Put a small inverter ahead of each booster-clock inverter, so that the weak pull-up
        # of a doubler-node input (VB - VIN of drive) loads only one small gate
        first = sizing["buffer"]["boost_first"]
        pairs = (("QAI", "DN1", first), ("QBI", "DN2", first), ("QA", "QAI", boost), ("QB", "QBI", boost))
    for target, source, size in pairs:
        devices += _vb_inverter(target, size, source, target, _split(sizing, source), sizing.get("vb_nmos_stack", 1))
    return devices


def _split(sizing, source):
    """The NMOS gate of a level shifter whose PMOS gate is the doubler node source: a node that
    swings 0 V to VIN in step with it (the plate under it, or with the early drive the phase
    inverter beside that plate's driver), so that the NMOS is off while the PMOS pulls up.
    None where VB inverters take one input."""
    if sizing.get("vb_input", "node") != "split" or source not in ("DN1", "DN2"):
        return None
    doubler = sizing["doubler"]
    plates = ("A0", "B0") if doubler.get("drive", "phases") == "early" else _doubler_plates(doubler)
    return dict(zip(("DN1", "DN2"), plates))[source]


def _doubler_plates(doubler):
    """The bottom plates under the doubler nodes DN1 and DN2."""
    return ("PHA", "PHB") if doubler.get("drive", "phases") == "phases" else ("DB", "DA")


def _fet_pair(name, nmos, pmos, size):
    """An NMOS and a PMOS of one size table, each given as (drain, gate, source, body)."""
    pins = ("d", "g", "s", "b")
    return [Device(f"{name}N", NMOS, tuple(zip(pins, nmos)), size["nmos_width"], size["length"], size["fingers"]),
            Device(f"{name}P", PMOS, tuple(zip(pins, pmos)), size["pmos_width"], size["length"], size["fingers"])]


def _startup_mode(startup, middles):
    """Extra plate drivers that are on only while VOUT is below about 2 x VIN.

    Three equal diode-connected PMOS divide VOUT, so VQ is VOUT / 3, and a Schmitt trigger on
    VIN compares it with its upper switching point, near 2 x VIN / 3. Its output SU is high at start-up,
    when every node is at 0 V, and falls once VOUT has passed about 2 x VIN. A NAND and a NOR
    per phase hold the extra drivers' gates off while SU is low, so that they switch nothing
    once VOUT has settled."""
    divider, trigger, gates, drivers = startup["divider"], startup["trigger"], startup["gates"], startup["drivers"]
    devices = []

    # Divider, each PMOS in an n-well of its own tied to its source, so that the three are alike
    taps = ("VOUT", "VT1", "VQ", "VSS")
    for index, (top, bottom) in enumerate(zip(taps, taps[1:]), 1):
        devices.append(Device(f"MV{index}", PMOS, (("d", bottom), ("g", bottom), ("s", top), ("b", top)),
                              divider["width"], divider["length"], divider["fingers"]))

    # Schmitt trigger; the feedback devices move its switching point away from the side it is on
    devices += _fet_pair("MS1", ("SN", "VQ", "VSS", "VSS"), ("SP", "VQ", "VIN", "VIN"), trigger)
    devices += _fet_pair("MS2", ("SU", "VQ", "SN", "VSS"), ("SU", "VQ", "SP", "VIN"), trigger)
    devices += _fet_pair("MSF", ("SN", "SU", "VIN", "VSS"), ("SP", "SU", "VSS", "VIN"), trigger)
    devices += _fet_pair("MSI", ("SUB", "SU", "VSS", "VSS"), ("SUB", "SU", "VIN", "VIN"), trigger)

    # Per phase: NAND for the extra PMOS gate, NOR for the extra NMOS gate, then the extra drivers
    for side, phase in (("A", "PHA"), ("B", "PHB")):
        source = middles[f"{side}1"]
        nand, nor = f"XP{side}", f"XN{side}"
        devices += _fet_pair(f"MGA{side}", (nand, source, f"GN{side}", "VSS"), (nand, source, "VIN", "VIN"), gates)
        devices += _fet_pair(f"MGB{side}", (f"GN{side}", "SU", "VSS", "VSS"), (nand, "SU", "VIN", "VIN"), gates)
        devices += _fet_pair(f"MGC{side}", (nor, source, "VSS", "VSS"), (f"GP{side}", source, "VIN", "VIN"), gates)
        devices += _fet_pair(f"MGD{side}", (nor, "SUB", "VSS", "VSS"), (nor, "SUB", f"GP{side}", "VIN"), gates)
        devices += _fet_pair(f"MX{side}", (phase, nor, "VSS", "VSS"), (phase, nand, "VIN", "VIN"), drivers)
    return devices


def _vb_inverter(name, size, source, target, nmos_gate=None, stack=1):
    """An inverter on VB with its bodies on its sources, because a gate-tied p-well under a gate at VB is forward-biased.

    With stack = 2 its NMOS is two in series, which leak far less than one while their gate
    rests near VIN and still pull down hard with it at VB."""
    gate = nmos_gate or source
    devices = [Device(f"MP{name}", PMOS, (("d", target), ("g", source), ("s", "VB"), ("b", "VB")),
                      size["pmos_width"], size["length"], size["fingers"])]
    if stack == 1:
        devices.insert(0, Device(f"MN{name}", NMOS, (("d", target), ("g", gate), ("s", "VSS"), ("b", "VSS")),
                                 size["nmos_width"], size["length"], size["fingers"]))
    else:
        devices[:0] = [Device(f"MN{name}", NMOS, (("d", target), ("g", gate), ("s", f"{name}S"), ("b", "VSS")),
                              size["nmos_width"], size["length"], size["fingers"]),
                       Device(f"MS{name}", NMOS, (("d", f"{name}S"), ("g", gate), ("s", "VSS"), ("b", "VSS")),
                              size["nmos_width"], size["length"], size["fingers"])]
    return devices


def _plate_drivers(sizing):
    """Last inverters whose NMOS gates swing 0 V to VB from pre-drivers on VB (AN, BN), while their
    PMOS gates keep the VIN-level middle outputs (A1, B1), because a PMOS whose source is VIN gains
    nothing from a gate above VIN."""
    buffer = sizing["buffer"]
    last, predriver = buffer["last"], buffer["predriver"]
    # Take each pre-driver's input from a node that swings to VB and is in phase with the other middle input
    sources = {"A": "DN1", "B": "DN2"} if sizing.get("boost_chain", 1) == 1 else {"A": "QBI", "B": "QAI"}
    devices = []
    for side, phase in (("A", "PHA"), ("B", "PHB")):
        middle, gate = f"{side}1", f"{side}N"
        devices += _vb_inverter(gate, predriver, sources[side], gate, _split(sizing, sources[side]), sizing.get("vb_nmos_stack", 1))
        # A gate-tied NMOS body follows the VIN-level middle output, so it is never forward-biased beyond VIN
        gate_body = sizing["buffer_nmos_body"] == "gate"
        devices.append(Device(f"MN{side}2", NMOS, (("d", phase), ("g", gate), ("s", "VSS"), ("b", middle if gate_body else "VSS")),
                              last["nmos_width"], last["length"], last["fingers"], "VIN" if gate_body else ""))
        devices.append(Device(f"MP{side}2", PMOS, (("d", phase), ("g", middle), ("s", "VIN"),
                                                   ("b", middle if sizing["buffer_pmos_body"] == "gate" else "VIN")),
                              last["pmos_width"], last["length"], last["fingers"]))
    return devices


def ideal_multiples(design):
    """Node voltages of an unloaded ideal pump with CLK low, so PHA low and PHB high, as multiples of VIN."""
    state = {"V1": 2, "VOUT": 3, "XS1.N1": 1, "XS1.N2": 2, "XS2.N1": 3, "XS2.N2": 2}
    if design.sizing.get("gate_drive", "cross") == "doubler":
        state["VB"] = 2
    return state


def ideal_state(design):
    """Node voltages of an unloaded ideal pump with CLK low, so PHA low and PHB high."""
    vin = design.request["vin"]
    return {net: multiple * vin for net, multiple in ideal_multiples(design).items()}
