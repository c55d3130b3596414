import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("layout_schematic", ROOT / "layout" / "schematic.py")
schematic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(schematic)

RING = (ROOT / "circuits" / "ring_vco.spice").read_text()


def with_instances(text, count):
    """The ring with only the first count instances (suffixes a, b, ...) of each ring transistor."""
    kept = "abcd"[:count]
    return re.sub(r"^xq\d([a-d]) .*\n", lambda found: found.group(0) if found.group(1) in kept else "", text,
                  flags=re.MULTILINE)


def write(tmp_path, text):
    path = tmp_path / "ring_vco.spice"
    path.write_text(text)
    return path


def centroid(positions):
    return (sum(x for x, _ in positions) / len(positions), sum(y for _, y in positions) / len(positions))


def places(count):
    """(x, y) of each transistor's instances, columns one unit apart from the axis."""
    _, _, own, other = schematic.grid(count)

    def x(column, side):
        return side * (column + 0.5)

    left = [(x(c, -1), r) for c, r in own] + [(x(c, 1), r) for c, r in other]
    right = [(x(c, 1), r) for c, r in own] + [(x(c, -1), r) for c, r in other]
    return left, right


@pytest.mark.parametrize("count", [2, 4])
def test_the_instances_of_a_pair_share_one_centroid(tmp_path, count):
    ring = schematic.ring(write(tmp_path, with_instances(RING, count)))
    assert ring["count"] == count
    left, right = places(count)
    assert len(left) == len(right) == count
    assert centroid(left) == pytest.approx(centroid(right))
    assert centroid(left)[0] == pytest.approx(0.0)
    assert sorted((-x, y) for x, y in left) == sorted(right)


def test_a_single_instance_pair_is_mirrored(tmp_path):
    assert schematic.ring(write(tmp_path, with_instances(RING, 1)))["count"] == 1
    left, right = places(1)
    assert left == [(-0.5, 0)] and right == [(0.5, 0)]


def test_todays_ring_reads_as_drawn():
    ring = schematic.ring(ROOT / "circuits" / "ring_vco.spice")
    assert [block[0] for block in ring["blocks"]] == ["latch_i", "tail_i", "tail_q", "latch_q"]
    assert ring["blocks"][1] == ("tail_i", ("i_p", "q_p"), ("i_n", "q_n"))
    assert ring["blocks"][0] == ("latch_i", ("i_p", "i_n"), ("i_n", "i_p"))
    assert ring["latches"]["latch_i"] == [("emitter_q4", "xre4"), ("emitter_q3", "xre3")]
    assert ring["latches"]["latch_q"] == [("emitter_q8", "xre8"), ("emitter_q7", "xre7")]
    assert ring["count"] == 4
    assert "ib_tail" in ring["ports"]
    assert ring["load"] == (8.0, 10.08)
    assert ring["fixed"] == 7.0
    assert ring["bits"][4] == (10.89, 25.6, 64) and ring["bits"][0] == (2.68, 1.6, 4)
    assert ring["switch_length"] == 0.45
    assert ring["devices"]["xmti"].size("w") == 60.0 and ring["devices"]["xmti"].fingers() == 8
    assert ring["devices"]["xrf"].size("l") == 184.0


def test_sizes_follow_the_schematic(tmp_path):
    text = RING.replace("xr1 vddh i_p vss rppd w=8u l=10.08u", "xr1 vddh i_p vss rppd w=8u l=12u")
    with pytest.raises(schematic.SchematicError):
        schematic.ring(write(tmp_path, text))
    for name in ("xr2", "xr3", "xr4"):
        text = re.sub(rf"^({name} .* rppd w=8u) l=10.08u", r"\1 l=12u", text, flags=re.MULTILINE)
    assert schematic.ring(write(tmp_path, text))["load"] == (8.0, 12.0)
    text = re.sub(r"(x\w+_b2 \S+ \S+ cap_cmim) w=5.42u l=5.42u", r"\1 w=4.5u l=4.5u", RING)
    assert schematic.ring(write(tmp_path, text))["bits"][2][0] == 4.5


@pytest.mark.parametrize("change", [
    lambda text: with_instances(text, 3),
    lambda text: re.sub(r"^xq1d .*\n", "", text, flags=re.MULTILINE),
    lambda text: text.replace("xq5a q_n i_p tail_q vss npn13G2 Nx=1", "xq5a q_n i_p tail_q vss npn13G2 Nx=2"),
    lambda text: text.replace("xq5a q_n i_p tail_q vss npn13G2 Nx=1", "xq5a q_n i_p tail_q vss npn13G2 Nx=1 m=2"),
    lambda text: text.replace("xq7a q_n q_p emitter_q7", "xq7a q_n q_n emitter_q7"),
    lambda text: text.replace("xcqn_b1 q_n qn_b1 cap_cmim w=3.82u l=3.82u", "xcqn_b1 q_n qn_b1 cap_cmim w=3.9u l=3.9u"),
    lambda text: text.replace("xcqn_b1 q_n qn_b1 cap_cmim w=3.82u l=3.82u", "xcqn_b1 q_n qn_b1 cap_cmim w=3.75u l=4u"),
    lambda text: text.replace("xmsin_b0 in_b0 sel0 vss vss", "xmsin_b0 in_b0 sel0 vddh vss"),
    lambda text: text.replace("w=7u", "w=7q"),
    lambda text: text.replace(".ends ring_vco", ""),
    lambda text: text.replace("xmbn4 sel4 band4 vss vss sg13_hv_nmos", "xmbn4 sel4 band4 vss vss nmos_unknown"),
    lambda text: text.replace("xre8 emitter_q8 latch_q vss rppd", "xre8 emitter_q8 latch_i vss rppd"),
], ids=["three", "unequal", "nx", "m", "broken pair", "bank", "oblong", "switch", "garbled", "unended",
        "unknown model", "latch resistor"])
def test_a_ring_the_script_cannot_draw_fails(tmp_path, change):
    text = change(RING)
    assert text != RING
    with pytest.raises(schematic.SchematicError):
        schematic.ring(write(tmp_path, text))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic.ring(tmp_path / "none.spice")


def test_hbts_off_the_outputs_are_not_ring_transistors():
    ring = schematic.ring(ROOT / "circuits" / "ring_vco.spice")
    found = schematic.transistors(schematic.devices(ROOT / "circuits" / "ring_vco.spice")[1])
    assert all(collector in schematic.OUTPUTS for collector, _, _ in found)
    assert sum(found.values()) == 8 * ring["count"]
