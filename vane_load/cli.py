"""Command line of vane-load: one subcommand per stage."""

import argparse
import sys
from pathlib import Path

from vane_load import ROOT, VaneError


def _cells(arguments):
    from vane_load.kit import open_kit
    from vane_load.stage import corner_of
    kit_name, _ = corner_of(arguments.netlist)
    kit = open_kit(kit_name)
    return kit_name, [kit.cell(cell) for cell in arguments.cells]


def netlists(arguments):
    from vane_load.stage import open_stage
    stage = open_stage(arguments.cells, arguments.netlist)
    for cell in stage.names:
        path, _ = stage.netlist(cell, arguments.netlist, Path(arguments.build))
        print(f"wrote {path}")


def characterise(arguments):
    from vane_load.characterise import characterise as run
    for path in run(arguments.cells, arguments.netlist, Path(arguments.build), arguments.workers,
                    pins=arguments.pins):
        print(f"wrote {path}")


def _stop_on_missing(missing, where, command):
    """Stop with every missing (cell, path) named, and the command that writes them."""
    from vane_load.writer import WriterError
    if missing:
        names = " ".join(name for name, _ in missing)
        them = "it" if len(missing) == 1 else "them"
        raise WriterError(f"{', '.join(str(path) for _, path in missing)}: not found{where}; {command(names)} "
                          f"writes {them}")


def write(arguments):
    from vane_load.writer import write_cell
    kit_name, cells = _cells(arguments)
    build = Path(arguments.build)
    measured = [build / "measure" / arguments.netlist / f"{cell}.json" for cell in cells]

    # every measurement before the first write
    missing = [(name, path) for name, path in zip(arguments.cells, measured) if not path.is_file()]
    _stop_on_missing(missing, "", lambda names: f"`vane-load characterise --netlist {arguments.netlist} --cells "
                     f"{names}` or `make measure KIND={arguments.netlist} CELLS=\"{names}\"`")

    for path in measured:
        out = write_cell(path, build / "liberty" / arguments.netlist, kit_name)
        print(f"wrote {out}")


def merge(arguments):
    from vane_load.writer import merge as run
    _, cells = _cells(arguments)
    build = Path(arguments.build)
    paths = []
    missing = []
    for name, cell in zip(arguments.cells, cells):
        built = build / "liberty" / arguments.netlist / f"{cell}.lib"
        committed = ROOT / "liberty" / arguments.netlist / f"{cell}.lib"
        if built.is_file():
            paths.append(built)
        elif committed.is_file():
            paths.append(committed)
        else:
            missing.append((name, built))
    _stop_on_missing(missing, f", nor committed under {ROOT / 'liberty' / arguments.netlist}",
                     lambda names: f"`vane-load write --netlist {arguments.netlist} --cells {names}`")

    out = build / "liberty" / f"vane_load_{arguments.netlist}_tt_025C_1v80.lib"
    print(f"wrote {run(paths, out)} from {len(paths)} cells")


def loads(arguments):
    from vane_load import spec
    from vane_load.loads import write_loads
    from vane_load.stage import open_stage
    stage = open_stage(arguments.cells, arguments.netlist)
    limits = spec.limits()
    for cell in stage.names:
        out = write_loads(cell, stage.kit_cells[cell], stage.header, Path(arguments.build) / "loads", limits)
        print(f"wrote {out}")


def direct(arguments):
    from vane_load.direct import direct as run
    for path in run(arguments.cells, arguments.netlist, arguments.sets, Path(arguments.build), arguments.workers):
        print(f"wrote {path}")


def driver(arguments):
    from vane_load.driver import driver as run
    for path in run(arguments.cells, arguments.netlist, arguments.sets, Path(arguments.build), arguments.workers):
        print(f"wrote {path}")


def ceff(arguments):
    from vane_load.ceff import ceff as run
    for path in run(arguments.cells, arguments.netlist, arguments.sets, Path(arguments.build),
                    workers=arguments.workers):
        print(f"wrote {path}")


def check_ceff(arguments):
    from vane_load.check import GATE_METHOD, check_ceff as run, summary
    text, passed = summary(run(arguments.cells, arguments.netlist, Path(arguments.build)), GATE_METHOD)
    print(text)
    if not passed:
        raise CheckFailed()


def playback(arguments):
    from vane_load.playback_check import check_playback
    text, passed = check_playback(arguments.cells, arguments.netlist, Path(arguments.build))
    print(text)
    if not passed:
        raise CheckFailed()


def report_ceff(arguments):
    from vane_load.ceff_report import write_report
    print(f"wrote {write_report(arguments.cells, arguments.netlist, Path(arguments.build))}")


def report_driver(arguments):
    from vane_load.driver_report import write_report
    print(f"wrote {write_report(arguments.cells, arguments.netlist, Path(arguments.build))}")


class CheckFailed(VaneError):
    pass


def report_extracted(arguments):
    from vane_load.extracted_report import write_report
    print(f"wrote {write_report(arguments.cells, Path(arguments.build))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vane-load")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (("netlists", netlists, "write the cell netlists of a kind (extracted: by Magic)"),
                                 ("characterise", characterise, "measure cells on lumped loads"),
                                 ("write", write, "write one Liberty file per measured cell"),
                                 ("merge", merge, "merge per-cell Liberty files into one library"),
                                 ("loads", loads, "write the pi loads of every arc"),
                                 ("direct", direct, "simulate every arc into its pi loads"),
                                 ("driver", driver, "build the driver model of every arc and solve it into "
                                                    "its pi loads"),
                                 ("ceff", ceff, "predict every arc on its pi loads from the tables"),
                                 ("check-ceff", check_ceff, "hold both ends on held-out pi loads to the bounds"),
                                 ("playback", playback, "play the driver models back in ngspice against transistor "
                                                        "runs"),
                                 ("report-ceff", report_ceff, "write reports/ceff_first_cells.md"),
                                 ("report-driver", report_driver, "write reports/driver_model_first_cells.md"),
                                 ("report-extracted", report_extracted, "write reports/extracted.md")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cells", nargs="+", required=True)
        command.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
        command.add_argument("--build", default=str(ROOT / "build"))
        command.add_argument("--workers", type=int, default=None)
        if name == "characterise":
            command.add_argument("--pins", nargs="+", default=None,
                                 help="measure only the arcs related to these pins of one measured cell")
        if name in ("direct", "driver", "ceff"):
            command.add_argument("--sets", nargs="+", default=["review", "held_out"],
                                 help="load sets: review, held_out, grid")
        command.set_defaults(function=function)
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except CheckFailed:
        return 1
    except VaneError as error:
        print(f"vane-load {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
