import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cml_to_cmos  # noqa: E402
import spice  # noqa: E402


def context(corner="typical"):
    return {"header": spice.header(corner),
            "netlist": (ROOT / "circuits" / "cml_to_cmos.spice").read_text()}


def test_supplies_read_from_header():
    assert cml_to_cmos.supplies(spice.header("slow")) == (1.14, 2.375)


def test_temperature_replaced_once():
    header = cml_to_cmos.with_temperature(spice.header("slow"), -40)
    assert re.findall(r"(?m)^\.temp .*$", header) == [".temp -40"]
    with pytest.raises(spice.SpiceError):
        cml_to_cmos.with_temperature("* no temperature\n.param vdd=1.2\n", -40)


def test_source_is_the_ring_through_its_load():
    deck = cml_to_cmos.deck(context())
    assert "xrsp src_p in_p 0 rppd w=8u l=10.08u" in deck
    assert f"sin({{vddh - {cml_to_cmos.COMMON_BELOW_VDDH}}} {cml_to_cmos.SWING} 1600000000.0 0 0 180)" in deck
    assert "xload out 0 cap_cmim w=8.16u l=8.16u" in deck


@pytest.mark.spice
def test_edges_delay_and_power_at_typical(tmp_path):
    spice.run(cml_to_cmos.deck(context()), tmp_path, "cml_to_cmos")
    found = cml_to_cmos.measure(tmp_path, 1.6e9, 1.2, 2.5)
    assert found["lost_edges"] == 0
    assert 200 < found["delay_ps"] < 400
    assert 47 <= found["duty_pct"] <= 55
    assert found["power_mw"] < 1.3


@pytest.mark.spice
def test_follows_in_n_alone(tmp_path):
    deck = cml_to_cmos.deck(context(), 1.0e9)
    held = re.sub(r"(vsp src_p 0 )sin\((\{[^}]+\}) [^\n]*", r"\1\2", deck)
    assert held != deck
    spice.run(held, tmp_path, "cml_to_cmos")
    found = cml_to_cmos.measure(tmp_path, 1.0e9, 1.2, 2.5)
    assert found["lost_edges"] == 0
    assert 45 <= found["duty_pct"] <= 55


@pytest.mark.spice
def test_disabled_buffer_loses_every_edge(tmp_path):
    deck = cml_to_cmos.deck(context()).replace("ven en 0 {vddh}", "ven en 0 0")
    spice.run(deck, tmp_path, "cml_to_cmos")
    assert cml_to_cmos.measure(tmp_path, 1.6e9, 1.2, 2.5) == {"lost_edges": cml_to_cmos.COUNTED_CYCLES}
