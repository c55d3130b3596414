import importlib.util
import math
import pathlib
import sys

import control
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import run_label  # noqa: E402
from model import linear  # noqa: E402
from model.params import Corner  # noqa: E402

PERIOD = 20e-9
VDD = 1.2


def square(t, rising, high):
    """A clock with 50 ps edges that rises at each given time and stays high for `high`."""
    points, levels = [], []
    for edge in rising:
        for at, level in ((edge - 25e-12, 0.0), (edge + 25e-12, VDD),
                          (edge + high - 25e-12, VDD), (edge + high + 25e-12, 0.0)):
            points.append(at)
            levels.append(level)
    return np.interp(t, points, levels)


def first_part(phase, ring_hz=1.55e9, stop=loop_whole.START_STOP):
    """A first run whose reference rises at 10, 30, 50 and 70 ns and whose feedback follows
    each by `phase`; vctrl ramps from 0.5 V by 1 V a microsecond."""
    t = np.arange(0.0, stop, 5e-12)
    edges = 10e-9 + PERIOD * np.arange(4)
    ring = np.sin(2 * np.pi * ring_hz * t)
    return {"t": t, "ref": square(t, edges, PERIOD / 2), "fb": square(t, edges + phase, 0.3 * PERIOD),
            "vctrl": 0.5 + 1e6 * t, "i_p": ring, "i_n": -ring}


def plan_at_1g6():
    """The plan's typical loop with band 25 running at 1.6 GHz at 0.6 V."""
    return Corner.plan(scale=1.6e9 / Corner.plan().frequency(25, 0.6))


def test_stop_is_edge_plus_stretched_settling_plus_hold():
    assert loop_whole.stop_time(50e-9, 0.4e-6) == pytest.approx(50e-9 + 1.75 * 0.4e-6 + 21 * PERIOD, abs=1e-15)
    assert loop_whole.stop_time(50e-9, 0.4e-6, margin=1.5, hold=10) == pytest.approx(
        50e-9 + 0.6e-6 + 11 * PERIOD, abs=1e-15)
    # a settled start still holds the 20 cycles and one more edge
    assert loop_whole.stop_time(50e-9, 0.0) == pytest.approx(50e-9 + 21 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("settle, margin", [(math.inf, 1.25), (math.nan, 1.25), (-1e-9, 1.25), (0.4e-6, 0.8)])
def test_stop_refuses_a_settling_it_cannot_use(settle, margin):
    with pytest.raises(ValueError):
        loop_whole.stop_time(50e-9, settle, margin=margin)


@pytest.mark.parametrize("phase", [-800e-12, 800e-12, -1600e-12])
def test_model_settling_follows_the_linear_step_response(phase):
    corner = plan_at_1g6()
    settle = loop_whole.model_settling(corner, {"edge": 50e-9, "phase": phase, "ring_hz": 1.6e9, "vctrl": 0.6})
    error = control.tf([1], [1]) - linear.loop(corner, 3, band=25, vctrl=0.6).closed_loop
    t = np.linspace(0, 4e-6, 40001)
    _, response = control.step_response(error, t)
    outside = np.nonzero(np.abs(phase * response) >= loop_whole.MODEL_BOUND)[0]
    assert settle == pytest.approx(t[outside[-1] + 1], rel=0.05, abs=PERIOD)
    assert 0.4e-6 < settle < 1.2e-6


def test_model_settling_grows_with_the_start_and_with_a_frequency_error():
    corner = plan_at_1g6()
    start = {"edge": 50e-9, "phase": -400e-12, "ring_hz": 1.6e9, "vctrl": 0.6}
    small = loop_whole.model_settling(corner, start)
    large = loop_whole.model_settling(corner, dict(start, phase=-1200e-12))
    # a ring 1% slow at enable adds to a late feedback edge
    adding = loop_whole.model_settling(corner, dict(start, phase=400e-12, ring_hz=1.584e9))
    assert small < large and small < adding


@pytest.mark.parametrize("phase", [300e-12, -300e-12])
def test_start_state_reads_the_first_pair_after_enable(phase):
    found = loop_whole.start_state(first_part(phase), VDD)
    assert found["edge"] == pytest.approx(50e-9, abs=1e-13)
    assert found["phase"] == pytest.approx(phase, abs=1e-13)
    assert found["ring_hz"] == pytest.approx(1.55e9, rel=1e-4)
    assert found["vctrl"] == pytest.approx(0.54, abs=1e-9)


def test_a_first_part_without_a_reference_edge_after_enable_fails():
    with pytest.raises(ValueError):
        loop_whole.start_state(first_part(300e-12, stop=loop_whole.ENABLE_AT + 5e-9), VDD)


def test_stop_counts_from_the_first_reference_edge_after_enable(monkeypatch):
    starts = []

    def settling(corner, start):
        starts.append(start)
        return 0.4e-6
    monkeypatch.setattr(loop_whole, "model_settling", settling)
    stop, settle = loop_whole.chosen_stop(object(), first_part(-700e-12), VDD)
    assert settle == 0.4e-6
    assert stop == pytest.approx(50e-9 + 0.7e-6 + 21 * PERIOD, abs=1e-13)
    assert starts[0]["phase"] == pytest.approx(-700e-12, abs=1e-13)

    monkeypatch.setattr(loop_whole, "model_settling", lambda corner, start: math.inf)
    assert loop_whole.chosen_stop(object(), first_part(-700e-12), VDD) == (None, math.inf)
    assert loop_whole.chosen_stop(None, first_part(-700e-12), VDD) == (None, None)
    assert loop_whole.chosen_stop(object(), None, VDD) == (None, None)


def test_a_stand_in_ring_loses_the_extraction_header(tmp_path):
    specification = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
    extracted = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(extracted)
    extracted.main(ROOT / "tests" / "cases" / "magic_extraction.spice", tmp_path / "own.spice")
    netlist = (tmp_path / "own.spice").read_text() + (ROOT / "circuits" / "vtoi.spice").read_text()
    assert run_label.ring_source(netlist) == "extracted"
    kept = loop_whole.without_subcircuits(netlist, {"ring_vco"})
    assert run_label.ring_source(kept) == "schematic"
    assert ".subckt vtoi" in kept and ".subckt ring_vco" not in kept
