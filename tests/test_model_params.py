import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import params  # noqa: E402
from model.params import Corner  # noqa: E402


def small():
    corner = Corner.plan()
    corner.bands = {0: [(0.35, 0.9e9), (0.6, 1.0e9), (0.85, 1.2e9)]}
    return Corner(**{**corner.__dict__})


def test_frequency_interpolates_and_clamps():
    corner = small()
    assert corner.frequency(0, 0.475) == pytest.approx(0.95e9)
    assert corner.frequency(0, 0.7) == pytest.approx(1.08e9)
    assert corner.frequency(0, 0.0) == 0.9e9
    assert corner.frequency(0, 1.2) == 1.2e9


def test_kvco_on_each_side_and_at_a_point():
    corner = small()
    assert corner.kvco(0, 0.5) == pytest.approx(0.4e9)
    assert corner.kvco(0, 0.7) == pytest.approx(0.8e9)
    assert corner.kvco(0, 0.6) == pytest.approx(0.6e9)
    assert corner.kvco(0, 1.0) == 0.0


def test_pump_trims():
    corner = Corner.plan()
    assert corner.icp_up(3) == pytest.approx(56e-6)
    assert corner.icp_down(0) == pytest.approx(32e-6)
    with pytest.raises(ValueError):
        corner.icp_up(8)


def test_json_round_trip_keeps_everything(tmp_path):
    corner = Corner.plan()
    path = tmp_path / "corner.json"
    corner.to_json(path, generated_by="python3 benches/model.py --write-case")
    data = json.loads(path.read_text())
    assert next(iter(data)) == "generated_by"
    again = Corner.from_json(path)
    assert again == corner


def test_garbled_corner_fails(tmp_path):
    corner = Corner.plan()
    path = tmp_path / "corner.json"
    corner.to_json(path)
    data = json.loads(path.read_text())
    data["icp"] = 1
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Corner.from_json(path)
    data.pop("icp")
    data["icp_up_a"] = data["icp_up_a"][:7]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Corner.from_json(path)
    data["icp_up_a"] = [-x for x in data["icp_down_a"]]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Corner.from_json(path)


def test_missing_band_and_missing_case_fail(tmp_path, monkeypatch):
    with pytest.raises(KeyError):
        small().frequency(3, 0.6)
    monkeypatch.setattr(params, "CASES", tmp_path)
    with pytest.raises(FileNotFoundError):
        params.case("typical")


def test_stated_case_names_its_generator():
    path = params.CASES / "corner_typical.json"
    if not path.exists():
        pytest.fail("tests/cases/corner_typical.json is missing")
    data = json.loads(path.read_text())
    assert next(iter(data)) == "generated_by"
    assert "benches/model.py --write-case" in data["generated_by"]
    corner = params.case("typical")
    assert corner.name == "typical" and sorted(corner.bands) == list(range(32))
