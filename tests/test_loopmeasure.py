import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loopmeasure as lm


def square(t, period, delay, high=1.2, duty=0.5):
    return np.where(((t - delay) % period) < duty * period, high, 0.0)


def clock_pair(offset, cycles=40, period=20e-9, step=10e-12):
    t = np.arange(0, cycles * period, step)
    return t, square(t, period, 1e-9), square(t, period, 1e-9 + offset)


def test_edges_of_known_square():
    t = np.arange(0, 100e-9, 1e-12)
    rising = lm.edges(t, square(t, 20e-9, 3e-9), 0.6)
    assert rising == pytest.approx(np.arange(5) * 20e-9 + 3e-9, abs=2e-12)
    falling = lm.edges(t, square(t, 20e-9, 3e-9), 0.6, rising=False)
    assert falling[0] == pytest.approx(13e-9, abs=2e-12)


def test_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    assert lm.edges(t, np.array([0.0, 0.0, 1.0]), 0.25)[0] == pytest.approx(1.25)


@pytest.mark.parametrize("offset", [150e-12, -150e-12, 40e-12])
def test_lock_phase_keeps_sign_and_size(offset):
    t, ref, fb = clock_pair(offset)
    r = lm.edges(t, ref, 0.6)
    f = lm.edges(t, fb, 0.6)
    assert lm.phase_errors(r, f)[-1] == pytest.approx(offset, abs=15e-12)
    assert lm.lock_phase(r, f) == pytest.approx(abs(offset), abs=15e-12)


def test_lock_phase_takes_the_worst_in_either_order():
    ref = np.arange(30) * 20e-9
    small = ref + 10e-12
    fb = small.copy()
    fb[-3] += 90e-12
    assert lm.lock_phase(ref, fb) == pytest.approx(100e-12)
    fb = small.copy()
    fb[-20] -= 90e-12
    assert lm.lock_phase(ref, fb) == pytest.approx(80e-12)


def test_lock_phase_looks_only_at_last_cycles():
    ref = np.arange(30) * 20e-9
    fb = ref + 10e-12
    fb[5] += 2e-9
    assert lm.lock_phase(ref, fb) == pytest.approx(10e-12)


def test_lock_phase_catches_half_rate_feedback():
    ref = np.arange(30) * 20e-9
    fb = np.arange(15) * 40e-9
    with pytest.raises(lm.MeasureError):
        lm.lock_phase(ref, fb)


def test_lock_phase_needs_enough_cycles():
    with pytest.raises(lm.MeasureError):
        lm.lock_phase(np.arange(10) * 20e-9, np.arange(10) * 20e-9)


def test_settle_time():
    ref = np.arange(50) * 20e-9
    fb = ref + 10e-12
    fb[:12] += 500e-12
    assert lm.settle_time(ref, fb, 100e-12) == pytest.approx(ref[12])
    fb[-1] += 500e-12
    assert lm.settle_time(ref, fb, 100e-12) == float("inf")


def test_average_power():
    t = np.linspace(0, 1e-6, 1001)
    i_low = np.full_like(t, 2e-3)
    i_high = np.where(t < 0.5e-6, 1e-3, 3e-3)
    power = lm.average_power(t, [(1.2, i_low), (2.5, i_high)], 0.5e-6, 1e-6)
    assert power == pytest.approx(1.2 * 2e-3 + 2.5 * 3e-3, rel=1e-3)
    assert lm.average_power(t, [(1.2, i_low)], 0, 1e-6) == pytest.approx(2.4e-3)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([0.0, 0.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveform_fails(bad):
    with pytest.raises(lm.MeasureError):
        lm.edges(*bad, 0.5)


def test_missing_edges_fail():
    with pytest.raises(lm.MeasureError):
        lm.phase_errors(np.array([]), np.array([1.0]))
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(lm.MeasureError):
        lm.average_power(t, [], 0, 1e-6)
    with pytest.raises(lm.MeasureError):
        lm.average_power(t, [(1.2, np.ones_like(t))], 0, 2e-6)


def test_frequency_of_known_edges():
    edges = np.arange(0, 60) * 0.625e-9 + 0.1e-9
    assert lm.frequency(edges, 20e-9, 36e-9) == pytest.approx(1.6e9, rel=1e-9)
    assert lm.frequency(edges[::2], 20e-9, 36e-9) == pytest.approx(0.8e9, rel=1e-9)


def test_frequency_fails_on_too_few_edges():
    with pytest.raises(lm.MeasureError):
        lm.frequency(np.array([1e-9, 2e-9, 50e-9]), 0, 10e-9)
    with pytest.raises(lm.MeasureError):
        lm.frequency(np.array([]), 0, 10e-9)
