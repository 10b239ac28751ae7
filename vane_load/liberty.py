"""Liberty reader for the kit's NLDM tables.

The kit file is about 13 MB, so the cells we need are cut out of the text by brace counting
and only those slices, with the library header, go through liberty-parser. Every value we keep
is checked on the way in: a missing attribute or a table whose size does not match its indices
raises LibertyError naming the file and the group.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from vane_load import VaneError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")


class LibertyError(VaneError):
    pass


class MissingCellError(LibertyError):
    """A named cell that the Liberty file does not hold."""

    def __init__(self, path, cells):
        self.path = path
        self.cells = cells
        super().__init__(f"{path}: no cell {', '.join(cells)} in this file")


# groups that make a cell sequential, and the only supplies that the decks drive
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
DRIVEN_SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    # the lu_table_template the table names, where it was read from a file
    template: str | None = None

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise LibertyError(
                f"table of {self.values.shape} values for indices of {len(self.index_1)} by {len(self.index_2)}")
        for axis in (self.index_1, self.index_2):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise LibertyError("table index is not strictly increasing with at least two points")

    def lookup(self, x, y):
        """Bilinear value at (x, y) on the table's own indices, and whether it was extrapolated."""
        i, u, out_x = interval(self.index_1, x)
        j, v, out_y = interval(self.index_2, y)
        z = self.values
        value = ((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j]
                 + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])
        return float(value), bool(out_x or out_y)


def interval(axis, point):
    # linear extrapolation uses the first or last interval
    k = int(np.searchsorted(axis, point, side="right")) - 1
    k = min(max(k, 0), len(axis) - 2)
    fraction = (point - axis[k]) / (axis[k + 1] - axis[k])
    outside = point < axis[0] or point > axis[-1]
    return k, fraction, outside


@dataclass
class OneAxisTable:
    index_1: np.ndarray
    values: np.ndarray

    def lookup(self, x, y=None):
        i, u, outside = interval(self.index_1, x)
        return float((1 - u) * self.values[i] + u * self.values[i + 1]), bool(outside)


@dataclass
class ScalarTable:
    """A table with no index (the kit's `scalar` template), one value at every point."""
    value: float

    def lookup(self, x=None, y=None):
        return float(self.value), False


@dataclass
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    tables: dict

    @property
    def key(self):
        return arc_key(self.related_pin, self.pin, self.timing_sense)


def arc_key(related_pin, pin, sense):
    """Name of an arc in every stage's files, such as 'A->Y:negative_unate'."""
    return f"{related_pin}->{pin}:{sense}"


# the opening comment in which vane_load/writer.py names the arcs it leaves out of a per-cell file
LEFT_OUT = re.compile(r"^/\* Left out, past the bound between grid points: (.*) \*/$")
LEFT_OUT_ARC = re.compile(r"^(\S+)-(\S+) (\S+) (\S+)$")


def left_out_keys(path):
    """The arcs that one of our per-cell Liberty files names as left out in its opening comments, by
    arc key with their timing type; a garbled name fails."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    keys = {}
    for line in path.read_text().splitlines():
        if not line.startswith("/*"):
            break
        match = LEFT_OUT.match(line)
        if match is None:
            continue
        for item in match.group(1).split(", "):
            arc = LEFT_OUT_ARC.match(item)
            if arc is None:
                raise LibertyError(f"{path}: garbled arc {item!r} among those left out")
            related_pin, pin, timing_type, sense = arc.groups()
            keys[arc_key(related_pin, pin, sense)] = timing_type
    return keys


def split_key(key):
    """Related pin, pin and sense of an arc key."""
    related_pin, rest = key.split("->")
    pin, sense = rest.split(":")
    return related_pin, pin, sense


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None


@dataclass
class Cell:
    name: str
    area: float
    pins: dict
    arcs: list
    pg_pins: dict = field(default_factory=dict)
    sequential: list = field(default_factory=list)
    clock_pins: list = field(default_factory=list)

    @property
    def inputs(self):
        return [p for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins.values() if p.direction == "output"]

    @property
    def driven_arcs(self):
        """Arcs after which the cell drives its output: every arc but three-state disable."""
        return [arc for arc in self.arcs if arc.timing_type != "three_state_disable"]


@dataclass
class Header:
    name: str
    path: str
    time_unit: str
    voltage_unit: str
    capacitance_unit: tuple
    resistance_unit: str
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float
    operating_conditions: dict
    default_operating_conditions: str
    templates: dict
    voltage_map: dict

    @property
    def conditions(self):
        return self.operating_conditions[self.default_operating_conditions]

    def ramp_time(self, slew, edge):
        """Full-swing time of a straight input ramp whose table slew is `slew`."""
        span = (self.slew_upper[edge] - self.slew_lower[edge]) / 100.0
        return slew * self.slew_derate / span

    def table_slew(self, t_lower, t_upper):
        """Table slew from the times of the lower and upper threshold crossings."""
        return abs(t_upper - t_lower) / self.slew_derate


def scope_reason(cell):
    """Why the tool cannot measure `cell`, or None when it can: a sequential cell, a cell with no timing
    group, or one with a supply pin that the decks do not drive."""
    if cell.sequential or cell.clock_pins:
        what = [f"{group} group" for group in cell.sequential] + [f"pin {pin} with clock : true"
                                                                  for pin in cell.clock_pins]
        return f"it is sequential ({', '.join(what)}); vane-load measures combinational cells only"
    if not cell.arcs:
        return "it has no timing group, so it has no arc to measure"
    others = [name for name in cell.pg_pins if name not in DRIVEN_SUPPLIES]
    if others:
        return (f"it has the supply pin{'s' if len(others) > 1 else ''} {', '.join(others)}, which the decks do not "
                f"drive (they drive {', '.join(DRIVEN_SUPPLIES)})")
    return None


CELL_START = re.compile(r"^\s*cell\s*\(", re.M)
BRACE = re.compile(r"[{}]")


def check_whole(text, path):
    """Balanced braces over the whole file, the first group closing only at the end: a truncated file
    fails here even when the cells wanted lie before the cut."""
    depth = 0
    closed = None
    for match in BRACE.finditer(text):
        depth += 1 if match.group() == "{" else -1
        if depth < 0:
            raise LibertyError(f"{path}: unbalanced braces: a closing brace at character {match.start()} "
                               "closes no group")
        if closed is not None:
            raise LibertyError(f"{path}: text after the library group closes at character {closed}")
        if depth == 0:
            closed = match.start()
    if closed is None:
        raise LibertyError(f"{path}: truncated or unbalanced braces: {depth} group{'s' if depth != 1 else ''} "
                           "still open at the end of the file")
    rest = text[closed + 1:]
    if re.sub(r"/\*.*?\*/", "", rest, flags=re.S).strip():
        raise LibertyError(f"{path}: text after the library group closes at character {closed}")


def _closing_brace(text, start, limit):
    """Position after the brace that closes the one at `start`, if it closes before `limit`."""
    depth = 0
    for position in range(start, limit):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    return None


def slice_groups(text, path, cells):
    """Header text before the first cell, and the text of each named cell group."""
    first = CELL_START.search(text)
    if first is None:
        raise LibertyError(f"{path}: no cell group")
    header = text[:first.start()]
    if header.count("{") - header.count("}") != 1:
        raise LibertyError(f"{path}: library header: unbalanced braces")
    starts = {cell: re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
              for cell in cells}
    missing = [cell for cell, match in starts.items() if match is None]
    if missing:
        raise MissingCellError(path, missing)
    slices = {}
    for cell, match in starts.items():
        following = CELL_START.search(text, match.end())
        limit = following.start() if following else len(text)
        end = _closing_brace(text, match.end() - 1, limit)
        if end is None:
            raise LibertyError(f"{path}: cell {cell}: unbalanced braces")
        slices[cell] = text[match.start():end]
    return header, slices


def _attribute(group, name, where):
    if name not in group:
        raise LibertyError(f"{where}: attribute {name} is missing")
    return group[name]


def _number(group, name, where):
    value = _attribute(group, name, where)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: attribute {name} is not a number: {value!r}") from None


def _string(value):
    return str(value).strip('"') if value is not None else None


def _parse(text, where):
    try:
        return parse_liberty(text)
    except Exception as error:  # liberty-parser raises bare exceptions with line numbers
        raise LibertyError(f"{where}: {error}") from None


def _index(group, name, where):
    if name not in group:
        raise LibertyError(f"{where}: {name} is missing")
    try:
        return np.asarray(group.get_array(name), dtype=float).ravel()
    except Exception as error:
        raise LibertyError(f"{where}: {name} cannot be read: {error}") from None


def read_header(text, path):
    library = _parse(text + "\n}\n", f"{path}: library header")
    where = f"{path}: library {_string(library.args[0]) if library.args else ''}"
    thresholds = {}
    for kind, stem in (("input", "input_threshold_pct_"), ("output", "output_threshold_pct_"),
                       ("lower", "slew_lower_threshold_pct_"), ("upper", "slew_upper_threshold_pct_")):
        thresholds[kind] = {edge: _number(library, stem + edge, where) for edge in EDGES}
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = _string(group.args[0])
        gwhere = f"{where}: operating_conditions {name}"
        conditions[name] = {key: _number(group, key, gwhere) for key in ("process", "voltage", "temperature")}
    default = _string(_attribute(library, "default_operating_conditions", where))
    if default not in conditions:
        raise LibertyError(f"{where}: default_operating_conditions {default} has no group")
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _string(group.args[0])
        templates[name] = {key: _string(group[key]) for key in ("variable_1", "variable_2", "variable_3")
                           if key in group}
    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            rail, volts = attribute.value
            voltage_map[_string(rail)] = float(volts)
    capacitance = _attribute(library, "capacitive_load_unit", where)
    return Header(
        name=_string(library.args[0]),
        path=str(path),
        time_unit=_string(_attribute(library, "time_unit", where)),
        voltage_unit=_string(_attribute(library, "voltage_unit", where)),
        capacitance_unit=(float(capacitance[0]), _string(capacitance[1])),
        resistance_unit=_string(_attribute(library, "pulling_resistance_unit", where)),
        input_threshold=thresholds["input"],
        output_threshold=thresholds["output"],
        slew_lower=thresholds["lower"],
        slew_upper=thresholds["upper"],
        slew_derate=_number(library, "slew_derate_from_library", where),
        operating_conditions=conditions,
        default_operating_conditions=default,
        templates=templates,
        voltage_map=voltage_map,
    )


def read_cell(text, path):
    library = _parse("library (slice) {\n" + text + "\n}\n", f"{path}: cell slice")
    group = library.get_groups("cell")[0]
    name = _string(group.args[0])
    where = f"{path}: cell {name}"
    pins = {}
    arcs = []
    for pin_group in group.get_groups("pin"):
        pin_name = _string(pin_group.args[0])
        pwhere = f"{where}: pin {pin_name}"
        pin = Pin(pin_name, _string(_attribute(pin_group, "direction", pwhere)))
        pin.function = _string(pin_group.get("function"))
        pin.three_state = _string(pin_group.get("three_state"))
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in pin_group:
                setattr(pin, key, _number(pin_group, key, pwhere))
        pins[pin_name] = pin
        for timing in pin_group.get_groups("timing"):
            related = _string(_attribute(timing, "related_pin", pwhere))
            sense = _string(timing.get("timing_sense", "non_unate"))
            twhere = f"{pwhere}: timing {related} {sense}"
            tables = {}
            for table_name in TABLES:
                found = timing.get_groups(table_name)
                if not found:
                    continue
                table_group = found[0]
                nwhere = f"{twhere}: {table_name}"
                values = _index(table_group, "values", nwhere)
                if "index_1" not in table_group and "index_2" not in table_group \
                        and _string(table_group.args[0]) == "scalar":
                    if values.size != 1:
                        raise LibertyError(f"{nwhere}: scalar table with {values.size} values")
                    tables[table_name] = ScalarTable(float(values[0]))
                    continue
                index_1 = _index(table_group, "index_1", nwhere)
                if "index_2" not in table_group:
                    if values.size != len(index_1):
                        raise LibertyError(f"{nwhere}: {values.size} values for an index of {len(index_1)}")
                    tables[table_name] = OneAxisTable(index_1, values)
                    continue
                index_2 = _index(table_group, "index_2", nwhere)
                if values.size != len(index_1) * len(index_2):
                    raise LibertyError(
                        f"{nwhere}: {values.size} values for indices of {len(index_1)} by {len(index_2)}")
                try:
                    tables[table_name] = Table(index_1, index_2, values.reshape(len(index_1), len(index_2)),
                                               _string(table_group.args[0]))
                except LibertyError as error:
                    raise LibertyError(f"{nwhere}: {error}") from None
            arcs.append(Arc(name, pin_name, related, _string(timing.get("timing_type", "combinational")),
                            sense, _string(timing.get("when")), tables))
    pg_pins = {}
    for pg in group.get_groups("pg_pin"):
        pg_pins[_string(pg.args[0])] = {key: _string(pg[key]) for key in ("pg_type", "voltage_name") if key in pg}
    sequential = [_group_name(found) for kind in SEQUENTIAL_GROUPS for found in group.get_groups(kind)]
    clock_pins = [_string(pin.args[0]) for pin in group.get_groups("pin") if _string(pin.get("clock")) == "true"]
    return Cell(name, _number(group, "area", where), pins, arcs, pg_pins, sequential, clock_pins)


def read_liberty(path, cells):
    """Header and the named cells of one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    text = path.read_text()
    check_whole(text, path)
    header_text, slices = slice_groups(text, path, cells)
    header = read_header(header_text, path)
    return header, {name: read_cell(body, path) for name, body in slices.items()}


def temperature_extrapolated(temperature, conditions_limits):
    """True where an operating temperature lies outside the range the models are fitted for."""
    return not (conditions_limits["temperature_min_c"] <= temperature <= conditions_limits["temperature_max_c"])


# simple attributes that hold one number in the files that writer.py writes
NUMERIC_ATTRIBUTES = {"area", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
                      "max_capacitance", "nom_process", "nom_voltage", "nom_temperature", "process", "voltage",
                      "temperature", "slew_derate_from_library"} | {
    f"{stem}_{edge}" for stem in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                  "slew_upper_threshold_pct") for edge in EDGES}
ARRAYS = ("index_1", "index_2", "values")


def _group_name(group):
    arguments = ", ".join(_string(argument) for argument in group.args)
    return f"{group.group_name} {arguments}".strip()


def _numbers_of(value, where):
    """Every number of a table attribute, whose strings hold comma-separated numbers, row after row."""
    rows = value if isinstance(value, list) else [value]
    numbers = []
    for row in rows:
        for text in str(row).strip('"').split(","):
            try:
                numbers.append(float(text))
            except ValueError:
                raise LibertyError(f"{where}: {text.strip()!r} is not a number") from None
    return np.asarray(numbers)


def _check_numbers(group, where):
    for attribute in group.attributes:
        if attribute.name in NUMERIC_ATTRIBUTES and type(attribute.value) not in (int, float):
            raise LibertyError(f"{where}: attribute {attribute.name} is not a number: {attribute.value}")
    arrays = {name: _numbers_of(group[name], f"{where}: {name}") for name in ARRAYS if name in group}
    if "values" in arrays:
        sizes = [len(arrays[name]) for name in ("index_1", "index_2") if name in arrays]
        expected = int(np.prod(sizes)) if sizes else 1
        if arrays["values"].size != expected:
            raise LibertyError(f"{where}: {arrays['values'].size} values for indices of "
                               f"{' by '.join(map(str, sizes)) or 'none'}")
    for child in group.groups:
        _check_numbers(child, f"{where}: {_group_name(child)}")


def check_written(path):
    """A Liberty file read in full, as the merge needs it before it writes: braces, every number of every
    attribute that holds one, every table's value count against its indices, then the header and every
    cell through the reader. Returns the header and the cells."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    text = path.read_text()
    check_whole(text, path)
    library = _parse(text, str(path))
    _check_numbers(library, f"{path}: {_group_name(library)}")
    names = [_string(cell.args[0]) for cell in library.get_groups("cell")]
    header_text, slices = slice_groups(text, path, names)
    return read_header(header_text, path), {name: read_cell(body, path) for name, body in slices.items()}
