import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.params import RATES, Corner, MissingBand  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

KAPPA = 0.4


def band_hz(band, scale):
    return scale * 0.78e9 * (2.2 / 0.78) ** (band / 31)


def expected_vctrl(band, n, scale):
    return 0.6 + (n * 50e6 / band_hz(band, scale) - 1) / KAPPA


def test_lock_points_follow_a_warmer_table():
    cold, warm = Corner.plan(), Corner.plan(scale=1.15)
    stored = drift.calibrate(cold)
    assert all(not failed for _, _, failed in stored.values())
    found = drift.lock_points(warm, stored)
    for rate, n in RATES.items():
        assert found[rate] == pytest.approx(expected_vctrl(stored[rate][0], n, 1.15), abs=1e-9)
        # a ring 15% faster locks about 0.33 V lower
        assert found[rate] < 0.35
    back = drift.lock_points(Corner.plan(scale=0.9), stored)
    assert all(value > 0.85 for value in back.values())


def test_a_drift_within_the_window_stays_inside():
    stored = drift.calibrate(Corner.plan())
    found = drift.lock_points(Corner.plan(scale=1.03), stored)
    assert all(0.35 < value < 0.85 for value in found.values())


def results(stored, low, high):
    vctrl = {rate: 0.6 for rate in RATES}
    vctrl[0], vctrl[3] = low, high
    return stored, vctrl


def test_figures_take_the_worst_of_both_directions_in_either_order():
    stored = drift.calibrate(Corner.plan())
    one, other = results(stored, 0.30, 0.70), results(stored, 0.45, 0.92)
    for first, second in ((one, other), (other, one)):
        found = drift.figures(first, second)
        assert found["vctrl_low_v"] == pytest.approx(0.30)
        assert found["vctrl_high_v"] == pytest.approx(0.92)
    found = drift.figures(one, other)
    assert found["cold_to_hot_vctrl_rate0_v"] == pytest.approx(0.30)
    assert found["hot_to_cold_vctrl_rate3_v"] == pytest.approx(0.92)
    assert found["cold_to_hot_band_rate3"] == stored[3][0]


def test_figures_need_every_rate():
    stored = drift.calibrate(Corner.plan())
    stored_short, vctrl = results(stored, 0.4, 0.8)
    vctrl.pop(2)
    with pytest.raises(drift.DriftError):
        drift.figures((stored_short, vctrl), results(stored, 0.4, 0.8))


def test_searches_ask_only_for_the_bands_that_they_visit():
    plan = Corner.plan()
    corner = drift.empty_corner("test", 1.2)
    asked = []

    def measure(bands):
        asked.extend(bands)
        for band in bands:
            corner.bands[band] = plan.bands[band]
    assert drift.calibrate_all(corner, measure) == drift.calibrate(plan)
    assert len(asked) == len(set(asked)) < 24


def test_a_band_that_never_arrives_fails():
    corner = drift.empty_corner("test", 1.2)
    with pytest.raises(MissingBand):
        drift.calibrate(corner)
    with pytest.raises(drift.DriftError):
        drift.calibrate_all(corner, lambda bands: None)


def test_a_table_measures_only_the_levels_that_a_band_lacks(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(vco, "starting_point", lambda context: [])
    monkeypatch.setattr(vco, "run_band", lambda context, band, levels, frequencies, start:
                        runs.append((band, tuple(levels))))
    monkeypatch.setattr(vco, "measure_point", lambda path, vddh: {
        "frequency": 1e9 * (1 + int(path.stem.split("_")[1]))})
    context = {"corner": "typical", "folder": tmp_path, "netlist": "",
               "header": ".temp 27\n.param vdd=1.2\n.param vddh=2.5\n"}
    table = drift.Table(context, 125)
    assert vco.temperature(table.context["header"]) == 125
    table.measure([7, 9], (0.35, 0.6, 0.85))
    table.measure([9], (0.0, 0.35, 0.6, 0.85, 1.2))
    assert sorted(runs) == [(7, (0.35, 0.6, 0.85)), (9, (0.0, 1.2)), (9, (0.35, 0.6, 0.85))]
    assert [level for level, _ in table.corner.bands[9]] == [0.0, 0.35, 0.6, 0.85, 1.2]


def test_swept_runs_start_where_an_earlier_rounds_runs_ended(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(vco, "starting_point", lambda context: [vco.SWEPT])

    def run_swept(context, band, levels, frequencies, start, steps):
        runs.append((band, steps))
        return "", steps[1:] if band == 7 else steps
    monkeypatch.setattr(vco, "run_swept", run_swept)
    monkeypatch.setattr(vco, "measure_point", lambda path, vddh: {"frequency": 1e9})
    context = {"corner": "fast", "folder": tmp_path, "netlist": "",
               "header": ".temp 27\n.param vdd=1.26\n.param vddh=2.625\n"}
    table = drift.Table(context, 125)
    every = (vco.LONGEST_STEP, *vco.RETRY_STEPS)
    table.measure([7, 9, 11], (0.6,))
    assert sorted(runs) == [(7, every), (9, every), (11, every)]
    runs.clear()
    table.measure([9, 12], (0.35,))
    assert sorted(runs) == [(9, every[1:]), (12, every[1:])]
    assert table.steps == every[1:]


def test_a_failed_band_run_fails_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(vco, "starting_point", lambda context: [])

    def broken(context, band, levels, frequencies, start):
        raise spice.SpiceError("vco_band7: ngspice failed (1)")
    monkeypatch.setattr(vco, "run_band", broken)
    context = {"corner": "typical", "folder": tmp_path, "netlist": "",
               "header": ".temp 27\n.param vdd=1.2\n.param vddh=2.5\n"}
    with pytest.raises(spice.SpiceError):
        drift.Table(context, -40).measure([7], (0.6,))


def window_only(corner):
    """The corner with each band cut to the control window's three levels."""
    corner.bands = {band: [point for point in points if 0.3 < point[0] < 0.9]
                    for band, points in corner.bands.items()}
    return corner


def test_a_lock_inside_the_window_needs_no_rail():
    stored = drift.calibrate(Corner.plan())
    asked = []
    found = drift.lock_points(window_only(Corner.plan(scale=1.03)), stored, measure=asked.append)
    assert asked == []
    assert all(0.35 < value < 0.85 for value in found.values())


def test_a_lock_outside_the_window_measures_the_rails_first():
    stored = drift.calibrate(Corner.plan())
    warm, whole = window_only(Corner.plan(scale=1.15)), Corner.plan(scale=1.15)
    asked = []

    def measure(band):
        asked.append(band)
        warm.bands[band] = whole.bands[band]
    found = drift.lock_points(warm, stored, measure=measure)
    assert sorted(asked) == sorted({band for band, _, _ in stored.values()})
    for rate, n in RATES.items():
        assert found[rate] == pytest.approx(expected_vctrl(stored[rate][0], n, 1.15), abs=1e-9)
    with pytest.raises(MissingBand):
        drift.lock_points(window_only(Corner.plan(scale=1.15)), stored)
