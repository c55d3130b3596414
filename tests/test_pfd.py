import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402


def square(width, start=2e-9, stop=20e-9, step=1e-12, vdd=1.2, edge=50e-12):
    time = np.arange(0, stop, step)
    value = np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return time, vdd * value


def test_high_time_of_known_pulse():
    time, value = square(200e-12)
    assert pfd.high_time(time, value, 0.6, 0, 19e-9) == pytest.approx(200e-12, abs=1e-12)


def test_high_time_sees_a_doubled_pulse():
    time, value = square(400e-12)
    assert pfd.high_time(time, value, 0.6, 0, 19e-9) == pytest.approx(400e-12, abs=1e-12)


def test_high_time_rejects_garbled_input():
    time, value = square(200e-12)
    with pytest.raises(ValueError):
        pfd.high_time(time, value, 0.6, 0, 30e-9)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(ValueError):
        pfd.high_time(time, value, 0.6, 0, 19e-9)


def test_phase_response_of_ideal_pfd():
    offsets = np.array([-2e-9, -100e-12, -20e-12, -5e-12, 0, 5e-12, 20e-12, 100e-12, 2e-9])
    result = pfd.phase_response(offsets, offsets)
    assert result["gain"] == pytest.approx(1.0, rel=1e-9)
    assert result["deadzone"] == pytest.approx(0.0, abs=1e-15)


def test_phase_response_finds_dead_zone():
    offsets = np.array([-2e-9, -100e-12, -50e-12, -20e-12, -5e-12, 0, 5e-12, 20e-12, 50e-12, 100e-12, 2e-9])
    out = np.where(np.abs(offsets) <= 50e-12, 0.0, offsets)
    result = pfd.phase_response(offsets, out)
    assert result["deadzone"] == pytest.approx(50e-12, rel=0.05)


def test_phase_response_catches_swapped_sign():
    offsets = np.array([-2e-9, -20e-12, 0, 20e-12, 2e-9])
    with pytest.raises(ValueError):
        pfd.phase_response(offsets, -offsets)


def test_phase_response_gain_of_two():
    offsets = np.array([-2e-9, -20e-12, 0, 20e-12, 2e-9])
    assert pfd.phase_response(offsets, 2 * offsets)["gain"] == pytest.approx(2.0)


def test_crossing_level():
    time, up = square(2e-9)
    assert pfd.crossing_level(time, up, 1.2 - up) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(ValueError):
        pfd.crossing_level(time, up, up + 2)
