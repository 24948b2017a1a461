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
    arguments = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
