import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import params  # noqa: E402
import loop_run  # noqa: E402
import loopmeasure as lm  # noqa: E402
import spice  # noqa: E402

PERIOD = 20e-9


def ring_edges(frequency, stop=11 * PERIOD, start=-1e-9):
    return np.arange(start, stop, 1 / frequency)


def corner(points=None):
    found = params.Corner.plan()
    if points is not None:
        found.bands[20] = points
    return found


# ring cycles per reference cycle

def test_count_of_locked_ring():
    ref = np.arange(11) * PERIOD + 0.3e-9
    counts = lm.cycles_per_reference(ref, ring_edges(1.6e9))
    assert counts == pytest.approx(np.full(10, 32.0), abs=1e-6)
    assert lm.count_error(counts, 32) == 0


def test_count_catches_a_factor_of_two():
    ref = np.arange(11) * PERIOD
    assert lm.count_error(lm.cycles_per_reference(ref, ring_edges(0.8e9)), 32) == 16
    assert lm.count_error(lm.cycles_per_reference(ref, ring_edges(3.2e9)), 32) == 32


def test_ring_edge_on_a_reference_edge_counts_once():
    ref = np.arange(11) * PERIOD
    ring = ring_edges(1.6e9, start=0.0)
    counts = lm.cycles_per_reference(ref, np.concatenate(([-0.625e-9], ring)))
    assert counts == pytest.approx(np.full(10, 32.0), abs=1e-6)


def test_count_error_takes_the_worst_in_either_order():
    assert lm.count_error([32.0, 33.0, 32.0, 30.0], 32) == 2
    assert lm.count_error([30.0, 32.0, 33.0, 32.0], 32) == 2
    assert lm.count_error([32.4, 31.6], 32) == 0


@pytest.mark.parametrize("ref, ring", [
    (np.arange(11) * PERIOD, np.arange(5e-9, 200e-9, 0.625e-9)),
    (np.array([0.0]), ring_edges(1.6e9)),
    (np.arange(11) * PERIOD, np.array([0.0, 0.0, 1.0])),
])
def test_count_fails_on_bad_edges(ref, ring):
    with pytest.raises(lm.MeasureError):
        lm.cycles_per_reference(ref, ring)


def test_count_error_fails_without_counts():
    with pytest.raises(lm.MeasureError):
        lm.count_error([], 32)
    with pytest.raises(lm.MeasureError):
        lm.count_error([32.0, np.nan], 32)


# sign of the correction

def test_correction_of_a_late_feedback_edge():
    errors = [50e-12, 40e-12, 25e-12]
    assert lm.correction_sign(50e-12, 3e-15, errors) == 1
    assert lm.correction_sign(50e-12, -3e-15, errors) == 0


def test_correction_of_an_early_feedback_edge():
    errors = [-50e-12, -40e-12, -25e-12]
    assert lm.correction_sign(-50e-12, -3e-15, errors) == 1
    assert lm.correction_sign(-50e-12, 3e-15, errors) == 0


def test_correction_is_taken_from_the_lock_phase():
    errors = [-50e-12, -10e-12, 30e-12, 38e-12]
    assert lm.correction_sign(-50e-12, -3e-15, errors, lock=40e-12) == 1
    assert lm.correction_sign(-50e-12, 3e-15, errors, lock=40e-12) == 0
    assert lm.correction_sign(50e-12, 1e-15, [50e-12, 58e-12], lock=60e-12) == 0
    assert lm.correction_sign(50e-12, -1e-15, [50e-12, 58e-12], lock=60e-12) == 1


def test_correction_needs_a_shrinking_error():
    assert lm.correction_sign(50e-12, 3e-15, [50e-12, 60e-12, 80e-12]) == 0


def test_correction_fails_without_a_signed_start():
    with pytest.raises(lm.MeasureError):
        lm.correction_sign(0.0, 3e-15, [1e-12])
    with pytest.raises(lm.MeasureError):
        lm.correction_sign(50e-12, np.nan, [1e-12])
    with pytest.raises(lm.MeasureError):
        lm.correction_sign(50e-12, 3e-15, [])


# reference spur from the control ripple

def ripple(amplitude, frequency=50e6, slope=0.0, stop=6 * PERIOD):
    t = np.linspace(0, stop, 12001)
    return t, 0.6 + slope * t + amplitude * np.sin(2 * np.pi * frequency * t + 0.4)


def test_spur_of_a_known_ripple():
    t, v = ripple(1e-3)
    found = lm.ripple_spur_dbc(t, v, PERIOD, 6 * PERIOD, 50e6, 640e6)
    assert found == pytest.approx(20 * np.log10(640e6 * 1e-3 / 50e6 / 2), abs=0.05)


def test_spur_doubles_with_the_ripple():
    t, v = ripple(1e-3)
    small = lm.ripple_spur_dbc(t, v, 0, 5 * PERIOD, 50e6, 640e6)
    t, v = ripple(2e-3)
    large = lm.ripple_spur_dbc(t, v, 0, 5 * PERIOD, 50e6, 640e6)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_drift_and_other_tones():
    t, v = ripple(1e-3, slope=2e4)
    assert lm.ripple_spur_dbc(t, v, 0, 5 * PERIOD, 50e6, 640e6) == pytest.approx(-43.87, abs=0.1)
    t, v = ripple(1e-3, frequency=100e6)
    assert lm.ripple_spur_dbc(t, v, 0, 5 * PERIOD, 50e6, 640e6) < -70


def test_spur_fails_on_a_bad_window_or_no_ripple():
    t, v = ripple(1e-3)
    with pytest.raises(lm.MeasureError):
        lm.ripple_spur_dbc(t, v, 0, 4.5 * PERIOD, 50e6, 640e6)
    with pytest.raises(lm.MeasureError):
        lm.ripple_spur_dbc(t, v, 0, 8 * PERIOD, 50e6, 640e6)
    with pytest.raises(lm.MeasureError):
        lm.ripple_spur_dbc(t, np.full_like(t, 0.6), 0, 5 * PERIOD, 50e6, 640e6)


# model against run

def test_model_error_of_a_known_difference():
    ref = np.arange(30) * PERIOD + 7e-9
    run = 1e-9 * np.exp(-np.arange(30) / 8)
    model = run.copy()
    model[12] += 30e-12
    model[20] -= 50e-12
    assert lm.model_error_pct(ref, run, ref - 7e-9, model, 1e-9) == pytest.approx(5.0)
    assert lm.model_error_pct(ref, run, ref - 7e-9, model, -0.5e-9) == pytest.approx(10.0)


def test_model_error_takes_the_worst_in_either_order():
    ref = np.arange(30) * PERIOD
    model = np.zeros(30)
    model[3], model[25] = 80e-12, 20e-12
    assert lm.model_error_pct(ref, np.zeros(30), ref, model, 1e-9) == pytest.approx(8.0)
    model[3], model[25] = 20e-12, -80e-12
    assert lm.model_error_pct(ref, np.zeros(30), ref, model, 1e-9) == pytest.approx(8.0)


def test_model_error_fails_when_the_model_stops_early():
    ref = np.arange(30) * PERIOD
    with pytest.raises(lm.MeasureError):
        lm.model_error_pct(ref, np.zeros(30), ref[:20], np.zeros(20), 1e-9)
    with pytest.raises(lm.MeasureError):
        lm.model_error_pct(ref, np.zeros(30), ref * 2, np.zeros(30), 1e-9)
    with pytest.raises(lm.MeasureError):
        lm.model_error_pct(ref, np.zeros(30), ref, np.zeros(30), 0.0)


# fitted ring

def test_the_ring_takes_the_table_point_for_point():
    found = corner()
    text = loop_run.table_ring(found, 20)
    words = dict(word.split("=") for word in text.split())
    for k, (vctrl, frequency) in enumerate(found.points(20)):
        assert float(words[f"v{k}"]) == pytest.approx(vctrl, abs=1e-12)
        assert float(words[f"f{k}"]) == pytest.approx(frequency / 1e9, rel=1e-9)


def test_a_table_of_other_length_or_order_fails():
    with pytest.raises(lm.MeasureError):
        loop_run.table_ring(corner([(0.0, 2.0e9), (0.6, 1.6e9), (1.2, 1.2e9)]), 20)
    points = [(0.0, 1.0e9), (0.6, 1.5e9), (0.35, 1.52e9), (0.85, 1.54e9), (1.2, 2.2e9)]
    with pytest.raises(lm.MeasureError):
        loop_run.table_ring(corner(points), 20)


def test_the_ring_refuses_a_band_counted_at_vref_alone():
    with pytest.raises(params.MissingLevel):
        loop_run.table_ring(corner([(0.6, 1.6e9)]), 20)


def test_settling_deck_carries_the_table_and_the_divider_limit():
    found = corner()
    context = {"header": "* header", "netlist": "* cells"}
    deck, f0 = loop_run.settling_deck(context, found, 20, 1e-6)
    assert f0 == pytest.approx(found.frequency(20, found.vref), rel=1e-9)
    line = next(line for line in deck.splitlines() if line.startswith("xring"))
    assert f"fmax={found.divider_fmax_hz:.6g}" in line
    assert loop_run.table_ring(found, 20) in line
    assert ".subckt fitted_ring" in deck
    stop = next(float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran"))
    assert stop == pytest.approx(1e-6, rel=1e-8)
    deck, _ = loop_run.settling_deck(context, found, 20, 2.3213447e-06)
    stop = next(float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran"))
    assert stop == pytest.approx(2.3213447e-06, rel=1e-8)


def test_missing_garbled_or_short_run_output_fails(tmp_path):
    path = tmp_path / "settle.txt"
    with pytest.raises(spice.SpiceError):
        loop_run.read_run(path, 2, 2e-9)
    path.write_text("0 1 0\n1e-9 1 1e-9\n")
    with pytest.raises(spice.SpiceError):
        loop_run.read_run(path, 2, 2e-9)
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 2\n")
    t, (first, second) = loop_run.read_run(path, 2, 2e-9)
    assert t[-1] == pytest.approx(2e-9) and second[0] == 2
    with pytest.raises(spice.SpiceError):
        loop_run.read_run(path, 2, 3e-9)


def test_crystal_fixture_needs_its_start_lines(tmp_path, monkeypatch):
    text = loop_run.crystal_at(-75.0)
    assert ".param xtal_rise=20p" in text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "crystal.spice").write_text("* crystal without start lines\n")
    monkeypatch.setattr(loop_run.loop_whole, "ROOT", tmp_path)
    with pytest.raises(spice.SpiceError):
        loop_run.crystal_at(-75.0)


# restart of the reference path from its warm-up

RAW = """Title: warm
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xin)\tvoltage
\t2\ti(l.xcrystal.xmotional.lm)\tcurrent
Values:
 0\t0.000000e+00
\t1.5
\t2e-3
 1\t1.000000e-09
\t1.7
\t-1e-3
"""


def test_raw_file_is_read(tmp_path):
    (tmp_path / "warm.raw").write_text(RAW)
    names, data = loop_run.read_raw(tmp_path / "warm.raw")
    assert names == ["time", "v(xin)", "i(l.xcrystal.xmotional.lm)"]
    assert data[1].tolist() == [1e-9, 1.7, -1e-3]


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        loop_run.read_raw(tmp_path / "warm.raw")
    (tmp_path / "warm.raw").write_text(RAW.replace("\t-1e-3\n", ""))
    with pytest.raises(spice.SpiceError):
        loop_run.read_raw(tmp_path / "warm.raw")
    (tmp_path / "warm.raw").write_text(RAW.replace("No. Variables: 3", "No. Variables: 4"))
    with pytest.raises(spice.SpiceError):
        loop_run.read_raw(tmp_path / "warm.raw")


def warm_run():
    names = ["time", "v(xxo.nb0)", "v(n.xxo.xm1.nsg13_lv_nmos#gp)", "v(xin)", "v(xout)", "v(ref_loop)",
             "v(en)", "v(xcrystal.xmotional.m2)", "v(xcrystal.xmotional.m3)", "i(l.xcrystal.xmotional.lm)"]
    t = np.array([940e-9, 1000e-9])
    data = np.array([[940e-9, 0.5, 0.1, 1.6, 2.0, 0.0, 2.5, 3.0, 1.0, 1e-3],
                     [1000e-9, 0.7, 0.1, 1.8, 2.2, 1.2, 2.5, 5.0, 1.0, 3e-3]])
    return {"names": names, "data": data, "column": {name: k for k, name in enumerate(names)}, "t": t,
            "edges": np.array([950e-9, 970e-9, 990e-9]), "period": 20e-9}


def test_warm_state_names_nodes_as_the_whole_deck_does():
    state = loop_run.warm_state(warm_run(), 970e-9)
    assert state["nodes"] == pytest.approx({"xdut.xxo.nb0": 0.6, "xin": 1.7, "xout": 2.1, "xdut.ref_loop": 0.6})
    assert state["vcs0"] == pytest.approx(3.0 - (1.7 - 2.1))
    assert state["is0"] == pytest.approx(-2e-3)


def test_warm_state_outside_the_window_fails():
    with pytest.raises(lm.MeasureError):
        loop_run.warm_state(warm_run(), 1.1e-6)


@pytest.mark.parametrize("first", [5e-9, 27.55e-9, 19.9e-9, 40.2e-9])
def test_restart_puts_a_reference_edge_where_asked(first):
    warm = warm_run()
    restart = loop_run.restart_time(warm, first)
    assert warm["t"][0] < restart < warm["t"][-1]
    after = (warm["edges"] - restart) % warm["period"]
    assert np.min(np.abs(after - first % warm["period"])) < 1e-15


def test_restart_fails_on_a_short_window():
    warm = warm_run()
    warm["t"] = np.array([989e-9, 1000e-9])
    with pytest.raises(lm.MeasureError):
        loop_run.restart_time(warm, 15e-9)


# 1 GHz plus 1 GHz a volt, in unequal pieces
RISING = "v0=0 v1=0.35 v2=0.6 v3=0.85 v4=1.2 f0=1.0 f1=1.35 f2=1.6 f3=1.85 f4=2.2"


def fitted_ring_run(tmp_path, vctrl, fmax):
    header = spice.header("typical")
    deck = "\n".join(["fitted ring alone", header, (ROOT / "benches" / "behavioural" / "fitted.spice").read_text(),
                      "vvdd vdd 0 1.2", "vvddh vddh 0 2.5", f"vctrl vctrl 0 {vctrl}",
                      "xtp tune_p 0 cparasitic c=10f", "xtn tune_n 0 cparasitic c=10f",
                      f"xring vctrl tune_p tune_n fb vdd vddh 0 fitted_ring {RISING} n=32 "
                      f"fref=50e6 fmax={fmax} phase0=0.3",
                      ".control", "tran 5p 200n 0 20p", "wrdata fb.txt v(fb)", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "fitted")
    t, (fb,) = spice.read_wrdata(tmp_path / "fb.txt", 1)
    return lm.edges(t, fb, 0.6)


def test_fitted_ring_divides_and_fails_above_its_limit(tmp_path):
    edges = fitted_ring_run(tmp_path, 0.7, 4e9)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 32 / 1.7e9), rel=1e-4)
    assert edges[0] == pytest.approx(0.7 * 32 / 1.7e9, rel=1e-3)
    assert fitted_ring_run(tmp_path, 0.7, 1.65e9).size == 0


def test_alignment_corrects_vctrl_and_aims_at_the_first_whole_cycle():
    found = corner()
    warm = warm_run()
    ring = np.arange(0.3e-9, 40e-9, 1 / 1.59e9)
    first = {"ring": ring, "fb": np.array([10.2e-9, 27.6e-9, 47.6e-9]), "ref": np.array([5.01e-9, 25.01e-9])}
    restart = loop_run.restart_time(warm, 5e-9)
    plan = loop_run.alignment(first, warm, restart, found, 20, 0.6, -50e-12)
    assert plan["locked"] == pytest.approx(0.6 + 10e6 / found.kvco(20, 0.6), rel=1e-6)
    assert plan["aim"] == pytest.approx(27.6e-9 * 1.59 / 1.6, rel=1e-9)
    assert plan["lag"] == pytest.approx(0.01e-9, abs=1e-15)
    after = (warm["edges"] - plan["restart"]) % warm["period"]
    wanted = (plan["aim"] + 50e-12 - plan["lag"]) % warm["period"]
    assert np.min(np.abs(after - wanted)) < 1e-15


def test_transistor_deck_skips_gmin_stepping_in_its_transient_alone():
    context = {"header": "* header", "netlist": "* cells"}
    state = {"vcs0": 1.0, "is0": 1e-3, "nodes": {"xin": 1.4}}
    lines = loop_run.transistor_deck(context, 25, 0.6, state, 20e-9, 60e-9).splitlines()
    control = lines.index(".control")
    assert not any("gminsteps" in line for line in lines[:control])
    option = lines.index("option gminsteps=0")
    assert control < option < next(k for k, line in enumerate(lines) if line.startswith("tran "))
def fake_run(tmp_path, monkeypatch):
    """spice.run and the staged operating point replaced, each recording its deck."""
    import loop_whole
    decks, staged = [], []

    def run(text, folder, name):
        decks.append((name, text))
        t = np.linspace(0, 60e-9, 7)
        columns = [np.full(t.size, 0.6)] * 6
        np.savetxt(folder / "cycles.txt", np.column_stack([c for column in columns for c in (t, column)]))
        return "ok"

    def solve(context, text, netlist, folder, name, prefix):
        staged.append(name)
        lines = text.splitlines()
        start = lines.index(".control")
        return "\n".join(lines[:start] + [f".nodeset v(xdut.vctrl_{name})=0.6"] + lines[start:]) + "\n"
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(loop_whole, "with_operating_point", solve)
    monkeypatch.setattr(loop_whole, "supplies", lambda: (1.2, 2.5))
    return decks, staged


def test_the_ten_cycles_start_from_the_alignment_runs_operating_point(tmp_path, monkeypatch):
    decks, staged = fake_run(tmp_path, monkeypatch)
    context = {"header": "* header", "netlist": "* cells", "folder": tmp_path}
    state = {"vcs0": 1.0, "is0": 1e-3, "nodes": {"xin": 1.4}}
    first = loop_run.run_transistors(context, 25, 0.6, state, 1.0, 60e-9, "align")
    assert first["nodeset"] == [".nodeset v(xdut.vctrl_align)=0.6"]
    other = {"vcs0": 0.5, "is0": -1e-3, "nodes": {"xin": 1.1}}
    loop_run.run_transistors(context, 25, 0.61, other, 20e-9, 60e-9, "cycles", first["nodeset"])
    assert staged == ["align"]
    lines = decks[1][1].splitlines()
    assert lines.index(".nodeset v(xdut.vctrl_align)=0.6") < lines.index(".control")
    assert ".ic v(xin)=1.1" in lines and ".ic v(xdut.vctrl)=0.610000 v(xdut.xlf.vcap)=0.610000" in lines


def test_a_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch):
    decks, staged = fake_run(tmp_path, monkeypatch)
    context = {"header": "* header", "netlist": "* cells", "folder": tmp_path}
    state = {"vcs0": 1.0, "is0": 1e-3, "nodes": {"xin": 1.4}}
    for nodeset in ([], [".ic v(xin)=1.4"]):
        with pytest.raises(spice.SpiceError):
            loop_run.run_transistors(context, 25, 0.6, state, 1.0, 60e-9, "cycles", nodeset)
    assert decks == [] and staged == []


def test_fitted_ring_follows_its_pieces_and_holds_its_ends(tmp_path):
    # 0.2 V lies on the first piece (1.2 GHz); 1.5 V lies beyond the last point (2.2 GHz held)
    for vctrl, frequency in ((0.2, 1.2e9), (1.5, 2.2e9)):
        edges = fitted_ring_run(tmp_path, vctrl, 4e9)
        assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 32 / frequency), rel=1e-4)
