import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402
from model.params import Corner  # noqa: E402

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)
PRESET = bench.loop_whole.BAND


def test_printed_figures_reads_names_and_skips_comments():
    text = "# rate 3\nreset_ps = 199.1\ndeadzone_ps = -0.5\nnot a figure\n"
    assert bench.printed_figures(text) == {"reset_ps": 199.1, "deadzone_ps": -0.5}


def test_printed_figures_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        bench.printed_figures("reset_ps = 1.9e-10 s extra\n")


def test_missing_bands_are_measured_on_demand(monkeypatch):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    asked = []

    def table(context, bands):
        asked.extend(bands)
        return {band: plan.bands[band] for band in bands}
    monkeypatch.setattr(bench.vco, "table", table)
    monkeypatch.delattr(bench.vco, "sweep", raising=False)
    found = bench.with_missing_bands({}, corner, search.search, corner, 32)
    assert found == search.search(plan, 32)
    assert len(asked) == len(set(asked)) <= 6
    assert found[0] in asked


def test_vco_start_is_solved_once(monkeypatch, tmp_path):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    starts = []

    def starting_point(context):
        starts.append(context["folder"])
        return [".nodeset v(i_p)=2.2"]

    def sweep(context, bands, start):
        assert start == [".nodeset v(i_p)=2.2"]
        return {band: [{"control": v, "frequency": f} for v, f in plan.bands[band]] for band in bands}
    monkeypatch.setattr(bench.vco, "starting_point", starting_point, raising=False)
    monkeypatch.setattr(bench.vco, "sweep", sweep, raising=False)
    monkeypatch.setattr(bench, "STARTS", {})
    bench.with_missing_bands({"folder": tmp_path}, corner, search.search, corner, 20)
    assert starts == [tmp_path]
    assert corner.bands[16] == plan.bands[16]


def test_sweep_in_parts_keeps_every_band_once(monkeypatch):
    calls = []

    def sweep(context, bands, start):
        calls.append(list(bands))
        return {band: [{"control": 0.6, "frequency": 1e9 + band}] for band in bands}
    monkeypatch.setattr(bench.vco, "sweep", sweep, raising=False)
    found = bench.sweep_in_parts({}, [5, 0, 3, 1, 2, 4, 6], start=[], parts=4)
    assert sorted(found) == [0, 1, 2, 3, 4, 5, 6]
    assert all(found[band][0]["frequency"] == 1e9 + band for band in found)
    assert sorted(band for chunk in calls for band in chunk) == [0, 1, 2, 3, 4, 5, 6]
    assert len(calls) == 4
    assert len(bench.sweep_in_parts({}, [7], start=[], parts=4)) == 1
    calls.clear()
    assert bench.sweep_in_parts({}, set(), start=[], parts=1) == {}
    assert calls == []


def test_searches_together_ask_each_band_once_and_find_the_same(monkeypatch):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    rounds = []

    def measure_bands(context, corner, bands, parts=1, each=False):
        rounds.append((sorted(bands), parts, each))
        for band in bands:
            corner.bands[band] = plan.bands[band]
    monkeypatch.setattr(bench, "measure_bands", measure_bands)
    monkeypatch.setattr(bench, "idle_cores", lambda: 3)
    jobs = {rate: (search.search, corner, n) for rate, n in ((0, 20), (3, 32))}
    found = bench.all_with_missing_bands({}, corner, jobs)
    assert found == {0: search.search(plan, 20), 3: search.search(plan, 32)}
    asked = [band for bands, _, _ in rounds for band in bands]
    assert len(asked) == len(set(asked))
    # both searches start on band 16, so the first round measures it alone
    assert rounds[0] == ([16], 3, True)
    assert all(parts == 3 and each for _, parts, each in rounds)
    assert len(rounds) < 12


def test_idle_cores_stay_between_one_and_the_limit(monkeypatch):
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 8)
    for load, expected in ((0.2, 4), (5.5, 2), (6.5, 1), (11.0, 1)):
        monkeypatch.setattr(bench.os, "getloadavg", lambda load=load: (load, load, load))
        assert bench.idle_cores() == expected
    monkeypatch.setattr(bench.os, "getloadavg", lambda: (0.0, 0.0, 0.0))
    assert bench.idle_cores(limit=2) == 2


def test_each_band_is_swept_alone(monkeypatch):
    calls = []

    def sweep(context, bands, start):
        calls.append(list(bands))
        return {band: [{"control": 0.6, "frequency": 1e9 + band}] for band in bands}
    monkeypatch.setattr(bench.vco, "sweep", sweep, raising=False)
    found = bench.measure_each({}, {9, 2, 5}, start=[], workers=2)
    assert sorted(calls) == [[2], [5], [9]]
    assert all(found[band][0]["frequency"] == 1e9 + band for band in (2, 5, 9))
    calls.clear()
    assert bench.measure_each({}, set(), start=[], workers=4) == {} and calls == []


def test_searches_together_pass_on_a_failure_other_than_a_missing_band():
    corner = Corner.plan()

    def broken(corner):
        raise ValueError("no table")
    with pytest.raises(ValueError):
        bench.all_with_missing_bands({}, corner, {0: (broken, corner)})


def test_side_by_side_returns_each_result_by_key_and_raises_after_all_end():
    import threading
    import time
    running, most = [], []
    lock = threading.Lock()

    def job(value):
        with lock:
            running.append(value)
            most.append(len(running))
        time.sleep(0.05)
        with lock:
            running.remove(value)
        return 2 * value
    found = bench.side_by_side({key: (job, value) for key, value in zip("abcde", range(5))}, 2)
    assert found == {"a": 0, "b": 2, "c": 4, "d": 6, "e": 8}
    assert max(most) == 2

    ended = []

    def slow():
        time.sleep(0.05)
        ended.append(True)

    def broken():
        raise ValueError("no table")
    with pytest.raises(ValueError):
        bench.side_by_side({"broken": (broken,), "slow": (slow,)}, 2)
    assert ended == [True]


def test_benches_run_side_by_side_keep_their_own_figures():
    import threading
    import time

    def printer(name):
        def main():
            for _ in range(20):
                print(f"{name} = 1")
                time.sleep(0.001)
        return main
    found = {}
    threads = [threading.Thread(target=lambda name=name: found.update({name: bench.run_bench(printer(name))}))
               for name in ("reset_ps", "r_kohm")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert found == {"reset_ps": {"reset_ps": 1.0}, "r_kohm": {"r_kohm": 1.0}}


def preset_parts(monkeypatch, plan, up, down, band):
    monkeypatch.setattr(bench, "supplies", lambda context: 1.2)
    monkeypatch.setattr(bench, "pump_currents", lambda context, vdd: (up, down, 0.0))
    monkeypatch.setattr(bench, "run_bench", lambda main: {"r_kohm": plan.r_ohm / 1e3, "c_pf": plan.c_f * 1e12,
                                                        "c2_pf": plan.c2_f * 1e12})
    monkeypatch.setattr(bench, "band_table", lambda context, bands: {b: plan.bands[b] for b in bands})
    monkeypatch.setattr(bench, "idle_cores", lambda limit=3: 1)


def test_preset_loop_is_the_models_linear_loop_at_the_preset_state(monkeypatch):
    from model import linear
    plan = Corner.plan()
    # unequal pump currents, so that a swapped or single direction shows
    up = [current * 1.1 for current in plan.icp_up_a]
    down = [current * 0.9 for current in plan.icp_down_a]
    preset_parts(monkeypatch, plan, up, down, PRESET)
    found = bench.preset_loop({"corner": "plan"})
    expected = linear.loop(plan, 3, band=PRESET, vctrl=0.6, trim=3)
    assert found["icp_ua"] == pytest.approx(56.0, rel=1e-9)
    assert found["kvco_mhz_per_v"] == pytest.approx(expected.kvco_hz / 1e6, rel=1e-9)
    assert found["band_ghz"] == pytest.approx(plan.frequency(PRESET, 0.6) / 1e9, rel=1e-9)
    assert found["peaking_db"] == pytest.approx(linear.peaking_db(expected.closed_loop), rel=1e-6)
    assert found["bandwidth_mhz"] == pytest.approx(linear.bandwidth_hz(expected.closed_loop) / 1e6, rel=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(linear.phase_margin_deg(expected.open_loop), rel=1e-6)
    assert found["peaking_db"] < 2.0


def test_preset_loop_shows_a_quarter_resistor(monkeypatch):
    plan = Corner.plan()
    plan.r_ohm /= 4
    preset_parts(monkeypatch, plan, plan.icp_up_a, plan.icp_down_a, PRESET)
    assert bench.preset_loop({"corner": "plan"})["peaking_db"] > 4.0


def test_preset_loop_without_its_band_fails(monkeypatch):
    plan = Corner.plan()
    preset_parts(monkeypatch, plan, plan.icp_up_a, plan.icp_down_a, PRESET)
    monkeypatch.setattr(bench, "band_table", lambda context, bands: {PRESET - 1: plan.bands[PRESET - 1]})
    with pytest.raises(KeyError):
        bench.preset_loop({"corner": "plan"})


def test_fit_takes_each_part_from_its_own_bench(monkeypatch):
    plan = Corner.plan()
    up = [10e-6 * (trim + 1) for trim in range(8)]
    down = [20e-6 * (trim + 1) for trim in range(8)]
    monkeypatch.setattr(bench, "supplies", lambda context: 1.2)
    monkeypatch.setattr(bench, "pump_currents", lambda context, vdd: (up, down, 3e-12))
    monkeypatch.setattr(bench, "pfd_and_filter", lambda: ({"reset_ps": 190.0, "deadzone_ps": -1.0},
                                                          {"r_kohm": 9.1, "c_pf": 43.0, "c2_pf": 1.4}))
    monkeypatch.setattr(bench, "counter_delay", lambda context, vdd: 210e-12)
    monkeypatch.setattr(bench, "divider_limit", lambda context: 4.4e9)
    monkeypatch.setattr(bench, "band_table", lambda context, bands: {b: plan.bands[b] for b in bands})
    corner = bench.fit({"corner": "typical"}, False, bands=(16,))
    assert corner.icp_up(3) == pytest.approx(40e-6) and corner.icp_down(3) == pytest.approx(80e-6)
    assert corner.leakage_a == 3e-12 and corner.reset_s == pytest.approx(190e-12)
    assert corner.dead_zone_s == 0.0
    assert (corner.r_ohm, corner.c_f, corner.c2_f) == pytest.approx((9.1e3, 43e-12, 1.4e-12))
    assert corner.divider_delay_s == 210e-12 and corner.divider_fmax_hz == 4.4e9
    assert sorted(corner.bands) == [16] and corner.bands[16] == plan.bands[16]
