import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import vco_measure  # noqa: E402


def sine(frequency, stop=10e-9, points=4000, phase=0.3):
    time = np.linspace(0, stop, points)
    return time, 0.2 * np.sin(2 * np.pi * frequency * time + phase)


def band_table(count=8, first=1.0e9, ratio=1.04, spread=0.1):
    table = {}
    for band in range(count):
        mid = first * ratio ** band
        table[band] = (mid * (1 - spread), mid, mid * (1 + spread))
    return table


def test_frequency_of_known_sine():
    time, signal = sine(1.6e9)
    assert vco_measure.frequency(time, signal, start=1e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_frequency_is_not_doubled_or_halved():
    time, signal = sine(0.8e9)
    found = vco_measure.frequency(time, signal)
    assert found == pytest.approx(0.8e9, rel=1e-3)
    assert abs(found / 1.6e9 - 1) > 0.4 and abs(found / 0.4e9 - 1) > 0.4


def test_sign_of_signal_does_not_move_frequency():
    time, signal = sine(2.0e9)
    assert vco_measure.frequency(time, -signal) == pytest.approx(2.0e9, rel=1e-3)


def test_frequency_needs_enough_cycles():
    time, signal = sine(1.0e9, stop=3e-9)
    with pytest.raises(ValueError):
        vco_measure.frequency(time, signal, cycles=4)


def test_dead_oscillator_raises():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(ValueError):
        vco_measure.frequency(time, 1e-3 * np.ones_like(time))


def test_garbled_samples_raise():
    time, signal = sine(1.6e9)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        vco_measure.frequency(time, signal)
    with pytest.raises(ValueError):
        vco_measure.frequency(time[::-1], sine(1.6e9)[1])
    with pytest.raises(ValueError):
        vco_measure.frequency(time[:-5], sine(1.6e9)[1])


def test_overlap_and_step_of_known_table():
    table = band_table()
    assert vco_measure.overlap_pct(table) == pytest.approx(100 * (1.1 / (1.04 * 0.9) - 1))
    assert vco_measure.max_step_pct(table) == pytest.approx(4.0)


def test_overlap_catches_a_factor_of_two():
    table = band_table()
    low, mid, high = table[4]
    table[4] = (2 * low, 2 * mid, 2 * high)
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)


def test_swapped_bands_raise():
    table = band_table()
    table[2], table[3] = table[3], table[2]
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)
    with pytest.raises(ValueError):
        vco_measure.max_step_pct(table)


def test_missing_or_garbled_band_raises():
    table = band_table()
    del table[5]
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)
    table = band_table()
    table[3] = (1e9, 1.1e9)
    with pytest.raises(ValueError):
        vco_measure.max_step_pct(table)
    table = band_table()
    table[6] = (1e9, float("nan"), 1.2e9)
    with pytest.raises(ValueError):
        vco_measure.overlap_pct(table)


def test_kappa_and_nearest_band():
    table = band_table(spread=0.1)
    assert vco_measure.kappa(table[0]) == pytest.approx(0.4)
    assert vco_measure.kappa(tuple(reversed(table[0]))) == pytest.approx(-0.4)
    assert vco_measure.nearest_band(table, 1.0e9 * 1.04 ** 5 * 1.01) == 5


def test_lag_of_quadrature_pair():
    time, in_phase = sine(1.6e9, phase=0.0)
    quadrature = 0.2 * np.sin(2 * np.pi * 1.6e9 * time - np.pi / 2)
    assert vco_measure.lag_deg(time, in_phase, quadrature) == pytest.approx(90, abs=0.5)
    assert vco_measure.lag_deg(time, quadrature, in_phase) == pytest.approx(270, abs=0.5)
    assert vco_measure.lag_deg(time, in_phase, -quadrature) == pytest.approx(270, abs=0.5)


def test_lag_needs_a_lagging_signal():
    time, in_phase = sine(1.6e9)
    with pytest.raises(ValueError):
        vco_measure.lag_deg(time, in_phase, np.full_like(time, 0.1))


def divider_pair(frequency=1.5e9, stop=12e-9, points=24000, divided_phase=None):
    """A ring sine and a divided output whose cycle count follows divided_phase(clock cycles)."""
    time = np.linspace(0, stop, points)
    cycles = frequency * time
    phase = cycles / 2 if divided_phase is None else divided_phase(cycles)
    clock = 0.35 * np.sin(2 * np.pi * cycles)
    divided = 0.3 * np.tanh(8 * np.sin(2 * np.pi * phase - 0.7))
    return time, clock, divided


def test_counted_edges_ignore_ripple_near_zero():
    time, clock, _ = divider_pair()
    ripple = 0.02 * np.sin(2 * np.pi * 40e9 * time)
    plain = vco_measure.counted_edges(time, clock, 0.05)
    assert plain.size == 17
    assert vco_measure.counted_edges(time, clock + ripple, 0.05).size == 17
    assert vco_measure.rising_crossings(time, clock + ripple).size > 17
    assert vco_measure.counted_edges(time, ripple, 0.05).size == 0


def test_division_error_of_a_divide_by_two():
    time, clock, divided = divider_pair()
    assert vco_measure.division_error(time, clock, divided, 2, start=1e-9) == 0
    assert vco_measure.division_error(time, clock, -divided, 2, start=1e-9) == 0


def test_division_error_catches_a_divide_by_three():
    time, clock, divided = divider_pair(divided_phase=lambda cycles: cycles / 3)
    # the divided edges at ring cycles 3.3 and 15.3 enclose 12 ring cycles and 4 divided ones
    assert vco_measure.division_error(time, clock, divided, 2) == pytest.approx(2.0)


def test_division_error_catches_a_skipped_edge():
    def held(cycles):
        return np.where(cycles < 7, cycles / 2, np.where(cycles < 9, 3.5, (cycles - 2) / 2))
    time, clock, divided = divider_pair(divided_phase=held)
    assert vco_measure.division_error(time, clock, divided, 2) == 1


def test_division_error_of_a_dead_or_undivided_output():
    time, clock, divided = divider_pair()
    flat = np.full_like(time, 0.3)
    assert vco_measure.division_error(time, clock, flat, 2) == pytest.approx(8.0)
    assert vco_measure.division_error(time, clock, clock, 2) >= 4
    assert vco_measure.division_error(time, divided, clock, 2) >= 4


def test_division_error_needs_a_running_clock_and_clean_samples():
    time, clock, divided = divider_pair()
    with pytest.raises(ValueError):
        vco_measure.division_error(time, np.zeros_like(time), divided, 2)
    with pytest.raises(ValueError):
        vco_measure.division_error(time, clock, divided, 2, start=11.5e-9)
    broken = divided.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        vco_measure.division_error(time, clock, broken, 2)
    with pytest.raises(ValueError):
        vco_measure.counted_edges(time, clock, 0.0)


def write_point(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def point_columns(time, clock, divided):
    import vco
    current = np.full_like(time, -2e-3)
    output = 2.3 + clock / 2
    stress = [np.full_like(time, 0.9 + 0.01 * k) for k in range(len(vco.HBT_NODES))]
    return [clock, divided, current, output, *stress]


def test_measure_point_from_a_file(tmp_path):
    import vco
    time, clock, divided = divider_pair()
    write_point(tmp_path / "good.txt", time, point_columns(time, clock, divided))
    point = vco.measure_point(tmp_path / "good.txt", 2.5)
    assert point["frequency"] == pytest.approx(1.5e9, rel=1e-4)
    assert point["count_error"] == 0
    assert point["power"] == pytest.approx(5e-3)
    assert point["vce"] == pytest.approx(0.97)

    time, clock, divided = divider_pair(divided_phase=lambda cycles: cycles / 3)
    write_point(tmp_path / "three.txt", time, point_columns(time, clock, divided))
    assert vco.measure_point(tmp_path / "three.txt", 2.5)["count_error"] > 0


def test_measure_point_fails_on_a_missing_or_garbled_file(tmp_path):
    import spice
    import vco
    with pytest.raises(spice.SpiceError):
        vco.measure_point(tmp_path / "absent.txt", 2.5)
    time, clock, divided = divider_pair()
    write_point(tmp_path / "short.txt", time, point_columns(time, clock, divided)[:-1])
    with pytest.raises(spice.SpiceError):
        vco.measure_point(tmp_path / "short.txt", 2.5)
    write_point(tmp_path / "garbled.txt", time, point_columns(time, clock, divided))
    lines = (tmp_path / "garbled.txt").read_text().splitlines()
    lines[40] = "simulation interrupted"
    (tmp_path / "garbled.txt").write_text("\n".join(lines))
    with pytest.raises(ValueError):
        vco.measure_point(tmp_path / "garbled.txt", 2.5)
    write_point(tmp_path / "stopped.txt", time, point_columns(time, 0 * clock + 0.1, divided))
    with pytest.raises(ValueError):
        vco.measure_point(tmp_path / "stopped.txt", 2.5)


def synthetic_results(count_errors=None, levels=(0.0, 0.35, 0.6, 0.85, 1.2)):
    results = {}
    for band in range(32):
        mid = 0.9e9 * 1.035 ** band
        results[band] = [{"control": level, "frequency": mid * (1 + 0.4 * (level - 0.6)),
                          "count_error": 0.0, "power": 4e-3, "swing": 0.35, "high_drop": 0.1,
                          "vce": 1.0} for level in levels]
    for (band, index), error in (count_errors or {}).items():
        results[band][index]["count_error"] = error
    return results


def test_table_is_sorted_by_control(monkeypatch):
    import vco
    shuffled = synthetic_results()
    for points in shuffled.values():
        points.reverse()
    monkeypatch.setattr(vco, "sweep", lambda context, bands: {b: shuffled[b] for b in bands})
    found = vco.table({}, bands=[3, 4])
    assert sorted(found) == [3, 4]
    assert [level for level, _ in found[3]] == [0.0, 0.35, 0.6, 0.85, 1.2]
    assert found[4][2][1] == pytest.approx(0.9e9 * 1.035 ** 4)


def test_summary_picks_the_worst_in_either_order():
    import loop_whole
    import vco
    for errors in ({(3, 0): 1.5, (30, 4): 0.5}, {(3, 0): 0.5, (30, 4): 1.5}):
        figures = vco.summary(synthetic_results(errors))
        assert figures["divider_count_error"] == 1.5
    figures = vco.summary(synthetic_results())
    assert figures["divider_count_error"] == 0
    assert figures["ring_fmin_ghz"] == pytest.approx(0.9 * 0.76)
    assert figures["ring_fmax_ghz"] == pytest.approx(0.9 * 1.035 ** 31 * 1.24)
    assert figures["fmin_ghz"] == pytest.approx(0.9 * 0.9)
    assert figures["fmax_ghz"] == pytest.approx(0.9 * 1.035 ** 31 * 1.1)
    assert figures["f_preset_ghz"] == pytest.approx(0.9 * 1.035 ** loop_whole.BAND)
    assert figures["overlap_pct"] == pytest.approx(100 * (1.1 / (1.035 * 0.9) - 1))


def test_summary_needs_every_window_level():
    import vco
    with pytest.raises(ValueError):
        vco.summary(synthetic_results(levels=(0.0, 0.35, 0.85, 1.2)))


def test_runs_are_sized_from_the_previous_band():
    import vco
    previous = (10, synthetic_results()[10])
    found = vco.expected(11, previous, None)
    assert found[2] == pytest.approx(0.9e9 * 1.035 ** 10 * vco.guess(11) / vco.guess(10))
    first = vco.expected(0, None, (0.0, 0.6))
    assert first[0] < first[1] < vco.guess(0)


def test_controls_reach_both_rails():
    import spice
    import vco
    assert vco.controls({"header": ".param vdd=1.14\n.param vddh=2.375\n"}) == (
        0.0, 0.35, 0.6, 0.85, 1.14)
    with pytest.raises(spice.SpiceError):
        vco.controls({"header": ".param vddh=2.5\n"})


@pytest.mark.spice
def test_preset_band_runs_as_in_the_whole_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("CORNER", raising=False)
    import loop_whole
    import spice
    import vco
    context = spice.context()
    points = vco.measure_band(context, loop_whole.BAND, start=vco.starting_point(context, loop_whole.BAND))
    frequencies = [point["frequency"] for point in points]
    assert frequencies == sorted(frequencies)
    # band 24 measured 1.589 GHz at 0.6 V in the vco bench's sweep at typical, extraction of 36de3d3
    assert vco.at(points, 0.6)["frequency"] == pytest.approx(1.589e9, rel=0.01)
    assert all(point["count_error"] == 0 for point in points)
    assert all(point["vce"] < 1.6 for point in points)
    assert all(0.3 < point["swing"] < 0.45 for point in points)


def retry_context(tmp_path):
    return {"corner": "fast", "folder": tmp_path, "header": ".param vdd=1.26\n.param vddh=2.625\n",
            "netlist": ""}


def test_a_stalled_band_runs_again_at_shorter_steps(monkeypatch, tmp_path):
    import spice
    import vco
    decks = []

    def run(text, folder, name):
        decks.append((name, text))
        if len(decks) < 3:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.37e-10\n")
            raise spice.SpiceError(f"{name}: ngspice failed (0)")
        return "ok"
    monkeypatch.setattr(spice, "run", run)
    vco.run_band(retry_context(tmp_path), 15, (0.6,), (1.0e9,), ())
    assert [name for name, _ in decks] == ["vco_band15", "vco_band15_retry1", "vco_band15_retry2"]
    assert "tran 1e-11 " in decks[0][1]
    assert "tran 8e-12 " in decks[1][1]
    assert "tran 5e-12 " in decks[2][1]


def test_a_band_that_stalls_at_every_step_or_fails_otherwise_fails(monkeypatch, tmp_path):
    import spice
    import vco
    names = []

    def stalls(text, folder, name):
        names.append(name)
        raise spice.SpiceError(f"{name}: ngspice failed (0): doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(spice, "run", stalls)
    with pytest.raises(spice.SpiceError):
        vco.run_band(retry_context(tmp_path), 15, (0.6,), (1.0e9,), ())
    assert len(names) == 3

    names.clear()

    def broken(text, folder, name):
        names.append(name)
        raise spice.SpiceError(f"{name}: ngspice failed (1): error: unknown subckt")
    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        vco.run_band(retry_context(tmp_path), 15, (0.6,), (1.0e9,), ())
    assert names == ["vco_band15"]


def test_a_band_whose_operating_point_came_from_the_transient_fallback_fails(monkeypatch, tmp_path):
    import spice
    import vco

    def fallback(text, folder, name):
        return "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    monkeypatch.setattr(spice, "run", fallback)
    with pytest.raises(spice.SpiceError, match="transient"):
        vco.run_band(retry_context(tmp_path), 24, (0.0,), (1.3e9,), ())

    monkeypatch.setattr(spice, "run", lambda text, folder, name: "Note: Starting source stepping\n")
    assert vco.run_band(retry_context(tmp_path), 24, (0.0,), (1.3e9,), ()) == "Note: Starting source stepping\n"


def sized_run(ratio, divide=2, expected=1.2e9, first_edge=0.95):
    """A ring at ratio times the expected frequency, its first rising edge first_edge periods
    in, sampled over the run that band_runs sizes for it, and its output divided by divide."""
    import re
    import vco
    step, stop = map(float, re.search(r"tran (\S+) (\S+)", vco.band_runs(0, (0.6,), (expected,))).groups())
    time = np.arange(0, stop, step / 2)
    cycles = ratio * expected * time - first_edge
    clock = 0.35 * np.sin(2 * np.pi * cycles)
    divided = 0.3 * np.tanh(8 * np.sin(2 * np.pi * cycles / divide - 0.7))
    return time, point_columns(time, clock, divided)


def test_a_run_holds_the_measured_cycles_at_the_slowest_allowance(tmp_path):
    import vco
    time, columns = sized_run(1.001 * vco.SLOWER)
    write_point(tmp_path / "slowest.txt", time, columns)
    point = vco.measure_point(tmp_path / "slowest.txt", 2.5)
    assert point["frequency"] == pytest.approx(1.001 * vco.SLOWER * 1.2e9, rel=1e-4)
    assert point["count_error"] == 0

    time, columns = sized_run(1.001 * vco.SLOWER, divide=3)
    write_point(tmp_path / "three.txt", time, columns)
    assert vco.measure_point(tmp_path / "three.txt", 2.5)["count_error"] > 0


def test_a_ring_slower_than_the_allowance_is_refused(tmp_path):
    import vco
    time, columns = sized_run(0.95 * vco.SLOWER)
    write_point(tmp_path / "slower.txt", time, columns)
    with pytest.raises(ValueError):
        vco.measure_point(tmp_path / "slower.txt", 2.5)


def test_a_band_without_the_direct_solve_runs_again_with_it(monkeypatch, tmp_path):
    import spice
    import vco
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("Warning: source stepping failed\n"
                                                "doAnalyses: OP:  Timestep too small\n")
            raise spice.SpiceError(f"{name}: ngspice failed (1)")
        return "ok"
    monkeypatch.setattr(spice, "run", run)
    start = [".nodeset v(i_p)=2.1", vco.NO_DIRECT]
    vco.run_band(retry_context(tmp_path), 3, (0.6,), (1.0e9,), start)
    assert len(decks) == 2
    assert vco.NO_DIRECT in decks[0] and vco.NO_DIRECT not in decks[1]
    assert "tran 1e-11 " in decks[1]

    decks.clear()
    with pytest.raises(spice.SpiceError):
        vco.run_band(retry_context(tmp_path), 3, (0.6,), (1.0e9,), start[:1])
    assert len(decks) == 1


def test_the_direct_solve_is_skipped_only_where_it_fails(monkeypatch, tmp_path):
    import loop_whole
    import spice
    import vco
    solved = ".nodeset v(i_p)=2.1\n.nodeset v(i_n)=2.1\n.control\n"
    monkeypatch.setattr(loop_whole, "with_operating_point", lambda *args: solved)
    for log, skipped in (("Note: Starting source stepping\nNote: Source stepping completed\n", True),
                         ("No. of Data Rows : 1\n", False)):
        monkeypatch.setattr(spice, "run", lambda text, folder, name: log)
        start = vco.starting_point(retry_context(tmp_path))
        assert start[:2] == [".nodeset v(i_p)=2.1", ".nodeset v(i_n)=2.1"]
        assert (vco.NO_DIRECT in start) == skipped


def test_rising_crossings_left_by_the_kick_are_not_counted(tmp_path):
    import re
    import vco
    step, stop = map(float, re.search(r"tran (\S+) (\S+)", vco.band_runs(0, (0.6,), (1.2e9,))).groups())
    time = np.arange(0, stop, step / 2)
    # a 10 mV wiggle crosses zero upwards twice before the ring swings
    wiggle = 0.01 * np.sin(2 * np.pi * time / 10e-12)
    ring = -0.35 * np.sin(2 * np.pi * 1.2e9 * (time - 30e-12))
    clock = np.where(time < 30e-12, wiggle, ring)
    divided = 0.3 * np.tanh(8 * np.sin(np.pi * 1.2e9 * (time - 30e-12) - 0.7))
    assert vco_measure.rising_crossings(time, clock)[1] < 30e-12
    write_point(tmp_path / "kicked.txt", time, point_columns(time, clock, divided))
    point = vco.measure_point(tmp_path / "kicked.txt", 2.5)
    assert point["frequency"] == pytest.approx(1.2e9, rel=1e-4)
    assert point["count_error"] == 0
