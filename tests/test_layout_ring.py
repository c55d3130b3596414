import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
pya = pytest.importorskip("pya")
specification = importlib.util.spec_from_file_location("ring_layout", ROOT / "layout" / "ring_vco.py")
ring_layout = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ring_layout)


def router():
    found = ring_layout.Router(ring_layout.Frame(1, 1))
    found.channel("row", 0.0, ["a", "b"], 1)
    return found


def test_stubs_of_two_nets_too_close_are_refused():
    found = router()
    found.pin("a", "row", 1.0, -2.0)
    found.pin("b", "row", 1.4, -2.0)
    with pytest.raises(RuntimeError, match="too close"):
        found.finish()


def test_stubs_apart_or_of_one_net_pass():
    found = router()
    found.pin("a", "row", 1.0, -2.0)
    found.pin("a", "row", 1.3, -2.0)
    found.pin("b", "row", 1.85, -2.0)
    found.finish()


def test_columns_of_two_nets_overlapping_in_y_are_refused():
    found = router()
    found.pin("a", "row", 5.0, -2.0)
    found.pin("b", "row", 9.0, -2.0)
    found.column("a", 1.0, 20.0)
    found.column("b", 1.4, -20.0)
    with pytest.raises(RuntimeError, match="too close"):
        found.finish()


def test_a_track_reaches_its_column():
    found = router()
    found.pin("a", "row", 5.0, -2.0)
    found.column("a", 1.0, 20.0)
    found.finish()
    assert found.spans[("row", "a")] == [5.0]
    assert found.columns["a"] == 1.0


def test_cut_counts_follow_the_width():
    assert ring_layout.cut_count(0.3) == 1
    assert ring_layout.cut_count(0.6) == 1
    assert ring_layout.cut_count(0.8) == 2


def test_every_port_is_labelled_once(tmp_path):
    path = tmp_path / "ring_vco.gds"
    ring_layout.build(path)
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert len(top) == 1
    labels = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in top[0].shapes(index).each():
            if shape.is_text():
                labels.append(shape.text_string)
    ports = ring_layout.schematic.devices(ring_layout.SCHEMATIC)[0]
    assert sorted(labels) == sorted(ports)


def centroid(rows, prefix, halves=("i", "q")):
    places = [(index, 1 if half == "i" else -1) for half in halves for row in rows[half]
              for index, name in enumerate(row) if name.startswith(prefix)]
    assert places, prefix
    return tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))


def test_gain_cell_pairs_share_their_centroid():
    rows = ring_layout.ROWS["input"]
    assert centroid(rows, "xqdp") == centroid(rows, "xqdn")
    for half in ("i", "q"):
        assert centroid(rows, f"xqgt{half}", (half,)) == centroid(rows, f"xqgl{half}", (half,))


def test_a_pair_off_its_centroid_is_found():
    rows = {"i": [["xqgtia", "xqgtib", "xqglia", "xqglib"], ["xqdpa", "xqdpb"]], "q": [["xqdna", "xqdnb"]]}
    assert centroid(rows, "xqgti", ("i",)) != centroid(rows, "xqgli", ("i",))
    assert centroid(rows, "xqdp") != centroid(rows, "xqdn")
    with pytest.raises(AssertionError):
        centroid(rows, "xqgtq", ("q",))


def test_every_gain_cell_hbt_is_placed_once():
    _, found = ring_layout.schematic.devices(ring_layout.SCHEMATIC)
    gain_cell = sorted(device.name for device in found if device.model == "npn13g2"
                       and device.nodes[0] not in ring_layout.schematic.OUTPUTS)
    placed = sorted(name for half in ("i", "q") for row in ring_layout.ROWS["input"][half]
                    for name in row if name.startswith("xq"))
    assert len(gain_cell) == 24
    assert placed == gain_cell
