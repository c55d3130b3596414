import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import xo  # noqa: E402
import xo_startup  # noqa: E402

F = 50e6


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def growing(t, rate, peak=1e-9):
    return peak * np.exp(rate * t) * np.sin(2 * np.pi * F * t + 0.4)


def test_growth_rate_of_a_known_exponential():
    t = uneven_time(20e-6, 100000)
    for rate in (2.5e4, 5e4):
        mids, peaks = xo.cycle_amplitudes(t, growing(t, rate))
        assert xo_startup.growth_rate(mids, peaks, 2e-6, 18e-6) == pytest.approx(rate, rel=0.01)


def test_growth_rate_fails_on_a_flat_or_decaying_swing():
    t = uneven_time(20e-6, 100000)
    for rate in (0.0, -2e4):
        mids, peaks = xo.cycle_amplitudes(t, growing(t, rate))
        with pytest.raises(xo.MeasureError):
            xo_startup.growth_rate(mids, peaks, 2e-6)


def test_growth_rate_fails_on_garbled_input():
    t = uneven_time(20e-6, 100000)
    mids, peaks = xo.cycle_amplitudes(t, growing(t, 2.5e4))
    noisy = peaks * np.random.default_rng(5).uniform(0.5, 1.5, peaks.size)
    with pytest.raises(xo.MeasureError):
        xo_startup.growth_rate(mids, noisy, 2e-6)
    with pytest.raises(xo.MeasureError):
        xo_startup.growth_rate(mids, np.where(mids > 1e-5, np.nan, peaks), 2e-6)
    with pytest.raises(xo.MeasureError):
        xo_startup.growth_rate(mids[:-1], peaks, 2e-6)
    with pytest.raises(xo.MeasureError):
        xo_startup.growth_rate(mids, peaks, 19.5e-6)


def test_startup_time_of_a_known_envelope():
    t = uneven_time(60e-6, 300000)
    rate, final, start = 2e5, 2e-3, 0.6e-3
    ratio = final / start - 1
    envelope = final / (1 + ratio * np.exp(-rate * t))
    mids, peaks = xo.cycle_amplitudes(t, envelope * np.sin(2 * np.pi * F * t))
    reach, found = xo_startup.startup_time(mids, peaks)
    assert found == pytest.approx(final, rel=1e-3)
    assert reach == pytest.approx(np.log(9 * ratio) / rate, abs=50e-9)


def test_startup_time_fails_without_growth_or_settling():
    t = uneven_time(20e-6, 100000)
    mids, peaks = xo.cycle_amplitudes(t, growing(t, -1e4, 1e-3))
    with pytest.raises(xo.MeasureError):
        xo_startup.startup_time(mids, peaks)
    mids, peaks = xo.cycle_amplitudes(t, growing(t, 1e5, 1e-4))
    with pytest.raises(xo.MeasureError):
        xo_startup.startup_time(mids, peaks)


def test_time_to_grow():
    assert xo_startup.time_to_grow(1e-9, 0.6e-3, 2.5e4) == pytest.approx(532.7e-6, rel=1e-3)
    assert xo_startup.time_to_grow(1e-9, np.e, 1.0) == pytest.approx(1 - np.log(1e-9), rel=1e-9)
    for low, high, rate in ((0.6e-3, 1e-9, 2.5e4), (1e-9, 0.6e-3, -2.5e4), (0, 1e-3, 1e4)):
        with pytest.raises(xo.MeasureError):
            xo_startup.time_to_grow(low, high, rate)


def test_small_signal_rate_and_inductance():
    inductance = xo_startup.motional_inductance()
    assert inductance == pytest.approx(1 / ((2 * np.pi * F) ** 2 * 3e-15), rel=1e-3)
    assert xo_startup.small_signal_rate(245.4, 30, inductance) == pytest.approx(3.19e4, rel=0.01)
    assert xo_startup.small_signal_rate(20, 30, inductance) < 0
    with pytest.raises(xo.MeasureError):
        xo_startup.small_signal_rate(np.nan, 30, inductance)


def rawfile(path, rows, count=3):
    lines = ["Title: * test", "No. Variables: 3", "Variables:",
             "\t0\ttime\ttime", "\t1\ti(v.x.vstart)\tcurrent", "\t2\tv(out)\tvoltage", "Values:"]
    for index, row in enumerate(rows):
        lines.append(f"{index}\t\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:count]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw_keeps_whole_points_of_a_cut_run(tmp_path):
    rows = [(k * 1e-9, 1e-3 * k, 2.0 * k) for k in range(5)]
    rawfile(tmp_path / "run.raw", rows)
    with open(tmp_path / "run.raw", "a") as cut:
        cut.write("5\t\t5e-9\n\t5e-3\n")
    t, (current, out) = xo_startup.read_raw(tmp_path / "run.raw", ["i(v.x.vstart)", "v(out)"])
    assert list(t) == pytest.approx([k * 1e-9 for k in range(5)])
    assert list(out) == pytest.approx([2.0 * k for k in range(5)])
    assert list(current) == pytest.approx([1e-3 * k for k in range(5)])


def test_read_raw_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SpiceError):
        xo_startup.read_raw(tmp_path / "none.raw", ["v(out)"])
    rawfile(tmp_path / "run.raw", [(0.0, 1.0, 2.0), (1e-9, 1.0, 2.0)])
    with pytest.raises(spice.SpiceError):
        xo_startup.read_raw(tmp_path / "run.raw", ["v(missing)"])
    (tmp_path / "bad.raw").write_text("Values:\n0 1 2\n")
    with pytest.raises(spice.SpiceError):
        xo_startup.read_raw(tmp_path / "bad.raw", ["v(out)"])
    rawfile(tmp_path / "text.raw", [(0.0, 1.0, 2.0)])
    (tmp_path / "text.raw").write_text((tmp_path / "text.raw").read_text().replace("2.000", "x.000"))
    with pytest.raises(spice.SpiceError):
        xo_startup.read_raw(tmp_path / "text.raw", ["v(out)"])


def test_reached_fails_a_cut_run_only_where_the_whole_run_is_needed(capsys):
    xo_startup.reached(np.array([0.0, 30e-6]), 60e-6)
    assert "simulated_to_us = 30.00" in capsys.readouterr().out
    with pytest.raises(xo.MeasureError):
        xo_startup.reached(np.array([0.0, 30e-6]), 60e-6, whole=True)
    xo_startup.reached(np.array([0.0, 60e-6]), 60e-6, whole=True)
