import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402
from model.params import Corner, MissingBand, MissingLevel  # noqa: E402

LEVELS = (0.0, 0.35, 0.6, 0.85, 1.2)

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


def plan_sweep(plan, calls):
    """A stand-in for vco.sweep that reads the plan's table at the asked levels."""
    def sweep(context, bands, start=None, levels=None):
        calls.append((list(bands), None if levels is None else tuple(levels)))
        levels = LEVELS if levels is None else levels
        return {band: [{"control": v, "frequency": dict(plan.bands[band])[v]} for v in levels]
                for band in bands}
    return sweep


def plan_band(plan, calls, sizes=None):
    """A stand-in for vco.measure_band on the plan's table, which keeps the previous band
    that each run is sized from."""
    sweep = plan_sweep(plan, calls)

    def measure_band(context, band, previous=None, start=(), levels=None):
        if sizes is not None:
            sizes[band] = previous
        return sweep(context, [band], start, levels)[band]
    return measure_band


@pytest.fixture
def fake_vco(monkeypatch):
    calls = []
    monkeypatch.setattr(bench.vco, "sweep", plan_sweep(Corner.plan(), calls))
    monkeypatch.setattr(bench.vco, "measure_band", plan_band(Corner.plan(), calls))
    monkeypatch.setattr(bench.vco, "starting_point", lambda context: [], raising=False)
    monkeypatch.setattr(bench.vco, "controls", lambda context: LEVELS)
    monkeypatch.setattr(bench, "STARTS", {})
    return calls


def test_missing_bands_are_measured_on_demand(fake_vco, tmp_path):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    found = bench.with_missing_bands({"folder": tmp_path}, corner, search.search, corner, 32)
    assert found == search.search(plan, 32)
    asked = [band for bands, _ in fake_vco for band in bands]
    assert len(asked) == len(set(asked)) <= 6
    assert found[0] in asked


def test_a_counted_band_is_measured_at_vref_alone(fake_vco, tmp_path):
    corner = Corner.plan()
    corner.bands = {}
    bench.with_missing_bands({"folder": tmp_path}, corner, search.search, corner, 32)
    assert all(levels == (corner.vref,) for _, levels in fake_vco)
    assert all(points == [(0.6, dict(Corner.plan().bands[band])[0.6])]
               for band, points in corner.bands.items())


def test_a_needed_curve_adds_the_levels_that_a_band_lacks(fake_vco, tmp_path):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {20: [(0.6, plan.frequency(20, 0.6))]}
    kvco = bench.with_missing_bands({"folder": tmp_path}, corner, corner.kvco, 20, 0.7)
    assert kvco == plan.kvco(20, 0.7)
    assert fake_vco == [([20], (0.0, 0.35, 0.85, 1.2))]
    assert corner.bands[20] == plan.bands[20]


def test_a_band_asked_for_again_after_its_measurement_fails(fake_vco, tmp_path):
    corner = Corner.plan()

    def stubborn():
        raise MissingBand(3, corner.name)
    with pytest.raises(MissingBand):
        bench.with_missing_bands({"folder": tmp_path}, corner, stubborn)
    with pytest.raises(MissingBand):
        bench.all_with_missing_bands({"folder": tmp_path}, corner, {0: (stubborn,)})
    assert fake_vco == []


def test_vco_start_is_solved_once(monkeypatch, tmp_path):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    starts = []

    def starting_point(context):
        starts.append(context["folder"])
        return [".nodeset v(i_p)=2.2"]

    def sweep(context, bands, start, levels=None):
        assert start == [".nodeset v(i_p)=2.2"]
        return {band: [{"control": v, "frequency": f} for v, f in plan.bands[band] if v in levels]
                for band in bands}
    monkeypatch.setattr(bench.vco, "starting_point", starting_point, raising=False)
    monkeypatch.setattr(bench.vco, "sweep", sweep, raising=False)
    monkeypatch.setattr(bench.vco, "measure_band",
                        lambda context, band, previous, start, levels: sweep(context, [band], start, levels)[band])
    monkeypatch.setattr(bench.vco, "controls", lambda context: LEVELS)
    monkeypatch.setattr(bench, "STARTS", {})
    bench.with_missing_bands({"folder": tmp_path}, corner, search.search, corner, 20)
    bench.measure_bands({"folder": tmp_path}, corner, [16])
    assert starts == [tmp_path]
    assert corner.bands[16] == plan.bands[16]


def test_sweep_in_parts_keeps_every_band_once(monkeypatch, tmp_path):
    calls, folders = [], set()

    def sweep(context, bands, start, levels=None):
        calls.append(list(bands))
        folders.add(context["folder"])
        return {band: [{"control": 0.6, "frequency": 1e9 + band}] for band in bands}
    monkeypatch.setattr(bench.vco, "sweep", sweep, raising=False)
    context = {"folder": tmp_path}
    found = bench.sweep_in_parts(context, [5, 0, 3, 1, 2, 4, 6], start=[], parts=4)
    assert sorted(found) == [0, 1, 2, 3, 4, 5, 6]
    assert all(found[band][0]["frequency"] == 1e9 + band for band in found)
    assert sorted(band for chunk in calls for band in chunk) == [0, 1, 2, 3, 4, 5, 6]
    assert len(calls) == 4
    # each process runs in a folder of its own
    assert len(folders) == 4 and all(folder.parent == tmp_path for folder in folders)
    assert context == {"folder": tmp_path}
    assert len(bench.sweep_in_parts(context, [7], start=[], parts=4)) == 1
    calls.clear()
    assert bench.sweep_in_parts(context, set(), start=[], parts=1) == {}
    assert calls == []


def test_searches_together_ask_each_band_once_and_find_the_same(monkeypatch):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    rounds = []

    def measure_levels(context, corner, asked, parts=1, each=True):
        rounds.append((dict(asked), parts, each))
        for band, levels in asked.items():
            corner.bands[band] = [point for point in plan.bands[band] if point[0] in levels]
        return len(asked)
    monkeypatch.setattr(bench, "measure_levels", measure_levels)
    monkeypatch.setattr(bench, "idle_cores", lambda: 3)
    jobs = {rate: (search.search, corner, n) for rate, n in ((0, 20), (3, 32))}
    found = bench.all_with_missing_bands({}, corner, jobs)
    assert found == {0: search.search(plan, 20), 3: search.search(plan, 32)}
    asked = [band for bands, _, _ in rounds for band in bands]
    assert len(asked) == len(set(asked))
    # both searches start on band 16, so the first round measures it alone
    assert rounds[0] == ({16: (0.6,)}, 3, True)
    assert all(parts == 3 and each for _, parts, each in rounds)
    assert all(set(bands.values()) == {(0.6,)} for bands, _, _ in rounds)
    assert len(rounds) < 12


def test_idle_cores_stay_between_one_and_the_limit(monkeypatch):
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 8)
    for load, expected in ((0.2, 4), (5.5, 2), (6.5, 1), (11.0, 1)):
        monkeypatch.setattr(bench.os, "getloadavg", lambda load=load: (load, load, load))
        assert bench.idle_cores() == expected
    monkeypatch.setattr(bench.os, "getloadavg", lambda: (0.0, 0.0, 0.0))
    assert bench.idle_cores(limit=2) == 2


def test_each_band_is_swept_alone(monkeypatch, tmp_path):
    calls = []

    def measure_band(context, band, previous, start, levels):
        calls.append(([band], levels, previous, context["folder"]))
        return [{"control": level, "frequency": 1e9 + band} for level in levels]
    monkeypatch.setattr(bench.vco, "measure_band", measure_band)
    found = bench.measure_each({"folder": tmp_path}, {9: (0.6,), 2: (0.0, 1.2), 5: (0.6,)}, start=[],
                               workers=2)
    assert sorted(calls) == [([2], (0.0, 1.2), None, tmp_path / "vco_band2"),
                             ([5], (0.6,), None, tmp_path / "vco_band5"),
                             ([9], (0.6,), None, tmp_path / "vco_band9")]
    assert all(found[band][0]["frequency"] == 1e9 + band for band in (2, 5, 9))
    calls.clear()
    assert bench.measure_each({"folder": tmp_path}, {}, start=[], workers=4) == {} and calls == []


def test_a_lone_band_is_sized_from_the_nearest_band_at_vref():
    corner = Corner.plan()
    corner.bands = {10: [(0.6, 1.0e9)], 20: [(0.0, 1.0e9), (0.6, 1.5e9)], 21: [(0.0, 1.6e9)]}
    assert bench.sized_from(corner, 14, (0.6,)) == (10, [{"frequency": 1.0e9}])
    assert bench.sized_from(corner, 15, (0.6,)) == (10, [{"frequency": 1.0e9}])
    nearest, points = bench.sized_from(corner, 23, (0.0, 0.35, 0.85, 1.2))
    assert nearest == 20
    # the plan's slope of 0.4 a volt about vref, never under 0.6 of the vref frequency
    assert [point["frequency"] for point in points] == pytest.approx([1.14e9, 1.35e9, 1.65e9, 1.86e9])
    corner.bands = {21: [(0.0, 1.6e9)]}
    assert bench.sized_from(corner, 21, (0.6,)) is None


def test_measured_levels_are_sized_from_the_corner(monkeypatch, fake_vco, tmp_path):
    plan = Corner.plan()
    sizes = {}
    monkeypatch.setattr(bench.vco, "measure_band", plan_band(plan, fake_vco, sizes))
    corner = Corner.plan()
    corner.bands = {}
    bench.measure_levels({"folder": tmp_path}, corner, {16: (0.6,)})
    assert sizes == {16: None}
    bench.measure_levels({"folder": tmp_path}, corner, {8: (0.6,), 16: LEVELS}, parts=2)
    assert sizes[8] == (16, [{"frequency": plan.frequency(16, 0.6)}])
    assert sizes[16][0] == 16 and len(sizes[16][1]) == 4
    assert corner.bands[16] == plan.bands[16]


def test_searches_together_pass_on_a_failure_other_than_a_missing_band():
    corner = Corner.plan()

    def broken(corner):
        raise ValueError("no table")
    with pytest.raises(ValueError):
        bench.all_with_missing_bands({}, corner, {0: (broken, corner)})


def fit_with(monkeypatch, divides):
    monkeypatch.setattr(bench, "supplies", lambda context: 1.2)
    monkeypatch.setattr(bench, "pump_currents", lambda context, vdd: ([50e-6] * 8, [52e-6] * 8, 1e-11))
    figures = {"reset_ps": 199.0, "deadzone_ps": -0.5, "r_kohm": 9.0, "c_pf": 44.0, "c2_pf": 1.5}
    monkeypatch.setattr(bench, "run_bench", lambda main: figures)
    monkeypatch.setattr(bench, "counter_delay", lambda context, vdd: 216e-12)
    asked = []

    def divider(context, gigahertz):
        asked.append(gigahertz)
        return divides(gigahertz)
    monkeypatch.setattr(bench, "divides", divider)
    return asked


def test_fit_sweeps_the_divider_to_its_first_failure(monkeypatch):
    asked = fit_with(monkeypatch, lambda gigahertz: gigahertz < 4.0)
    corner = bench.fit({"corner": "typical"}, False)
    assert asked == [2.8, 3.2, 3.6, 4.0]
    assert corner.divider_fmax_hz == pytest.approx(3.6e9)
    assert "swept" in corner.sources["divider_fmax"]


def test_fit_with_one_divider_run_states_it(monkeypatch):
    asked = fit_with(monkeypatch, lambda gigahertz: True)
    corner = bench.fit({"corner": "slow"}, False, divider_ghz=2.8)
    assert asked == [2.8]
    assert corner.divider_fmax_hz == pytest.approx(2.8e9)
    assert "2.8 GHz only" in corner.sources["divider_fmax"]
    assert "not sought" in corner.sources["divider_fmax"]


def test_fit_fails_when_the_one_divider_run_fails(monkeypatch):
    fit_with(monkeypatch, lambda gigahertz: False)
    with pytest.raises(ValueError):
        bench.fit({"corner": "fast"}, False, divider_ghz=2.8)
    with pytest.raises(ValueError):
        bench.fit({"corner": "fast"}, False)


def test_a_band_well_below_the_divider_runs_no_more_divider(monkeypatch):
    corner = Corner.plan()
    corner.divider_fmax_hz = 2.8e9
    asked = []
    monkeypatch.setattr(bench, "divides", lambda context, gigahertz: asked.append(gigahertz) or True)
    top = max(f for _, f in corner.bands[20])
    assert bench.divider_above_band({}, corner, 20) == pytest.approx(top)
    assert asked == [] and corner.divider_fmax_hz == 2.8e9


def test_a_band_near_the_divider_runs_the_next_sweep_frequency(monkeypatch):
    corner = Corner.plan()
    corner.divider_fmax_hz = 2.8e9
    corner.bands[25] = [(0.0, 1.9e9), (1.2, 2.7e9)]
    asked = []
    monkeypatch.setattr(bench, "divides", lambda context, gigahertz: asked.append(gigahertz) or True)
    assert bench.divider_above_band({}, corner, 25) == pytest.approx(2.7e9)
    # 1.1 times 2.7 GHz is 2.97 GHz, which 3.2 GHz is the first to clear
    assert asked == [3.2]
    assert corner.divider_fmax_hz == pytest.approx(3.2e9)
    assert "3.2 GHz only" in corner.sources["divider_fmax"]


def test_a_band_that_the_divider_does_not_clear_fails(monkeypatch):
    corner = Corner.plan()
    corner.divider_fmax_hz = 2.8e9
    corner.bands[25] = [(0.0, 1.9e9), (1.2, 2.7e9)]
    monkeypatch.setattr(bench, "divides", lambda context, gigahertz: False)
    with pytest.raises(ValueError):
        bench.divider_above_band({}, corner, 25)
    corner.bands[25] = [(0.0, 1.9e9), (1.2, 4.9e9)]
    monkeypatch.setattr(bench, "divides", lambda context, gigahertz: True)
    with pytest.raises(ValueError):
        bench.divider_above_band({}, corner, 25)


def test_the_divider_check_needs_the_band_table():
    corner = Corner.plan()
    corner.bands[25] = [(0.6, 1.6e9)]
    with pytest.raises(MissingLevel):
        bench.divider_above_band({}, corner, 25)


def test_stored_bands_are_measured_to_the_window_top(monkeypatch, fake_vco, tmp_path):
    monkeypatch.setattr(bench, "idle_cores", lambda: 2)
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {}
    searches = bench.searched_bands({"folder": tmp_path}, corner)
    assert searches == {rate: search.search(plan, n) for rate, n in bench.RATES.items()}
    stored = {found[0] for found in searches.values()}
    tabled = {band for band, points in corner.bands.items() if len(points) > 1}
    assert tabled == stored
    assert all([v for v, _ in corner.bands[band]] == [0.0, 0.35, 0.6, 0.85] for band in stored)
    assert all(len(points) == 1 for band, points in corner.bands.items() if band not in stored)


def test_a_run_above_the_window_adds_vdd_alone(fake_vco, tmp_path):
    plan = Corner.plan()
    corner = Corner.plan()
    corner.bands = {20: [point for point in plan.bands[20] if point[0] <= 0.85]}
    assert bench.with_missing_bands({"folder": tmp_path}, corner, corner.frequency, 20, 0.7) \
        == pytest.approx(plan.frequency(20, 0.7))
    assert fake_vco == []
    found = bench.with_missing_bands({"folder": tmp_path}, corner, corner.frequency, 20, 1.0)
    assert found == pytest.approx(plan.frequency(20, 1.0))
    assert fake_vco == [([20], (1.2,))]
    assert corner.bands[20] == plan.bands[20]


def test_whole_loop_fit_runs_the_divider_once_and_tables_its_band(monkeypatch, fake_vco, tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_whole
    asked = fit_with(monkeypatch, lambda gigahertz: True)
    monkeypatch.setattr(loop_whole, "model_bench", lambda: bench)
    corner = loop_whole.fitted_corner({"corner": "typical", "folder": tmp_path})
    assert asked == [bench.LOOP_DIVIDER_GHZ]
    assert corner.divider_fmax_hz == pytest.approx(2.8e9)
    assert list(corner.bands) == [loop_whole.BAND]
    assert corner.bands[loop_whole.BAND] == Corner.plan().bands[loop_whole.BAND]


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
