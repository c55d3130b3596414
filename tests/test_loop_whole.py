import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import run_label  # noqa: E402


def test_a_stand_in_ring_loses_the_extraction_header(tmp_path):
    specification = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
    extracted = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(extracted)
    extracted.main(ROOT / "tests" / "cases" / "magic_extraction.spice", tmp_path / "own.spice")
    netlist = (tmp_path / "own.spice").read_text() + (ROOT / "circuits" / "vtoi.spice").read_text()
    assert run_label.ring_source(netlist) == "extracted"
    kept = loop_whole.without_subcircuits(netlist, {"ring_vco"})
    assert run_label.ring_source(kept) == "schematic"
    assert ".subckt vtoi" in kept and ".subckt ring_vco" not in kept
