"""A reduced copy of the kit's model section, holding only the devices that the cells instantiate.

ngspice takes about 13 s to read the whole `tt` section of sky130.lib.spice, and almost all of that
goes into subcircuits of devices that no standard cell uses. The reduced file keeps every top-level
directive of the section's files in reading order, and of the `.subckt` and `.model` blocks only
those that the cells reach, so a deck reads it in well under a second and simulates the same circuit.
"""

import functools
import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from vane_load import VaneError

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\s\"]+)\"?(?:\s+(\S+))?\s*$", re.I)
BLOCK_START = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.I)
BLOCK_END = re.compile(r"^\s*\.ends\b", re.I)
TOKEN = re.compile(r"[^\s=(),{}'\"]+")


class ModelError(VaneError):
    pass


@dataclass
class Item:
    """One top-level directive with its continuation lines, or one `.subckt` or `.model` block."""
    lines: list
    name: str | None = None


def read_items(library, section):
    """Every item that `.lib library section` reads, in reading order, with includes read in place."""
    items = []
    _read(Path(library).resolve(), section, items, [])
    return items


def tree_files(library, section):
    """Every file that `.lib library section` reads, in the order ngspice reads them."""
    files = []
    _read(Path(library).resolve(), section, [], files)
    return tuple(files)


def _read(path, section, items, files):
    if not path.is_file():
        raise ModelError(f"model file {path} not found")
    files.append(str(path))
    lines = path.read_text(errors="replace").splitlines()
    inside = section is None
    found = False
    i = 0
    while i < len(lines):
        line = lines[i]
        lower = line.strip().lower()
        i += 1
        if section is not None:
            if re.fullmatch(r"\.lib\s+" + re.escape(section.lower()), lower):
                inside = found = True
                continue
            if inside and lower.startswith(".endl"):
                return
        if not inside or not lower or lower.startswith("*"):
            continue

        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include.group(2)).resolve()
            nested = include.group(3) if include.group(1).lower() == "lib" else None
            if include.group(1).lower() == "lib" and nested is None:
                raise ModelError(f"{path}: `.lib` without a section: {line.strip()}")
            _read(target, nested, items, files)
            continue

        # a block runs to its `.ends` (a subcircuit) or over its continuation lines (a model)
        start = BLOCK_START.match(line)
        body = [line]
        if start and start.group(1).lower() == "subckt":
            while i < len(lines) and not BLOCK_END.match(lines[i]):
                if INCLUDE.match(lines[i]):
                    raise ModelError(f"{path}: an include inside subcircuit {start.group(2)} is not supported")
                body.append(lines[i])
                i += 1
            if i == len(lines):
                raise ModelError(f"{path}: subcircuit {start.group(2)} has no .ends")
            body.append(lines[i])
            i += 1
        else:
            while i < len(lines) and lines[i].lstrip().startswith("+"):
                body.append(lines[i])
                i += 1
        items.append(Item(body, start.group(2).lower() if start else None))
    if section is not None and not found:
        raise ModelError(f"{path}: section {section} not found")


def instantiated(netlist_text, names):
    """The names among `names` that an element line of the netlist refers to.

    A subcircuit call names its subcircuit last before its first parameter, where a net may carry
    any name (lpflow_bleeder_1 has a net SHORT and the kit a subcircuit `short`). Any other element
    line counts every token that names a block.
    """
    used = set()
    for line in netlist_text.splitlines():
        stripped = line.strip()
        if not stripped or stripped[0] in "*.+":
            continue
        tokens = stripped.split()
        if stripped[0] in "xX":
            positional = [token for token in itertools.takewhile(lambda token: "=" not in token, tokens[1:])]
            candidates = positional[-1:]
        else:
            candidates = TOKEN.findall(" ".join(tokens[1:]))
        used.update(token.lower() for token in candidates if token.lower() in names)
    return used


def reduce(items, devices):
    """The items to keep: every top-level directive, the blocks of `devices` and every block they reach."""
    blocks = {}
    for item in items:
        if item.name is not None:
            blocks.setdefault(item.name, []).append(item)
    wanted = {device.lower() for device in devices}
    missing = sorted(wanted - blocks.keys())
    if missing:
        raise ModelError(f"no subcircuit or model named {', '.join(missing)} in the model section")

    # blocks that kept blocks refer to
    pending = list(wanted)
    while pending:
        name = pending.pop()
        for item in blocks[name]:
            reached = instantiated("\n".join(item.lines[1:]), blocks.keys()) - wanted
            wanted |= reached
            pending += sorted(reached)
    return [item for item in items if item.name is None or item.name in wanted]


def reduced_text(library, section, devices):
    kept = reduce(read_items(library, section), devices)
    lines = [f"* the devices {', '.join(sorted(devices))} of section {section} of {library},",
             "* reduced by vane_load/models.py: top-level directives in reading order, and only the",
             "* subcircuits and models that those devices reach",
             f".lib {section}"]
    for item in kept:
        lines += item.lines
    lines.append(f".endl {section}")
    return "\n".join(lines) + "\n"


def write_reduced(library, section, devices, out):
    """Write the reduced section to `out` when its text differs, and return the path."""
    text = reduced_text(library, section, devices)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    return out


def cell_devices(library, section, cells_spice):
    """The devices that the kit's cell library instantiates, as names of blocks in the model section."""
    names = {item.name for item in read_items(library, section) if item.name is not None}
    used = instantiated(Path(cells_spice).read_text(errors="replace"), names)
    if not used:
        raise ModelError(f"{cells_spice}: no device of the model section is instantiated")
    return sorted(used)


def reduced_for(kit, section, build):
    """The kit's model section reduced to the devices of its cell library, under build/models."""
    out = Path(build) / "models" / f"{kit.name}.{section}.spice"
    text = _kit_text(str(kit.models), section, str(kit.spice))
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.is_file() or out.read_text() != text:
        # written aside and renamed, so that another process never reads it half written
        part = out.with_name(f"{out.name}.{os.getpid()}")
        part.write_text(text)
        os.replace(part, out)
    return out


@functools.cache
def _kit_text(library, section, cells_spice):
    return reduced_text(library, section, cell_devices(library, section, cells_spice))
