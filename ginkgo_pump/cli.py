"""ginkgo-pump command"""

import argparse
import dataclasses
import sys
from pathlib import Path

from ginkgo_pump import design, executor, netlist, ngspice, physics, sizing, wiring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ginkgo-pump", description="Size and build charge pumps for photodiode harvesters.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("netlist", "write the cell netlists and the benches"),
                        ("layout", "write the Magic script and draw the layout"),
                        ("describe", "print the block's description")):
        command = commands.add_parser(name, help=about)
        command.add_argument("design", type=Path, help="design file, such as designs/pump2.toml")
        command.add_argument("--build", type=Path, default=Path("build"), help="folder for generated files")
        if name == "netlist":
            command.add_argument("--benches-at", type=Path, default=Path("benches"),
                                 help="folder the benches will run in, for their include of the netlist")
    fit = commands.add_parser("fit", help="fit the switch law and read the photodiode's emission by ngspice")
    fit.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    fit.add_argument("--corners", default="tt,ss,ff")
    fit.add_argument("--temperatures", default="-20,27,85", help="degrees C")
    fit.add_argument("--lengths", default="0.35", help="channel lengths in use, um")
    fit.add_argument("--kit", default="sky130")
    fit.add_argument("--table", type=Path, default=None, help="table to write (default: the package's own)")
    fit.add_argument("--build", type=Path, default=Path("build"), help="folder for the run folders")
    fit.add_argument("--scheduler", default=None, help="address of a Dask scheduler to run the fits on")
    solve = commands.add_parser("solve", help="solve the model's steady state and start-up at each corner")
    solve.add_argument("design", type=Path, help="design file, such as designs/pump2.toml")
    solve.add_argument("--corners", default="tt,ss,ff")
    solve.add_argument("--celsius", type=float, default=27.0)
    solve.add_argument("--parasitics", choices=("schematic", "extracted"), default="schematic",
                       help="device capacitances only, or with the extracted stage's wiring")
    solve.add_argument("--fits", type=Path, default=None, help="fit table (default: the package's own)")
    check = commands.add_parser("accuracy", help="compare the model with ngspice over the accuracy cases")
    check.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    check.add_argument("--cases", default="", help="comma-separated case names (default: every case)")
    check.add_argument("--corners", default="tt,ss,ff")
    check.add_argument("--report", type=Path, default=Path("doc/accuracy.md"))
    check.add_argument("--pending", type=Path, default=Path("signoff/pending"), help="pending list whose model misses are rewritten")
    check.add_argument("--build", type=Path, default=Path("build"))
    check.add_argument("--fits", type=Path, default=None)
    check.add_argument("--scheduler", default=None, help="address of a Dask scheduler to run the ngspice points on")
    size = commands.add_parser("size", help="size the least-area pump that meets a request at tt, ss and ff")
    size.add_argument("request", type=Path, help="request file, such as tests/cases/requests/pump2.toml")
    size.add_argument("--design", type=Path, default=None,
                      help="design file to write the sizing into (default: BUILD/sizing/NAME.toml)")
    size.add_argument("--jobs", type=int, default=2, help="model corners and ngspice runs at once, one thread each")
    size.add_argument("--scheduler", default=None, help="address of a Dask scheduler to run the ngspice checks on")
    size.add_argument("--rounds", type=int, default=sizing.ROUNDS, help="searches, each checked in ngspice")
    size.add_argument("--evaluations", type=int, default=sizing.EVALUATIONS, help="model points per search")
    size.add_argument("--accuracy", type=Path, default=Path("doc/accuracy.md"), help="accuracy report the margins start from")
    size.add_argument("--topology", type=Path, default=sizing.TOPOLOGY, help="connections and starting sizes")
    size.add_argument("--fits", type=Path, default=None)
    size.add_argument("--build", type=Path, default=Path("build"))
    wires = commands.add_parser("wiring", help="each net's wiring capacitance, device load, supply and C·V²·f from the extraction")
    wires.add_argument("design", type=Path, help="design file, such as designs/pump2.toml")
    wires.add_argument("--extracted", type=Path, default=None,
                       help="extracted netlist (default: BUILD/extracted/pump2.spice from signoff extract)")
    wires.add_argument("--swings", type=Path, default=None, help="saved swing table to read instead of running ngspice")
    wires.add_argument("--threshold", type=float, default=wiring.THRESHOLD * 1e15, help="smallest coupling listed, fF")
    wires.add_argument("--clock", type=float, default=wiring.CLOCK, help="clock of the swing run and of C·V²·f, Hz")
    wires.add_argument("--periods", type=int, default=wiring.PERIODS, help="clock periods the swing run lasts")
    wires.add_argument("--window", type=int, default=wiring.WINDOW, help="last periods the swing is measured over")
    wires.add_argument("--build", type=Path, default=Path("build"), help="folder for the run folder and the swing table")
    arguments = parser.parse_args(argv)

    if arguments.command == "size":
        return _size(arguments, argv)
    if arguments.command == "accuracy":
        return _accuracy(arguments, argv)
    if arguments.command == "fit":
        return _fit(arguments, argv)
    if arguments.command == "solve":
        return _solve(arguments)
    if arguments.command == "wiring":
        return _wiring(arguments, argv)

    try:
        block = design.load(arguments.design)
        if arguments.command == "netlist":
            for path in netlist.write(block, arguments.build, str(arguments.design), arguments.benches_at):
                print(f"wrote {path}")
        elif arguments.command == "layout":
            from ginkgo_pump import layout, pump_layout

            # The stage cells first, because pump2 places the cells that they leave
            stages = dict.fromkeys(instance.cell for instance in block.cell("pump2").instances)
            for path in [*(path for name in stages for path in layout.build(block, arguments.build, name, str(arguments.design))),
                         *pump_layout.build(block, arguments.build, source=str(arguments.design))]:
                print(f"wrote {path}")
        else:
            for cell in block.cells:
                print(f"{cell.name}: ports {' '.join(cell.ports)}; nets {' '.join(cell.nets())}")
                for device in cell.devices:
                    pins = " ".join(f"{terminal}={net}" for terminal, net in device.pins)
                    print(f"  {device.name} {device.model} {pins} W={device.width} L={device.length} x{device.count}"
                          + (f" well={device.well}" if device.well else ""))
                for instance in cell.instances:
                    print(f"  {instance.name} {instance.cell} " + " ".join(f"{port}={net}" for port, net in instance.pins))
    except design.DesignError as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    return 0


def _fit(arguments, argv):
    from ginkgo_pump import devices

    table = arguments.table or devices.DEFAULT_TABLE
    command = "ginkgo-pump " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        corners = _list(arguments.corners, str)
        temperatures = _list(arguments.temperatures, float)
        lengths = _list(arguments.lengths, float)
        fits, sources, bodies = devices.fit(devices.KINDS, devices.BODIES, lengths, corners, temperatures, arguments.jobs,
                                            arguments.build / "fits", kit=arguments.kit, scheduler=arguments.scheduler)
        devices.write_table(fits, sources, table, command, bodies)
    except (devices.FitError, executor.ExecutorError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    print(f"wrote {table}")
    return 0


def _solve(arguments):
    from ginkgo_pump import devices, model, solver

    try:
        block = design.load(arguments.design)
        fits = devices.load_table(arguments.fits or devices.DEFAULT_TABLE)
        area = model.block_area(block)
    except (design.DesignError, devices.FitError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    status = 0
    rows = []
    for corner in _list(arguments.corners, str):
        print(f"solving {block.name} at {corner}, {arguments.celsius:g} C, {arguments.parasitics} parasitics ...", flush=True)
        try:
            result = model.figures(block, fits, corner, arguments.celsius, arguments.parasitics, area)
        except (solver.Unconverged, model.Collapsed, model.NoStart) as error:
            print(f"  {corner}: no result, {error}")
            status = 1
            continue
        except (design.DesignError, devices.FitError) as error:
            print(f"ginkgo-pump: {error}", file=sys.stderr)
            return 2
        except physics.ModelDomainError as error:
            print(f"ginkgo-pump: model-domain error at {corner}: {error}", file=sys.stderr)
            return 3
        steady = result.steady
        print(f"  {corner}: converged in {steady.iterations} iterations")
        rows.append(result)

    # Figures per corner
    print()
    print("| corner | VOUT (V) | mean VOUT (V) | efficiency (%) | ripple (mV) | t90 (us) | VIN (V) | area (um2) |")
    print("|---|---|---|---|---|---|---|---|")
    for result in rows:
        steady = result.steady
        print(f"| {result.corner} | {steady.vout:.4f} | {steady.vout_mean:.4f} | {steady.efficiency:.1f} | "
              f"{steady.ripple * 1e3:.2f} | {result.t90_us:.1f} | {steady.state['VIN']:.4f} | "
              + (f"{result.area_um2:,.0f} |" if result.area_um2 is not None else "none |"))
    print("area: the whole block by the layout generator's plan"
          + ("" if area is not None else "; the generator cannot draw this block, so it has no area"))
    if rows:
        lowest = model.worst(rows, lambda result: -result.steady.vout)
        slowest = model.worst(rows, lambda result: result.t90_us)
        poorest = model.worst(rows, lambda result: -result.steady.efficiency)
        print(f"worst corners: lowest VOUT at {lowest.corner}, longest t90 at {slowest.corner}, "
              f"lowest efficiency at {poorest.corner}")

    # Power drawn at VIN and CLK
    if rows:
        print()
        print("| loss (uW) | " + " | ".join(result.corner for result in rows) + " |")
        print("|---|" + "---|" * len(rows))
        for name in model.Budget.__dataclass_fields__:
            print(f"| {name.replace('_', ' ')} | " + " | ".join(f"{getattr(result.steady.budget, name) * 1e6:.3f}" for result in rows) + " |")
        print("| total PIN | " + " | ".join(f"{result.steady.budget.total * 1e6:.3f}" for result in rows) + " |")
        print("| POUT | " + " | ".join(f"{result.steady.vout_mean * block.request['iload'] * 1e6:.3f}" for result in rows) + " |")
    return status


def _accuracy(arguments, argv):
    from ginkgo_pump import accuracy, devices, verify

    command = "ginkgo-pump " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        fits = devices.load_table(arguments.fits or devices.DEFAULT_TABLE)
    except devices.FitError as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    cases = _list(arguments.cases, str) or verify.cases()
    corners = _list(arguments.corners, str)
    plot_path = arguments.build / "accuracy" / "accuracy.png"
    try:
        result = accuracy.run(cases, corners, arguments.jobs, arguments.build / "accuracy", fits, scheduler=arguments.scheduler)
    except (design.DesignError, devices.FitError, executor.ExecutorError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    except physics.ModelDomainError as error:
        print(f"ginkgo-pump: model-domain error: {error}", file=sys.stderr)
        return 3
    accuracy.plot(result.comparisons, plot_path)
    accuracy.write_report(result, arguments.report, command)
    accuracy.update_pending(arguments.pending, accuracy.pending_rows(result.comparisons))
    print(f"wrote {arguments.report}, {plot_path} and the model misses of {arguments.pending}")
    for row in result.comparisons:
        if row.outcome != accuracy.WITHIN:
            print(f"  {row.outcome}: {row.case} {row.corner} {row.figure}: model {row.predicted}, ngspice {row.simulated} {row.reason}")
    failed = accuracy.not_measured(result.comparisons)
    if failed:
        print(f"ginkgo-pump: {len(failed)} comparisons were not measured", file=sys.stderr)
        return 1
    return 0


def _wiring(arguments, argv):
    from ginkgo_pump import accuracy

    command = "ginkgo-pump " + " ".join(argv if argv is not None else sys.argv[1:])
    extracted = arguments.extracted or arguments.build / "extracted" / f"{wiring.TOP}.spice"
    try:
        block = design.load(arguments.design)
        extraction = wiring.read_extraction(extracted)
        library = ngspice.library()
        kit = wiring.read_kit(library.parent)
        plan = wiring.schematic(block, kit)

        # Swings from a saved table, or from a run of the extracted block
        if arguments.swings:
            swings = wiring.read_swings(arguments.swings)
            header = [line.lstrip("# ") for line in arguments.swings.read_text().splitlines() if line.startswith("#")]
            where = f"read from {arguments.swings}" + (f" ({' '.join(header)})" if header else "")
        else:
            folder = arguments.build / "wiring" / "swing"
            stop = arguments.periods / arguments.clock
            print(f"running {stop * 1e6:g} us of the extracted {wiring.TOP} in ngspice, one thread, in {folder} ...", flush=True)
            swings, run = wiring.measure_swings(block, extraction, folder, library, arguments.clock, arguments.periods,
                                                arguments.window)
            where = (f"peak to peak over the last {arguments.window} of {arguments.periods} clock periods of the extracted "
                     f"block at {wiring.CORNER}, {wiring.CELSIUS:g} C, with an ideal {block.request['vin']:g} V at VIN, "
                     f"a 0 V to VIN clock at {arguments.clock / 1e6:g} MHz and the {block.request['iload'] * 1e6:g} uA "
                     f"and {block.request['cload'] * 1e12:g} pF load, from {block.bench['start_fraction'] * 100:g} % "
                     f"of the ideal node voltages")
            saved = wiring.write_swings(swings, folder / "swings.csv",
                                        [f"Swing of each net, {where}.", f"Written by `{command}` at {accuracy.commit()}."])
            print(f"ran in {run.seconds:.0f} s; wrote {saved}")
        rows = wiring.report(extraction, swings, plan, arguments.clock, arguments.threshold * 1e-15)
    except (design.DesignError, wiring.WiringError, ngspice.KitError, ngspice.RunError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2

    # Table and what it counts
    print()
    for line in wiring.table(rows, arguments.threshold * 1e-15):
        print(line)
    print()
    for line in wiring.notes(kit, arguments.clock):
        print(line)
    print(f"Swing is {where}.")
    print(f"Extraction {extracted}, {len(rows)} nets with wiring, by `{command}` at {accuracy.commit()}.")
    return 0


def _size(arguments, argv):
    from ginkgo_pump import accuracy, devices

    command = "ginkgo-pump " + " ".join(argv if argv is not None else sys.argv[1:])
    revision = accuracy.commit()
    try:
        request = sizing.load_request(arguments.request)
        topology = sizing.load_topology(arguments.topology)
        errors = sizing.expected_errors(sizing.read_errors(arguments.accuracy))
        fits_path = arguments.fits or devices.DEFAULT_TABLE
        devices.load_table(fits_path)

        # Reach the scheduler before the search rather than after it
        if arguments.scheduler:
            executor.Pool(1, arguments.scheduler).close()
    except (design.DesignError, devices.FitError, sizing.SizingError, executor.ExecutorError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    target = arguments.design or arguments.build / "sizing" / f"{request.name}.toml"
    print(f"sizing {request.name}: " + ", ".join(f"{key} {value:g}" for key, value in request.limits.items())
          + f", fclk {_clock(request.clock)}")
    try:
        result = sizing.size(request, topology, errors, arguments.build / "sizing" / request.name, arguments.jobs,
                             arguments.scheduler, fits_path, rounds=arguments.rounds, evaluations=arguments.evaluations)
    except (sizing.SizingError, executor.ExecutorError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 1
    except physics.ModelDomainError as error:
        print(f"ginkgo-pump: model-domain error: {error}", file=sys.stderr)
        return 3
    searched = sum(entry.number > 0 for entry in result.rounds)
    print(f"{searched} search round{'s' if searched != 1 else ''} after the check of the starting sizing, "
          f"{result.evaluations} model points, {result.seconds:.0f} s")

    # Accepted point, or the best figures and the unmet rows
    if result.accepted is None:
        return _unmet(request, result, searched)
    chosen = result.accepted
    _print_point(request, chosen.search.point, chosen.errors, chosen.simulated, chosen.schematic)
    point = chosen.search.point
    header = [f"{request.name}: request and sizing, written by ginkgo_pump.sizing with",
              f"`{command}` at {revision}.",
              "Run that command again rather than editing this file. The connections and the",
              "starting sizes of the search are in " + ("ginkgo_pump/data/topology.toml, the start-up study's chosen variant."
                                                        if arguments.topology == sizing.TOPOLOGY else f"{arguments.topology}."),
              (f"Accepted in round {chosen.number} of {searched}" if chosen.number else
               f"No search round of {searched} gave a smaller sizing that met every row, so the starting sizing stands")
              + f": {point.area:,.0f} um2 by the area model, fclk {point.fclk / 1e6:g} MHz."]
    sizing.write_design(target, request, topology, point.sizing, point.fclk, header)
    print(f"wrote {target}")
    return 0


def _unmet(request, result, searched):
    """Print the closest figures, then one line that names the rows no round met in ngspice and their best figures."""
    last = result.rounds[-1] if result.rounds else None
    reasons = []
    if last is not None and last.search.point is None:
        if last.search.best is not None:
            print("no point of the last search met every row in the model; the closest:")
            _print_point(request, last.search.best, last.errors)
            reasons.append("the closest point of round {} binds at {} at {} in the model".format(
                last.number, *sizing.binding(request, last.errors, last.search.best)))
        else:
            reasons.append(f"round {last.number} found no point in the model")
    elif last is not None:
        _print_point(request, last.search.point, last.errors, last.simulated, last.schematic)
    short = sizing.shortfalls(result)
    if short:
        print("Rows that every round checked in ngspice missed, with the best judged figure of any round:")
        print("| row | corner | limit | best figure, judged | ngspice, schematic | round |")
        print("|---|---|---|---|---|---|")
        for item in short:
            print(f"| {item.row.key} | {item.corner} | {item.limit:g} {item.row.unit} | {item.best:.4g} {item.row.unit} "
                  f"| {item.simulated:.4g} {item.row.unit} | {item.round} |")
        reasons.insert(0, "unmet in every round checked in ngspice: " + ", ".join(
            f"{item.row.key} at {item.corner}, best {item.best:.4g} {item.row.unit} (round {item.round}) "
            f"against {item.limit:g} {item.row.unit}" for item in short))
    elif last is not None and last.misses:
        reasons.insert(0, "the last round checked in ngspice missed " + ", ".join(
            f"{row.key} at {corner}" for row, corner in last.misses))
    if not any(entry.simulated is not None for entry in result.rounds):
        reasons.insert(0, "no round was checked in ngspice")
    rounds = f"{searched} search round" + ("s" if searched != 1 else "")
    print(f"ginkgo-pump: no sizing of {request.name} met every row in ngspice after {rounds}; " + "; ".join(reasons),
          file=sys.stderr)
    return 1


def _clock(clock):
    return f"{clock[0] / 1e6:g} MHz" if clock[0] == clock[1] else f"{clock[0] / 1e6:g} to {clock[1] / 1e6:g} MHz"


def _print_point(request, point, errors, simulated=None, schematic=None):
    """Per-corner figures of the model and of ngspice, the margins and the binding rows."""
    print(f"area {point.area:,.0f} um2 (the whole block by the layout generator's plan), fclk {point.fclk / 1e6:g} MHz")
    if not point.converged:
        print(f"  the model has no result: {point.failure}")
        return
    moved = sizing.judged(simulated, schematic or point.values, point.values) if simulated else None
    extracted = request.parasitics != "schematic"
    if extracted:
        print("The model's figures are solved with the extracted stage's wiring. ngspice runs the schematic, and its "
              "figure is judged after the model's own step from schematic to extracted.")
    print("| row | corner | limit | margin | model | ngspice | " + ("ngspice, moved | " if extracted else "")
          + "room, model with margin | room, ngspice |")
    print("|---|---|---|---|---|---|---|---|" + ("---|" if extracted else ""))
    for row, corner in request.rows():
        limit = request.limits[row.key]
        key = (row.figure, corner)
        value, error = point.values[key], errors[key]
        cells = [row.key, corner, f"{limit:g} {row.unit}", f"{sizing.margin(row, error) * 100:+.1f} %", f"{value:.4g}"]
        cells.append(f"{simulated[key]:.4g}" if simulated else "not run")
        if extracted:
            cells.append(f"{moved[key]:.4g}" if simulated else "not run")
        cells.append(f"{sizing.slack(row, value, limit, error) * 100:+.1f} %")
        cells.append(f"{sizing.slack(row, moved[key], limit) * 100:+.1f} %" if simulated else "not run")
        print("| " + " | ".join(cells) + " |")
    for corner in sorted({spot for _, spot in request.rows()}, key=(*sizing.CORNERS, sizing.LAYOUT).index):
        line = f"binding at {corner}: {sizing.binding(request, errors, point, corner)[0]} by the model"
        if simulated:
            measured = dataclasses.replace(point, values=moved)
            line += f", {sizing.binding(request, dict.fromkeys(errors, 0.0), measured, corner)[0]} by ngspice"
        print(line)


def _list(text, kind):
    try:
        return [kind(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise SystemExit(f"ginkgo-pump: {text!r} is not a comma-separated list") from None


if __name__ == "__main__":
    sys.exit(main())
