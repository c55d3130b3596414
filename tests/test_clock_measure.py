import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import clock_measure  # noqa: E402


def square(frequency, duty, cycles=10, points=1000, delay=0.0, edge=None):
    period = 1.0 / frequency
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    if edge is None:
        return time, np.where(phase < duty, 1.0, 0.0)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty) / edge, 0, 1)
    return time, rise - fall


def test_duty_of_known_square():
    time, wave = square(1e9, 0.3, edge=0.02)
    assert clock_measure.duty_pct(time, wave, 0.5) == pytest.approx(30.0, abs=0.2)


def test_duty_of_inverted_square_is_complement():
    time, wave = square(1e9, 0.3, edge=0.02)
    assert clock_measure.duty_pct(time, 1.0 - wave, 0.5) == pytest.approx(70.0, abs=0.2)


def test_crossings_directions():
    time, wave = square(1e9, 0.5, cycles=4, edge=0.1)
    rises = clock_measure.crossings(time, wave, 0.5, True)
    falls = clock_measure.crossings(time, wave, 0.5, False)
    assert rises[:3] == pytest.approx([0.05e-9, 1.05e-9, 2.05e-9], abs=1e-12)
    assert falls[:3] == pytest.approx([0.55e-9, 1.55e-9, 2.55e-9], abs=1e-12)


def test_divide_by_two_found_and_wrong_ratio_rejected():
    time = np.linspace(0, 40e-9, 40001)
    clock = np.sin(2 * np.pi * 1e9 * time)
    half = np.sin(2 * np.pi * 0.5e9 * time + 0.3)
    quarter = np.sin(2 * np.pi * 0.25e9 * time + 0.3)
    assert clock_measure.divides_by(time, clock, half, 2, 0.0, 0.0)
    assert not clock_measure.divides_by(time, clock, clock, 2, 0.0, 0.0)
    assert not clock_measure.divides_by(time, clock, quarter, 2, 0.0, 0.0)


def test_divider_with_extra_toggles_fails():
    time = np.linspace(0, 40e-9, 40001)
    clock = np.sin(2 * np.pi * 1e9 * time)
    half = np.sin(2 * np.pi * 0.5e9 * time + 0.3)
    half[(time > 20e-9) & (time < 20.5e-9)] *= -1
    assert not clock_measure.divides_by(time, clock, half, 2, 0.0, 0.0)


def test_delay_rising_and_falling_edges():
    time, reference = square(1e9, 0.5, edge=0.02)
    _, late = square(1e9, 0.5, edge=0.02, delay=120e-12)
    assert clock_measure.delay(time, reference, late, 0.5, 0.5) == pytest.approx(120e-12, abs=2e-12)
    assert clock_measure.delay(time, reference, 1.0 - late, 0.5, 0.5,
                               rising=False) == pytest.approx(620e-12, abs=2e-12)


def test_transition_of_known_ramp():
    time, wave = square(1e9, 0.5, edge=0.1)
    assert clock_measure.transition(time, wave, 0.1, 0.9) == pytest.approx(80e-12, abs=2e-12)
    assert clock_measure.transition(time, wave, 0.1, 0.9, rising=False) == pytest.approx(
        80e-12, abs=2e-12)


def test_swing_ignores_short_glitch():
    time = np.linspace(0, 20e-9, 20001)
    wave = 2.325 + 0.175 * np.sign(np.sin(2 * np.pi * 0.5e9 * time))
    wave[5000:5010] = 2.0
    assert clock_measure.swing(time, wave) == pytest.approx(0.35, abs=1e-6)


def test_garbled_input_fails():
    time, wave = square(1e9, 0.5, edge=0.02)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.duty_pct(time, broken, 0.5)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.duty_pct(time[::-1], wave, 0.5)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.duty_pct(time, np.zeros_like(time), 0.5)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.period(time[:2], wave[:2], 0.5)


def test_uneven_periods_fail():
    time = np.linspace(0, 20e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    wave[time > 10e-9] = np.sin(2 * np.pi * 1.5e9 * time[time > 10e-9])
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.period(time, wave, 0.0)


def sine_and_follower(frequency=1.6e9, cycles=30, points=200, delay=350e-12):
    period = 1.0 / frequency
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    source = 0.35 * np.sin(2 * np.pi * frequency * time)
    _, follower = square(frequency, 0.5, cycles=cycles, points=points, delay=delay, edge=0.05)
    return time, source, 1.2 * follower


def test_no_edge_lost_whatever_the_delay():
    for delay in (0.0, 200e-12, 350e-12, 600e-12):
        time, source, out = sine_and_follower(delay=delay)
        assert clock_measure.lost_edges(time, source, out, 0.0, 0.24, 0.96, 4.25 / 1.6e9,
                                        1 / 1.6e9, 20) == 0


def test_lost_edges_counts_missing_pulses():
    time, source, out = sine_and_follower()
    period = 1 / 1.6e9
    gone = (time > 8 * period) & (time < 10.3 * period)
    out[gone] = 0.0
    assert clock_measure.lost_edges(time, source, out, 0.0, 0.24, 0.96, 4.25 * period, period, 20) == 2


def test_half_rate_output_loses_half():
    time, source, _ = sine_and_follower()
    _, half = square(0.8e9, 0.5, cycles=15, points=400, edge=0.05)
    period = 1 / 1.6e9
    assert clock_measure.lost_edges(time, source, 1.2 * half, 0.0, 0.24, 0.96, 4.25 * period,
                                    period, 20) == 10


def test_partial_swing_is_not_an_edge():
    time, source, out = sine_and_follower()
    period = 1 / 1.6e9
    assert clock_measure.lost_edges(time, source, 0.5 * out + 0.3, 0.0, 0.24, 0.96,
                                    4.25 * period, period, 20) == 20


def test_extra_output_edges_count_as_well():
    time, source, _ = sine_and_follower()
    _, double = square(3.2e9, 0.5, cycles=60, points=100, edge=0.05)
    period = 1 / 1.6e9
    assert clock_measure.lost_edges(time, source, 1.2 * double, 0.0, 0.24, 0.96, 4.25 * period,
                                    period, 20) == 20


def test_edge_count_reads_rising_edges_only():
    time, _, out = sine_and_follower()
    period = 1 / 1.6e9
    assert clock_measure.edge_count(time, out, 0.24, 0.96, 4.25 * period, 14.25 * period) == 10
    assert clock_measure.edge_count(time, 1.2 - out, 0.24, 0.96, 4.25 * period, 14.25 * period) == 10


def test_lost_edges_without_input_fails():
    time, source, out = sine_and_follower()
    period = 1 / 1.6e9
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.lost_edges(time, np.zeros_like(source) - 1.0, out, 0.0, 0.24, 0.96,
                                 4.25 * period, period, 20)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.lost_edges(time, source, out, 0.0, 0.24, 0.96, 4.25 * period, period, 40)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.edge_count(time[:2], out[:2], 0.24, 0.96, 0.0, 1e-9)
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.edge_count(time, out, 0.96, 0.24, 0.0, 1e-9)
