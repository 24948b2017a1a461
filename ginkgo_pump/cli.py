"""ginkgo-pump command"""

import argparse
import sys
from pathlib import Path

from ginkgo_pump import design, netlist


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
    arguments = parser.parse_args(argv)

    if arguments.command == "accuracy":
        return _accuracy(arguments, argv)
    if arguments.command == "fit":
        return _fit(arguments, argv)
    if arguments.command == "solve":
        return _solve(arguments)

    try:
        block = design.load(arguments.design)
        if arguments.command == "netlist":
            for path in netlist.write(block, arguments.build, str(arguments.design), arguments.benches_at):
                print(f"wrote {path}")
        elif arguments.command == "layout":
            from ginkgo_pump import layout

            for path in layout.build(block, arguments.build, source=str(arguments.design)):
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
                                            arguments.build / "fits", kit=arguments.kit)
        devices.write_table(fits, sources, table, command, bodies)
    except devices.FitError as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    print(f"wrote {table}")
    return 0


def _solve(arguments):
    from ginkgo_pump import devices, model, solver

    try:
        block = design.load(arguments.design)
        fits = devices.load_table(arguments.fits or devices.DEFAULT_TABLE)
        stage = model.stage_area(block)
        area = 2 * stage if stage is not None else None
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
        except devices.ModelDomainError as error:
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
    print("area: two stage cells by the layout generator's plan; the buffers and the doubler are not drawn yet"
          + ("" if area is not None else "; the generator cannot draw this stage, so it has no area"))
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
        result = accuracy.run(cases, corners, arguments.jobs, arguments.build / "accuracy", fits)
    except (design.DesignError, devices.FitError) as error:
        print(f"ginkgo-pump: {error}", file=sys.stderr)
        return 2
    except devices.ModelDomainError as error:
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


def _list(text, kind):
    try:
        return [kind(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise SystemExit(f"ginkgo-pump: {text!r} is not a comma-separated list") from None


if __name__ == "__main__":
    sys.exit(main())
