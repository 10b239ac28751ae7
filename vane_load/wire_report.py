"""reports/wire_and_sta.md: every prediction and OpenSTA calculator on the fanout net and the held-out pi
loads, with our tables and the kit's, against the direct runs of each netlist kind."""

from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.ceff import PREDICTIONS, read_left_out, read_predictions
from vane_load.ceff_report import run_name, table
from vane_load.check import arc_name, point_error
from vane_load.direct import read_direct, read_fanout
from vane_load.kit import open_kit
from vane_load.loads import FANOUT
from vane_load.sta_loads import read_sta
from vane_load.stage import corner_of, unit_scale

KINDS = ("plain", "extracted")
STA_RUN = ("dmp_ceff_two_pole", "dmp_ceff_elmore", "arnoldi")
SOURCES = ("ours", "kit")


class WireReportError(VaneError):
    pass


def _worst(errors):
    """The error with the largest share of its bound; the first wins a tie."""
    chosen = None
    for error in errors:
        if chosen is None or error.ratio > chosen.ratio:
            chosen = error
    return chosen


def _text(error):
    if error is None:
        return "no value"
    mark = "" if error.ratio <= 1.0 else " **miss**"
    return f"{error.pct:+.1f}%{mark}"


def sources_of(key, left_out):
    """The tables an arc is predicted and timed with: the kit's alone where our Liberty leaves it out."""
    return ("kit",) if key in left_out else SOURCES


def fanout_errors(names, kind, build, bounds, time_ps):
    """Worst near-end and path errors on the fanout net per cell, source and method: ours and the kit's
    tables by every prediction, and every OpenSTA calculator that ran, over arcs, edges and receivers,
    and the arcs that our Liberty leaves out by cell."""
    rows = {}
    omitted = {}
    for cell in names:
        _, direct = read_fanout(Path(build) / "direct" / kind / f"{cell}.{FANOUT}.json")
        predicted_path = Path(build) / "ceff" / kind / f"{cell}.{FANOUT}.json"
        predicted = read_predictions(predicted_path)
        left_out = read_left_out(predicted_path)
        omitted[cell] = [arc_name(key, direct) for key in direct if key in left_out]
        timed = read_sta(Path(build) / "sta" / kind / f"{cell}.json")
        found = {}
        for key, loads in direct.items():
            for load_id, edges in loads.items():
                for edge in liberty.EDGES:
                    reference = edges[edge]
                    candidates = {}
                    for source in sources_of(key, left_out):
                        for method in PREDICTIONS:
                            figures = predicted[key][load_id][edge][source][method]
                            candidates[(source, method)] = figures if "far" in figures else None
                        for name in STA_RUN:
                            run = timed["sources"][source]["calculators"][name]
                            figures = run["arcs"][key][load_id][edge] if run["ran"] else None
                            candidates[(source, f"sta:{name}")] = figures
                    for label, figures in candidates.items():
                        entry = found.setdefault(label, {"near": [], "far": [], "missing": 0})
                        if figures is None or "failure" in figures:
                            entry["missing"] += 1
                            continue
                        entry["near"].append(point_error(figures["near_delay"], reference["near_delay"], time_ps,
                                                         *bounds["near"], load_id, edge))
                        for receiver, values in reference["far"].items():
                            far = figures["far"].get(receiver, {})
                            if "delay" not in far:
                                entry["missing"] += 1
                                continue
                            entry["far"].append(point_error(far["delay"], values["delay"], time_ps, *bounds["far"],
                                                            load_id, edge))
                            entry["far"].append(point_error(far["slew"], values["slew"], time_ps, *bounds["far"],
                                                            load_id, edge))
        rows[cell] = found
    return rows, omitted


def pi_errors(names, kind, build, bounds, time_ps):
    """Worst near and far errors on the held-out pi loads per arc, of the gate's prediction with our tables
    and the kit's and of every OpenSTA calculator that ran with each."""
    rows = []
    for cell in names:
        _, direct = read_direct(Path(build) / "direct" / kind / f"{cell}.held_out.json")
        predicted_path = Path(build) / "ceff" / kind / f"{cell}.held_out.json"
        predicted = read_predictions(predicted_path)
        left_out = read_left_out(predicted_path)
        timed = read_sta(Path(build) / "sta" / kind / f"{cell}.json")
        for key, loads in direct.items():
            columns = {}
            for source in sources_of(key, left_out):
                columns[(source, "driver_ceff")] = lambda load_id, edge, source=source: (
                    predicted[key][load_id][edge][source]["driver_ceff"])
                for name in STA_RUN:
                    run = timed["sources"][source]["calculators"][name]
                    if run["ran"]:
                        columns[(source, f"sta:{name}")] = lambda load_id, edge, run=run: (
                            run["arcs"][key][load_id][edge])
            found = {label: {"near": [], "far": [], "missing": 0} for label in columns}
            if key in left_out:
                found.update({(source, method): None for source in SOURCES if source not in sources_of(key, left_out)
                              for method in ["driver_ceff"] + [f"sta:{name}" for name in STA_RUN]})
            for load_id, edges in loads.items():
                for edge in liberty.EDGES:
                    for label, get in columns.items():
                        figures = get(load_id, edge)
                        if "failure" in figures or figures.get("far_delay") is None:
                            found[label]["missing"] += 1
                            continue
                        for end in ("near", "far"):
                            for figure in ("delay", "slew"):
                                found[label][end].append(point_error(
                                    figures[f"{end}_{figure}"], edges[edge][f"{end}_{figure}"], time_ps,
                                    *bounds[end], load_id, edge))
            rows.append((f"{cell.split('__', 1)[1]} {arc_name(key, direct)}", found))
    return rows


def _cells(found, labels, end):
    """Each label's worst error; 'left out' where our Liberty leaves the arc out, 'not run' where a
    calculator did not run."""
    return [("left out" if found[label] is None else _text(_worst(found[label][end]))) if label in found
            else "not run" for label in labels]


def write_report(cells, build=ROOT / "build", out=ROOT / "reports" / "wire_and_sta.md"):
    limits = spec.limits()
    bounds = {"near": (spec.value(limits, "ceff", "near_pct"), spec.value(limits, "ceff", "near_floor_ps")),
              "far": (spec.value(limits, "ceff", "far_path_pct"), 0.0)}
    build = Path(build)
    kit = open_kit(corner_of("plain")[0])
    names = [kit.cell(cell) for cell in cells]
    sections = [
        "# The fanout net and OpenSTA's delay calculators against direct runs",
        "",
        f"Generated by vane_load/wire_report.py (`make report-wire`) from the build of {run_name()}. Every "
        "figure is the worst signed error, over the cell's arcs, both output edges and, on the fanout net, the "
        "five receivers, of a prediction against the direct ngspice run of the same netlist kind; the worst is "
        "the one furthest past its bound. The near-end bound is "
        f"{bounds['near'][0]:g}% or {bounds['near'][1]:g} ps, the path bound {bounds['far'][0]:g}%, and "
        "**miss** marks an error past it. The gate (`make check-wire`) judges our tables at the driver-model "
        "Ceff on the fanout net's receivers; every other column is reported, not judged. driver_waveform is the "
        "driver model's own waveform, which reads no table, so it is the same with both. prima and ccs_ceff did "
        "not run, because neither library holds output_current tables.",
    ]
    labels = [(source, method) for source in SOURCES for method in PREDICTIONS] + [
        (source, f"sta:{name}") for source in SOURCES for name in STA_RUN]
    for kind in KINDS:
        units = read_fanout(build / "direct" / kind / f"{names[0]}.{FANOUT}.json")[0]["units"]
        time_ps = unit_scale(units["time"], "s") / 1e-12
        fanout, omitted = fanout_errors(names, kind, build, bounds, time_ps)
        for source in SOURCES:
            chosen = [label for label in labels if label[0] == source]
            header = ["cell"] + [label[1].replace("sta:", "OpenSTA ") for label in chosen]
            rows = [[cell.split("__", 1)[1]] + _cells(found, chosen, "far") for cell, found in fanout.items()]
            tables = "our tables" if source == "ours" else "the kit's tables"
            sections += ["", f"## Fanout net, {kind} netlists, {tables}: worst path delay or receiver slew", "",
                         table(header, rows)]
            left = [f"{cell.split('__', 1)[1]} {name}" for cell, names_of in omitted.items() for name in names_of]
            if source == "ours" and left:
                sections += ["", f"Our {kind} Liberty leaves out {', '.join(left)}, past the bound between grid "
                             "points, so these rows hold the cell's other arcs."]
        pi = pi_errors(names, kind, build, bounds, time_ps)
        chosen = [("ours", "driver_ceff"), ("kit", "driver_ceff")] + [
            (source, f"sta:{name}") for source in SOURCES for name in STA_RUN]
        header = ["arc"] + [f"{'ours' if source == 'ours' else 'kit'} {name.replace('sta:', 'OpenSTA ')}"
                            for source, name in chosen]
        for end, what in (("near", "near-end delay or slew"), ("far", "far-end delay or slew")):
            rows = [[name] + _cells(found, chosen, end) for name, found in pi]
            sections += ["", f"## Held-out pi loads, {kind} netlists: worst {what}", "", table(header, rows)]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(sections) + "\n")
    return out
