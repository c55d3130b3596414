import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import level_up  # noqa: E402
import xo  # noqa: E402

F = 50e6


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_rneg_reads_real_part_at_f0():
    frequency = np.linspace(45e6, 55e6, 41)
    real = -150 - 2e-6 * (frequency - F)
    assert xo.rneg_from_ac(frequency, real, real * 3) == pytest.approx(150, rel=1e-9)
    assert xo.rneg_from_ac(frequency, 2 * real, real) == pytest.approx(300, rel=1e-9)


def test_rneg_keeps_the_sign_of_a_lossy_port():
    frequency = np.linspace(45e6, 55e6, 11)
    assert xo.rneg_from_ac(frequency, np.full(11, 40.0), np.zeros(11)) == pytest.approx(-40)


def test_rneg_rejects_bad_sweeps():
    frequency = np.linspace(45e6, 55e6, 11)
    real = np.full(11, -150.0)
    with pytest.raises(xo.MeasureError):
        xo.rneg_from_ac(frequency, np.where(frequency > 5e7, np.nan, real), real)
    with pytest.raises(xo.MeasureError):
        xo.rneg_from_ac(frequency[:5], real[:5], real[:5])
    with pytest.raises(xo.MeasureError):
        xo.rneg_from_ac(frequency, real[:10], real)


def test_growth_rate_of_a_known_envelope():
    t = uneven_time(4e-6, 40000)
    for sigma in (5e4, -2e4):
        current = 1e-3 * np.exp(sigma * t) * np.sin(2 * np.pi * F * t)
        rate, last = xo.growth_rate(t, current, 1e-6)
        assert rate == pytest.approx(sigma, rel=0.02)
        assert last == pytest.approx(1e-3 * np.exp(sigma * 4e-6), rel=0.02)


def test_growth_rate_needs_cycles():
    t = np.linspace(0, 30e-9, 200)
    with pytest.raises(xo.MeasureError):
        xo.growth_rate(t, np.sin(2 * np.pi * F * t), 0)


def test_mean_power_of_a_sine():
    t = uneven_time(2e-6, 20000)
    for peak, expected in ((2e-3, 60e-6), (4e-3, 240e-6)):
        current = peak * np.sin(2 * np.pi * F * t + 0.3)
        assert xo.mean_power(t, current, 30, 50) == pytest.approx(expected, rel=1e-3)


def test_mean_power_rejects_garbled_input():
    t = uneven_time(2e-6, 20000)
    current = 2e-3 * np.sin(2 * np.pi * F * t)
    with pytest.raises(xo.MeasureError):
        xo.mean_power(t, current[:-1], 30, 50)
    with pytest.raises(xo.MeasureError):
        xo.mean_power(t[::-1], current, 30, 50)
    with pytest.raises(xo.MeasureError):
        xo.mean_power(t, current, 30, 500)


def square(t, share):
    return np.where((t * F) % 1 < share, 1.2, 0.0) + 0.0 * t


def test_duty_of_a_known_square_and_its_complement():
    t = np.linspace(0, 2e-6, 200001)
    assert xo.duty(t, square(t, 0.3), 0.6, 0.5e-6) == pytest.approx(0.30, abs=2e-3)
    assert xo.duty(t, 1.2 - square(t, 0.3), 0.6, 0.5e-6) == pytest.approx(0.70, abs=2e-3)


def test_duty_fails_without_a_clock():
    t = np.linspace(0, 2e-6, 20001)
    with pytest.raises(xo.MeasureError):
        xo.duty(t, np.zeros_like(t), 0.6, 0.5e-6)
    clock = np.where(t < 0.6e-6, square(t, 0.5), 0.0)
    with pytest.raises(xo.MeasureError):
        xo.duty(t, clock, 0.6, 0.5e-6)
    with pytest.raises(xo.MeasureError):
        xo.duty(t, np.where(t > 1e-6, np.nan, square(t, 0.5)), 0.6, 0.5e-6)


def ramp_edges(t, times, low, high, edge=50e-12):
    """Alternate rising and falling ramps starting low."""
    v = np.full_like(t, low)
    level = low
    for k, start in enumerate(times):
        target = high if k % 2 == 0 else low
        v = np.where(t >= start, level + (target - level) * np.clip((t - start) / edge, 0, 1), v)
        level = target
    return v


def test_level_up_delays_by_edge():
    t = np.linspace(0, 60e-9, 60001)
    edges = [5e-9, 15e-9, 25e-9, 35e-9]
    source = ramp_edges(t, edges, 0, 1.2)
    output = ramp_edges(t, [e + d for e, d in zip(edges, [0.4e-9, 1.0e-9] * 2)], 0, 2.5)
    rise, fall = level_up.delays(t, source, output, 0.6, 1.25)
    assert rise == pytest.approx(0.4e-9, abs=5e-12)
    assert fall == pytest.approx(1.0e-9, abs=5e-12)
    inverted = 2.5 - output
    rise_b, fall_b = level_up.delays(t, source, inverted, 0.6, 1.25, inverting=True)
    assert rise_b == pytest.approx(1.0e-9, abs=5e-12)
    assert fall_b == pytest.approx(0.4e-9, abs=5e-12)


def test_level_up_fails_when_output_is_stuck():
    t = np.linspace(0, 60e-9, 6001)
    source = ramp_edges(t, [5e-9, 15e-9], 0, 1.2)
    with pytest.raises(xo.MeasureError):
        level_up.delays(t, source, np.full_like(t, 2.5), 0.6, 1.25)
    with pytest.raises(xo.MeasureError):
        level_up.levels(np.zeros(10), 2.5)


def test_level_up_levels():
    v = np.concatenate((np.full(100, 0.02), np.full(100, 2.47)))
    assert level_up.levels(v, 2.5) == pytest.approx((0.02, 2.47))


def test_crystal_parameters_are_set():
    text = xo.crystal_text(rs=50, cp=2e-12, vcs0=1234.5)
    assert ".param xtal_rs=50\n" in text
    assert ".param xtal_cp=2e-12\n" in text
    assert ".param xtal_vcs0=1234.5\n" in text


@pytest.mark.spice
def test_level_up_switches_at_typical(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "typical")
    level_up.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["delay_ns"]) < 2
    assert float(figures["high_v"]) > 2.4
    assert float(figures["low_v"]) < 0.1
