import pytest

from vane_load.logic import arc_edges
from vane_load.playback_check import SAMPLE, PlaybackCheckError, cell_playbacks, sample_of
from vane_load.stage import open_stage


def test_a_cell_outside_the_library_plays_its_first_arc(tmp_path):
    stage = open_stage(["inv_1"], "plain")
    assert sample_of(stage.names[0], stage.kit_cells[stage.names[0]]) == ("A->Y:negative_unate", 0)
    # past the sample, the driver model that `vane-load driver` writes is what is missing
    with pytest.raises(PlaybackCheckError, match="not found; `vane-load driver` writes it"):
        cell_playbacks(stage, stage.names[0], "plain", tmp_path)


def test_a_missing_driver_model_fails(tmp_path):
    stage = open_stage(["inv_8"], "plain")
    with pytest.raises(PlaybackCheckError, match="not found; `vane-load driver` writes it"):
        cell_playbacks(stage, stage.names[0], "plain", tmp_path)


def test_every_sample_names_a_driven_arc_and_a_state_of_both_edges():
    stage = open_stage(list(SAMPLE), "plain")
    for cell in stage.names:
        key, state_index = SAMPLE[cell.split("__", 1)[1]]
        [arc] = [arc for arc in stage.kit_cells[cell].driven_arcs if arc.key == key]
        for setup in arc_edges(stage.kit_cells[cell], arc).values():
            assert state_index < len(setup.states)
