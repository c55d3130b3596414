import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(specification)
specification.loader.exec_module(extracted)

MAGIC = """* ring_vco, extracted by Magic
.subckt cell a b g vss
X0 a g vss vss sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=0.1p pd=1u as=50f ps=0.5u w=0.4u
+ l=0.45u pre_layout=0
X2 b g vss vss sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X3 a g vss vss sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=1u pre_layout=0
Xq1 a b vss vss npn13g2 nx=1
X4 a b cap_cmim l=2u w=2u
Cw0 a vss 2.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(("X", "C"))}


def test_parallel_fingers_merge_with_their_areas_on_the_right_nodes(tmp_path):
    (tmp_path / "magic.spice").write_text(MAGIC)
    extracted.main(tmp_path / "magic.spice", tmp_path / "own" / "cell.spice")
    found = devices((tmp_path / "own" / "cell.spice").read_text())
    # X0 and X1 share gate, bulk, length and channel nodes; X1 is drawn the other way round
    assert "X1" not in found
    merged = found["X0"].split()
    assert merged[1:6] == ["a", "g", "vss", "vss", "sg13_hv_nmos"]
    assert "w=0.8u" in merged and "ng=2" in merged and "pre_layout=0" in merged
    assert "ad=0.126p" in merged and "as=0.176p" in merged
    assert "pd=1.28u" in merged and "ps=1.78u" in merged
    # another drain or another length stays a device of its own
    assert "ng=1" in found["X2"].split() and "ng=1" in found["X3"].split()
    assert found["Xq1"].endswith("nx=1 selft=0")
    assert found["X4"] == "X4 a b cap_cmim l=2u w=2u" and found["Cw0"] == "Cw0 a vss 2.5e-15"


def test_fingers_that_differ_otherwise_or_a_set_selft_fail(tmp_path):
    (tmp_path / "magic.spice").write_text(MAGIC.replace("l=0.45u pre_layout=0\nX2", "l=0.45u pre_layout=1\nX2"))
    with pytest.raises(ValueError):
        extracted.main(tmp_path / "magic.spice", tmp_path / "own.spice")
    (tmp_path / "magic.spice").write_text(MAGIC.replace("nx=1", "nx=1 selft=1"))
    with pytest.raises(ValueError):
        extracted.main(tmp_path / "magic.spice", tmp_path / "own.spice")


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.main(tmp_path / "none.spice", tmp_path / "own.spice")
    (tmp_path / "magic.spice").write_text("* no subcircuit\n")
    with pytest.raises(SystemExit):
        extracted.main(tmp_path / "magic.spice", tmp_path / "own.spice")
    (tmp_path / "magic.spice").write_text(MAGIC.replace("w=0.4u l=1u", "w=zero l=1u"))
    with pytest.raises(ValueError):
        extracted.main(tmp_path / "magic.spice", tmp_path / "own.spice")
