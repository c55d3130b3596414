import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_filter  # noqa: E402


def impedance(freq, r, c, c2):
    s = 2j * np.pi * freq
    return 1 / (s * c2 + s * c / (1 + s * r * c))


def test_fit_rc_recovers_values():
    freq = np.logspace(5, 10, 101)
    r, c, c2 = loop_filter.fit_rc(freq, impedance(freq, 9e3, 44e-12, 1.5e-12))
    assert r == pytest.approx(9e3, rel=1e-3)
    assert c == pytest.approx(44e-12, rel=1e-3)
    assert c2 == pytest.approx(1.5e-12, rel=1e-3)


def test_fit_rc_sees_doubled_resistor():
    freq = np.logspace(5, 10, 101)
    r, _, _ = loop_filter.fit_rc(freq, impedance(freq, 18e3, 44e-12, 1.5e-12))
    assert r == pytest.approx(18e3, rel=1e-3)


def test_fit_rc_rejects_garbled_input():
    freq = np.logspace(5, 10, 101)
    z = impedance(freq, 9e3, 44e-12, 1.5e-12)
    with pytest.raises(ValueError):
        loop_filter.fit_rc(freq[:3], z[:3])
    with pytest.raises(ValueError):
        loop_filter.fit_rc(freq, np.full_like(z, 1e3))
    z[5] = np.nan
    with pytest.raises(ValueError):
        loop_filter.fit_rc(freq, z)


def test_value_at():
    time = np.array([0, 1e-9, 2e-9])
    assert loop_filter.value_at(time, [0, 1, 2], 1.5e-9) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        loop_filter.value_at(time, [0, 1, 2], 3e-9)


@pytest.mark.spice
def test_loop_filter_bench_runs(tmp_path, monkeypatch):
    import subprocess
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    root = pathlib.Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, str(root / "benches" / "loop_filter.py")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "preset_error_mv = " in done.stdout
