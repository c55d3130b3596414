import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import reset  # noqa: E402

PORTS = {"band": 5, "pfd_en": 1, "status": 6}


def log(values, moments=reset.MOMENTS, end=True):
    lines = [f"check {m} {name} {values.get((m, name), '0' * width)}"
             for m in moments for name, width in PORTS.items()]
    return "\n".join(lines + (["end of test"] if end else [])) + "\n"


def test_ports_of_top_are_found():
    ports = reset.output_ports(reset.TOP.read_text())
    assert ports["band"] == 5
    assert ports["sel"] == 2
    assert ports["pump_off"] == 1
    assert "ref_logic" not in ports


def test_clean_log_counts_every_bit():
    assert reset.unknown_bits(log({}), PORTS) == (0, 12)


def test_x_bit_is_caught():
    assert reset.unknown_bits(log({("released", "band"): "10x00"}), PORTS) == (1, 12)


def test_z_bits_are_caught_once_each():
    values = {("in_reset", "status"): "zz0000", ("qualified", "status"): "z0000x"}
    assert reset.unknown_bits(log(values), PORTS) == (3, 12)


def test_missing_end_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_bits(log({}, end=False), PORTS)


def test_missing_moment_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_bits(log({}, moments=("in_reset", "released")), PORTS)


def test_garbled_lines_fail():
    with pytest.raises(reset.ResetError):
        reset.unknown_bits(log({("released", "band"): "10?00"}), PORTS)
    with pytest.raises(reset.ResetError):
        reset.unknown_bits(log({("released", "band"): "1000"}), PORTS)
    with pytest.raises(reset.ResetError):
        reset.unknown_bits("", PORTS)


def test_reset_bench_runs_clean(tmp_path, monkeypatch):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert reset.main() == 0
    unknown, checked = reset.unknown_bits((tmp_path / "run.log").read_text(),
                                          reset.output_ports(reset.TOP.read_text()))
    assert unknown == 0
    assert checked == 29
