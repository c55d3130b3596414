import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import charge_pump  # noqa: E402


def test_mismatch_worst_point_either_order():
    vctrl = np.linspace(0.3, 0.9, 25)
    up = np.full_like(vctrl, 56e-6)
    dn = up.copy()
    dn[vctrl > 0.84] = 56e-6 * 1.1
    first = charge_pump.mismatch_pct(vctrl, up, dn)
    second = charge_pump.mismatch_pct(vctrl, dn, up)
    assert first == pytest.approx(second)
    assert first == pytest.approx(100 * 0.1 / 1.05, rel=1e-6)


def test_mismatch_ignores_points_outside_window():
    vctrl = np.linspace(0.3, 0.9, 25)
    up = np.full_like(vctrl, 56e-6)
    dn = up.copy()
    dn[vctrl > 0.86] = 28e-6
    assert charge_pump.mismatch_pct(vctrl, up, dn) == pytest.approx(0.0)


def test_mismatch_rejects_short_sweep():
    vctrl = np.linspace(0.4, 0.8, 10)
    with pytest.raises(ValueError):
        charge_pump.mismatch_pct(vctrl, vctrl, vctrl)
    with pytest.raises(ValueError):
        charge_pump.mismatch_pct([], [], [])


def test_net_charge_of_known_pulse():
    time = np.linspace(0, 20e-9, 20001)
    current = np.where((time >= 5e-9) & (time < 5.2e-9), 56e-6, 0.0)
    assert charge_pump.net_charge(time, current, 0, 20e-9) == pytest.approx(11.2e-15, rel=1e-3)
    assert charge_pump.net_charge(time, -current, 0, 20e-9) == pytest.approx(-11.2e-15, rel=1e-3)


def test_net_charge_rejects_bad_window():
    time = np.linspace(0, 20e-9, 101)
    with pytest.raises(ValueError):
        charge_pump.net_charge(time, time, 0, 30e-9)
    with pytest.raises(ValueError):
        charge_pump.net_charge(time[::-1], time, 0, 10e-9)


def test_trim_bits():
    assert charge_pump.trim_bits(3) == [0, 1, 1]
    assert charge_pump.trim_bits(4) == [1, 0, 0]
