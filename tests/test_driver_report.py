"""The driver-model report's reading of the predictions of an arc that our Liberty leaves out."""

from vane_load.driver_report import OWN_METHOD, prediction


def test_an_arc_left_out_keeps_the_models_own_waveform_and_loses_our_tables():
    both = {"ours": {"driver_ceff": {"near_delay": 0.1}, OWN_METHOD: {"near_delay": 0.3}},
            "kit": {"driver_ceff": {"near_delay": 0.2}, OWN_METHOD: {"near_delay": 0.3}}}
    assert prediction(both, "driver_ceff", "ours") == {"near_delay": 0.1}
    assert prediction(both, "driver_ceff", "kit") == {"near_delay": 0.2}
    kit_only = {"kit": both["kit"]}
    assert prediction(kit_only, "driver_ceff", "ours") is None
    # the model's own waveform reads no table, so the kit's entry of it stands for ours
    assert prediction(kit_only, OWN_METHOD, "ours") == {"near_delay": 0.3}
