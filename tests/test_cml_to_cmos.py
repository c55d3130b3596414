import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cml_to_cmos  # noqa: E402
import spice  # noqa: E402


def test_supplies_read_from_header():
    assert cml_to_cmos.supplies(spice.header("slow")) == (1.14, 2.375)


@pytest.mark.spice
def test_duty_at_typical(tmp_path):
    context = {"header": spice.header("typical"),
               "netlist": (ROOT / "circuits" / "cml_to_cmos.spice").read_text()}
    spice.run(cml_to_cmos.deck(context, 1.6e9), tmp_path, "cml_to_cmos")
    found = cml_to_cmos.measure(tmp_path, 1.6e9, 1.2, 2.5)
    assert 47 <= found["duty_pct"] <= 53
    assert found["power_mw"] < 1.2


@pytest.mark.spice
def test_follows_in_n_alone(tmp_path):
    context = {"header": spice.header("typical"),
               "netlist": (ROOT / "circuits" / "cml_to_cmos.spice").read_text()}
    deck = cml_to_cmos.deck(context, 1.0e9)
    held = re.sub(r"(vsp src_p 0 )sin\((\{[^}]+\}) [^\n]*", r"\1\2", deck)
    assert held != deck
    spice.run(held, tmp_path, "cml_to_cmos")
    found = cml_to_cmos.measure(tmp_path, 1.0e9, 1.2, 2.5)
    assert 45 <= found["duty_pct"] <= 55
