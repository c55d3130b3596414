import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cml_div2  # noqa: E402
import spice  # noqa: E402


def test_every_hbt_is_probed():
    found = cml_div2.transistors()
    assert len(found) == 19
    assert found["xqfp"] == ("vddh_dut", "xdut.ck_p")


@pytest.mark.spice
def test_divides_at_typical(tmp_path):
    context = {"header": spice.header("typical"),
               "netlist": (ROOT / "circuits" / "cml_div2.spice").read_text()}
    text, nodes = cml_div2.deck(context, 2.2e9)
    spice.run(text, tmp_path, "cml_div2")
    found = cml_div2.measure(tmp_path, 2.2e9, nodes)
    assert found["ok"] and found["cascade"]
    assert 300 <= found["swing_mv"] <= 400
    assert found["vce_max_v"] < 1.6


def sweep_results(failing, top=6.0):
    """Pass or fail at each sweep frequency, as the bench records them."""
    frequencies = list(cml_div2.FREQUENCIES_GHZ)
    while frequencies[-1] < top:
        frequencies.append(round(frequencies[-1] + cml_div2.STEP_GHZ, 3))
    return {f: {"ok": f not in failing} for f in frequencies}


def test_highest_passing_is_the_point_below_the_first_failure():
    results = sweep_results({4.55, 4.8})
    assert cml_div2.highest_passing(results) == pytest.approx(4.3)
    reordered = dict(reversed(list(results.items())))
    assert cml_div2.highest_passing(reordered) == pytest.approx(4.3)


def test_highest_passing_ignores_the_low_end_and_stops_at_an_early_failure():
    assert cml_div2.highest_passing(sweep_results({0.3, 4.55})) == pytest.approx(4.3)
    assert cml_div2.highest_passing(sweep_results({1.6, 4.55})) == pytest.approx(1.0)
    assert cml_div2.highest_passing(sweep_results({0.6})) == 0.0


def test_a_sweep_that_never_fails_is_no_figure():
    with pytest.raises(spice.SpiceError):
        cml_div2.highest_passing(sweep_results(set()))

