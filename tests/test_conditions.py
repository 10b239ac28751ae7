import pytest

from vane_load import spec
from vane_load.liberty import temperature_extrapolated


@pytest.fixture
def conditions():
    return spec.value(spec.limits(), "conditions")


@pytest.mark.parametrize("temperature, outside", [
    (-41.0, True),
    (-40.0, False),
    (25.0, False),
    (125.0, False),
    (126.0, True),
])
def test_temperature_range(conditions, temperature, outside):
    assert temperature_extrapolated(temperature, conditions) is outside


def test_missing_limit():
    with pytest.raises(spec.SpecError, match="conditions.nokey"):
        spec.value(spec.limits(), "conditions", "nokey")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(spec.SpecError, match="absent.toml"):
        spec.read_toml(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[conditions\ntemperature_min_c = = -40\n")
    with pytest.raises(spec.SpecError) as error:
        spec.read_toml(path)
    assert str(path) in str(error.value)
