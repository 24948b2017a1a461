"""Per-net wiring report"""

import collections
import dataclasses
import math
import re
from pathlib import Path

from ginkgo_pump import design as designs
from ginkgo_pump import netlist, ngspice, physics, wells

TOP = "pump2"
GROUNDS = ("0", "vss", "vsubs")
STAGE_SUPPLIES = ("IN", "OUT")
THRESHOLD = 5e-15
CLOCK = 5e6
PERIODS = 100
WINDOW = 10
CORNER = "tt"
CELSIUS = 27.0
# Top-level nodes of the probe deck for the block's ports, as the benches name them
TERMINALS = {port.lower(): node for port, node in wells.PORT_NODES.items()}
FET_MODELS = "continuous/models_fet.spice"
CAP_PARAMETERS = "continuous/parameters_cap_nom.spice"
MIM_AREA = "sw_cap_mim_ca"
MIM_GROWTH = "sw_cap_mim_dw"
SWING_HEADER = "net,swing_v"
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class WiringError(ValueError):
    """An extraction, kit file or swing table that the report cannot read, or that disagree."""


@dataclasses.dataclass(frozen=True)
class Extraction:
    path: Path
    ports: tuple
    nodes: dict
    ground: dict
    couplings: dict

    def wired(self):
        """Every net with wiring capacitance, ground aside."""
        found = set(self.ground)
        for pair in self.couplings:
            found |= set(pair)
        return found - set(GROUNDS)

    def coupled(self, net):
        """Each other net's capacitance to net, largest first."""
        found = [(b if a == net else a, farads) for (a, b), farads in self.couplings.items() if net in (a, b)]
        return sorted(found, key=lambda item: (-item[1], item[0]))

    def total(self, net):
        return self.ground.get(net, 0.0) + sum(farads for _, farads in self.coupled(net))


@dataclasses.dataclass(frozen=True)
class Kit:
    oxide: dict
    mim_area: float
    mim_growth: float

    def mim(self, device):
        """A MIM capacitor's value as the kit's model takes it, each side of a unit grown by the kit's edge term."""
        return self.mim_area * (device.width + self.mim_growth) * (device.length + self.mim_growth) * device.count

    def gate(self, device):
        return self.oxide[device.model] * device.width * device.length * device.count


@dataclasses.dataclass(frozen=True)
class Schematic:
    nets: frozenset
    load: dict
    domain: dict


@dataclasses.dataclass(frozen=True)
class Row:
    net: str
    domain: str
    swing: float
    ground: float
    couplings: tuple
    total: float
    load: float
    power: float


def net_name(node):
    """The net of one of Magic's pieces (NET__label0xt3) in lower case."""
    return node.lower().split("__")[0]


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


# extraction

def read_extraction(path, cell=TOP):
    """The wiring capacitors of cell in an extracted netlist, summed per net and per pair of nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such extraction; run `signoff extract signoff/pump2.toml {cell}` first") from None
    lines = _statements(text)
    heads = [index for index, (_, line) in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if not heads:
        raise WiringError(f"{path}: no .subckt {cell}")

    # Read the cell's lines up to its .ends
    ports = tuple(word.lower() for word in lines[heads[0]][1].split()[2:])
    nodes = collections.defaultdict(set)
    ground, couplings = collections.Counter(), collections.Counter()
    for number, line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            break
        if kind == "X":
            pins = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "CR" and len(words) >= 4:
            pins = words[1:3]
        else:
            raise WiringError(f"{path}:{number}: unread line: {line.strip()}")
        for node in pins:
            nodes[net_name(node)].add(node)
        if kind != "C":
            continue

        # Sum the capacitor into its nets
        try:
            value = farads(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: unreadable capacitor value {words[3]!r}: {line.strip()}") from None
        a, b = sorted(net_name(node) for node in pins)
        # Drop a capacitor between two pieces of one net, or of ground, because no swing charges it
        if a == b or (a in GROUNDS and b in GROUNDS):
            continue
        if a in GROUNDS or b in GROUNDS:
            ground[b if a in GROUNDS else a] += value
        else:
            couplings[a, b] += value
    else:
        raise WiringError(f"{path}: .subckt {cell} has no .ends")
    extraction = Extraction(path, ports, {net: tuple(sorted(found)) for net, found in nodes.items()}, dict(ground), dict(couplings))
    if not extraction.wired():
        raise WiringError(f"{path}: .subckt {cell} has no wiring capacitors")
    return extraction


def _statements(text):
    """Each line with its continuations, and the number of its first line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


# kit

def read_kit(folder):
    """Oxide capacitance per area of the two transistors and the MIM capacitor's terms, from the kit's model files."""
    folder = Path(folder)
    models = _read(folder / FET_MODELS)
    oxide = {}
    for model in (designs.NMOS, designs.PMOS):
        body = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\s+{model}\b", models, re.M | re.S | re.I)
        if not body:
            raise WiringError(f"{folder / FET_MODELS}: no .subckt {model}")
        lines = [line for line in body.group(0).splitlines() if not line.lstrip().startswith("*")]
        thickness = _one(lines, "toxe", folder / FET_MODELS, model)
        permittivity = _one(lines, "epsrox", folder / FET_MODELS, model)
        # Oxide capacitance per um2
        oxide[model] = permittivity * physics.VACUUM_PERMITTIVITY / thickness * 1e-12
    parameters = _read(folder / CAP_PARAMETERS)
    area = _parameter(parameters, MIM_AREA, folder / CAP_PARAMETERS)
    # Take the edge term in um, because the kit gives it in metres and adds it to W and L in um
    growth = _parameter(parameters, MIM_GROWTH, folder / CAP_PARAMETERS) * 1e6
    return Kit(oxide, area, growth)


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such kit file") from None


def _one(lines, key, path, model):
    """The one value of key in a model's bins, which must agree."""
    found = {word for line in lines for word in re.findall(rf"\b{key}\s*=\s*(\S+)", line, re.I)}
    if len(found) != 1:
        raise WiringError(f"{path}: {model} has {len(found)} values of {key} ({', '.join(sorted(found)) or 'none'}), not one")
    try:
        return physics.finite(float(found.pop()), f"{model} {key}")
    except (ValueError, physics.ModelDomainError):
        raise WiringError(f"{path}: {model} has an unreadable {key}") from None


def _parameter(text, name, path):
    """A parameter's nominal value, the leading number of its expression."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{?\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)", text, re.M)
    if not match:
        raise WiringError(f"{path}: no .param {name}")
    try:
        return physics.finite(float(match.group(1)), name)
    except (ValueError, physics.ModelDomainError):
        raise WiringError(f"{path}: unreadable .param {name}") from None


# schematic

def placed(block, top=TOP):
    """Every device of the top cell and of the cells it places, each terminal on its net as the extraction names it."""
    cell = block.cell(top)
    found = [(device, {terminal: net.lower() for terminal, net in device.pins}) for device in cell.devices]
    for instance in cell.instances:
        inner = block.cell(instance.cell)
        if inner.instances:
            raise WiringError(f"{instance.cell} places cells of its own, which the report does not name")
        ports = dict(instance.pins)
        for device in inner.devices:
            nets = {terminal: (ports[net] if net in ports else f"{instance.name}_{net}").lower() for terminal, net in device.pins}
            found.append((device, nets))
    return found


def schematic(block, kit, top=TOP):
    """Each net's device load and supply domain.

    A net is on the stage supply when it lies inside a stage or on a stage's IN or OUT
    port. Otherwise it is on VB when it is VB or a PMOS whose source is VB drives it, and
    on VIN when it is CLK or a PMOS whose source is VIN drives it. Any other net has none.
    """
    cell = block.cell(top)
    devices = placed(block, top)
    nets = {net.lower() for net in cell.nets()} | {net for _, pins in devices for net in pins.values()}

    # Gate and plate capacitance per net
    load = collections.Counter()
    for device, pins in devices:
        if device.kind == "mim":
            load[pins["top"]] += kit.mim(device)
            load[pins["bottom"]] += kit.mim(device)
        else:
            load[pins["g"]] += kit.gate(device)

    # Supply domain per net
    stage = set()
    for instance in cell.instances:
        inner = block.cell(instance.cell)
        stage |= {f"{instance.name}_{net}".lower() for net in inner.nets() if net not in inner.ports}
        stage |= {net.lower() for port, net in instance.pins if port in STAGE_SUPPLIES}
    sources = collections.defaultdict(set)
    for device, pins in devices:
        if device.kind == "pmos":
            sources[pins["d"]].add(pins["s"])
    domain = {}
    for net in nets:
        if net in stage:
            domain[net] = "stage"
        elif net == "vb" or "vb" in sources[net]:
            domain[net] = "VB"
        elif net == "clk" or "vin" in sources[net]:
            domain[net] = "VIN"
        else:
            domain[net] = "none"
    return Schematic(frozenset(nets), {net: load.get(net, 0.0) for net in nets}, domain)


# swing

def swing_deck(block, extraction, library, clock=CLOCK, periods=PERIODS, window=WINDOW, corner=CORNER, celsius=CELSIUS, cell=TOP):
    """The probe deck and its measures, each measure's name with its net."""
    if set(extraction.ports) != set(TERMINALS):
        raise WiringError(f"{extraction.path}: ports {' '.join(extraction.ports)}, not {' '.join(TERMINALS)}")
    if not 0 < window < periods:
        raise WiringError(f"the swing window of {window} periods must lie inside the run of {periods}")

    # Name each net's node as the deck sees it
    def node(net):
        if net in TERMINALS:
            return TERMINALS[net]
        if net not in extraction.nodes:
            raise WiringError(f"{extraction.path}: no net {net} to start from")
        return f"xdut.{net if net in extraction.nodes[net] else extraction.nodes[net][0]}"

    nets = sorted(net for net in extraction.nodes if net not in GROUNDS)
    found = wells.junctions(block)
    probes = [(f"pp{index}", node(net)) for index, net in enumerate(nets)]
    fraction = block.bench["start_fraction"]
    start = [(node(key.replace(".", "_").lower()), fraction * volts) for key, volts in designs.ideal_state(block).items()]
    period = 1 / clock
    request = block.request
    text = netlist.environment().get_template("wiring.sp.j2").render(
        cell=cell, source=extraction.path, library=library, corner=corner, celsius=f"{celsius:g}",
        netlist=extraction.path.resolve(), vin=request["vin"], high=period / 2 - 5e-9, period=period,
        terminals=[TERMINALS[port] for port in extraction.ports], cload=request["cload"], iload=request["iload"],
        fraction=fraction, start=start, probes=probes, stop=periods * period, begin=(periods - window) * period,
        junctions=wells.deck_lines(found), mend=wells.rearm_lines(found))
    return text, dict(zip((name for name, _ in probes), nets))


def measure_swings(block, extraction, folder, library, clock=CLOCK, periods=PERIODS, window=WINDOW):
    """Each net's peak-to-peak swing over the last window periods of a run of the extracted block."""
    text, names = swing_deck(block, extraction, library, clock, periods, window)
    run = ngspice.run(text, folder, "swing.sp")
    if run.errors:
        raise ngspice.RunError(f"ngspice reported {run.errors[0]!r}", run.deck, run.log_path)
    return {net: run.value(name) for name, net in names.items()}, run


def read_swings(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such swing table") from None
    rows = [(number, line.strip()) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not rows or rows[0][1] != SWING_HEADER:
        raise WiringError(f"{path}: the swing table must begin with the line {SWING_HEADER}")
    swings = {}
    for number, line in rows[1:]:
        words = line.split(",")
        try:
            if len(words) != 2:
                raise ValueError(line)
            volts = physics.finite(float(words[1]), "swing")
        except (ValueError, physics.ModelDomainError):
            raise WiringError(f"{path}:{number}: unreadable swing line: {line}") from None
        if volts < 0 or words[0].strip().lower() in swings:
            raise WiringError(f"{path}:{number}: a negative or repeated swing: {line}")
        swings[words[0].strip().lower()] = volts
    return swings


def write_swings(swings, path, about):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {line}" for line in about] + [SWING_HEADER] + [f"{net},{volts:.6g}" for net, volts in sorted(swings.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


# report

def report(extraction, swings, plan, clock=CLOCK, threshold=THRESHOLD):
    """One row per net with wiring, largest wiring first; refuse nets that the three sources do not share."""
    wired = extraction.wired()
    extra = sorted(set(swings) - set(extraction.nodes))
    if extra:
        raise WiringError(f"the swing table names nets that {extraction.path} lacks: {', '.join(extra)}")
    unswung = sorted(wired - set(swings))
    if unswung:
        raise WiringError(f"the swing table has no swing for nets with wiring: {', '.join(unswung)}")
    unknown = sorted(wired - plan.nets)
    if unknown:
        raise WiringError(f"{extraction.path} has nets that the schematic lacks: {', '.join(unknown)}")
    rows = []
    for net in wired:
        total = extraction.total(net)
        rows.append(Row(net, plan.domain[net], swings[net], extraction.ground.get(net, 0.0),
                        tuple((other, value) for other, value in extraction.coupled(net) if value >= threshold),
                        total, plan.load[net], total * swings[net] ** 2 * clock))
    return sorted(rows, key=lambda row: (-row.total, row.net))


def table(rows, threshold=THRESHOLD):
    """The rows as a markdown table."""
    lines = [f"| net | domain | swing (V) | to ground (fF) | couplings of at least {threshold * 1e15:g} fF (fF) "
             "| wiring (fF) | device load (fF) | C·V²·f (uW) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        couplings = ", ".join(f"{other.upper()} {value * 1e15:.1f}" for other, value in row.couplings) or "none"
        lines.append(f"| {row.net.upper()} | {row.domain} | {row.swing:.3f} | {row.ground * 1e15:.1f} | {couplings} "
                     f"| {row.total * 1e15:.1f} | {row.load * 1e15:.1f} | {row.power * 1e6:.3f} |")
    return lines


def notes(kit, clock):
    """What each column counts."""
    gates = ", ".join(f"{model.split('__')[-1]} {value * 1e15:.2f} fF/um2" for model, value in kit.oxide.items())
    return [f"Wiring is the sum of the extraction's capacitors on the net's pieces. To ground counts those to "
            f"{', '.join(name.upper() for name in GROUNDS)}, and a coupling counts in full on each of its two nets.",
            f"Device load is the schematic's gate oxide capacitance, W x L x fingers x Cox from the kit's toxe and epsrox "
            f"({gates}), and every MIM capacitor with a plate on the net, {kit.mim_area * 1e15:.2f} fF/um2 of "
            f"(W + {kit.mim_growth:.2f} um) x (L + {kit.mim_growth:.2f} um) per unit as the kit's model takes it. "
            "Junction and overlap capacitance are not counted.",
            f"C·V²·f takes C as the whole wiring, to ground and to every other net, V as the swing and f as "
            f"{clock / 1e6:g} MHz."]
