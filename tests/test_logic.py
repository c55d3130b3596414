import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import logic  # noqa: E402
from model.params import Corner  # noqa: E402


def line(case, checks, missed=()):
    return json.dumps({"case": case, "checks": checks, "missed": list(missed), "notes": []})


def test_summary_counts_failed_checks_and_cases():
    lines = [line("a", 5), line("b", 7, ["x", "y"]), line("c", 2, ["z"])]
    failures, cases, misses, _ = logic.summary(lines, ["a", "b", "c"])
    assert (failures, cases) == (3, 3)
    assert misses == {"b": ["x", "y"], "c": ["z"]}


def test_summary_of_clean_run():
    failures, cases, misses, _ = logic.summary([line("a", 4), "", line("b", 1)], ["a", "b"])
    assert (failures, cases, misses) == (0, 2, {})


def test_missing_case_breaks_the_run():
    with pytest.raises(logic.BenchError):
        logic.summary([line("a", 4)], ["a", "b"])
    with pytest.raises(logic.BenchError):
        logic.summary([], ["a"])


def test_garbled_results_break_the_run():
    with pytest.raises(logic.BenchError):
        logic.summary(['{"case": "a", "checks": 3'], ["a"])
    with pytest.raises(logic.BenchError):
        logic.summary([json.dumps({"case": "a", "missed": []})], ["a"])
    with pytest.raises(logic.BenchError):
        logic.summary([line("a", 0)], ["a"])
    with pytest.raises(logic.BenchError):
        logic.summary([line("a", 1, ["x", "y"])], ["a"])
    with pytest.raises(logic.BenchError):
        logic.summary([line("a", 1), line("a", 1)], ["a"])
    with pytest.raises(logic.BenchError):
        logic.summary([line("a", 1), line("q", 1)], ["a"])


def test_stated_corner_follows_the_plan():
    corner = Corner.from_json(ROOT / "tests" / "cases" / "corner_logic.json")
    assert len(corner.bands) == 32
    assert corner.frequency(0, 0.6) == pytest.approx(0.78e9, rel=1e-3)
    assert corner.frequency(31, 0.6) == pytest.approx(2.2e9, rel=1e-3)
    assert corner.kappa(16) == pytest.approx(0.4, rel=1e-3)
    assert corner.icp(3) == pytest.approx(56e-6)
    assert corner.divider_fmax_hz == pytest.approx(3.6e9)
    steps = [corner.frequency(b + 1, 0.6) / corner.frequency(b, 0.6) for b in range(31)]
    assert max(steps) < 1.065


def test_drift_case_is_stated():
    case = json.loads((ROOT / "tests" / "cases" / "logic_drift.json").read_text())
    assert sorted(case["drift"]) == [-0.03, 0.03]
    assert case["window_v"] == [0.35, 0.85]
    assert "model bench" in case["about"]


def test_bench_sources_replace_only_the_synchroniser():
    names = [p.name for p in logic.sources()]
    assert "synchronizer.sv" not in names
    assert "logic_crossing.sv" in names
    rtl = {p.name for p in (ROOT / "rtl").glob("*.sv")} - {"synchronizer.sv"}
    assert rtl <= set(names)
