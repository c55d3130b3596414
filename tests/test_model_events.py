import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import events, scenarios, search  # noqa: E402
from model.params import LEVEL_TOLERANCE, Corner, MissingBand, MissingLevel  # noqa: E402

BAND = 21


def edges(loop, stop, name=None, level=None):
    found = []
    while loop.time < stop:
        at, clock, value = loop.next_edge()
        if (name is None or clock == name) and (level is None or value == level):
            found.append(at)
    return np.array(found)


def filter_equations(corner, current, preset=False):
    r, c, c2 = corner.r_ohm, corner.c_f, corner.c2_f

    def equations(_, state):
        junction, vctrl = state[:2]
        flow = (vctrl - junction) / r
        d_junction, d_vctrl = flow / c, (current - flow) / c2
        if preset:
            d_junction += (corner.vref - junction) / (corner.preset_ohm * c)
            d_vctrl += (corner.vref - vctrl) / (corner.preset_vctrl_ohm * c2)
        return [d_junction, d_vctrl, corner.frequency(BAND, vctrl)]
    return equations


def test_filter_state_under_a_held_up_current():
    corner = Corner.plan()
    corner.icp_up_a = [10e-6] * 8
    loop = events.Loop(corner, rate=3)
    loop.set_inputs(band=BAND)
    loop.ring_hold_hz = 0.0
    loop.reference(False, 0.0)
    loop.reference(True, 0.0, 5e-9)
    loop.set_inputs(pfd_en=True)
    numeric = solve_ivp(filter_equations(corner, 10e-6), (5e-9, 205e-9), [0.6, 0.6, 0.0],
                        rtol=1e-10, atol=1e-13, dense_output=True, max_step=0.2e-9)
    for when in (5.5e-9, 12e-9, 40e-9, 120e-9, 200e-9):
        loop.run_until(when)
        junction, vctrl, _ = numeric.sol(when)
        assert loop.vctrl == pytest.approx(vctrl, abs=1e-7)
        assert loop.junction == pytest.approx(junction, abs=1e-7)
    assert loop.vctrl > 0.6 + 10e-6 * 9e3 * 0.9


def test_ring_phase_across_table_points_under_preset():
    corner = Corner.plan()
    loop = events.Loop(corner, rate=3)
    loop.set_inputs(band=BAND, preset=True)
    loop.place(0.95, 2e-9, junction=0.3)
    rises = edges(loop, 150e-9, "div4_clk", 1)
    numeric = solve_ivp(filter_equations(corner, 0.0, preset=True), (0.0, 160e-9), [0.3, 0.95, 0.0],
                        rtol=1e-11, atol=1e-14, dense_output=True, max_step=0.1e-9)
    grid = np.linspace(2e-9, 160e-9, 400001)
    cycles = numeric.sol(grid)[2]
    expected = np.interp(cycles[0] + 4.0 * np.arange(rises.size), cycles, grid)
    assert rises[0] == pytest.approx(2e-9, abs=1e-15)
    assert np.max(np.abs(rises - expected)) < 0.2e-12
    assert loop.vctrl == pytest.approx(0.6, abs=1e-3)


def test_divider_periods_follow_the_modulus():
    corner = Corner.plan()
    for rate, n in ((3, 32), (0, 20)):
        loop = events.Loop(corner, rate=rate)
        loop.ring_hold_hz = 1.6e9
        fb = edges(loop, 1e-6, "fb_clk", 1)
        div4 = edges(loop, 1.1e-6, "div4_clk", 1)
        assert np.diff(fb) == pytest.approx(n / 1.6e9, rel=1e-9)
        assert np.diff(div4) == pytest.approx(4 / 1.6e9, rel=1e-9)


def test_fb_is_high_for_half_its_period():
    loop = events.Loop(Corner.plan(), rate=0)
    loop.ring_hold_hz = 1.0e9
    found = [(at, level) for at, name, level in (loop.next_edge() for _ in range(400)) if name == "fb_clk"]
    rises = np.array([at for at, level in found if level])
    falls = np.array([at for at, level in found if not level])
    falls = falls[falls > rises[0]][:rises.size - 1]
    assert falls.size > 5
    assert falls - rises[:falls.size] == pytest.approx(10e-9, rel=1e-9)


def test_new_modulus_waits_for_the_terminal_count():
    loop = events.Loop(Corner.plan(), rate=3)
    loop.ring_hold_hz = 1.6e9
    rises = edges(loop, 0.2e-6, "fb_clk", 1)
    loop.set_inputs(n=20)
    periods = np.diff(np.concatenate((rises[-1:], edges(loop, loop.time + 0.2e-6, "fb_clk", 1))))
    # the period under way when n is written finishes at the old modulus; here n is written
    # just after a terminal count, so two old periods pass
    long = periods > 15e-9
    assert periods[long] == pytest.approx(20e-9, rel=1e-9)
    assert periods[~long] == pytest.approx(12.5e-9, rel=1e-9)
    assert list(long[:3]) == [True, True, False] and not long[3:].any()


def test_reference_stops_and_resumes_at_a_phase():
    loop = events.Loop(Corner.plan(), rate=3)
    first = edges(loop, 100e-9, "ref_logic", 1)
    assert np.diff(first) == pytest.approx(20e-9, rel=1e-12)
    loop.reference(False, 200e-9)
    loop.reference(True, 1.2e-6, 7e-9)
    found = []
    while loop.time < 1.3e-6:
        at, clock, level = loop.next_edge()
        if clock == "ref_logic":
            found.append((at, level))
    times = np.array([at for at, _ in found])
    assert not np.any((times > 200e-9) & (times < 1.2e-6))
    rises = [at for at, level in found if level and at > 1.2e-6]
    assert rises[0] == pytest.approx(1.207e-6, abs=1e-15)


def test_standby_stops_the_dividers_and_xtal_en_the_reference():
    loop = events.Loop(Corner.plan(), rate=3)
    loop.set_inputs(band=BAND)
    loop.run_until(100e-9)
    loop.set_inputs(standby=True, xtal_en=False)
    loop.run_until(100e-9 + 1e-12)
    seen = set()
    stop = loop.time + 1e-6
    loop.reference(False, stop)
    with pytest.raises(RuntimeError):
        while True:
            seen.add(loop.next_edge()[1])
    assert seen <= {"fb_clk", "div4_clk", "ref_logic"}
    assert loop.ring_hz == 0.0


def test_negative_skew_leads_the_reference_in_lock():
    corner = Corner.plan()
    corner.divider_delay_s = 300e-12
    loop = scenarios.locked_loop(corner, 3, BAND, settle=1e-6)
    loop.fb_skew_s = -500e-12
    found = []
    while loop.time < 2e-6:
        found.append(loop.next_edge())
    times = [at for at, _, _ in found]
    assert all(b >= a for a, b in zip(times, times[1:]))
    fb = np.array([at for at, name, level in found if name == "fb_clk" and level])[5:]
    ref = np.array([at for at, name, level in found if name == "ref_logic" and level])
    ref = ref[np.searchsorted(ref, fb[0] - 5e-9):][:fb.size]
    assert fb - ref == pytest.approx(-500e-12, abs=1e-12)


def test_step_response_settles_like_the_type_two_loop():
    corner = Corner.plan()
    corner.c2_f = 0.05e-12
    omega = math.sqrt(56e-6 * corner.kvco(BAND, 0.6) / (32 * corner.c_f))
    times, errors = events.step_response(corner, 3, BAND, 0.6, 1e-9, 1.6e9, 3e-6)
    expected = 1e-9 * (1 - omega * times) * np.exp(-omega * times)
    assert np.max(np.abs(errors - expected)) < 0.1e-9
    settled = scenarios.settle_time(times, errors, bound=10e-12, hold=0.5e-6)
    ideal = times[np.nonzero(np.abs(expected) >= 10e-12)[0][-1] + 1]
    assert settled == pytest.approx(ideal, rel=0.15)


def test_late_feedback_raises_vctrl():
    corner = Corner.plan()
    ring = corner.frequency(BAND, 0.6)
    loop = events.Loop(corner, rate=3)
    loop.set_inputs(band=BAND)
    loop.reference(False, 0.0)
    loop.reference(True, 0.0, 20e-9)
    loop.run_until(0.0)
    loop.place(0.6, 20.5e-9)
    loop.set_inputs(pfd_en=True)
    loop.run_until(30e-9)
    assert loop.record[0][1] - loop.record[0][0] == pytest.approx(0.5e-9, abs=5e-12)
    assert loop.vctrl > 0.6 + 1e-3
    assert loop.ring_hz > ring


def test_swapped_pump_sign_never_settles(monkeypatch):
    corner = Corner.plan()
    ring = 1.6e9
    times, errors = events.step_response(corner, 3, BAND, 0.6, 1e-9, ring, 4e-6)
    assert scenarios.settle_time(times, errors) < 2e-6
    original = events.Loop._pump_current

    def swapped(self):
        leak = self.corner.leakage_a
        return leak - (original(self) - leak)
    monkeypatch.setattr(events.Loop, "_pump_current", swapped)
    times, errors = events.step_response(corner, 3, BAND, 0.6, 1e-9, ring, 4e-6)
    assert math.isinf(scenarios.settle_time(times, errors))


def test_divider_stops_above_its_limit():
    corner = Corner.plan()
    corner.divider_fmax_hz = 2.0e9
    loop = events.Loop(corner, rate=3)
    loop.ring_hold_hz = 2.5e9
    loop.run_until(100e-9)
    seen = [name for name in (loop.next_edge()[1] for _ in range(20))]
    assert set(seen) == {"ref_logic"}


def test_settle_time_in_both_orders_and_garbled():
    times = np.arange(10) * 20e-9
    late = np.array([500, 300, 50, 20, 150, 10, 5, 1, 0, 0]) * 1e-12
    early = np.array([500, 150, 10, 20, 50, 10, 5, 1, 0, 0]) * 1e-12
    assert scenarios.settle_time(times, late, hold=0) == pytest.approx(100e-9)
    assert scenarios.settle_time(times, early, hold=0) == pytest.approx(40e-9)
    assert math.isinf(scenarios.settle_time(times, late, hold=1e-6))
    with pytest.raises(ValueError):
        scenarios.settle_time(times[:5], late)
    with pytest.raises(ValueError):
        scenarios.settle_time(times, np.full(10, np.nan))


def test_unknown_input_and_bad_modulus_fail():
    loop = events.Loop(Corner.plan())
    with pytest.raises(TypeError):
        loop.set_inputs(divide=32)
    with pytest.raises(ValueError):
        loop.set_inputs(n=30)
    with pytest.raises(KeyError):
        loop.set_inputs(band=40)
    with pytest.raises(ValueError):
        loop.reference(True, -1e-9)


def test_stated_reference_at_its_own_period_changes_nothing():
    corner = Corner.plan()
    own = events.step_response(corner, 3, BAND, 0.6, 1e-9, 1.59e9, 1e-6)
    stated = events.step_response(corner, 3, BAND, 0.6, 1e-9, 1.59e9, 1e-6,
                                  reference_s=5e-6 + np.arange(60) / corner.fref)
    assert stated[0] == pytest.approx(own[0], abs=1e-15)
    assert stated[1] == pytest.approx(own[1], abs=1e-14)


def test_stated_reference_sets_the_edges_and_the_error_follows():
    corner = Corner.plan()
    period = 1 / corner.fref
    # the reference runs 1 ps a period late against its own rate, so the loop lags it and
    # the late edges keep their stated spacing
    drifting = np.arange(40) * (period + 1e-12)
    times, errors = events.step_response(corner, 3, BAND, 0.6, 1e-9, 1.6e9, 0.75e-6,
                                         reference_s=drifting)
    assert np.diff(times[:39]) == pytest.approx(period + 1e-12, abs=1e-15)
    own_times, own_errors = events.step_response(corner, 3, BAND, 0.6, 1e-9, 1.6e9, 0.75e-6)
    assert np.diff(own_times[:39]) == pytest.approx(period, abs=1e-15)
    # a slower reference lets the feedback catch up: errors later in the run are smaller
    assert np.mean(errors[20:39]) < np.mean(own_errors[20:39])


def test_stated_reference_refuses_a_garbled_list():
    corner = Corner.plan()
    loop = events.Loop(corner, rate=3)
    with pytest.raises(ValueError):
        loop.reference_edges([])
    with pytest.raises(ValueError):
        loop.reference_edges([1e-9, 30e-9, 20e-9])
    with pytest.raises(ValueError):
        loop.reference_edges([1e-9, float("nan")])
    loop.run_until(5e-9)
    with pytest.raises(ValueError):
        loop.reference_edges([1e-9, 21e-9])


def counted_at_vref(corner, keep=()):
    """The corner with every band but `keep` measured at vref alone."""
    bands = {band: (points if band in keep else [(0.6, corner.frequency(band, 0.6))])
             for band, points in corner.bands.items()}
    return Corner(**{**corner.__dict__, "bands": bands})


def test_searches_on_bands_counted_at_vref_find_the_same():
    corner = Corner.plan()
    counted = counted_at_vref(corner)
    for n in (20, 24, 28, 32):
        assert search.search(counted, n) == search.search(corner, n)
    slow = Corner.plan(scale=0.8)
    for n in (20, 32):
        assert search.search(counted_at_vref(slow), n) == search.search(slow, n)


def test_ring_on_a_band_counted_at_vref_runs_at_its_point_under_preset():
    corner = counted_at_vref(Corner.plan())
    loop = events.Loop(corner, rate=3)
    loop.set_inputs(band=BAND, preset=True, pfd_en=False, pump_off=True)
    loop.run_until(2e-6)
    assert abs(loop.vctrl - 0.6) < LEVEL_TOLERANCE
    assert loop.ring_hz == corner.frequency(BAND, 0.6)


def test_lock_on_a_band_counted_at_vref_fails_when_vctrl_moves():
    corner = counted_at_vref(Corner.plan(), keep=(BAND + 1,))
    with pytest.raises(MissingLevel) as raised:
        scenarios.locked_loop(corner, 3, BAND)
    assert raised.value.band == BAND
    loop = events.Loop(corner, rate=3)
    loop.set_inputs(band=BAND, n=32)
    loop.reference(False, 0.0)
    loop.reference(True, 0.0, 5e-9)
    loop.set_inputs(pfd_en=True)
    with pytest.raises(MissingLevel):
        loop.run_until(2e-6)


def test_cold_lock_on_bands_counted_at_vref_needs_the_stored_band_whole():
    corner = Corner.plan()
    stored = search.search(corner, 32)[0]
    whole = scenarios.cold_lock(corner, 3)
    assert scenarios.cold_lock(counted_at_vref(corner, keep=(stored,)), 3)[0] == whole[0]
    with pytest.raises(MissingLevel) as raised:
        scenarios.cold_lock(counted_at_vref(corner), 3)
    assert raised.value.band == stored


def test_a_loop_on_an_unmeasured_band_asks_for_it():
    corner = Corner.plan()
    del corner.bands[16]
    loop = events.Loop(corner, rate=3)
    loop.set_inputs(preset=True, pfd_en=False, pump_off=True)
    with pytest.raises(MissingBand) as raised:
        loop.run_until(1e-6)
    assert raised.value.band == 16
