"""Cell netlists: the kit's own subcircuits, copied into build/ at run time."""

import re
from pathlib import Path

from vane_load import VaneError


class NetlistError(VaneError):
    pass


def subcircuit(text, cell, source):
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s.*?^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise NetlistError(f"{source}: subcircuit {cell} not found")
    return match.group(0) + "\n"


def ports(netlist_text, cell):
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", netlist_text, re.M | re.I)
    if match is None:
        raise NetlistError(f"subcircuit {cell} not found")
    return match.group(1).split()


def plain(kit, cell, out_dir):
    """Copy the kit's subcircuit of `cell` into out_dir/CELL.sp and return its path."""
    text = Path(kit.spice).read_text()
    body = subcircuit(text, cell, kit.spice)
    out = Path(out_dir) / f"{cell}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    content = f"* {cell}, copied from the kit's {Path(kit.spice).name}\n" + body
    if not out.is_file() or out.read_text() != content:
        out.write_text(content)
    return out
