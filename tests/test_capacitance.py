"""Pin capacitance of the committed inv_8 Liberty against a second simulation."""

import subprocess

import pytest

from vane_load import ROOT, liberty, netlists
from vane_load.kit import open_kit
from vane_load.models import reduced_for

CELL = "sky130_fd_sc_hd__inv_8"


@pytest.mark.ngspice
def test_inv_8_capacitance_against_resistor_charge(tmp_path):
    kit = open_kit("sky130hd")
    netlist = netlists.plain(kit, CELL, tmp_path)
    deck = (ROOT / "tests" / "cases" / "inv_8_capacitance.sp").read_text()
    deck = deck.replace("@MODELS@", str(reduced_for(kit, "tt", tmp_path))).replace("@NETLIST@", str(netlist))
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode == 0, result.stdout[-2000:]
    line = next(line for line in result.stdout.splitlines() if line.startswith("RESULT"))
    charge_rise, charge_fall = (abs(float(text)) for text in line.split()[1:])

    # the charge into the gate from one settled state to the other does not depend on the input's
    # waveform, so an RC edge must give the same charge over swing as the ramp in our decks
    _, cells = liberty.read_liberty(ROOT / "liberty" / "plain" / f"{CELL}.lib", [CELL])
    pin = cells[CELL].pins["A"]
    assert pin.rise_capacitance == pytest.approx(charge_rise / 1.8 / 1e-12, rel=0.01)
    assert pin.fall_capacitance == pytest.approx(charge_fall / 1.8 / 1e-12, rel=0.01)
