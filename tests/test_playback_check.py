import pytest

from vane_load import spec
from vane_load.characterise import open_stage
from vane_load.playback_check import PlaybackCheckError, check_cell


def test_a_cell_without_a_sample_fails(tmp_path):
    stage = open_stage(["inv_1"], "plain")
    with pytest.raises(PlaybackCheckError, match="no playback sample"):
        check_cell(stage, stage.names[0], "plain", tmp_path, spec.limits())


def test_a_missing_driver_model_fails(tmp_path):
    stage = open_stage(["inv_8"], "plain")
    with pytest.raises(PlaybackCheckError, match="not found; `vane-load driver` writes it"):
        check_cell(stage, stage.names[0], "plain", tmp_path, spec.limits())
