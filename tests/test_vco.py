import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import vco_measure  # noqa: E402


def sine(frequency, stop=10e-9, points=4000, phase=0.3):
    time = np.linspace(0, stop, points)
    return time, 0.2 * np.sin(2 * np.pi * frequency * time + phase)


def band_table(count=8, first=1.0e9, ratio=1.04, spread=0.1):
    table = {}
    for band in range(count):
        mid = first * ratio ** band
        table[band] = (mid * (1 - spread), mid, mid * (1 + spread))
    return table


def test_frequency_of_known_sine():
    time, signal = sine(1.6e9)
    assert vco_measure.frequency(time, signal, start=1e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_frequency_is_not_doubled_or_halved():
    time, signal = sine(0.8e9)
    found = vco_measure.frequency(time, signal)
    assert found == pytest.approx(0.8e9, rel=1e-3)
    assert abs(found / 1.6e9 - 1) > 0.4 and abs(found / 0.4e9 - 1) > 0.4


def test_sign_of_signal_does_not_move_frequency():
    time, signal = sine(2.0e9)
    assert vco_measure.frequency(time, -signal) == pytest.approx(2.0e9, rel=1e-3)


def test_frequency_needs_enough_cycles():
    time, signal = sine(1.0e9, stop=3e-9)
    with pytest.raises(ValueError):
        vco_measure.frequency(time, signal, cycles=4)


def test_dead_oscillator_raises():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(ValueError):
        vco_measure.frequency(time, 1e-3 * np.ones_like(time))


def test_garbled_samples_raise():
    time, signal = sine(1.6e9)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        vco_measure.frequency(time, signal)
    with pytest.raises(ValueError):
        vco_measure.frequency(time[::-1], sine(1.6e9)[1])
    with pytest.raises(ValueError):
        vco_measure.frequency(time[:-5], sine(1.6e9)[1])


def test_overlap_and_step_of_known_table():
    table = band_table()
    assert vco_measure.overlap_pct(table) == pytest.approx(100 * (1.1 / (1.04 * 0.9) - 1))
    assert vco_measure.max_step_pct(table) == pytest.approx(4.0)


def test_overlap_catches_a_factor_of_two():
    table = band_table()
    low, mid, high = table[4]
    table[4] = (2 * low, 2 * mid, 2 * high)
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)


def test_swapped_bands_raise():
    table = band_table()
    table[2], table[3] = table[3], table[2]
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)
    with pytest.raises(ValueError):
        vco_measure.max_step_pct(table)


def test_missing_or_garbled_band_raises():
    table = band_table()
    del table[5]
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)
    table = band_table()
    table[3] = (1e9, 1.1e9)
    with pytest.raises(ValueError):
        vco_measure.max_step_pct(table)
    table = band_table()
    table[6] = (1e9, float("nan"), 1.2e9)
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)


def test_kappa_and_nearest_band():
    table = band_table(spread=0.1)
    assert vco_measure.kappa(table[0]) == pytest.approx(0.4)
    assert vco_measure.kappa(tuple(reversed(table[0]))) == pytest.approx(-0.4)
    assert vco_measure.nearest_band(table, 1.0e9 * 1.04 ** 5 * 1.01) == 5


def test_lag_of_quadrature_pair():
    time, in_phase = sine(1.6e9, phase=0.0)
    quadrature = 0.2 * np.sin(2 * np.pi * 1.6e9 * time - np.pi / 2)
    assert vco_measure.lag_deg(time, in_phase, quadrature) == pytest.approx(90, abs=0.5)
    assert vco_measure.lag_deg(time, quadrature, in_phase) == pytest.approx(270, abs=0.5)
    assert vco_measure.lag_deg(time, in_phase, -quadrature) == pytest.approx(270, abs=0.5)


def test_lag_needs_a_lagging_signal():
    time, in_phase = sine(1.6e9)
    with pytest.raises(ValueError):
        vco_measure.lag_deg(time, in_phase, np.full_like(time, 0.1))


@pytest.mark.spice
def test_band_25_runs_near_1g6(tmp_path, monkeypatch):
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("CORNER", raising=False)
    import spice
    import vco
    row, _, swing, vce = vco.measure_band(spice.context(), 25)
    assert row[0] < row[1] < row[2]
    assert 1.3e9 < row[1] < 1.9e9
    assert vce < 1.6
    assert all(0.3 < pp < 0.45 for pp, _ in swing)
