import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cmos_div  # noqa: E402

VDD = 1.2
PERIOD = 2.5e-9
EDGE = 60e-12


def square(time, rises, falls):
    """Trapezoid wave with EDGE-long ramps starting at the given rise and fall times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
    return VDD * value


def train(modulus, cycles, rise_delay=150e-12, fall_delay=150e-12, high_cycles=None):
    """Clock and a divided output whose rising edge trails every modulus-th clock edge."""
    time = np.arange(0, cycles * PERIOD, 5e-12)
    clock_rises = np.arange(cycles) * PERIOD
    clock = square(time, clock_rises, clock_rises + PERIOD / 2)
    high = high_cycles if high_cycles is not None else modulus // 2
    out_rises = clock_rises[modulus::modulus] + rise_delay
    out_falls = clock_rises[modulus + high::modulus][:out_rises.size] + fall_delay
    out_falls = np.concatenate([out_falls, np.full(out_rises.size - out_falls.size, np.inf)])
    out = square(time, out_rises, out_falls)
    return time, clock, out


def measured(modulus, **options):
    time, clock, out = train(modulus, 60, **options)
    clock_edges = cmos_div.rising_edges(time, clock, VDD / 2, 0.1 * VDD)
    out_edges = cmos_div.rising_edges(time, out, VDD / 2, 0.1 * VDD)
    return clock_edges, out_edges


@pytest.mark.parametrize("modulus", [5, 6, 7, 8])
def test_counts_and_delay_of_known_train(modulus):
    clock_edges, out_edges = measured(modulus)
    counts = cmos_div.cycle_counts(clock_edges, out_edges)
    assert counts.size == len(range(modulus, 60, modulus)) - 1
    assert np.all(counts == modulus)
    assert cmos_div.count_error(counts, modulus) == 0
    delays = cmos_div.clock_to_out(clock_edges, out_edges)
    assert delays == pytest.approx(150e-12, abs=1e-12)


def test_edge_times_are_interpolated_at_threshold():
    time = np.linspace(0, 1e-9, 11)
    value = np.clip((time - 0.3e-9) / 0.4e-9, 0, 1) * VDD
    edges = cmos_div.rising_edges(time, value, VDD / 2, 0.1)
    assert edges == pytest.approx([0.5e-9], abs=1e-15)


def test_factor_of_two_is_caught():
    clock_edges, out_edges = measured(10)
    counts = cmos_div.cycle_counts(clock_edges, out_edges)
    assert cmos_div.count_error(counts, 5) == 5
    assert cmos_div.count_error(counts, 10) == 0


def test_one_short_period_is_caught():
    clock_edges, out_edges = measured(7)
    out_edges = np.sort(np.append(out_edges[out_edges < 30e-9], out_edges[out_edges > 30e-9] - PERIOD))
    counts = cmos_div.cycle_counts(clock_edges, out_edges)
    assert sorted(set(counts)) == [6, 7]
    assert cmos_div.count_error(counts, 7) == 1


def test_falling_edge_is_not_taken_for_rising():
    clock_edges, out_edges = measured(6, rise_delay=150e-12, fall_delay=400e-12)
    assert cmos_div.clock_to_out(clock_edges, out_edges) == pytest.approx(150e-12, abs=1e-12)
    time, clock, out = train(6, 60, rise_delay=150e-12, fall_delay=400e-12)
    inverted = cmos_div.rising_edges(time, VDD - out, VDD / 2, 0.1 * VDD)
    assert cmos_div.clock_to_out(clock_edges, inverted) == pytest.approx(400e-12, abs=1e-12)


def test_swapped_clock_and_output_fail():
    clock_edges, out_edges = measured(5)
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.cycle_counts(out_edges, clock_edges)


def test_worst_count_error_in_both_orders():
    assert cmos_div.count_error([8, 8, 6, 8], 8) == 2
    assert cmos_div.count_error([6, 8, 8, 8], 8) == 2
    assert cmos_div.count_error([8, 9, 8, 6], 8) == 2
    assert cmos_div.count_error([6, 8, 9, 8], 8) == 2


def switch_edges(periods):
    return np.concatenate([[0.0], np.cumsum(periods)]) * PERIOD


def test_switch_in_order_is_clean():
    periods = [8, 8, 8, 7, 7, 7]
    edges = switch_edges(periods)
    change = edges[2] + 4 * PERIOD
    assert cmos_div.switch_error(edges, np.array(periods), change, 8, 7) == 0


def test_switch_late_early_or_mixed_is_counted():
    edges = switch_edges([5, 5, 5, 5, 8, 8])
    change = edges[2] + 2 * PERIOD
    assert cmos_div.switch_error(edges, np.array([5, 5, 5, 5, 8, 8]), change, 5, 8) == 1
    early = [5, 5, 8, 8, 8, 8]
    assert cmos_div.switch_error(switch_edges(early), np.array(early), switch_edges(early)[2] + PERIOD,
                                 5, 8) == 1
    mixed = [5, 5, 5, 6, 8, 8]
    assert cmos_div.switch_error(switch_edges(mixed), np.array(mixed), switch_edges(mixed)[2] + PERIOD,
                                 5, 8) == 1
    reversed_order = [8, 8, 8, 5, 5, 5]
    assert cmos_div.switch_error(switch_edges(reversed_order), np.array(reversed_order),
                                 switch_edges(reversed_order)[2] + PERIOD, 5, 8) == 6


def test_switch_outside_record_fails():
    periods = [8, 8, 7, 7]
    edges = switch_edges(periods)
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.switch_error(edges, np.array(periods), edges[-1] + PERIOD, 8, 7)
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.switch_error(edges, np.array(periods), edges[0] + PERIOD, 8, 7)


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 10), np.linspace(0, 1, 9)),
    (np.array([0, 2e-12, 1e-12, 3e-12]), np.array([0, 1.2, 0, 1.2])),
    (np.linspace(0, 1e-9, 10), np.array([0, 1.2, np.nan, 0, 1.2, 0, 1.2, 0, 1.2, 0])),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.rising_edges(time, value, VDD / 2, 0.1 * VDD)


def test_stuck_output_fails():
    time, clock, _ = train(5, 40)
    clock_edges = cmos_div.rising_edges(time, clock, VDD / 2, 0.1 * VDD)
    stuck = cmos_div.rising_edges(time, np.full_like(time, VDD), VDD / 2, 0.1 * VDD)
    assert stuck.size == 0
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.cycle_counts(clock_edges, stuck)
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.clock_to_out(clock_edges, stuck)
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.count_error([], 5)


def test_glitch_inside_hysteresis_is_not_an_edge():
    time = np.linspace(0, 4e-9, 401)
    value = square(time, [1e-9], [3e-9])
    value[(time > 1.5e-9) & (time < 1.6e-9)] = VDD / 2 - 0.05
    assert cmos_div.rising_edges(time, value, VDD / 2, 0.1 * VDD).size == 1


def test_measure_of_dead_clock_fails():
    time, _, out = train(5, 40)
    with pytest.raises(cmos_div.MeasureError):
        cmos_div.measure(time, np.zeros_like(time), out, np.zeros_like(time), VDD, 0.0, PERIOD)


def test_measure_reads_counts_delay_and_power():
    time, clock, out = train(7, 60)
    current = np.full_like(time, -50e-6)
    found = cmos_div.measure(time, clock, out, current, VDD, 6 * PERIOD, PERIOD)
    assert np.all(found["counts"] == 7)
    assert found["delays"] == pytest.approx(150e-12, abs=1e-12)
    assert found["power"] == pytest.approx(60e-6, rel=1e-9)
