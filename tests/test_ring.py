import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

RING = (pathlib.Path(__file__).resolve().parent.parent / "circuits" / "ring_vco.spice").read_text()


def signoff_run(monkeypatch, tmp_path, netlist):
    (tmp_path / "header.spice").write_text("* typical\n.param vdd=1.2\n.param vddh=2.5\n")
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")


def definitions(netlist, name):
    return sum(1 for line in netlist.lower().splitlines() if line.split()[:2] == [".subckt", name])


def test_fixtures_add_what_the_netlist_lacks(monkeypatch, tmp_path):
    signoff_run(monkeypatch, tmp_path, RING)
    netlist = spice.context(ring.FIXTURES)["netlist"]
    assert netlist.startswith(RING)
    for name in ("ring_vco", "vtoi", "bias", "cml_div2", "cml_to_cmos"):
        assert definitions(netlist, name) == 1
    assert definitions(netlist, "charge_pump") == 0


def test_a_cell_in_the_netlist_is_not_added_again(monkeypatch, tmp_path):
    extracted = ".subckt VTOI vctrl en ib tune_p tune_n vdd vddh vss\nCw0 vctrl 0 1f\n.ends VTOI\n"
    signoff_run(monkeypatch, tmp_path, RING + extracted)
    netlist = spice.context(["vtoi", "ring_vco", "bias"])["netlist"]
    assert definitions(netlist, "vtoi") == 1 and "Cw0 vctrl 0 1f" in netlist
    assert definitions(netlist, "ring_vco") == 1 and definitions(netlist, "bias") == 1


def test_no_fixtures_leave_the_netlist_as_it_was(monkeypatch, tmp_path):
    signoff_run(monkeypatch, tmp_path, RING + ".subckt open a\n")
    assert spice.context()["netlist"] == RING + ".subckt open a\n"


def test_a_missing_or_broken_fixture_fails(monkeypatch, tmp_path):
    signoff_run(monkeypatch, tmp_path, RING)
    with pytest.raises(spice.SpiceError):
        spice.context(["vtoi", "nokit_stage"])
    with pytest.raises(spice.SpiceError):
        spice.subcircuits(".subckt half a b\nr1 a b 1k\n")
    with pytest.raises(spice.SpiceError):
        spice.subcircuits(".subckt outer a\n.subckt inner b\n.ends\n.ends\n")


def test_probes_need_the_ring_tail_nodes():
    ring.check_probes(RING)
    renamed = RING.replace("tail_i", "net_x3")
    with pytest.raises(spice.SpiceError):
        ring.check_probes(renamed)
    with pytest.raises(spice.SpiceError):
        ring.check_probes(".subckt vtoi a b\n.ends\n")


def band_points(band, levels=(0.0, 0.35, 0.6, 0.85, 1.2)):
    """Frequencies that differ at every band and level, highest at the vdd end."""
    mid = 0.8e9 * 1.03 ** band
    return [{"control": level, "frequency": mid * (1 + 0.5 * (level - 0.6))} for level in levels]


def test_figure_names_and_values():
    found = ring.figures({band: band_points(band) for band in ring.BANDS})
    names = ["fmax_ghz", "kvco_band25_mhz_per_v"] + [
        f"f_band{band}_{level}_ghz" for band in (0, 25, 31) for level in ("low", "mid", "high")]
    assert sorted(found) == sorted(names)
    top = 0.8 * 1.03 ** 31
    assert found["fmax_ghz"] == pytest.approx(top * 1.125)
    assert found["f_band31_low_ghz"] == pytest.approx(top * 0.875)
    assert found["f_band0_mid_ghz"] == pytest.approx(0.8)
    assert found["kvco_band25_mhz_per_v"] == pytest.approx(0.8e3 * 1.03 ** 25 * 0.5)


def test_figures_need_the_top_band_and_the_window():
    with pytest.raises(KeyError):
        ring.figures({band: band_points(band) for band in (0, 25)})
    with pytest.raises(ValueError):
        ring.figures({band: band_points(band, (0.0, 0.35, 0.6, 1.2)) for band in ring.BANDS})


def wrdata(path, frequency, stop, points=6000):
    """One level's file as vco's deck writes it, a ring at frequency and a divide by two."""
    time = np.linspace(0, stop, points)
    clock = 0.35 * np.sin(2 * np.pi * frequency * time)
    divided = 0.3 * np.tanh(8 * np.sin(np.pi * frequency * time - 0.7))
    columns = [clock, divided, np.full_like(time, -2e-3), 2.3 + clock / 2]
    columns += [np.full_like(time, 0.9)] * len(vco.HBT_NODES)
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def fake_runs(monkeypatch, actual, write=wrdata):
    """Replaces the band's ngspice run by files of a ring at actual(band, level), each as
    long as the run that vco sizes from its expected frequency."""
    runs = []

    def run_band(context, band, levels, frequencies, start):
        runs.append((band, list(frequencies)))
        for index, (level, expected) in enumerate(zip(levels, frequencies)):
            stop = (vco.SKIP + vco.CYCLES + 1) / (vco.SLOWER * expected)
            write(context["folder"] / f"band{band}_{index}.txt", actual(band, level), stop)
    monkeypatch.setattr(vco, "run_band", run_band)
    return runs


def context(tmp_path):
    return {"corner": "typical", "folder": tmp_path, "netlist": RING,
            "header": ".param vdd=1.2\n.param vddh=2.5\n"}


def test_sweep_reads_each_level_of_each_band(monkeypatch, tmp_path):
    def actual(band, level):
        return 0.9 * vco.guess(band) * (1 + 0.2 * (level - 0.6))
    runs = fake_runs(monkeypatch, actual)
    found = ring.figures(ring.sweep(context(tmp_path), ()))
    assert [band for band, _ in runs] == list(ring.BANDS)
    assert found["fmax_ghz"] == pytest.approx(0.9 * vco.guess(31) * 1.05e-9, rel=1e-3)
    assert found["f_band31_low_ghz"] == pytest.approx(0.9 * vco.guess(31) * 0.95e-9, rel=1e-3)
    assert found["f_band0_mid_ghz"] == pytest.approx(0.9 * vco.guess(0) * 1e-9, rel=1e-3)
    assert found["kvco_band25_mhz_per_v"] == pytest.approx(0.9 * vco.guess(25) * 0.2e-6, rel=1e-2)


def test_a_ring_slower_than_expected_runs_once_more(monkeypatch, tmp_path):
    def actual(band, level):
        return 0.6 * 0.8 * vco.guess(band) * max(0.6, 1 + 0.4 * (level - 0.6))
    runs = fake_runs(monkeypatch, actual)
    points = ring.measure(context(tmp_path), 31, None, ())
    assert [band for band, _ in runs] == [31, 31]
    assert runs[1][1] == pytest.approx([0.5 * f for f in runs[0][1]])
    assert vco.at(points, 0.85)["frequency"] == pytest.approx(actual(31, 0.85), rel=1e-3)


def test_a_dead_ring_fails_after_one_more_run(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, lambda band, level: 1.0)
    with pytest.raises(ValueError):
        ring.measure(context(tmp_path), 31, None, ())
    assert len(runs) == 2


def test_a_missing_or_garbled_wrdata_file_fails(monkeypatch, tmp_path):
    def missing(path, frequency, stop):
        if not path.name.endswith("_3.txt"):
            wrdata(path, frequency, stop)
    fake_runs(monkeypatch, lambda band, level: 2e9, missing)
    with pytest.raises(spice.SpiceError):
        ring.measure(context(tmp_path), 31, None, ())

    def garbled(path, frequency, stop):
        wrdata(path, frequency, stop)
        lines = path.read_text().splitlines()
        lines[300] = "simulation interrupted"
        path.write_text("\n".join(lines))
    fake_runs(monkeypatch, lambda band, level: 2e9, garbled)
    with pytest.raises(ValueError):
        ring.measure(context(tmp_path), 31, None, ())


def test_a_drawn_cell_runs_from_its_extraction_outside_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "run"))
    extraction = tmp_path / "own" / "ring_vco.spice"
    monkeypatch.setattr(spice, "DRAWN", {"ring_vco": extraction})
    with pytest.raises(spice.SpiceError):
        spice.context()
    extraction.parent.mkdir()
    extraction.write_text(".subckt ring_vco a b\nCw0 a b 1f\n.ends\n")
    netlist = spice.context()["netlist"]
    assert "Cw0 a b 1f" in netlist and definitions(netlist, "ring_vco") == 1
    assert definitions(netlist, "vtoi") == 1
