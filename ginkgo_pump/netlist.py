"""Netlists and benches"""

import os
from pathlib import Path

import jinja2

from ginkgo_pump import design as designs
from ginkgo_pump import layout
from ginkgo_pump import source as photodiode
from ginkgo_pump import wells

TEMPLATES = Path(__file__).parent / "templates"
BENCHES = ("steady", "startup", "leak")
STARTUP_PERIODS = 750
CHECK_PERIODS = 25
STALL_PERIODS = 100
STALL_FRACTION = 0.02
VB_FLOOR = 1.3
SETTLE_WINDOWS = 25
SETTLE_BUDGET = 50
# Source voltages searched for the maximum power, as fractions of the open circuit, so that the search
# covers the maximum power point at any input from 0.3 V to 0.5 V
MPP_FRACTIONS = [f"{permille / 1000:.3f}" for permille in range(600, 981, 5)]


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def ordered(block, cell):
    """The cells that cell uses, each before its user."""
    found = []
    for instance in cell.instances:
        for used in ordered(block, block.cell(instance.cell)):
            if used not in found:
                found.append(used)
    return [*found, cell]


def connections(block, instance):
    """An instance's nets in its cell's port order."""
    pins = dict(instance.pins)
    ports = block.cell(instance.cell).ports
    if set(pins) != set(ports):
        raise designs.DesignError(f"{instance.name} connects {sorted(pins)}, but {instance.cell} has ports {list(ports)}")
    return [pins[port] for port in ports]


def cell_netlist(block, name, source="designs/pump2.toml"):
    """The schematic netlist of one cell and every cell it uses."""
    template = environment().get_template("cells.spice.j2")
    return template.render(title=f"{name} schematic", source=source, cells=ordered(block, block.cell(name)),
                           nets=lambda instance: connections(block, instance))


def bench_deck(block, bench, source="designs/pump2.toml", mpp_fractions=MPP_FRACTIONS,
               netlist="../build/netlist/pump2.spice", junctions=None):
    """One of the sign-off benches of pump2; mpp_fractions are the fractions of the open circuit searched for its
    maximum power, netlist is the pump2 netlist as seen from the folder the deck runs in, and junctions, where
    given, are (the well junctions, the reason where there are none) in place of the plan's."""
    multiples = designs.ideal_multiples(block)
    probes = block.cell("pump2").probes
    junctions, reason = well_junctions(block) if junctions is None else junctions
    template = environment().get_template(f"{bench}.sp.j2")
    return template.render(source=source, request=block.request, bench=block.bench, multiples=multiples,
                           photodiode=photodiode, startup_periods=STARTUP_PERIODS, check_periods=CHECK_PERIODS,
                           stall_periods=STALL_PERIODS, stall_fraction=STALL_FRACTION, vb_floor=VB_FLOOR,
                           settle_windows=SETTLE_WINDOWS, settle_budget=SETTLE_BUDGET,
                           mpp_fractions=mpp_fractions, netlist=netlist, vb="VB" in probes, mode="SU" in probes,
                           wells=wells.deck_lines(junctions), rearm=wells.rearm_lines(junctions), unwelled=reason)


def well_junctions(block):
    """The drawn wells' junctions, or none and the reason where the floorplan does not draw the design,
    as for the start-up study's earlier topologies, whose benches run on the schematic alone."""
    try:
        return wells.junctions(block), ""
    except wells.WellError:
        raise
    except layout.LayoutError as error:
        return [], str(error)


def write(block, folder, source="designs/pump2.toml", benches_at="benches"):
    """Write every cell netlist into folder/netlist and every bench into folder/benches.

    The benches include the netlist by its path from benches_at, the folder they will run in:
    the committed copies run in benches/, and a study's in its own folder.
    """
    folder = Path(folder)
    include = os.path.relpath(folder / "netlist" / "pump2.spice", benches_at)
    written = []
    for cell in block.cells:
        path = folder / "netlist" / f"{cell.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell_netlist(block, cell.name, source))
        written.append(path)
    for bench in BENCHES:
        path = folder / "benches" / f"{bench}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(bench_deck(block, bench, source, netlist=include))
        written.append(path)
    return written
