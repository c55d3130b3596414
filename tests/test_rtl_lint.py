import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "easel_logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def verilator_warnings(sources, top):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top,
                             *map(str, sources)], capture_output=True, text=True)
    found = [line for line in (result.stdout + result.stderr).splitlines()
             if line.startswith(("%Warning", "%Error"))]
    if result.returncode != 0 and not found:
        found.append(f"verilator exited with {result.returncode}")
    return found


def yosys_warnings(sources, top):
    script = f"read_slang {' '.join(map(str, sources))} --top {top}; hierarchy -top {top}; proc; check"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)
    text = result.stdout + result.stderr
    found = [line for line in text.splitlines()
             if re.search(r"\bwarning\b|\berror\b", line, re.IGNORECASE)
             and "0 errors, 0 warnings" not in line]
    if "Build succeeded: 0 errors, 0 warnings" not in text:
        found.append("read_slang did not report a clean build")
    if result.returncode != 0:
        found.append(f"yosys exited with {result.returncode}")
    return found


FLAWED = """module flawed (
    input  logic       clock,
    input  logic [3:0] data,
    output logic [1:0] result
);
    always_ff @(posedge clock)
        result <= 2'd5;
endmodule
"""


def test_sources_exist():
    assert any(p.stem == TOP for p in SOURCES)
    for path in SOURCES:
        assert re.search(rf"^module\s+{path.stem}\b", path.read_text(), re.MULTILINE), path


def test_verilator_lint_is_clean():
    assert verilator_warnings(SOURCES, TOP) == []


def test_yosys_slang_is_clean():
    assert yosys_warnings(SOURCES, TOP) == []


def test_lint_catches_a_flawed_module(tmp_path):
    path = tmp_path / "flawed.sv"
    path.write_text(FLAWED)
    assert verilator_warnings([path], "flawed")
    assert yosys_warnings([path], "flawed")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception):
        verilator_warnings(SOURCES, TOP)
