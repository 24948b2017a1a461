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
MIM_SIDE = (2.0, 30.0)
BODIES = ("gate", "source")
DEEP_NWELLS = ("output",)
BUFFER_STAGES = ("first", "second", "middle", "last")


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
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML file ({error})") from None
    return describe(path.stem, data, str(path))


def describe(name, data, where="design"):
    for section in ("request", "sizing"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{where}: the [{section}] table is missing")
    request, sizing = data["request"], data["sizing"]
    kit = request.get("kit")
    if kit not in KITS:
        raise DesignError(f"{where}: kit {kit!r} is not on this machine; known kits: {', '.join(KITS)}")
    if request.get("stages") != 2:
        raise DesignError(f"{where}: only two-stage pumps are described, not stages = {request.get('stages')!r}")
    for key in ("vin", "fclk", "iload", "cload", "vout_min"):
        _positive(request, key, f"{where} [request]")
    if request["vout_min"] >= (request["stages"] + 1) * request["vin"]:
        raise DesignError(f"{where}: vout_min {request['vout_min']} V is not below {request['stages'] + 1} x vin; no such pump exists")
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
    for stage in BUFFER_STAGES:
        _check_fet(buffer, stage, MIN_NMOS_WIDTH, where, "nmos_width")
        _check_fet(buffer, stage, MIN_PMOS_WIDTH, where, "pmos_width")
    flying = _table(sizing, "flying", where)
    for key in ("width", "length"):
        _positive(flying, key, f"{where} [sizing.flying]")
        if not MIM_SIDE[0] <= flying[key] <= MIM_SIDE[1]:
            raise DesignError(f"{where}: flying capacitor unit {key} {flying[key]} um is outside {MIM_SIDE[0]} to {MIM_SIDE[1]} um")
    for key in ("columns", "rows"):
        if not isinstance(flying.get(key), int) or flying[key] < 1:
            raise DesignError(f"{where}: [sizing.flying] {key} must be a whole number of at least 1")
    bench = data.get("bench", {"start_fraction": 0.8})
    fraction = bench.get("start_fraction")
    if not isinstance(fraction, (int, float)) or not 0 < fraction < 1:
        raise DesignError(f"{where}: [bench] start_fraction must lie between 0 and 1")
    stage = _stage(sizing)
    return Design(name, request, sizing, bench, (stage, _pump(sizing)))


def _table(parent, key, where):
    if not isinstance(parent.get(key), dict):
        raise DesignError(f"{where}: the [sizing.{key}] table is missing")
    return parent[key]


def _positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: {key} must be a positive number, not {value!r}")


def _check_fet(parent, key, least_width, where, width_key):
    table = _table(parent, key, where)
    for name in (width_key, "length"):
        _positive(table, name, f"{where} [{key}]")
    if table["length"] < MIN_LENGTH:
        raise DesignError(f"{where}: [{key}] length {table['length']} um is below {MIN_LENGTH} um")
    if table[width_key] < least_width:
        raise DesignError(f"{where}: [{key}] {width_key} {table[width_key]} um is below {least_width} um, where the kit has no model")
    if not isinstance(table.get("fingers"), int) or table["fingers"] < 1:
        raise DesignError(f"{where}: [{key}] fingers must be a whole number of at least 1")


def _stage(sizing):
    """One cross-coupled stage: flying nodes N1 and N2, pumped from IN to OUT."""
    nmos, pmos, flying = sizing["nmos_switch"], sizing["pmos_switch"], sizing["flying"]
    well = "OUT"
    devices = []
    for node, other, phase in (("N1", "N2", "CKA"), ("N2", "N1", "CKB")):
        side = node[-1]
        body = other if sizing["nmos_body"] == "gate" else "IN"
        devices.append(Device(f"C{side}", MIM, (("top", node), ("bottom", phase)),
                              flying["width"], flying["length"], flying["columns"] * flying["rows"]))
        devices.append(Device(f"MN{side}", NMOS, (("d", node), ("g", other), ("s", "IN"), ("b", body)),
                              nmos["width"], nmos["length"], nmos["fingers"], well))
        devices.append(Device(f"MP{side}", PMOS, (("d", node), ("g", other), ("s", "OUT"), ("b", "OUT")),
                              pmos["width"], pmos["length"], pmos["fingers"]))
    return Cell("stage", ("IN", "OUT", "CKA", "CKB"), tuple(devices), probes=("N1", "N2"))


def _inverter(name, size, source, target, body, pmos_body):
    well = "VIN" if body == "gate" else ""
    return (Device(f"MN{name}", NMOS, (("d", target), ("g", source), ("s", "VSS"), ("b", source if body == "gate" else "VSS")),
                   size["nmos_width"], size["length"], size["fingers"], well),
            Device(f"MP{name}", PMOS, (("d", target), ("g", source), ("s", "VIN"), ("b", source if pmos_body == "gate" else "VIN")),
                   size["pmos_width"], size["length"], size["fingers"]))


def _pump(sizing):
    """Two stages and their clock buffers, all powered from VIN."""
    buffer = sizing["buffer"]
    # Give both phase chains three inverters, so PHA and PHB are skewed by the
    # delay of X1 alone; a wider skew lets both flying nodes of a stage sit high
    # together and discharge back through the NMOS switches.
    chain = (("X0", "first", "CLK", "CK0"), ("X1", "second", "CK0", "CKI"),
             ("A0", "second", "CK0", "A0"), ("A1", "middle", "A0", "A1"), ("A2", "last", "A1", "PHA"),
             ("B0", "second", "CKI", "B0"), ("B1", "middle", "B0", "B1"), ("B2", "last", "B1", "PHB"))
    bodies = sizing["buffer_nmos_body"], sizing["buffer_pmos_body"]
    devices = tuple(device for name, size, source, target in chain for device in _inverter(name, buffer[size], source, target, *bodies))
    stages = (Instance("XS1", "stage", (("IN", "VIN"), ("OUT", "V1"), ("CKA", "PHA"), ("CKB", "PHB"))),
              Instance("XS2", "stage", (("IN", "V1"), ("OUT", "VOUT"), ("CKA", "PHB"), ("CKB", "PHA"))))
    probes = ("V1", "PHA", "PHB", "XS1.N1", "XS1.N2", "XS2.N1", "XS2.N2")
    return Cell("pump2", ("VIN", "CLK", "VOUT", "VSS"), devices, stages, probes)


def ideal_state(design):
    """Node voltages of an unloaded ideal pump with CLK low, so PHA low and PHB high."""
    vin = design.request["vin"]
    return {"V1": 2 * vin, "VOUT": 3 * vin,
            "XS1.N1": vin, "XS1.N2": 2 * vin, "XS2.N1": 3 * vin, "XS2.N2": 2 * vin}
