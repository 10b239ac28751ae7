import re
import subprocess
from pathlib import Path

import pytest

from tests.test_ceff import HEADER, SETTINGS, linear_tables
from vane_load.ceff import TableModel, predict
from vane_load.loads import PiLoad

pytestmark = pytest.mark.ngspice

DECK = Path(__file__).parent / "cases" / "ceff" / "thevenin_pi.sp"
# the time origin of the prediction is the input crossing; the deck starts the source at t0 + OFFSET
OFFSET_NS = 1.0


def test_thevenin_prediction_against_its_source_in_ngspice(tmp_path):
    # falling tables are half the rising ones, so a swapped edge is off by a factor of 2
    model = TableModel(linear_tables(fall_scale=0.5), "fall", HEADER)
    load = PiLoad("x", "grid", 0.1, 0.01, 1.0, 0.04)
    predicted = predict("thevenin", model, load, SETTINGS)
    assert "failure" not in predicted

    params = {"t0": (predicted["t0"] + OFFSET_NS) * 1e-9, "dt": predicted["dt"] * 1e-9,
              "rd": predicted["rd"] * 1e3, "c1": load.c1 * 1e-12, "rw": load.r * 1e3, "c2": load.c2 * 1e-12,
              "step": 0.05e-12, "stop": 2.5e-9}
    (tmp_path / "params.sp").write_text(".param " + " ".join(f"{key}={value:.9e}" for key, value in params.items())
                                        + "\n")
    (tmp_path / "thevenin_pi.sp").write_text(DECK.read_text())
    result = subprocess.run(["ngspice", "-b", "thevenin_pi.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in
             re.findall(r"^(near_delay|near_slew|far_delay|far_slew)\s*=\s*(\S+)", result.stdout, re.M)}
    assert sorted(found) == ["far_delay", "far_slew", "near_delay", "near_slew"], result.stdout

    assert found["near_delay"] * 1e9 - OFFSET_NS == pytest.approx(predicted["near_delay"], rel=0.01)
    assert found["far_delay"] * 1e9 - OFFSET_NS == pytest.approx(predicted["far_delay"], rel=0.01)
    assert found["near_slew"] * 1e9 == pytest.approx(predicted["near_slew"], rel=0.01)
    assert found["far_slew"] * 1e9 == pytest.approx(predicted["far_slew"], rel=0.01)
