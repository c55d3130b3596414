import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import linear  # noqa: E402
from model.params import Corner, MissingLevel  # noqa: E402

BAND = 21


def textbook(corner, n, band, trim=3, vctrl=0.6):
    """Natural frequency and damping of the type-II loop without C2, from the corner alone."""
    icp = 8e-6 * (4 + trim)
    kvco = corner.kvco(band, vctrl)
    omega = math.sqrt(icp * kvco / (n * corner.c_f))
    zeta = corner.r_ohm / 2 * math.sqrt(icp * kvco * corner.c_f / n)
    return omega, zeta


def bare_plan():
    corner = Corner.plan()
    corner.c2_f = 1e-18
    return corner


def test_bandwidth_matches_type_two_formula():
    corner = bare_plan()
    omega, zeta = textbook(corner, 32, BAND)
    b = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)
    model = linear.loop(corner, 3, band=BAND)
    assert linear.bandwidth_hz(model.closed_loop) == pytest.approx(expected, rel=2e-3)


def test_peaking_matches_type_two_formula():
    corner = bare_plan()
    _, zeta = textbook(corner, 32, BAND)
    a = 4 * zeta ** 2
    u = (math.sqrt(1 + 2 * a) - 1) / a
    expected = 10 * math.log10((1 + a * u) / ((1 - u) ** 2 + a * u))
    model = linear.loop(corner, 3, band=BAND)
    assert linear.peaking_db(model.closed_loop) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(1.25, abs=0.02)


def test_phase_margin_matches_type_two_formula():
    corner = bare_plan()
    omega, zeta = textbook(corner, 32, BAND)
    tau = 2 * zeta / omega
    y = (omega ** 4 * tau ** 2 + math.sqrt(omega ** 8 * tau ** 4 + 4 * omega ** 4)) / 2
    expected = math.degrees(math.atan(math.sqrt(y) * tau))
    model = linear.loop(corner, 3, band=BAND)
    assert linear.phase_margin_deg(model.open_loop) == pytest.approx(expected, abs=0.05)


def test_plan_loop_with_ripple_capacitor():
    model = linear.loop(Corner.plan(), 3, band=BAND)
    assert linear.bandwidth_hz(model.closed_loop) / 1e6 == pytest.approx(2.16, abs=0.03)
    assert linear.peaking_db(model.closed_loop) == pytest.approx(1.45, abs=0.03)
    assert linear.phase_margin_deg(model.open_loop) == pytest.approx(68.3, abs=0.3)


def test_doubled_pump_current_moves_bandwidth():
    corner = Corner.plan()
    base = linear.bandwidth_hz(linear.loop(corner, 3, band=BAND).closed_loop)
    corner.icp_up_a = [2 * x for x in corner.icp_up_a]
    corner.icp_down_a = [2 * x for x in corner.icp_down_a]
    doubled = linear.bandwidth_hz(linear.loop(corner, 3, band=BAND).closed_loop)
    assert doubled / base > 1.3


def test_modulus_enters_the_gain():
    corner = bare_plan()
    for rate, n in ((0, 20), (3, 32)):
        omega, zeta = textbook(corner, n, BAND)
        b = 1 + 2 * zeta ** 2
        expected = omega * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)
        model = linear.loop(corner, rate, band=BAND)
        assert linear.bandwidth_hz(model.closed_loop) == pytest.approx(expected, rel=2e-3)


def test_stored_band_is_the_search_result():
    corner = Corner.plan()
    model = linear.loop(corner, 3)
    assert corner.frequency(model.band, 0.6) == pytest.approx(1.6e9, rel=0.04)


def test_lock_vctrl_solves_the_table():
    corner = Corner.plan()
    vctrl = linear.lock_vctrl(corner, BAND, 32)
    assert corner.frequency(BAND, vctrl) == pytest.approx(1.6e9, rel=1e-9)
    assert linear.lock_vctrl(corner, 0, 32) == 1.2


def test_lock_and_gain_refuse_a_band_counted_at_vref_alone():
    corner = Corner.plan()
    corner.bands[BAND] = [(0.6, corner.frequency(BAND, 0.6))]
    with pytest.raises(MissingLevel):
        linear.lock_vctrl(corner, BAND, 32)
    with pytest.raises(MissingLevel):
        linear.loop(corner, 3, band=BAND)


def test_noise_transfers_at_their_limits():
    corner = Corner.plan()
    transfers = linear.noise_transfer(corner, 3, band=BAND)
    low, high = 1e2, 1e9
    assert abs(linear.response(transfers["reference"], low)) == pytest.approx(32, rel=1e-3)
    assert abs(linear.response(transfers["reference"], high)) < 0.1
    assert abs(linear.response(transfers["pump"], low)) == pytest.approx(2 * math.pi * 32 / 56e-6, rel=1e-3)
    assert abs(linear.response(transfers["ring"], low)) < 1e-6
    assert abs(linear.response(transfers["ring"], high)) == pytest.approx(1, rel=1e-3)
    resistor = abs(linear.response(transfers["resistor"], low))
    assert resistor == pytest.approx(2 * math.pi * low * 2 * math.pi * 32 * 44e-12 / 56e-6, rel=1e-2)


def test_bandwidth_refuses_a_response_that_never_falls():
    flat = linear.control.tf([1.0], [1e-20, 1.0])
    with pytest.raises(ValueError):
        linear.bandwidth_hz(flat)


def test_no_tuning_gain_fails():
    corner = Corner.plan()
    with pytest.raises(ValueError):
        linear.loop(corner, 3, band=BAND, vctrl=1.5)


def test_lock_inside_a_band_measured_to_the_window_top():
    whole = Corner.plan()
    corner = Corner.plan()
    corner.bands[BAND] = [point for point in whole.bands[BAND] if point[0] <= 0.85]
    n = 32
    assert 0.6 < linear.lock_vctrl(whole, BAND, n) < 0.85
    assert linear.lock_vctrl(corner, BAND, n) == linear.lock_vctrl(whole, BAND, n)
    assert linear.loop(corner, 3, band=BAND, vctrl=0.6).kvco_hz == whole.kvco(BAND, 0.6)
    # a target above the band's frequency at its highest level needs vdd to be measured
    corner.bands[BAND] = [point for point in whole.bands[BAND] if point[0] <= 0.35]
    with pytest.raises(MissingLevel):
        linear.lock_vctrl(corner, BAND, n)
