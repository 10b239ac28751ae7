"""Our tables against the kit's: the error (kit - ours) / |ours| of every delay and slew entry of our
Liberty, with the kit's table looked up bilinearly at our entry's input slew and load."""

from dataclasses import dataclass

import numpy as np

from vane_load import VaneError, liberty
from vane_load.check import arc_name

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


class KitErrorError(VaneError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    i: int
    j: int
    ours: float
    kit: float
    extrapolated: bool

    @property
    def error(self):
        return (self.kit - self.ours) / abs(self.ours)

    @property
    def figure(self):
        return "delay" if self.table in DELAY_TABLES else "slew"


def arc_label(arc, keys):
    """'A-Y', with the sense of a split arc ('S-Y~neg') and a timing type other than combinational."""
    name = arc_name(arc.key, keys)
    if arc.timing_type != "combinational":
        return f"{name} {arc.timing_type}"
    return name


def _arcs(cell, where):
    arcs = {}
    for arc in cell.arcs:
        key = (arc.key, arc.timing_type, arc.when)
        if key in arcs:
            raise KitErrorError(f"{where}: {cell.name} has two arcs {key}")
        arcs[key] = arc
    return arcs


def entries(ours, kit, where):
    """Every entry of the two-axis delay and slew tables of our cell `ours` against the kit's cell `kit`."""
    kit_arcs = _arcs(kit, "the kit's Liberty")
    found = []
    for key, arc in _arcs(ours, where).items():
        # named as the kit's arcs name it, so that an arc keeps its sense when our Liberty leaves its twin out
        keys = [other.key for other in kit.arcs if other.timing_type == arc.timing_type]
        if key not in kit_arcs:
            raise KitErrorError(f"{where}: {ours.name} arc {key[0]} ({key[1]}) has no arc in the kit's Liberty")
        for name in DELAY_TABLES + SLEW_TABLES:
            table = arc.tables.get(name)
            if table is None:
                continue
            reference = kit_arcs[key].tables.get(name)
            if reference is None:
                raise KitErrorError(f"{where}: {ours.name} {arc_label(arc, keys)} has {name}, the kit's arc has none")
            if not isinstance(table, liberty.Table):
                continue  # a table without two axes (ebufn_4's disable transitions) has no grid to compare
            for i, slew in enumerate(table.index_1):
                for j, load in enumerate(table.index_2):
                    value = float(table.values[i, j])
                    if value == 0:
                        raise KitErrorError(f"{where}: {ours.name} {arc_label(arc, keys)} {name}[{i}][{j}] is 0, "
                                            f"against which no error can be taken")
                    kit_value, outside = reference.lookup(slew, load)
                    found.append(Entry(ours.name, arc_label(arc, keys), arc.timing_type, name, i, j, value, kit_value,
                                       outside))
    if not found:
        raise KitErrorError(f"{where}: {ours.name} has no delay or slew table")
    return found


def median(errors):
    if not errors:
        raise KitErrorError("no entry to take a median of")
    return float(np.median(errors))
