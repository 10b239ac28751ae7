"""vane-load: NLDM tables of sky130_fd_sc_hd re-measured in ngspice and checked on RC loads."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class VaneError(Exception):
    """Base of every error that a stage reports by name and stops on."""
