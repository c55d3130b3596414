import importlib.util
import pathlib
import sys

import numpy as np
import pytest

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


def test_a_warm_reference_starts_the_crystal_and_its_nodes_from_the_warm_up():
    ctx = {"header": "* header", "netlist": "* cells"}
    reference = {"vcs0": 0.123, "is0": -1.5e-3, "nodes": {"xdut.xxo.bias": 0.61, "xin": 1.27}}
    deck = loop_whole.whole_deck(ctx, "* cells", 1e-6, reference)
    assert ".param xtal_vcs0=0.123" in deck and ".param xtal_is0=-0.0015" in deck
    assert deck.index(".ic v(xdut.xxo.bias)=0.61") < deck.index(".control")
    assert ".ic v(xin)=1.27" in deck
    own = loop_whole.whole_deck(ctx, "* cells", 1e-6)
    assert ".ic v(" not in own and "xtal_f*xtal_cs" in own


def test_the_warm_up_restarts_so_that_the_reference_leads_the_feedback(monkeypatch):
    import loop_run
    period = 20e-9
    warm = {"t": np.linspace(0.9e-6, 1e-6, 101), "edges": 0.9e-6 + 3e-9 + period * np.arange(5),
            "period": period}
    asked = []
    monkeypatch.setattr(loop_run, "warm_reference", lambda ctx: warm)
    monkeypatch.setattr(loop_run, "warm_state", lambda warm, at: asked.append(at) or {"at": at})
    loop_whole.warm_reference({})
    (restart,) = asked
    # the next warm-up edge after the restart comes FIRST_FEEDBACK - START_PHASE later, mod the period
    edge = warm["edges"][warm["edges"] > restart][0] - restart
    wanted = (loop_whole.FIRST_FEEDBACK - loop_whole.START_PHASE) % period
    assert edge == pytest.approx(wanted, abs=1e-15)
