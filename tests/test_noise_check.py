import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import noise_check  # noqa: E402

PERIOD = 0.625e-9


def walk(increments, period=PERIOD):
    """Crossing times of a clock whose phase takes these increments (rad) cycle to cycle."""
    theta = np.concatenate([[0.0], np.cumsum(increments)])
    return np.arange(theta.size) * period + theta / (2 * np.pi) * period


def test_phases_of_a_late_clock():
    crossings = walk(np.r_[np.zeros(10), 0.1, np.zeros(10)])
    theta, period = noise_check.phases(crossings)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert (theta[11] - theta[10]) - (theta[10] - theta[9]) == pytest.approx(0.1, rel=2e-3)


def test_phases_refuse_a_lost_cycle_or_too_few():
    crossings = walk(np.zeros(20))
    with pytest.raises(noise_check.CheckError):
        noise_check.phases(np.delete(crossings, 7))
    with pytest.raises(noise_check.CheckError):
        noise_check.phases(crossings[:2])
    with pytest.raises(noise_check.CheckError):
        noise_check.phases(crossings[::-1])


def test_growth_of_a_random_walk():
    rng = np.random.default_rng(3)
    increments = 0.02 * rng.standard_normal(40000)
    theta, period = noise_check.phases(walk(increments))
    assert noise_check.growth(theta, period) == pytest.approx(0.02 ** 2 / PERIOD, rel=0.05)


def test_growth_counts_a_shift_spread_over_two_cycles():
    # each kick lands half in its own cycle and half in the next, so the lag-1 variance
    # alone would read half the growth
    rng = np.random.default_rng(4)
    kicks = 0.02 * rng.standard_normal(40001)
    increments = 0.5 * kicks[1:] + 0.5 * kicks[:-1]
    theta, period = noise_check.phases(walk(increments))
    assert noise_check.growth(theta, period) == pytest.approx(0.02 ** 2 / PERIOD, rel=0.06)


def test_growth_refuses_a_short_or_broken_record():
    with pytest.raises(noise_check.CheckError):
        noise_check.growth(np.zeros(100), PERIOD)
    theta = np.zeros(1000)
    theta[500] = np.nan
    with pytest.raises(noise_check.CheckError):
        noise_check.growth(theta, PERIOD)


def test_expected_growth_of_a_known_sensitivity():
    sigma, step = 10e-6, PERIOD / 16
    first = noise_check.predicted([0.0, 4e13, 0.0], sigma, step, 1 / PERIOD)
    assert first == pytest.approx(sigma ** 2 * step * 8e26 * np.sinc(1 / 16) ** 2, rel=1e-9)
    both = noise_check.predicted([3e13, 0.0, 4e13], sigma, step, 1 / PERIOD)
    assert both == pytest.approx(sigma ** 2 * step * (9e26 + 8e26 * np.sinc(1 / 16) ** 2))
    with pytest.raises(noise_check.CheckError):
        noise_check.predicted([1e13, 2e13], sigma, step, 1 / PERIOD)


def unit_record(values, step):
    """A held record as wrdata gives it, with one more period of zeros after the values."""
    values = np.concatenate([values, np.zeros(16)])
    starts = np.arange(len(values)) * step
    return np.column_stack([starts, starts + step - 1e-15]).ravel(), np.repeat(values, 2)


def test_own_source_phase_of_a_flat_sensitivity():
    step = PERIOD / 16
    values = np.random.default_rng(5).standard_normal(16 * 40)
    crossings = np.arange(41) * PERIOD + 0.3 * step
    theta = noise_check.realized([2e13, 0.0, 0.0], crossings, unit_record(values, step), 1e-5, step)
    charge = 1e-5 * step * values
    # whole holds before each crossing; a positive shift makes the edges early
    for k in (1, 17, 40):
        assert theta[k] == pytest.approx(-2e13 * charge[1:16 * k].sum(), rel=1e-9)


def test_own_source_phase_follows_the_sensitivity_within_the_cycle():
    step = PERIOD / 16
    values = np.zeros(16 * 10)
    values[16 * 4 + 4] = 1.0
    crossings = np.arange(11) * PERIOD
    theta = noise_check.realized([0.0, 0.0, 3e13], crossings, unit_record(values, step), 1e-5, step)
    weight = 3e13 * np.mean(np.sin(2 * np.pi * (4 + (np.arange(8) + 0.5) / 8) / 16))
    assert theta[4] == 0
    assert theta[5] == pytest.approx(-weight * 1e-5 * step, rel=1e-9)
    assert theta[10] == theta[5]


def test_own_source_needs_a_record_over_the_crossings():
    step = PERIOD / 16
    crossings = np.arange(11) * PERIOD
    short = unit_record(np.ones(16 * 5), step)
    with pytest.raises(noise_check.CheckError):
        noise_check.realized([1e13, 0, 0], crossings, short, 1e-5, step)


def fake_ring(monkeypatch, log):
    """noise_check's ring deck with ngspice replaced: the deck text is kept and `log` is
    returned; the waveform read back is a clean 1.6 GHz sine."""
    decks = []
    monkeypatch.setattr(noise_check.noise, "ring_deck", lambda *args, **kwargs: args[2])
    monkeypatch.setattr(noise_check.noise, "ring_instance", lambda netlist: "")

    def run(deck, folder, name):
        decks.append(deck)
        return log

    time = np.arange(0, 20 * PERIOD, PERIOD / 50)
    monkeypatch.setattr(noise_check.spice, "run", run)
    monkeypatch.setattr(noise_check.spice, "read_wrdata",
                        lambda path, count: (time, (np.sin(2 * np.pi * time / PERIOD), 0 * time)))
    return decks


def test_ring_run_starts_from_the_given_point(monkeypatch):
    decks = fake_ring(monkeypatch, "Note: Starting dynamic gmin stepping\n")
    context = {"netlist": "", "folder": pathlib.Path(".")}
    crossings, _, _ = noise_check.run_deck(context, PERIOD, 10, False, [".nodeset v(xbias.ng)=0.962"])
    assert ".nodeset v(xbias.ng)=0.962" in decks[0]
    assert np.allclose(np.diff(crossings), PERIOD)


def test_ring_run_from_the_transient_fallback_fails(monkeypatch):
    fake_ring(monkeypatch, "Warning: source stepping failed\nNote: Transient op started\n")
    context = {"netlist": "", "folder": pathlib.Path(".")}
    with pytest.raises(noise_check.spice.SpiceError, match="transient fallback"):
        noise_check.run_deck(context, PERIOD, 10, True, [])
