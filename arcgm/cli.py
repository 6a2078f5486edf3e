"""The arcgm command."""

import argparse
import sys
from pathlib import Path

from . import layout, netlist
from . import sizing as sizing_file
from .layout.drawing import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arcgm")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, folder in (("netlist", "build/netlist"), ("layout", "build/gds")):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*", default=sorted(layout.CELLS))
        command.add_argument("--sizing", default=str(sizing_file.DEFAULT_SIZING))
        command.add_argument("--out", default=folder)
    command = commands.add_parser("footprint")
    command.add_argument("cells", nargs="*", default=sorted(layout.CELLS))
    command.add_argument("--sizing", default=str(sizing_file.DEFAULT_SIZING))
    arguments = parser.parse_args(argv)

    cell = None
    try:
        sizing = sizing_file.load(arguments.sizing)
        # every cell is drawn or rendered before any file is written
        for cell in arguments.cells:
            if arguments.command == "netlist":
                netlist.render(cell, sizing)
            else:
                layout.build(cell, sizing)
        cell = None
        for cell in arguments.cells:
            if arguments.command == "netlist":
                print(netlist.write(cell, sizing, arguments.out, source=arguments.sizing))
            elif arguments.command == "layout":
                print(layout.write(cell, sizing, arguments.out))
            else:
                print(f"{cell} {layout.footprint(cell, sizing):.3f} um2")
    except (sizing_file.SizingError, LayoutError) as error:
        print(f"arcgm {arguments.command}: {error}", file=sys.stderr)
        # a stale view from an earlier sizing must not stand in for this one
        if arguments.command != "footprint":
            stale = arguments.cells if cell is None else [cell]
            suffixes = (".spice",) if arguments.command == "netlist" else (".gds", ".rings.json")
            for name in stale:
                for suffix in suffixes:
                    Path(arguments.out, name + suffix).unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
