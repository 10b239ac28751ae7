"""Command line of vane-load: one subcommand per stage."""

import argparse
import sys
from pathlib import Path

from vane_load import ROOT, VaneError


def _cells(arguments):
    """The kit's name and the full names of the cells, each one the kit holds and the tool can measure;
    read once per command."""
    from vane_load.stage import open_cells
    if getattr(arguments, "opened", None) is None:
        arguments.opened = open_cells(arguments.cells, arguments.netlist)
    kit, _, _, _, names = arguments.opened
    return kit.name, names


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


def _library_cells(arguments):
    from vane_load.kit import open_kit
    from vane_load.stage import corner_of
    from vane_load.writer import LIBRARY_CELLS
    kit = open_kit(corner_of(arguments.netlist)[0])
    return [kit.cell(cell) for cell in LIBRARY_CELLS]


def merge(arguments):
    """The library from its cells' files (built, else committed), and the cells named outside it into a
    library of their own, which neither signoff configuration nor the Yosys check reads."""
    from vane_load.writer import library_path, merge as run
    _, cells = _cells(arguments)
    library = _library_cells(arguments)
    named = [cell for cell in dict.fromkeys(cells) if cell not in library]
    build = Path(arguments.build)
    built_dir = build / "liberty" / arguments.netlist
    committed_dir = ROOT / "liberty" / arguments.netlist

    def writes(names):
        return f"`vane-load write --netlist {arguments.netlist} --cells {names}`"

    paths = []
    missing = []
    for cell in library:
        built = built_dir / f"{cell}.lib"
        committed = committed_dir / f"{cell}.lib"
        if built.is_file():
            paths.append(built)
        elif committed.is_file():
            paths.append(committed)
        else:
            missing.append((cell, built))
    _stop_on_missing(missing, f", nor committed under {committed_dir}", writes)
    # a cell outside the library is never committed
    named_paths = [built_dir / f"{cell}.lib" for cell in named]
    _stop_on_missing([(cell, path) for cell, path in zip(named, named_paths) if not path.is_file()], "", writes)

    print(f"wrote {run(paths, library_path(build, arguments.netlist))} from the library's {len(paths)} cells")
    if named:
        out = run(named_paths, library_path(build, arguments.netlist, named=True))
        print(f"wrote {out} from {len(named)} cell{'s' if len(named) > 1 else ''} named outside the library "
              f"({', '.join(named)}); signoff and the Yosys check read only the library")


def commit_liberty(arguments):
    """Copy the library's per-cell files just built over the committed ones; a cell named outside the
    library is never committed."""
    import shutil
    from vane_load import liberty
    library = _library_cells(arguments)
    built_dir = Path(arguments.build) / "liberty" / arguments.netlist
    committed_dir = Path(arguments.liberty) / arguments.netlist
    built = sorted(built_dir.glob("*.lib"))
    copied = [path for path in built if path.stem in library]
    for path in copied:
        liberty.check_written(path)
    for path in copied:
        shutil.copyfile(path, committed_dir / path.name)
        print(f"copied {path} to {committed_dir / path.name}")
    for path in built:
        if path.stem not in library:
            print(f"left {path}: {path.stem} is not one of the library's cells")
    if not copied:
        print(f"no per-cell file of the library's cells under {built_dir}")


def built(arguments):
    from vane_load.mapping import built_line
    from vane_load.writer import library_path
    _, cells = _cells(arguments)
    named = [cell for cell in cells if cell not in _library_cells(arguments)]
    build = Path(arguments.build)
    print(built_line(library_path(build, arguments.netlist), build / "yosys" / f"{arguments.netlist}.log",
                     library_path(build, arguments.netlist, named=True) if named else None))


def loads(arguments):
    from vane_load import spec
    from vane_load.loads import RECEIVER, fanout_pi, write_loads
    from vane_load.stage import open_stage
    stage = open_stage(list(arguments.cells) + [RECEIVER], arguments.netlist)
    limits = spec.limits()
    # the fanout net's pi carries the kit's receiver pin capacitance, which a library's own may differ from
    fanout = fanout_pi(stage.header, stage.kit_cells[RECEIVER].pins["A"].capacitance)
    wanted = {stage.kit.cell(cell) for cell in arguments.cells}
    for cell in (name for name in stage.names if name in wanted):
        out = write_loads(cell, stage.kit_cells[cell], stage.header, Path(arguments.build) / "loads", limits, fanout)
        print(f"wrote {out}")


def fanout_net(arguments):
    from vane_load.kit import open_kit
    from vane_load.loads import FANOUT_NET, draw_fanout_net
    from vane_load.stage import corner_of
    kit = open_kit(corner_of(arguments.netlist)[0])
    tree = draw_fanout_net(kit, Path(arguments.build) / "runs" / "fanout_net", Path(arguments.out))
    c1, r, c2 = tree.pi()
    print(f"wrote {Path(arguments.out)}: {len(tree.resistors)} resistors, {tree.total_capacitance * 1e15:.3f} fF, "
          f"{len(tree.receivers)} receivers; pi C1 {c1 * 1e15:.3f} fF, R {r:.1f} ohm, C2 {c2 * 1e15:.3f} fF")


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


def check_grid(arguments):
    from vane_load.check_grid import check_grid as run, summary
    text, passed = summary(run(arguments.cells, arguments.netlist, Path(arguments.build)))
    print(text)
    if not passed:
        raise CheckFailed()


def sta(arguments):
    from vane_load.sta_loads import time_cells
    for path in time_cells(arguments.cells, arguments.netlist, Path(arguments.build)):
        print(f"wrote {path}")


def check_wire(arguments):
    from vane_load.check_wire import check_wire as run, summary
    text, passed = summary(*run(arguments.cells, arguments.netlist, Path(arguments.build)))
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


def vd_forms(arguments):
    from vane_load.vd_forms import summary_rows, vd_forms as run
    path, results = run(arguments.cells, arguments.netlist, Path(arguments.build), arguments.set, arguments.every_arc)
    for row in summary_rows(results):
        print(" | ".join(row))
    print(f"wrote {path}")


def report_vd_forms(arguments):
    from vane_load.vd_forms import write_report
    print(f"wrote {write_report(arguments.kinds, Path(arguments.build))}")


class CheckFailed(VaneError):
    pass


# commands that take no cells
NO_CELLS = ("commit-liberty", "fanout-net", "report-vd-forms")


def spread(arguments):
    from vane_load.spread import run
    json_path, report = run(arguments.cells, Path(arguments.build), arguments.workers)
    print(f"wrote {json_path}")
    print(f"wrote {report}" if report else "reports/spread.md holds the library's cells only, so it was not written")


def report_inputs(arguments):
    """Exit 1, naming them, when a stage file that `vane-load report` reads is missing for a cell."""
    from vane_load.findings import missing_inputs
    _, names = _cells(arguments)
    missing = missing_inputs(names, arguments.netlist, arguments.sets, Path(arguments.build))
    for path in missing:
        print(f"not built yet: {path}")
    if missing:
        raise CheckFailed()


def report(arguments):
    from vane_load.findings_report import write_report
    report_path, json_path = write_report(arguments.cells, arguments.kinds, arguments.sets, Path(arguments.build),
                                          stage_run=arguments.stage_run)
    print(f"wrote {json_path}")
    print(f"wrote {report_path}")


def report_wire(arguments):
    from vane_load.wire_report import write_report
    print(f"wrote {write_report(arguments.cells, Path(arguments.build))}")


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
                                 ("check-grid", check_grid, "hold the measured tables between their grid points "
                                                            "and at the named points to the bound"),
                                 ("loads", loads, "write the pi loads of every arc"),
                                 ("fanout-net", fanout_net, "draw and extract the fanout net with Magic into "
                                                            "tests/cases/fanout_net"),
                                 ("direct", direct, "simulate every arc into its pi loads"),
                                 ("driver", driver, "build the driver model of every arc and solve it into "
                                                    "its pi loads"),
                                 ("ceff", ceff, "predict every arc on its pi loads from the tables"),
                                 ("check-ceff", check_ceff, "hold both ends on held-out pi loads to the bounds"),
                                 ("sta", sta, "time every arc into its held-out pi loads and the fanout net with "
                                              "OpenSTA's delay calculators"),
                                 ("check-wire", check_wire, "hold the fanout net's receivers to the path bound and "
                                                            "OpenSTA's pi to our moments"),
                                 ("playback", playback, "play the driver models back in ngspice against transistor "
                                                        "runs"),
                                 ("report-ceff", report_ceff, "write reports/ceff_first_cells.md, or "
                                                              "ceff_first_cells_KIND.md for another kind"),
                                 ("report-driver", report_driver, "write reports/driver_model_first_cells.md, or "
                                                                  "driver_model_first_cells_KIND.md for another kind"),
                                 ("report-extracted", report_extracted, "write reports/extracted.md"),
                                 ("report-wire", report_wire, "write reports/wire_and_sta.md"),
                                 ("vd-forms", vd_forms, "solve loads with the gate net's waveform mixed at C_delay "
                                                        "and compare with the driver stage's cheaper form"),
                                 ("report-vd-forms", report_vd_forms, "write reports/vd_forms.md"),
                                 ("report-inputs", report_inputs, "say which stage files `vane-load report` "
                                                                  "lacks for one kind, and fail if any"),
                                 ("report", report, "rank the findings of the kit's tables and write "
                                                    "reports/findings.md and build/reports/findings.json"),
                                 ("spread", spread, "Df and Df_c of the kit's tables over its shipped corners: "
                                                    "build/spread.json and reports/spread.md"),
                                 ("commit-liberty", commit_liberty, "copy the library's per-cell files just built "
                                                                    "over the committed ones"),
                                 ("built", built, "say what `make` built and that Yosys mapped with it")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cells", nargs="+", required=name not in NO_CELLS)
        command.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
        command.add_argument("--build", default=str(ROOT / "build"))
        command.add_argument("--workers", type=int, default=None)
        if name == "characterise":
            command.add_argument("--pins", nargs="+", default=None,
                                 help="measure only the arcs related to these pins of one measured cell")
        if name == "fanout-net":
            command.add_argument("--out", default=str(ROOT / "tests" / "cases" / "fanout_net"),
                                 help="where Magic's files of the net are copied")
        if name == "commit-liberty":
            command.add_argument("--liberty", default=str(ROOT / "liberty"),
                                 help="the committed per-cell files, one folder per netlist kind")
        if name == "vd-forms":
            command.add_argument("--set", default="grid", help="the load set whose loads are compared")
            command.add_argument("--every-arc", action="store_true",
                                 help="every arc and both edges of the cells, not the planning run's points")
        if name == "report-vd-forms":
            command.add_argument("--kinds", nargs="+", default=["plain", "extracted"])
        if name == "report":
            command.add_argument("--kinds", nargs="+", default=["plain", "extracted"],
                                 choices=["plain", "extracted"])
            command.add_argument("--stage-run", default=None,
                                 help="the run that made the direct runs and predictions, named in the report")
        if name in ("direct", "driver", "ceff", "report", "report-inputs"):
            command.add_argument("--sets", nargs="+", default=["review", "held_out", "fanout"],
                                 help="load sets: review, held_out, grid, fanout")
        command.set_defaults(function=function)
    arguments = parser.parse_args(argv)
    try:
        if arguments.cells:
            # a cell the kit lacks or the tool cannot measure stops every stage here, before it writes
            _cells(arguments)
        arguments.function(arguments)
    except CheckFailed:
        return 1
    except VaneError as error:
        print(f"vane-load {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
