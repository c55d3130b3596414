import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import params  # noqa: E402
from model.params import LEVEL_TOLERANCE, Corner, MissingBand, MissingLevel  # noqa: E402


def small():
    corner = Corner.plan()
    corner.bands = {0: [(0.0, 0.8e9), (0.35, 0.9e9), (0.6, 1.0e9), (0.85, 1.2e9), (1.2, 1.3e9)]}
    return Corner(**{**corner.__dict__})


def test_frequency_interpolates_and_clamps():
    corner = small()
    assert corner.frequency(0, 0.475) == pytest.approx(0.95e9)
    assert corner.frequency(0, 0.7) == pytest.approx(1.08e9)
    assert corner.frequency(0, -0.1) == 0.8e9
    assert corner.frequency(0, 1.3) == 1.3e9


def test_kvco_on_each_side_and_at_a_point():
    corner = small()
    assert corner.kvco(0, 0.5) == pytest.approx(0.4e9)
    assert corner.kvco(0, 0.7) == pytest.approx(0.8e9)
    assert corner.kvco(0, 0.6) == pytest.approx(0.6e9)
    assert corner.kvco(0, 1.3) == 0.0


def window():
    """Band 0 measured from 0.35 to 0.85 V only."""
    corner = small()
    corner.bands[0] = corner.bands[0][1:4]
    return Corner(**{**corner.__dict__})


def test_a_band_over_part_of_the_range_answers_inside_it():
    corner = window()
    assert corner.frequency(0, 0.475) == pytest.approx(0.95e9)
    assert corner.kvco(0, 0.6) == pytest.approx(0.6e9)
    assert corner.kvco(0, 0.7) == pytest.approx(0.8e9)


def test_a_band_over_part_of_the_range_is_refused_from_its_open_ends():
    corner = window()
    for level in (0.85, 0.9, 1.2, 0.35, 0.2, 0.0):
        for call in (corner.frequency, corner.kvco):
            with pytest.raises(MissingLevel) as raised:
                call(0, level)
            assert raised.value.band == 0 and raised.value.level == level
    with pytest.raises(MissingLevel) as raised:
        corner.table(0)
    assert raised.value.level is None


def test_a_band_closed_at_one_rail_clamps_there_only():
    corner = small()
    corner.bands[0] = corner.bands[0][:4]
    corner = Corner(**{**corner.__dict__})
    assert corner.frequency(0, -0.1) == 0.8e9
    assert corner.kvco(0, 0.2) == pytest.approx(0.1e9 / 0.35)
    with pytest.raises(MissingLevel):
        corner.frequency(0, 0.9)
    with pytest.raises(MissingLevel):
        corner.table(0)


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


def counted():
    """Band 0 with its whole table, band 1 measured at vref alone."""
    corner = small()
    corner.bands[1] = [(0.6, 1.3e9)]
    return Corner(**{**corner.__dict__})


def test_a_band_at_one_level_answers_there_and_only_there():
    corner = counted()
    assert corner.frequency(1, 0.6) == 1.3e9
    assert corner.frequency(1, 0.6 + 0.5 * LEVEL_TOLERANCE) == 1.3e9
    assert corner.frequency(1, 0.6 - 0.5 * LEVEL_TOLERANCE) == 1.3e9
    for level in (0.6 + 2 * LEVEL_TOLERANCE, 0.6 - 2 * LEVEL_TOLERANCE, 0.0, 1.2):
        with pytest.raises(MissingLevel) as raised:
            corner.frequency(1, level)
        assert raised.value.band == 1 and raised.value.level == level
    # the whole table still clamps at its ends
    assert corner.frequency(0, 1.3) == 1.3e9


def test_a_band_at_one_level_has_no_slope_or_curve():
    corner = counted()
    for call in (lambda: corner.kvco(1, 0.6), lambda: corner.kappa(1), lambda: corner.table(1)):
        with pytest.raises(MissingLevel) as raised:
            call()
        assert raised.value.band == 1 and raised.value.level is None
    assert corner.kvco(0, 0.6) == pytest.approx(0.6e9)


def test_missing_level_is_a_missing_band_and_names_the_band():
    corner = counted()
    with pytest.raises(MissingBand) as raised:
        corner.kvco(1, 0.6)
    assert "band 1" in str(raised.value) and "whole table" in str(raised.value)
    with pytest.raises(MissingBand) as raised:
        corner.frequency(2, 0.6)
    assert not isinstance(raised.value, MissingLevel)


def test_a_band_without_points_fails(tmp_path):
    corner = Corner.plan()
    corner.bands[4] = []
    with pytest.raises(ValueError):
        Corner(**{**corner.__dict__})
    corner = counted()
    path = tmp_path / "corner.json"
    corner.to_json(path)
    assert Corner.from_json(path).bands[1] == [(0.6, 1.3e9)]
