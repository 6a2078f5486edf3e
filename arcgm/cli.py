"""The arcgm command."""

import argparse
import sys
from pathlib import Path

from . import layout, netlist
from .lut import command as lut_command
from . import optimize_command, size_command
from . import sizing as sizing_file
from . import spec as spec_file
from .devices import DEFAULT_TABLES
from .layout.drawing import LayoutError
from .output import OutputError, out_folder

VIEWS = {"netlist": (".spice", ".operating_point.spice"), "layout": (".gds", ".rings.json")}


def parse(argv):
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
    command = commands.add_parser("size")
    command.add_argument("--spec", default=str(spec_file.DEFAULT_SPEC))
    command.add_argument("--out", default=str(sizing_file.DEFAULT_SIZING))
    command.add_argument("--tables", default=str(DEFAULT_TABLES))
    command = commands.add_parser("optimize")
    command.add_argument("--spec", default=str(spec_file.DEFAULT_SPEC))
    command.add_argument("--out", default=str(sizing_file.DEFAULT_SIZING))
    command.add_argument("--tables", default=str(DEFAULT_TABLES))
    command.add_argument("--trials", type=int, help="trial count (default: the spec's optimizer.trials)")
    command.add_argument("--seed", type=int, help="sampler seed (default: the spec's optimizer.seed)")
    command.add_argument("--polish", type=int, help="evaluations after the sampler (default: the spec's optimizer.polish)")
    command.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    command.add_argument("--stretch", action="store_true", help="hold the stretch rows to guard bands as well")
    command.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: the cores we may use, at most 4)")
    command = commands.add_parser("lut")
    command.add_argument("--out", default="build/lut")
    command.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: the cores we may use)")
    command.add_argument("--device", action="append", help="sweep only this device (repeatable)")
    command.add_argument("--corner", action="append", help="sweep only this corner (repeatable)")
    command.add_argument("--temperature", action="append", type=int, help="sweep only this temperature in C (repeatable)")
    command.add_argument("--plot", action="store_true", help="draw the gm/ID charts from the built tables")
    command.add_argument("--noise", action="store_true", help="build only the drain noise table")
    return parser.parse_args(argv)


def remove_views(command, cells, folder):
    """A refused run removes the views of every cell it was asked for, so none from an earlier sizing stands in."""
    folder = Path(folder)
    if not folder.is_dir():
        return
    for cell in cells:
        for suffix in VIEWS[command]:
            (folder / f"{cell}{suffix}").unlink(missing_ok=True)


def write_views(arguments, sizing):
    # every cell is drawn or rendered before any file is written
    for cell in arguments.cells:
        if arguments.command == "netlist":
            netlist.render(cell, sizing)
        else:
            layout.build(cell, sizing)

    folder = out_folder(arguments.out)
    for cell in arguments.cells:
        try:
            if arguments.command == "netlist":
                print(netlist.write(cell, sizing, folder, source=arguments.sizing))
            else:
                print(layout.write(cell, sizing, folder))
        except OSError as error:
            raise OutputError(f"cannot write {cell} into {folder}: {error}") from error


def main(argv=None):
    arguments = parse(argv)
    if arguments.command == "lut":
        return lut_command.main(arguments)
    if arguments.command == "size":
        return size_command.main(arguments)
    if arguments.command == "optimize":
        return optimize_command.main(arguments)
    try:
        sizing = sizing_file.load(arguments.sizing)
        if arguments.command == "footprint":
            for cell in arguments.cells:
                print(f"{cell} {layout.footprint_text(cell, sizing)} um2")
        else:
            write_views(arguments, sizing)
    except (sizing_file.SizingError, LayoutError, OutputError) as error:
        print(f"arcgm {arguments.command}: {error}", file=sys.stderr)
        if arguments.command != "footprint":
            remove_views(arguments.command, arguments.cells, arguments.out)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
