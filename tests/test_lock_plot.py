import importlib.util
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import lock_plot  # noqa: E402

specification = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(specification)
specification.loader.exec_module(extracted)

LABEL = {"bench": "loop_whole", "corner": "typical", "commit": "1234abc", "ring": "extracted"}

PERIOD = 20e-9
RISE = 50e-12
VDD = 1.2
CYCLES = 60


def clock(t, rising, high=0.5):
    """A clock with linear 50 ps edges centred on the given rising edges."""
    points, levels = [], []
    for edge in rising:
        fall = edge + high * PERIOD
        for at, level in ((edge - RISE / 2, 0.0), (edge + RISE / 2, VDD),
                          (fall - RISE / 2, VDD), (fall + RISE / 2, 0.0)):
            points.append(at)
            levels.append(level)
    return np.interp(t, points, levels)


def offsets(start, final):
    """fb minus ref at each reference edge, decaying from start to final."""
    return final + (start - final) * 0.8 ** np.arange(CYCLES)


def extraction(folder):
    """The extraction writer's own output for a small Magic netlist."""
    extracted.main(ROOT / "tests" / "cases" / "magic_extraction.spice", folder / "own.spice")
    return (folder / "own.spice").read_text()


def write_run(folder, errors, printed=None, deck=None, columns=7):
    folder.mkdir(parents=True, exist_ok=True)
    ref_edges = 10e-9 + PERIOD * np.arange(CYCLES)
    t = np.arange(0.0, ref_edges[-1] + PERIOD / 2, 10e-12)
    ref = clock(t, ref_edges)
    # fb is high for 30% of a period, so its falling edges can't pass for rising ones
    fb = clock(t, ref_edges + errors, high=0.3)
    vctrl = 0.6 + 0.01 * np.sin(t / 1e-7)
    signals = [ref, fb, vctrl] + [np.zeros_like(t)] * (columns - 3)
    table = np.column_stack([column for signal in signals for column in (t, signal)])
    np.savetxt(folder / "loop.txt", table, fmt="%.12e")
    closed = errors[ref_edges > 40e-9]
    if printed is None:
        printed = {"band": 25, "initial_phase_ps": round(closed[0] * 1e12, 1),
                   "lock_phase_ps": round(np.max(np.abs(closed[-20:])) * 1e12, 2)}
    (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in printed.items()))
    text = deck if deck is not None else (f"* typical\n.param vdd={VDD}\n.param vddh=2.5\n"
                                          f"{extraction(folder)}")
    (folder / "loop.sp").write_text(text)
    (folder / "run.json").write_text(json.dumps(LABEL))
    return closed


@pytest.mark.parametrize("start, final", [(700e-12, 40e-12), (-700e-12, -40e-12)])
def test_known_phase_errors_keep_size_and_sign(tmp_path, start, final):
    closed = write_run(tmp_path, offsets(start, final))
    run = lock_plot.transient(tmp_path)
    assert run["errors"] == pytest.approx(closed, abs=1e-13)
    assert run["errors"][0] == pytest.approx(start * 0.8 ** 2 + final * (1 - 0.8 ** 2), abs=1e-13)
    assert run["lock"] == pytest.approx(abs(closed[-20:]).max(), abs=1e-13)
    assert run["band"] == 25 and run["extracted"]
    assert run["edges"] == pytest.approx(10e-9 + PERIOD * np.arange(2, CYCLES), abs=1e-13)


def test_schematic_ring_is_named_so(tmp_path):
    schematic = (ROOT / "circuits" / "ring_vco.spice").read_text()
    write_run(tmp_path, offsets(500e-12, 30e-12), deck=f".param vdd={VDD}\n{schematic}")
    assert not lock_plot.transient(tmp_path)["extracted"]


def test_magic_netlist_alone_is_not_the_extraction(tmp_path):
    magic = (ROOT / "tests" / "cases" / "magic_extraction.spice").read_text()
    write_run(tmp_path, offsets(500e-12, 30e-12), deck=f".param vdd={VDD}\n{magic}")
    assert not lock_plot.transient(tmp_path)["extracted"]


def test_run_is_named_by_bench_corner_and_commit(tmp_path):
    write_run(tmp_path / "run", offsets(700e-12, 40e-12))
    run = lock_plot.transient(tmp_path / "run")
    caption = lock_plot.run_label.caption(run["label"])
    assert caption == "loop_whole bench, typical corner, commit 1234abc"
    assert str(tmp_path) not in caption


@pytest.mark.parametrize("label", [None, "{", {"bench": "loop_whole", "corner": "typical", "ring": "extracted"},
                                   dict(LABEL, ring="drawn")])
def test_missing_or_garbled_label_fails(tmp_path, label):
    write_run(tmp_path, offsets(700e-12, 40e-12))
    if label is None:
        (tmp_path / "run.json").unlink()
    else:
        (tmp_path / "run.json").write_text(label if isinstance(label, str) else json.dumps(label))
    with pytest.raises(ValueError):
        lock_plot.transient(tmp_path)


def test_plot_is_written_and_small(tmp_path):
    write_run(tmp_path / "run", offsets(700e-12, 40e-12))
    lock_plot.main(tmp_path / "run", tmp_path / "lock.png")
    assert 10_000 < (tmp_path / "lock.png").stat().st_size < 100_000


@pytest.mark.parametrize("missing", ["loop.txt", "loop.sp", "command.log"])
def test_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, offsets(700e-12, 40e-12))
    (tmp_path / missing).unlink()
    with pytest.raises(lock_plot.MeasureError):
        lock_plot.transient(tmp_path)


def test_printed_figures_of_another_run_fail(tmp_path):
    write_run(tmp_path, offsets(700e-12, 40e-12),
              printed={"band": 25, "initial_phase_ps": 752.3, "lock_phase_ps": 51.22})
    with pytest.raises(lock_plot.MeasureError):
        lock_plot.transient(tmp_path)


def test_garbled_inputs_fail(tmp_path):
    write_run(tmp_path / "columns", offsets(700e-12, 40e-12), columns=6)
    with pytest.raises(lock_plot.spice.SpiceError):
        lock_plot.transient(tmp_path / "columns")

    write_run(tmp_path / "vdd", offsets(700e-12, 40e-12), deck="* no supply\n")
    with pytest.raises(lock_plot.MeasureError):
        lock_plot.transient(tmp_path / "vdd")

    write_run(tmp_path / "log", offsets(700e-12, 40e-12), printed={"band": 25})
    with pytest.raises(lock_plot.MeasureError):
        lock_plot.transient(tmp_path / "log")

    write_run(tmp_path / "text", offsets(700e-12, 40e-12))
    (tmp_path / "text" / "command.log").write_text("band = 25\ninitial_phase_ps = lots\n")
    with pytest.raises(ValueError):
        lock_plot.transient(tmp_path / "text")
