import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clocks_mismatch  # noqa: E402

LOG = """Circuit: clocks
frequency_ghz = 1.609000e+00
spacing_ck0_ck90_deg = 9.05e+01 spacing_ck90_ck180_deg = 8.95e+01
quadrature_error_deg = 5.360000e-01
ring_lag_deg = 8.942700e+01
ring_spacing_error_deg = 6.100000e-01
buffer_delay_ps = 3.317300e+02
buffer_delay_ps = 3.318300e+02
buffer_delay_ps = 3.317500e+02
buffer_delay_ps = 3.317300e+02
duty_pct = 5.0e+01
"""


def sample(lag, delays, error, ring_error=0.5):
    return {"frequency_ghz": 1.6, "ring_lag_deg": lag, "ring_spacing_error_deg": ring_error,
            "quadrature_error_deg": error, "buffer_delay_ps": list(delays)}


def libraries(text):
    return {line.split()[1].rsplit("/", 1)[-1]: line.split()[2] for line in text.splitlines()
            if line.startswith(".lib")}


def test_header_mismatches_one_class_only(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    found = libraries(clocks_mismatch.header("typical", "hbt", 4))
    assert found["cornerHBT.lib"] == "hbt_typ_mismatch"
    assert found["cornerMOSlv.lib"] == "mos_tt" and found["cornerMOShv.lib"] == "mos_tt"
    assert found["cornerRES.lib"] == "res_typ" and found["cornerCAP.lib"] == "cap_typ"
    found = libraries(clocks_mismatch.header("typical", "mos", 4))
    assert found["cornerMOSlv.lib"] == "mos_tt_mismatch" and found["cornerMOShv.lib"] == "mos_tt_mismatch"
    assert found["cornerHBT.lib"] == "hbt_typ"
    found = libraries(clocks_mismatch.header("typical", "passives", 4))
    assert found["cornerRES.lib"] == "res_typ_mismatch" and found["cornerCAP.lib"] == "cap_typ_mismatch"
    assert found["cornerDIO.lib"] == "dio_tt"


def test_header_carries_the_seed_and_nominal_has_none(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert ".option seed=7" in clocks_mismatch.header("typical", "all", 7).splitlines()
    nominal = clocks_mismatch.header("typical", None, None)
    assert "seed" not in nominal and "_mismatch" not in nominal


def test_unknown_class_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(clocks_mismatch.SplitError):
        clocks_mismatch.header("typical", "diodes", 1)


def test_seeds_are_signoffs():
    assert clocks_mismatch.seeds(20) == list(range(1, 21))


def test_deck_keeps_its_title_first():
    text = clocks_mismatch.deck("clocks: title\nvh vddh 0 1\n.control\n.endc\n", "* models\n", "* cells")
    lines = text.splitlines()
    assert lines[0] == "clocks: title"
    assert lines.index("* models") < lines.index("* cells") < lines.index("vh vddh 0 1")
    with pytest.raises(clocks_mismatch.SplitError):
        clocks_mismatch.deck("", "* models\n", "* cells")


def test_figures_of_a_known_log():
    found = clocks_mismatch.figures(LOG)
    assert found["ring_lag_deg"] == pytest.approx(89.427)
    assert found["quadrature_error_deg"] == pytest.approx(0.536)
    assert found["ring_spacing_error_deg"] == pytest.approx(0.61)
    assert found["buffer_delay_ps"] == pytest.approx([331.73, 331.83, 331.75, 331.73])


@pytest.mark.parametrize("log", [
    LOG.replace("ring_lag_deg = 8.942700e+01\n", ""),
    LOG.replace("ring_spacing_error_deg = 6.100000e-01\n", ""),
    LOG.replace("buffer_delay_ps = 3.317500e+02\n", ""),
    LOG + "buffer_delay_ps = 3.3e+02\n",
    LOG.replace("ring_lag_deg = 8.942700e+01", "ring_lag_deg = 8.9427e+01,"),
    LOG.replace("quadrature_error_deg = 5.360000e-01", "quadrature_error_deg = nan"),
    LOG + "meas tran edge90 when v(ck90)=0.6 rise=1 td=4e-08 failed!\n",
    "",
])
def test_missing_garbled_or_failed_figures_fail(log):
    with pytest.raises(clocks_mismatch.SplitError):
        clocks_mismatch.figures(log)


def test_sigma_of_a_known_set():
    assert clocks_mismatch.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert clocks_mismatch.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(2.5819889)
    with pytest.raises(clocks_mismatch.SplitError):
        clocks_mismatch.sigma([1.0])


def test_summary_spreads_each_buffer_on_its_own():
    samples = {1: sample(89.0, (330, 331, 332, 340), 1.0), 2: sample(91.0, (332, 331, 336, 320), 2.0)}
    found = clocks_mismatch.summary(samples)
    assert found["samples"] == 2
    assert found["ring_lag_mean_deg"] == pytest.approx(90.0)
    assert found["ring_lag_sigma_deg"] == pytest.approx(math.sqrt(2))
    assert found["ck0_delay_sigma_ps"] == pytest.approx(math.sqrt(2))
    assert found["ck90_delay_sigma_ps"] == pytest.approx(0.0)
    assert found["ck180_delay_sigma_ps"] == pytest.approx(2 * math.sqrt(2))
    assert found["ck270_delay_sigma_ps"] == pytest.approx(10 * math.sqrt(2))
    assert found["ck270_delay_mean_ps"] == pytest.approx(330.0)


@pytest.mark.parametrize("first, second", [(4.5, 1.5), (1.5, 4.5)])
def test_summary_takes_the_worst_quadrature_in_either_order(first, second):
    samples = {3: sample(90, (330,) * 4, first, second), 8: sample(90, (330,) * 4, second, first)}
    found = clocks_mismatch.summary(samples)
    assert found["quadrature_error_worst_deg"] == 4.5
    assert found["quadrature_error_worst_seed"] == (3 if first > second else 8)
    assert found["ring_spacing_error_worst_deg"] == 4.5
    assert found["ring_spacing_error_worst_seed"] == (8 if first > second else 3)


def test_summary_of_nothing_fails():
    with pytest.raises(clocks_mismatch.SplitError):
        clocks_mismatch.summary({})
