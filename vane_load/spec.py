"""Limits of the specification and of the signoff configurations."""

import tomllib
from pathlib import Path

from vane_load import ROOT, VaneError


class SpecError(VaneError):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: file not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def limits(path=None):
    return read_toml(path or ROOT / "spec" / "limits.toml")


def signoff_limits(kind, root=ROOT):
    return read_toml(Path(root) / "signoff" / f"{kind}.limits.toml")


def value(table, *keys):
    """One entry of a nested limits table; a missing key is an error, never a default."""
    node = table
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise SpecError(f"limit {'.'.join(keys)} is missing")
        node = node[key]
    return node
