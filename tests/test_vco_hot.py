import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402
import vco  # noqa: E402

HEADER = "* typical\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param vddh=2.5\n"


def context(tmp_path, header=HEADER):
    return {"corner": "typical", "folder": tmp_path, "header": header, "netlist": ""}


def test_temperature_is_read_and_set():
    assert vco.temperature(HEADER) == 27
    hot = vco.at_temperature({"header": HEADER}, 125)["header"]
    assert vco.temperature(hot) == 125 and hot.count(".temp") == 1
    assert vco.temperature(vco.at_temperature({"header": "* none\n"}, -40)["header"]) == -40
    assert vco.temperature("* none\n") == 27
    with pytest.raises(spice.SpiceError):
        vco.temperature(HEADER + ".temp 85\n")


def test_only_a_deck_above_hot_is_swept():
    assert not vco.hot({"header": HEADER})
    assert not vco.hot(vco.at_temperature({"header": HEADER}, -40))
    assert vco.hot(vco.at_temperature({"header": HEADER}, 125))


def test_sweep_steps_reach_the_target_exactly():
    low, high, step = vco.temperature_sweep(125)
    assert (low, high) == (27, 125)
    assert step <= vco.TEMPERATURE_STEP
    assert (high - low) / step == pytest.approx(round((high - low) / step))


def sweep_raw(path, temperatures, rows, names=("v(i_p)", "v(xring.tail_i)", "i(vh)")):
    lines = ["Title: * vco band 25", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(temperatures)}", "Variables:",
             "\t0\ttemp-sweep\ttemperature"]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, (temperature, row) in enumerate(zip(temperatures, rows)):
        lines.append(f" {k}\t{temperature:.9e}")
        lines += [f"\t{value:.9e}" for value in row]
    path.write_text("\n".join(lines) + "\n")


def test_last_point_of_a_sweep(tmp_path):
    sweep_raw(tmp_path / "good.raw", [27, 76, 125], [[2.26, 1.45, -1e-3], [2.265, 1.50, -1e-3],
                                                     [2.2677, 1.549, -1e-3]])
    point = vco.last_point(tmp_path / "good.raw", 125)
    assert point == {"i_p": pytest.approx(2.2677), "xring.tail_i": pytest.approx(1.549)}


def test_a_missing_short_or_unfinished_sweep_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        vco.last_point(tmp_path / "absent.raw", 125)
    sweep_raw(tmp_path / "short.raw", [27, 76], [[2.26, 1.45, 0], [2.265, 1.50, 0]])
    with pytest.raises(spice.SpiceError):
        vco.last_point(tmp_path / "short.raw", 125)
    text = (tmp_path / "short.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[:len(text) - 20])
    with pytest.raises(spice.SpiceError):
        vco.last_point(tmp_path / "cut.raw", 76)
    sweep_raw(tmp_path / "nan.raw", [27, 76], [[2.26, 1.45, 0], [float("nan"), 1.50, 0]])
    with pytest.raises(spice.SpiceError):
        vco.last_point(tmp_path / "nan.raw", 76)


def test_a_hot_band_runs_each_level_from_its_own_swept_point(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append((name, text))
        if name.endswith("_sweep"):
            for index in range(2):
                sweep_raw(folder / f"{name}_{index}.raw", [27, 125], [[2.26, 1.45, 0],
                                                                      [2.2 + index, 1.5, 0]])
        return "ok"
    monkeypatch.setattr(spice, "run", run)
    hot = vco.at_temperature(context(tmp_path), 125)
    vco.run_band(hot, 25, (0.35, 0.85), (1.5e9, 1.7e9), [".nodeset v(i_p)=2.26", vco.SWEPT])
    names = [name for name, _ in decks]
    assert names == ["vco_band25_sweep", "vco_band25_0", "vco_band25_1"]
    sweep = decks[0][1]
    assert "dc temp 27 125 7" in sweep and ".nodeset v(i_p)=2.26" in sweep
    assert "gminsteps=0" not in sweep and "\nsave " not in sweep
    for index, (_, text) in enumerate(decks[1:]):
        assert f".ic v(i_p)={2.2 + index:g}" in text and ".nodeset" not in text
        assert f"wrdata band25_{index}.txt" in text and text.count("\ntran ") == 1
        assert f"alter vctl dc={(0.35, 0.85)[index]}" in text
        assert "tran 1e-11 " in text
        assert ".options noopiter" in text and "gminsteps=0" not in text


def test_after_a_stall_the_later_swept_levels_start_at_the_shorter_step(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append((name, text))
        if name.endswith("_sweep"):
            for index in range(3):
                sweep_raw(folder / f"{name}_{index}.raw", [27, 125], [[2.26, 1.45, 0], [2.2, 1.5, 0]])
            return "ok"
        if name in ("vco_band25_1", "vco_band25_1_retry1"):
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.4e-09\n")
            raise spice.SpiceError(f"{name}: ngspice failed (0)")
        return "ok"
    monkeypatch.setattr(spice, "run", run)
    hot = vco.at_temperature(context(tmp_path), 125)
    _, steps = vco.run_swept(hot, 25, (0.35, 0.6, 0.85), (1.1e9, 1.2e9, 1.3e9),
                             [".nodeset v(i_p)=2.26", vco.SWEPT])
    runs = [(name, re.search(r"\ntran (\S+) ", text).group(1)) for name, text in decks[1:]]
    assert runs == [("vco_band25_0", "1e-11"), ("vco_band25_1", "1e-11"),
                    ("vco_band25_1_retry1", "8e-12"), ("vco_band25_1_retry2", "5e-12"),
                    ("vco_band25_2", "5e-12")]
    assert steps == (5e-12,)

    decks.clear()
    _, steps = vco.run_swept(hot, 26, (0.6,), (1.2e9,), [".nodeset v(i_p)=2.26", vco.SWEPT], (8e-12, 5e-12))
    assert [name for name, _ in decks] == ["vco_band26_sweep", "vco_band26_0"]
    assert "tran 8e-12 " in decks[1][1] and steps == (8e-12, 5e-12)


def test_a_swept_level_that_stalls_at_every_step_fails(tmp_path, monkeypatch):
    names = []

    def stalls(text, folder, name):
        names.append(name)
        if name.endswith("_sweep"):
            sweep_raw(folder / f"{name}_0.raw", [27, 125], [[2.26, 1.45, 0], [2.2, 1.5, 0]])
            return "ok"
        raise spice.SpiceError(f"{name}: ngspice failed (0): doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(spice, "run", stalls)
    hot = vco.at_temperature(context(tmp_path), 125)
    with pytest.raises(spice.SpiceError):
        vco.run_swept(hot, 25, (0.6,), (1.2e9,), [".nodeset v(i_p)=2.26", vco.SWEPT], (8e-12, 5e-12))
    assert names == ["vco_band25_sweep", "vco_band25_0", "vco_band25_0_retry1"]


def test_a_room_temperature_band_runs_in_one_deck(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append((name, text)) or "ok")
    vco.run_band(context(tmp_path), 25, (0.35, 0.85), (1.5e9, 1.7e9), [".nodeset v(i_p)=2.26"])
    assert [name for name, _ in decks] == ["vco_band25"]
    assert "gminsteps=0" in decks[0][1] and decks[0][1].count("\ntran ") == 2


def test_a_hot_deck_solved_at_its_own_temperature_runs_in_one_deck(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name: decks.append((name, text)) or "ok")
    hot = vco.at_temperature(context(tmp_path), 125)
    vco.run_band(hot, 25, (0.35, 0.85), (1.5e9, 1.7e9), [".nodeset v(i_p)=2.26"])
    assert [name for name, _ in decks] == ["vco_band25"]
    assert ".temp 125" in decks[0][1] and decks[0][1].count("\ntran ") == 2


def test_a_hot_start_falls_back_to_27_c_only_where_its_own_fails(tmp_path, monkeypatch):
    asked = []

    def solved(context, band, name="vco_start", direct=True):
        degrees = vco.temperature(context["header"])
        asked.append((degrees, direct))
        if degrees > 100 and context["corner"] == "typical":
            raise spice.SpiceError("no operating point")
        return [f".nodeset v(i_p)={2 + degrees / 1000:g}"]
    monkeypatch.setattr(vco, "solved_start", solved)

    slow = dict(vco.at_temperature(context(tmp_path), 125), corner="slow")
    assert vco.starting_point(slow) == [".nodeset v(i_p)=2.125"]
    assert not vco.swept(vco.starting_point(slow))

    asked.clear()
    typical = vco.at_temperature(context(tmp_path), 125)
    start = vco.starting_point(typical)
    assert asked == [(125, True), (27, False)]
    assert start == [".nodeset v(i_p)=2.027", vco.SWEPT] and vco.swept(start)

    asked.clear()
    assert not vco.swept(vco.starting_point(context(tmp_path)))
    assert asked == [(27, True)]
