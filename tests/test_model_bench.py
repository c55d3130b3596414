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
