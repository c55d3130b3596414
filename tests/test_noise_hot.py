import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

NETLIST = """.subckt ring_vco tune_p tune_n ib_tail band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh vss
r1 vddh i_p 300
.ends ring_vco
.subckt bias en vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 vddh vdd vss
r1 vddh ib_tail 50k
.ends bias
"""


def context(tmp_path, temperature):
    return {"header": f".param vddh=2.5\n.temp {temperature}\n", "netlist": NETLIST, "folder": tmp_path,
            "corner": "slow"}


def test_a_cool_deck_needs_no_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args: pytest.fail("no run expected"))
    assert noise.swept_start(context(tmp_path, 27), 24) == []
    assert noise.swept_start(context(tmp_path, -40), 24) == []


def test_a_hot_deck_starts_from_the_last_point_of_its_sweep(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append((text, name)) or "")
    monkeypatch.setattr(vco, "last_point", lambda path, target: {"i_p": 2.1, "tail_i": 1.3} if target == 125 else {})
    headers = []
    monkeypatch.setattr(noise, "staged_start",
                        lambda context, band, vctrl: headers.append(context["header"]) or [".nodeset v(i_p)=2.05"])
    lines = noise.swept_start(context(tmp_path, 125), 28)
    (header,) = headers
    assert ".temp 27" in header and ".temp 125" not in header
    assert lines == [".ic v(i_p)=2.1", ".ic v(tail_i)=1.3"]
    (text, name), = decks
    assert name == "ring_isf_28_sweep"
    assert "dc temp 27 125 " in text
    # the sweep starts from the staged 27 C solution
    assert text.index(".nodeset v(i_p)=2.05") < text.index(".control")


def test_the_hot_start_is_solved_at_27_c(tmp_path, monkeypatch):
    import loop_whole
    seen = []

    def solve(ctx, deck, netlist, folder, name, prefix):
        seen.append((ctx["header"], deck, prefix))
        return deck.replace(".control", ".nodeset v(i_p)=2.05\n.control")
    monkeypatch.setattr(loop_whole, "with_operating_point", solve)
    lines = noise.staged_start(vco.at_temperature(context(tmp_path, 125), vco.ROOM), 28, 0.6)
    assert lines == [".nodeset v(i_p)=2.05"]
    (header, deck, prefix), = seen
    assert ".temp 27" in header and ".temp 125" not in header
    assert prefix == "xbias."
    assert "\nop\n" in deck


def test_a_sweep_that_stops_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(noise, "staged_start", lambda context, band, vctrl: [])
    with pytest.raises(spice.SpiceError):
        noise.swept_start(context(tmp_path, 125), 28)


RAW = """Title: held
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
	0	v(i_p)	voltage
	1	v(xbias.ng)	voltage
	2	vh#branch	current
Values:
 0	2.1
	0.95
	-0.004
"""


def test_an_operating_point_gives_each_node_once(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert noise.operating_point(path) == {"i_p": 2.1, "xbias.ng": 0.95}


@pytest.mark.parametrize("broken", [RAW.replace("No. Points: 1", "No. Points: 2"),
                                    RAW.replace("\t0.95", "\tnan"), RAW.split("Values:")[0], ""])
def test_a_garbled_or_missing_operating_point_fails(tmp_path, broken):
    path = tmp_path / "op.raw"
    if broken:
        path.write_text(broken)
    with pytest.raises(noise.NoiseError):
        noise.operating_point(path)


def test_nodesets_go_ahead_of_the_control_section():
    deck = "* t\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    found = noise.with_nodesets(deck, {"a": 1.5, "xbias.ng": 0.95})
    assert found.index(".nodeset v(a)=1.5") < found.index(".control")
    assert ".nodeset v(xbias.ng)=0.95\n.control" in found


def test_the_point_is_written_before_the_runs():
    deck = "* t\nr1 a 0 1\n.control\nnoise v(a) v1 dec 1 1 10 1\n.endc\n.end\n"
    found = noise.writing_point(deck, "held_3_op")
    assert found.index("op\nwrite held_3_op.raw all") < found.index("noise v(a)")
    assert found.index(".control") < found.index("set filetype=ascii")


def test_a_cool_kick_transient_starts_from_the_staged_point(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(noise, "staged_start", lambda context, band, vctrl: [".nodeset v(i_p)=2.31"])
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append(text) or "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, count: ([0.0, 1.0], [[0.0, 0.0]] * count))
    monkeypatch.setattr(spice, "stats", lambda log: {})
    noise.isf_run(context(tmp_path, -40), 19, 1.6e9)
    (text,) = decks
    assert text.index(".nodeset v(i_p)=2.31") < text.index(".control")


def waves_of(time, amplitude):
    wave = amplitude * np.sin(2 * np.pi * 1.6e9 * time)
    return {"i_p": 2.2 + wave / 2, "i_n": 2.2 - wave / 2}


def test_an_oscillating_ring_passes_with_its_swing():
    time = np.arange(0, 20e-9, 5e-12)
    assert noise.check_oscillating(time, waves_of(time, 0.36), 20e-9) == pytest.approx(0.36, rel=0.01)
    assert noise.check_oscillating(time, waves_of(time, 0.18), 20e-9) == pytest.approx(0.18, rel=0.01)


def test_a_still_ring_fails():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(noise.NoiseError, match="does not oscillate"):
        noise.check_oscillating(time, waves_of(time, 0.003), 20e-9)
    # a ring that stops halfway: only the last half before the first kick counts
    waves = waves_of(time, 0.36)
    late = time >= 10e-9
    waves["i_p"][late] = waves["i_n"][late] = 2.57
    with pytest.raises(noise.NoiseError, match="does not oscillate"):
        noise.check_oscillating(time, waves, 20e-9)


def test_no_time_before_the_kick_fails():
    time = np.arange(10e-9, 20e-9, 5e-12)
    with pytest.raises(noise.NoiseError):
        noise.check_oscillating(time, waves_of(time, 0.36), 1e-9)


def test_start_lines_read_as_a_point():
    lines = [".ic v(i_p)=2.1", ".nodeset v(xbias.ng)=-1.5e-3", ".nodeset v(ring_tail_i)=1.3E+00"]
    assert noise.start_point(lines) == {"i_p": 2.1, "xbias.ng": -1.5e-3, "ring_tail_i": 1.3}
    assert noise.start_point([]) == {}


def test_a_garbled_start_line_fails():
    with pytest.raises(noise.NoiseError):
        noise.start_point([".ic v(i_p)=abc"])
    with pytest.raises(noise.NoiseError):
        noise.start_point(["v(i_p)=2.1"])


def test_a_held_point_runs_from_its_second_start_only_when_the_first_fails(tmp_path, monkeypatch):
    tried = []

    def run(text, folder, name):
        tried.append(text)
        if "v(x)=1" in text:
            raise spice.SpiceError("timestep too small")
        return "log"
    monkeypatch.setattr(spice, "run", run)
    place = lambda deck, point: deck + "".join(f" v({n})={v}" for n, v in point.items())  # noqa: E731
    assert noise.run_from(place, "deck", [{"x": 1}, {"x": 2}], tmp_path, "held") == "log"
    assert tried == ["deck v(x)=1", "deck v(x)=2"]
    tried.clear()
    assert noise.run_from(place, "deck", [{"x": 2}, {"x": 1}], tmp_path, "held") == "log"
    assert tried == ["deck v(x)=2"]


def test_a_held_point_that_fails_from_every_start_fails(tmp_path, monkeypatch):
    def run(text, folder, name):
        raise spice.SpiceError("timestep too small")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError):
        noise.run_from(lambda deck, point: deck, "deck", [{}, {"x": 1}], tmp_path, "held")
    with pytest.raises(noise.NoiseError):
        noise.run_from(lambda deck, point: deck, "deck", [], tmp_path, "held")


def test_a_cool_held_ring_needs_no_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args: pytest.fail("no run expected"))
    state = {node: 2.0 for node in noise.RING_NODES}
    assert noise.held_sweep_start(context(tmp_path, 27), 24, state) is None


def test_a_hot_held_ring_is_swept_up_with_its_outputs_held(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append((text, name)) or "")
    monkeypatch.setattr(vco, "last_point", lambda path, target: {"tail_i": 1.3} if target == 125 else {})
    headers = []
    monkeypatch.setattr(noise, "staged_start",
                        lambda context, band, vctrl: headers.append(context["header"]) or [".nodeset v(tail_i)=1.2"])
    # unequal held levels, so that a swapped node shows
    state = {"i_p": 2.11, "i_n": 2.32, "q_p": 2.23, "q_n": 2.14}
    point = noise.held_sweep_start(context(tmp_path, 125), 29, state, name="held_sweep")
    assert point == {"tail_i": 1.3}
    (header,) = headers
    assert ".temp 27" in header
    (text, name), = decks
    assert name == "held_sweep" and "dc temp 27 125 " in text
    for node, volts in state.items():
        assert f"vhold_{node} {node} 0 dc {volts:.6f}" in text
    assert text.index(".nodeset v(tail_i)=1.2") < text.index(".control")


def test_a_hot_held_sweep_that_stops_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(noise, "staged_start", lambda context, band, vctrl: [])
    state = {node: 2.0 for node in noise.RING_NODES}
    with pytest.raises(spice.SpiceError):
        noise.held_sweep_start(context(tmp_path, 125), 29, state, name="held_sweep")


def test_source_stepping_only_goes_ahead_of_the_control_section():
    deck = "* ring\nvh vddh 0 2.5\n.control\nop\n.endc\n.end\n"
    changed = noise.source_stepping_only(deck)
    assert changed.index(".options noopiter gminsteps=0") < changed.index(".control")
    assert changed.replace(".options noopiter gminsteps=0\n", "") == deck


def test_an_op_only_deck_keeps_the_circuit_and_drops_the_runs():
    deck = "* ring\nvh vddh 0 2.5\n.control\nnoise v(isf) vhold_i_p dec 10 1k 1g\n.endc\n.end\n"
    alone = noise.op_only(deck)
    assert alone == "* ring\nvh vddh 0 2.5\n.control\n.endc\n.end\n"
    written = noise.writing_point(alone, "first")
    assert "op\nwrite first.raw all" in written and "noise" not in written
