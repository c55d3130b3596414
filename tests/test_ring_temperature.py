import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_temperature  # noqa: E402


def test_drift_of_known_frequencies():
    found = ring_temperature.drift_pct({-40: 1.55e9, 27: 1.60e9, 125: 1.64e9})
    assert found == pytest.approx(100 * 0.09 / 1.6, rel=1e-9)


def test_drift_takes_the_extremes_in_either_order():
    rising = ring_temperature.drift_pct({-40: 1.50e9, 27: 1.60e9, 125: 1.62e9})
    falling = ring_temperature.drift_pct({-40: 1.62e9, 27: 1.60e9, 125: 1.50e9})
    assert rising == pytest.approx(falling) == pytest.approx(7.5)
    # the middle temperature can hold an extreme
    assert ring_temperature.drift_pct({-40: 1.6e9, 27: 1.7e9, 125: 1.6e9}) == pytest.approx(100 / 17)


def test_drift_needs_27_c_and_positive_frequencies():
    with pytest.raises(ValueError):
        ring_temperature.drift_pct({-40: 1.5e9, 125: 1.6e9})
    with pytest.raises(ValueError):
        ring_temperature.drift_pct({27: 1.6e9})
    with pytest.raises(ValueError):
        ring_temperature.drift_pct({-40: 0.0, 27: 1.6e9, 125: 1.6e9})


def test_temperature_replaces_the_header_line(tmp_path):
    context = {"header": "* slow\n.temp 125\n.param vdd=1.14\n", "folder": tmp_path}
    found = ring_temperature.at_temperature(context, -40, "cold")
    assert ".temp -40" in found["header"] and ".temp 125" not in found["header"]
    assert found["folder"] == tmp_path / "cold"
    with pytest.raises(ring_temperature.spice.SpiceError):
        ring_temperature.at_temperature({"header": "* none\n", "folder": tmp_path}, -40, "cold")
