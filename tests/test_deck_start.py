import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import deck_start  # noqa: E402
import spice  # noqa: E402


def test_guesses_near_vddh_follow_it():
    solved = "\n".join([".nodeset v(a)=0.61234", ".nodeset v(b)=2.301", ".nodeset v(vddh)=2.5",
                        ".nodeset v(xring.xrr.dt)=0", ".nodeset v(c)=2.5"])
    lines = deck_start.guesses(solved, 2.5)
    assert lines == [".nodeset v(a)=0.612 v(b)={vddh-0.199} v(c)={vddh}"]


def test_guesses_are_grouped_by_line():
    solved = "\n".join(f".nodeset v(n{k:02d})=0.5" for k in range(8))
    lines = deck_start.guesses(solved, 2.5)
    assert len(lines) == 2 and lines[1] == ".nodeset v(n06)=0.5 v(n07)=0.5"


def test_no_node_voltages_fail():
    with pytest.raises(spice.SpiceError):
        deck_start.guesses("* nothing solved\n", 2.5)


def test_a_source_dc_is_set_once():
    deck = "title\nvpll pll 0 dc 0 pwl(0 0 1n 1)\nvdd vdd 0 1.2\n.control\nop\n.endc\n"
    assert "vpll pll 0 dc {vdd} pwl" in deck_start.with_dc(deck, "vpll={vdd}")
    with pytest.raises(spice.SpiceError):
        deck_start.with_dc(deck, "vdd=1.0")
    with pytest.raises(spice.SpiceError):
        deck_start.with_dc(deck, "vmissing=1")


def test_body_drops_title_and_control():
    assert deck_start.body("title\nr1 a 0 1k\n.control\nop\n.endc\n") == "r1 a 0 1k"
    with pytest.raises(spice.SpiceError):
        deck_start.body("title\nr1 a 0 1k\n")
