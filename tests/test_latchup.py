"""LU.b by part (layout/latchup.py): small drawn cases with known answers, and the drawn ring."""
import importlib.util
import pathlib

import pytest

db = pytest.importorskip("klayout.db")
ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


latchup = load("latchup", ROOT / "layout" / "latchup.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, shapes):
    """shapes: (layer, left, bottom, right, top) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, left, bottom, right, top_y in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_y))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)]


def test_a_long_n_activ_tied_at_one_end_is_out_of_reach_past_20_um(tmp_path):
    # N+ from 0 to 30 um, tie ending at -0.6 um: the part from 19.4 um on is out of reach
    path = draw(tmp_path / "one_end.gds", [(ACTIV, 0.0, 0.0, 30.0, 1.0)] + tie(-1.0, 0.0, -0.6, 1.0))
    parts, checked = latchup.far_parts(path)
    assert checked == 1
    assert len(parts) == 1
    left, bottom, right, top = parts[0]
    assert left == pytest.approx(19.4, abs=0.01)
    assert (bottom, right, top) == pytest.approx((0.0, 30.0, 1.0))


def test_the_far_part_is_found_whichever_end_the_tie_is_at(tmp_path):
    path = draw(tmp_path / "other_end.gds", [(ACTIV, 0.0, 0.0, 30.0, 1.0)] + tie(30.6, 0.0, 31.0, 1.0))
    parts, _ = latchup.far_parts(path)
    assert len(parts) == 1
    assert parts[0][0] == pytest.approx(0.0)
    assert parts[0][2] == pytest.approx(10.6, abs=0.01)


def test_a_tie_at_each_end_leaves_nothing_out_of_reach(tmp_path):
    path = draw(tmp_path / "both.gds", [(ACTIV, 0.0, 0.0, 30.0, 1.0)] + tie(-1.0, 0.0, -0.6, 1.0)
                + tie(30.6, 0.0, 31.0, 1.0))
    assert latchup.far_parts(path) == ([], 1)


def test_n_activ_within_20_um_of_its_tie_passes(tmp_path):
    path = draw(tmp_path / "short.gds", [(ACTIV, 0.0, 0.0, 19.0, 1.0)] + tie(-1.0, 0.0, -0.6, 1.0))
    assert latchup.far_parts(path) == ([], 1)


def test_p_activ_in_an_nwell_is_no_tie(tmp_path):
    # the same p+ strip inside an NWell is a PMOS's diffusion, so the whole N+ is out of reach
    path = draw(tmp_path / "in_well.gds", [(ACTIV, 25.0, 0.0, 55.0, 1.0), (NWELL, -3.0, -2.0, 2.0, 3.0)]
                + tie(-1.0, 0.0, -0.6, 1.0))
    parts, _ = latchup.far_parts(path)
    assert parts == [pytest.approx((25.0, 0.0, 55.0, 1.0))]


def test_n_activ_inside_an_nwell_is_not_judged(tmp_path):
    path = draw(tmp_path / "ntap.gds", [(ACTIV, 0.0, 0.0, 30.0, 1.0), (NWELL, -1.0, -1.0, 31.0, 2.0),
                                        (ACTIV, 40.0, 0.0, 41.0, 1.0)] + tie(42.0, 0.0, 42.4, 1.0))
    assert latchup.far_parts(path) == ([], 1)


def test_a_layout_with_no_n_activ_fails(tmp_path):
    path = draw(tmp_path / "empty.gds", tie(0.0, 0.0, 1.0, 1.0))
    with pytest.raises(ValueError, match="no N\\+Activ"):
        latchup.far_parts(path)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        latchup.far_parts(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n")
    with pytest.raises(Exception):
        latchup.far_parts(garbled)


def test_the_command_exits_1_on_a_part_out_of_reach(tmp_path, capsys):
    path = draw(tmp_path / "one_end.gds", [(ACTIV, 0.0, 0.0, 30.0, 1.0)] + tie(-1.0, 0.0, -0.6, 1.0))
    assert latchup.main(["latchup.py", str(path)]) == 1
    assert "1 parts beyond 20 um" in capsys.readouterr().out


def test_the_drawn_ring_has_every_n_activ_part_within_20_um_of_a_tie(tmp_path):
    ring_layout = load("ring_layout_latchup", ROOT / "layout" / "ring_vco.py")
    path = tmp_path / "ring_vco.gds"
    ring_layout.build(path)
    parts, checked = latchup.far_parts(path, "ring_vco")
    assert checked > 50
    assert parts == []
