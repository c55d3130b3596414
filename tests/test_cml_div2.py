import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cml_div2  # noqa: E402
import spice  # noqa: E402


def test_every_hbt_is_probed():
    found = cml_div2.transistors()
    assert len(found) == 19
    assert found["xqfp"] == ("vddh_dut", "xdut.ck_p")


@pytest.mark.spice
def test_divides_at_typical(tmp_path):
    context = {"header": spice.header("typical"),
               "netlist": (ROOT / "circuits" / "cml_div2.spice").read_text()}
    text, nodes = cml_div2.deck(context, 2.2e9)
    spice.run(text, tmp_path, "cml_div2")
    found = cml_div2.measure(tmp_path, 2.2e9, nodes)
    assert found["ok"] and found["cascade"]
    assert 300 <= found["swing_mv"] <= 400
    assert found["vce_max_v"] < 1.6
