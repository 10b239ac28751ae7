"""Liberty writer for our measured tables, and the merge of per-cell files into one library."""

import json
import re
from pathlib import Path

from vane_load import VaneError, liberty
from vane_load.kit import open_kit

TEMPLATE = "vane_load_{rows}x{columns}"
GENERATOR = "vane_load/writer.py"
# The library's cells, which signoff/plain.toml, signoff/extracted.toml, the Makefile and the Yosys check
# list too; a cell named outside them goes to a library of its own (NAMED) that none of those read.
LIBRARY_CELLS = ("inv_8", "a2111oi_1", "nand2_1", "buf_1", "mux2i_2", "fa_1", "xnor3_1", "ebufn_4")
NAMED = "_named"

# fields of the measurement JSON
MEASURED_FIELDS = ("cell", "kind", "kit_liberty", "pins", "arcs")
PIN_FIELDS = ("capacitance", "rise_capacitance", "fall_capacitance")
ARC_FIELDS = ("pin", "related_pin", "timing_sense", "timing_type", "index_1", "index_2", "cell_rise", "cell_fall")
# a disable arc's output floats afterwards, so only its delay is measured
TRANSITIONS = ("rise_transition", "fall_transition")


class WriterError(VaneError):
    pass


def lef_area(kit, cell):
    text = Path(kit.lef).read_text()
    match = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.M | re.S)
    if match is None:
        raise WriterError(f"{kit.lef}: macro {cell} not found")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1), re.M)
    if size is None:
        raise WriterError(f"{kit.lef}: macro {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def _numbers(values):
    return ", ".join(f"{value:.7g}" for value in values)


def _table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row)}"' for row in values)
    return (f'{pad}{name} ("{template}") {{\n'
            f'{pad}    index_1("{_numbers(index_1)}");\n'
            f'{pad}    index_2("{_numbers(index_2)}");\n'
            f'{pad}    values( \\\n{rows});\n'
            f'{pad}}}\n')


def library_name(kind, conditions_name):
    return f"vane_load_{kind}_{conditions_name}"


def header_text(header, kind, templates):
    conditions_name = header.default_operating_conditions
    conditions = header.conditions
    lines = [
        f'library ("{library_name(kind, conditions_name)}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        f'    time_unit : "{header.time_unit}";',
        f'    voltage_unit : "{header.voltage_unit}";',
        f'    pulling_resistance_unit : "{header.resistance_unit}";',
        f'    capacitive_load_unit ({header.capacitance_unit[0]:g}, "{header.capacitance_unit[1]}");',
        f'    nom_process : {conditions["process"]:g};',
        f'    nom_voltage : {conditions["voltage"]:g};',
        f'    nom_temperature : {conditions["temperature"]:g};',
        f'    operating_conditions ("{conditions_name}") {{',
        f'        process : {conditions["process"]:g};',
        f'        voltage : {conditions["voltage"]:g};',
        f'        temperature : {conditions["temperature"]:g};',
        '    }',
        f'    default_operating_conditions : "{conditions_name}";',
    ]
    for edge in liberty.EDGES:
        lines += [f"    input_threshold_pct_{edge} : {header.input_threshold[edge]:g};",
                  f"    output_threshold_pct_{edge} : {header.output_threshold[edge]:g};",
                  f"    slew_lower_threshold_pct_{edge} : {header.slew_lower[edge]:g};",
                  f"    slew_upper_threshold_pct_{edge} : {header.slew_upper[edge]:g};"]
    lines.append(f"    slew_derate_from_library : {header.slew_derate:g};")
    for rail, volts in header.voltage_map.items():
        lines.append(f'    voltage_map ("{rail}", {volts:g});')
    for rows, columns in sorted(templates):
        lines += [f'    lu_table_template ("{TEMPLATE.format(rows=rows, columns=columns)}") {{',
                  '        variable_1 : input_net_transition;',
                  '        variable_2 : total_output_net_capacitance;',
                  f'        index_1("{_numbers(range(1, rows + 1))}");',
                  f'        index_2("{_numbers(range(1, columns + 1))}");',
                  '    }']
    return "\n".join(lines) + "\n"


def left_out(arc):
    """True for an arc whose tables miss the bound between grid points or at a named point; it is not written."""
    between = arc.get("between")
    if between is None:
        return False
    return bool(between["misses"]) or any(named["ratio"] > 1.0 for named in between["named"])


def cell_text(measured, kit_cell, area):
    name = measured["cell"]
    lines = [f'    cell ("{name}") {{', f"        area : {area:g};"]
    for pg_name, pg in kit_cell.pg_pins.items():
        lines += [f'        pg_pin ("{pg_name}") {{',
                  f'            pg_type : {pg["pg_type"]};',
                  f'            voltage_name : "{pg["voltage_name"]}";',
                  '        }']
    power = next((n for n, pg in kit_cell.pg_pins.items() if pg.get("pg_type") == "primary_power"), None)
    ground = next((n for n, pg in kit_cell.pg_pins.items() if pg.get("pg_type") == "primary_ground"), None)
    rails = []
    if power:
        rails.append(f'            related_power_pin : "{power}";')
    if ground:
        rails.append(f'            related_ground_pin : "{ground}";')
    max_slew = max(max(arc["index_1"]) for arc in measured["arcs"])
    for pin in kit_cell.inputs:
        if pin.name not in measured["pins"]:
            raise WriterError(f"{name}: input {pin.name} has no measured capacitance")
        caps = measured["pins"][pin.name]
        lines += [f'        pin ("{pin.name}") {{',
                  "            direction : input;",
                  f'            capacitance : {caps["capacitance"]:.7g};',
                  f'            rise_capacitance : {caps["rise_capacitance"]:.7g};',
                  f'            fall_capacitance : {caps["fall_capacitance"]:.7g};',
                  f"            max_transition : {max_slew:g};"] + rails + ["        }"]
    for pin in kit_cell.outputs:
        arcs = [arc for arc in measured["arcs"] if arc["pin"] == pin.name]
        if not arcs:
            raise WriterError(f"{name}: output {pin.name} has no measured arc")
        arcs = [arc for arc in arcs if not left_out(arc)]
        if not arcs:
            raise WriterError(f"{name}: every arc of output {pin.name} misses between grid points")
        lines += [f'        pin ("{pin.name}") {{',
                  "            direction : output;",
                  f'            function : "{pin.function}";']
        if pin.three_state is not None:
            if pin.name not in measured["pins"]:
                raise WriterError(f"{name}: three-state output {pin.name} has no measured capacitance")
            lines += [f'            three_state : "{pin.three_state}";',
                      f'            capacitance : {measured["pins"][pin.name]["capacitance"]:.7g};']
        lines += [f'            max_capacitance : {max(max(arc["index_2"]) for arc in arcs):.7g};'] + rails
        for arc in arcs:
            template = TEMPLATE.format(rows=len(arc["index_1"]), columns=len(arc["index_2"]))
            lines += ["            timing () {",
                      f'                related_pin : "{arc["related_pin"]}";',
                      f'                timing_sense : {arc["timing_sense"]};',
                      f'                timing_type : {arc["timing_type"]};']
            for table in liberty.TABLES:
                if table in arc:
                    lines.append(_table(table, template, arc["index_1"], arc["index_2"], arc[table], 16).rstrip("\n"))
                else:
                    # a disabled output has no transition, and OpenSTA warns about a missing table
                    lines += [f'                {table} ("scalar") {{', '                    values ("0");',
                              '                }']
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return "\n".join(lines) + "\n"


def templates_of(measurements):
    return {(len(arc["index_1"]), len(arc["index_2"])) for data in measurements for arc in data["arcs"]}


def _require(data, fields):
    for field in fields:
        if field not in data:
            raise KeyError(field)


def read_measured(path):
    """Measurements of one cell as characterise writes them; a garbled file stops with its path."""
    try:
        measured = json.loads(Path(path).read_text())
        _require(measured, MEASURED_FIELDS)
        for pin in measured["pins"].values():
            _require(pin, PIN_FIELDS)
        for arc in measured["arcs"]:
            _require(arc, ARC_FIELDS)
            if arc["timing_type"] != "three_state_disable":
                _require(arc, TRANSITIONS)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise WriterError(f"{path}: garbled measurements ({type(error).__name__}: {error})") from None
    return measured


def write_cell(measure_path, out_dir, kit_name):
    """One complete Liberty file for one measured cell."""
    measured = read_measured(measure_path)
    kit = open_kit(kit_name)
    header, cells = liberty.read_liberty(measured["kit_liberty"], [measured["cell"]])
    kit_cell = cells[measured["cell"]]
    omitted = [f"{arc['related_pin']}-{arc['pin']} {arc['timing_type']} {arc['timing_sense']}"
               for arc in measured["arcs"] if left_out(arc)]
    text = (f"/* Generated by {GENERATOR} from the ngspice measurements of {measured['cell']} "
            f"({measured['kind']} netlist); do not edit. */\n"
            + (f"/* Left out, past the bound between grid points: {', '.join(omitted)} */\n" if omitted else "")
            + header_text(header, measured["kind"], templates_of([measured]))
            + cell_text(measured, kit_cell, lef_area(kit, measured["cell"]))
            + "}\n")
    out = Path(out_dir) / f"{measured['cell']}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def library_path(build, kind, named=False):
    """The merged library of a netlist kind, or the library of the cells named outside it."""
    return Path(build) / "liberty" / f"vane_load_{kind}_tt_025C_1v80{NAMED if named else ''}.lib"


def merge(paths, out):
    """One library from per-cell files: the first file's header and every cell group.

    Every file is read in full first, and the library is written under a temporary name that replaces
    `out` only when it is complete and reads back, so a bad cell file leaves the previous library as it was.
    """
    if not paths:
        raise WriterError("no per-cell Liberty files to merge")
    for path in paths:
        liberty.check_written(path)
    header = None
    bodies = []
    templates = {}
    for path in paths:
        text = Path(path).read_text()
        names = re.findall(r'^\s*cell\s*\(\s*"([^"]+)"', text, re.M)
        if len(names) != 1:
            raise WriterError(f"{path}: expected one cell group, found {len(names)}")
        head, slices = liberty.slice_groups(text, path, names)
        for match in re.finditer(r'^    lu_table_template \("([^"]+)"\) \{.*?^    \}\n', head, re.M | re.S):
            templates[match.group(1)] = match.group(0)
        if header is None:
            header = re.sub(r'^    lu_table_template \(.*?^    \}\n', "", head, flags=re.M | re.S)
            header = re.sub(r"^(/\*.*?\*/\n)+", "", header, flags=re.S)
        bodies.append("    " + slices[names[0]].lstrip() + "\n")
    text = (f"/* Generated by {GENERATOR} (merge of {len(bodies)} per-cell files); do not edit. */\n"
            + header + "".join(templates[name] for name in sorted(templates)) + "".join(bodies) + "}\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(text)
    try:
        liberty.check_written(temporary)
    except liberty.LibertyError:
        temporary.unlink()
        raise
    temporary.replace(out)
    return out
