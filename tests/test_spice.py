import subprocess
import sys
import time
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_corner_comes_from_the_locked_limits():
    slow = spice.corner("slow")
    assert (slow["process"], slow["vdd"], slow["vddh"], slow["temp"]) == ("ss", 1.14, 2.375, 125)
    assert spice.corner("typical")["hbt"] == "typ"


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError):
        spice.corner("nokit_corner")


def test_header_names_the_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = spice.header("fast", temp=125)
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in text
    assert "cornerHBT.lib hbt_bcs" in text
    assert ".temp 125" in text and ".param vddh=2.625" in text


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n1 5 1 6\n2 7 2 8\n")
    t, (a, b) = spice.read_wrdata(path, 2)
    assert list(t) == [0, 1, 2]
    assert list(a) == [1, 5, 7] and list(b) == [2, 6, 8]


def test_read_wrdata_fails_on_wrong_columns_or_missing_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, 3)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", 1)
    path.write_text("0 1 0\n1 x 1\n")
    with pytest.raises(ValueError):
        spice.read_wrdata(path, 1)


def test_stats():
    log = "Transient iterations = 120\nAccepted timepoints = 40\nTransient analysis time = 2.5\n"
    found = spice.stats(log)
    assert found == {"transient iterations": 120, "accepted timepoints": 40,
                     "transient analysis time": 2.5}


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken\nr1 a 0 nokit_model_value\n.control\nop\n.endc\n.end\n", tmp_path)


def test_run_gives_the_log(tmp_path):
    log = spice.run("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n",
                    tmp_path)
    assert "v(b) = 7.500000e-01" in log


def test_cpu_seconds_counts_a_finished_child():
    burn = ("import time\nstart = time.process_time()\n"
            "while time.process_time() - start < 0.4:\n    pass\nprint(time.process_time())")
    before = spice.cpu_seconds()
    done = subprocess.run([sys.executable, "-c", burn], capture_output=True, text=True, check=True)
    spent = float(done.stdout)
    added = spice.cpu_seconds() - before
    assert 0.9 * spent <= added <= 1.5 * spent + 0.2


def test_cpu_seconds_counts_this_process():
    before = spice.cpu_seconds()
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    spent = time.process_time() - start
    added = spice.cpu_seconds() - before
    assert 0.9 * spent <= added <= 1.5 * spent

def test_schematic_of_a_drawn_cell_on_request(monkeypatch, tmp_path):
    extraction = tmp_path / "ring_vco.spice"
    extraction.write_text(".subckt ring_vco a\n* extracted\n.ends ring_vco\n")
    schematic = tmp_path / "circuits" / "ring_vco.spice"
    schematic.parent.mkdir()
    schematic.write_text(".subckt ring_vco a\n* schematic\n.ends ring_vco\n")
    monkeypatch.setattr(spice, "DRAWN", {"ring_vco": extraction})
    monkeypatch.delenv("SCHEMATIC", raising=False)
    assert "extracted" in spice.cell_netlist(schematic)
    monkeypatch.setenv("SCHEMATIC", "bias,ring_vco")
    assert "schematic" in spice.cell_netlist(schematic)
    extraction.unlink()
    monkeypatch.setenv("SCHEMATIC", "bias")
    with pytest.raises(spice.SpiceError):
        spice.cell_netlist(schematic)


def test_each_run_finds_the_whole_spiceinit_and_no_staged_copy(tmp_path, monkeypatch):
    seen = []

    def fake(command, cwd, capture_output, text):
        folder = pathlib.Path(cwd)
        seen.append(((folder / ".spiceinit").read_text(), sorted(p.name for p in folder.glob(".spiceinit.*"))))
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(spice.subprocess, "run", fake)
    for name in ("one", "two"):
        spice.run("* deck\n.end\n", tmp_path, name)
    whole = (ROOT / "benches" / "spiceinit").read_text()
    assert seen == [(whole, []), (whole, [])]


def test_an_ascii_raw_file_reads_by_points(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttemp-sweep\ttemp\n"
                    "\t1\tv(a)\tvoltage\nValues:\n 0\t27\n\t1.5\n 1\t34\n\t1.25\n")
    names, data = spice.read_ascii_raw(path)
    assert names == ["temp-sweep", "v(a)"]
    assert data.tolist() == [[27.0, 1.5], [34.0, 1.25]]
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(spice.SpiceError):
        spice.read_ascii_raw(path)
    with pytest.raises(spice.SpiceError):
        spice.read_ascii_raw(tmp_path / "missing.raw")
