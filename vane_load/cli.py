"""Command line of vane-load: one subcommand per stage."""

import argparse
import sys
from pathlib import Path

from vane_load import ROOT, VaneError


def _cells(arguments):
    from vane_load.kit import open_kit
    from vane_load.characterise import corner_of
    kit_name, _ = corner_of(arguments.netlist)
    kit = open_kit(kit_name)
    return kit_name, [kit.cell(cell) for cell in arguments.cells]


def characterise(arguments):
    from vane_load.characterise import characterise as run
    for path in run(arguments.cells, arguments.netlist, Path(arguments.build), arguments.workers):
        print(f"wrote {path}")


def write(arguments):
    from vane_load.writer import write_cell
    kit_name, cells = _cells(arguments)
    build = Path(arguments.build)
    for cell in cells:
        out = write_cell(build / "measure" / arguments.netlist / f"{cell}.json",
                         build / "liberty" / arguments.netlist, kit_name)
        print(f"wrote {out}")


def merge(arguments):
    from vane_load.writer import merge as run
    _, cells = _cells(arguments)
    build = Path(arguments.build)
    paths = []
    for cell in cells:
        built = build / "liberty" / arguments.netlist / f"{cell}.lib"
        committed = ROOT / "liberty" / arguments.netlist / f"{cell}.lib"
        paths.append(built if built.is_file() else committed)
    out = build / "liberty" / f"vane_load_{arguments.netlist}_tt_025C_1v80.lib"
    print(f"wrote {run(paths, out)} from {len(paths)} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vane-load")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (("characterise", characterise, "measure cells on lumped loads"),
                                 ("write", write, "write one Liberty file per measured cell"),
                                 ("merge", merge, "merge per-cell Liberty files into one library")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cells", nargs="+", required=True)
        command.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
        command.add_argument("--build", default=str(ROOT / "build"))
        command.add_argument("--workers", type=int, default=None)
        command.set_defaults(function=function)
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except VaneError as error:
        print(f"vane-load {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
