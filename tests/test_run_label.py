import importlib.util
import json
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_label  # noqa: E402

specification = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(specification)
specification.loader.exec_module(extracted)

MAGIC = ROOT / "tests" / "cases" / "magic_extraction.spice"


def test_the_writers_own_output_is_named_extracted(tmp_path):
    extracted.main(MAGIC, tmp_path / "own.spice")
    netlist = "* The cells of bench model\n" + (tmp_path / "own.spice").read_text()
    assert run_label.ring_source(netlist) == "extracted"


def test_schematic_and_magic_netlists_are_not(tmp_path):
    assert run_label.ring_source((ROOT / "circuits" / "ring_vco.spice").read_text()) == "schematic"
    assert run_label.ring_source(MAGIC.read_text()) == "schematic"


def test_label_round_trip_names_bench_corner_and_commit(tmp_path):
    extracted.main(MAGIC, tmp_path / "own.spice")
    written = run_label.write(tmp_path, "loop_whole", "slow", (tmp_path / "own.spice").read_text())
    found = run_label.read(tmp_path)
    assert found == written
    assert found["ring"] == "extracted" and found["corner"] == "slow"
    assert re.fullmatch(r"[0-9a-f]{7,}(-dirty)?", found["commit"])
    caption = run_label.caption(found)
    assert caption.startswith("loop_whole bench, slow corner, commit ")
    assert str(tmp_path) not in caption and str(ROOT) not in caption


def test_outside_a_work_tree_the_commit_is_unknown_and_the_label_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert run_label.commit(tmp_path) is None
    monkeypatch.setattr(run_label, "commit", lambda: None)
    run_label.write(tmp_path, "model", "typical", "")
    with pytest.raises(ValueError):
        run_label.read(tmp_path)


@pytest.mark.parametrize("text", [None, "", "{", "[]", json.dumps({"bench": "model", "corner": "typical"}),
                                  json.dumps({"bench": "model", "corner": "typical", "commit": "abc1234",
                                              "ring": "drawn"})])
def test_missing_or_garbled_label_fails(tmp_path, text):
    if text is not None:
        (tmp_path / run_label.FILE).write_text(text)
    with pytest.raises(ValueError):
        run_label.read(tmp_path)


def test_signoffs_header_of_an_extracted_ring_is_named_extracted():
    cells = "* The cells of bench loop_whole\n* ring_vco, extracted by the project\n* ring_vco\n.subckt ring_vco a\n.ends\n"
    assert run_label.ring_source(cells) == "extracted"
    schematic = "* The cells of bench loop_whole\n* ring_vco\n.subckt ring_vco a\n.ends\n* vtoi, extracted by the project\n"
    assert run_label.ring_source(schematic) == "schematic"
    assert run_label.ring_source("* ring_vco, extracted by Magic\n.subckt ring_vco a\n.ends\n") == "schematic"
