"""Cell netlists: the kit's own subcircuits copied into build/, and Magic's C-only extractions of the
kit's GDS (tcl/extract_cell.tcl), both written at run time."""

import hashlib
import os
import re
import subprocess
from pathlib import Path

from vane_load import ROOT, VaneError

EXTRACT_SCRIPT = ROOT / "tcl" / "extract_cell.tcl"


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


def magic_version():
    try:
        result = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise NetlistError("magic not found: cannot extract netlists") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise NetlistError(f"magic --version failed: {result.stdout}{result.stderr}")
    return result.stdout.split()[0]


def extraction_key(kit, version, script=EXTRACT_SCRIPT):
    """What an extraction depends on: Magic's version, the script's text and the kit's GDS, SPICE
    and magicrc files."""
    digest = hashlib.sha256(version.encode() + Path(script).read_bytes())
    for path in (kit.gds, kit.spice, kit.magicrc):
        state = Path(path).stat()
        digest.update(f"{path} {state.st_size} {state.st_mtime_ns}".encode())
    return digest.hexdigest()[:16]


def _current(path, key):
    if not path.is_file():
        return False
    with path.open() as handle:
        return handle.readline().rstrip().endswith(f"key {key}")


def check_extracted(kit, cell, path):
    """Fail unless the extracted netlist of `cell` has the kit's ports in the kit's order."""
    text = Path(path).read_text()
    try:
        got = ports(text, cell)
    except NetlistError:
        raise NetlistError(f"{cell}: {path} holds no subcircuit of the cell") from None
    kit_order = ports(Path(kit.spice).read_text(), cell)
    if got != kit_order:
        raise NetlistError(f"{cell}: {path} has the port order {' '.join(got)}, the kit's is {' '.join(kit_order)}")
    devices = [line for line in text.splitlines()[1:] if line[:1].upper() == "X"]
    if not devices:
        raise NetlistError(f"{cell}: {path} holds no transistor")


def extracted(kit, cells, out_dir, run_dir, script=EXTRACT_SCRIPT):
    """Magic's C-only extractions of `cells` from the kit's GDS as out_dir/CELL.sp, in the kit's port
    order; cells whose netlist is missing or was made by another script or kit are extracted again,
    all in one Magic run. Returns {cell: path}."""
    out_dir, run_dir = Path(out_dir), Path(run_dir)
    version = magic_version()
    key = extraction_key(kit, version, script)
    paths = {cell: out_dir / f"{cell}.sp" for cell in cells}
    stale = [cell for cell, path in paths.items() if not _current(path, key)]
    if stale:
        run_dir.mkdir(parents=True, exist_ok=True)
        out_dir.mkdir(parents=True, exist_ok=True)
        for cell in stale:
            paths[cell].unlink(missing_ok=True)
        environment = dict(os.environ, VANE_GDS=str(kit.gds), VANE_SPICE=str(kit.spice), VANE_CELLS=" ".join(stale),
                           VANE_OUT=str(out_dir.resolve()), VANE_MAGIC=version, VANE_KEY=key)
        log_path = run_dir / "magic.log"
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(Path(script).resolve())]
        with log_path.open("w") as log:
            result = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                    stdin=subprocess.DEVNULL)
        said = [line for line in log_path.read_text(errors="replace").splitlines() if line.startswith("extract_cell:")]
        if result.returncode != 0:
            where = said[-1] if said else f"Magic exited with {result.returncode} while extracting {', '.join(stale)}"
            raise NetlistError(f"{where} (log {log_path})")
        missing = [cell for cell in stale if not _current(paths[cell], key)]
        if missing:
            raise NetlistError(f"{', '.join(missing)}: Magic wrote no current netlist (log {log_path})")
    for cell, path in paths.items():
        check_extracted(kit, cell, path)
    return paths
