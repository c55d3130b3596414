import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23

RING = """.subckt ring_vco tune_p tune_n band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh vss
xq1 i_p q_p tail_i vss npn13G2 Nx=1 selft=0
xmti tail_q gate_p vss vss sg13_hv_nmos w=32u l=1u ng=8
xmdeg latch_i gate_n degen vss sg13_hv_nmos w=32u l=1u ng=8
xrdeg degen vss vss rppd w=1u l=10u
xrleg tail_i vss vss rppd w=1u l=20u
xrfilter gate_p gate_filtered vss rppd w=0.5u l=40u
xcfilter gate_filtered vss cap_cmim w=20u l=20u
xcb i_p ip_b0 cap_cmim w=2.1u l=2.1u
xmsb ip_b0 sel0 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=2
xr1 vddh i_p vss rppd w=2u l=4.05u
.ends ring_vco
"""

EXTRACTED = """* extraction
.subckt ring_vco tune_p tune_n band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh vss
X26 latch_i gate_n vss vss sg13_hv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p
X40 tail_i deg_i vss rppd l=10u w=1u b=0
X93 vddh i_p vss rppd l=4.05u w=2u b=0
X250 i_p ip_b0 cap_cmim l=2.1u w=2.1u
X44 ip_b0 sel0 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=2
Xq1 i_p q_p tail_i vss npn13g2 nx=1 selft=0
Cw0 i_p gate_p 1.2e-17
Cw1 gate_n vss 3.1e-16
Rfloat0 net_2 0 1e15
.ends
"""


def test_every_element_off_the_ring_nodes_is_tail_chain():
    assert noise.tail_chain(RING) == {
        "xmti_ring", "xmdeg_ring", "xrdeg_ring", "xrleg_ring", "xrfilter_ring",
        "xcfilter_ring", "xvtoi"}


def test_an_extraction_counts_alike_in_lower_case():
    chain = noise.tail_chain(EXTRACTED)
    assert {"x26_ring", "x40_ring", "cw1_ring", "rfloat0_ring", "xvtoi"} == chain
    assert not {"x93_ring", "x250_ring", "x44_ring", "xq1_ring", "cw0_ring"} & chain


def test_a_ring_without_its_subcircuit_fails():
    with pytest.raises(noise.NoiseError):
        noise.tail_chain(".subckt vtoi a b\n.ends\n")


def test_the_sense_source_takes_every_tail_element_but_the_ring_own():
    text = noise.ring_instance(RING, {"tail_i": "vsense_tail_i", "latch_i": "vsense_latch_i"})
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    assert lines["xrleg_ring"][1] == "ring_tail_i_sensed"
    assert lines["xmdeg_ring"][1] == "ring_latch_i_sensed"
    assert lines["xq1_ring"][3] == "ring_tail_i"
    assert lines["vsense_tail_i"][1:] == ["ring_tail_i", "ring_tail_i_sensed", "0"]
    assert lines["xr1_ring"][1:4] == ["vddh", "i_p", "0"]


def resistor_deck(context, gain, held):
    ring = noise.ring_instance(RING, {"tail_i": "vsense_tail_i"})
    body = f"""{context['header']}
{RING}
vh vddh 0 {{vddh}}
vhold_i_p i_p 0 dc 2.2 ac 1
vhold_q_p q_p 0 dc 2.2
vgate gate_p 0 dc 0.7
vgn gate_n 0 dc 0.7
vsel sel0 0 dc 0
vemitter ring_tail_i 0 dc {held}
{ring}
bfm fm 0 v = {gain:.6e}*i(vsense_tail_i)
.control
op
print i(vsense_tail_i)
{noise.noise_commands([("ring_tail_0.raw", "fm", "vhold_i_p", {})])}
.endc
.end
"""
    return "* resistor in one tail leg\n" + body


@pytest.mark.spice
def test_a_resistor_in_one_tail_leg_adds_its_four_kt_over_r(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    context = spice.context()
    gain, held = 3e12, 1.0
    log = spice.run(resistor_deck(context, gain, held), tmp_path, "resistor_leg")
    current = abs(float(next(line.split("=")[1] for line in log.splitlines()
                             if line.startswith("i(vsense_tail_i)"))))
    resistance = held / current
    assert 4e3 < resistance < 7e3

    chain = noise.tail_chain(RING)
    frequency, density = noise.mean_density(tmp_path, "ring_tail_{}.raw", 1, chain.__contains__)
    _, found = noise.read_noise(tmp_path / "ring_tail_0.raw")
    leg = noise.contributions(found)["xrleg_ring"]
    expected = gain ** 2 * 4 * BOLTZMANN * (273.15 + 27) / resistance
    white = (frequency > 1e7) & (frequency < 1e9)
    assert np.all(np.abs(leg[white] / expected - 1) < 0.05)
    assert np.all(np.abs(density[white] / expected - 1) < 0.05)


BIAS = """.subckt bias en vref ib_cp ib_vco ib_tail ib_div1 vddh vdd vss
r1 vddh ib_tail 10k
.ends bias
"""


def test_a_ring_fed_by_the_bias_block_gets_it_and_counts_its_noise():
    fed = RING.replace("band0 en i_p", "band0 en ib_tail i_p")
    assert noise.ring_bias_ports(fed) == ["ib_tail"]
    assert "xbias" in noise.tail_chain(fed)
    lines = noise.bias_feed(fed + BIAS).splitlines()
    assert lines[0] == "xbias en bias_vref bias_ib_cp bias_ib_vco ib_tail bias_ib_div1 vddh vdd 0 bias"
    assert "xload_bias_ib_cp bias_ib_cp bias_ib_cp 0 0 sg13_lv_nmos w=1u l=4u" in lines
    assert "xload_bias_ib_div1 bias_ib_div1 bias_ib_div1 0 0 sg13_hv_nmos w=4u l=1u" in lines
    assert not any(line.startswith(("xload_ib_tail", "xload_bias_vref")) for line in lines)
    assert "xw_ib_tail ib_tail 0 cparasitic c=10f" in lines
    assert "ring_ib_tail" not in noise.ring_instance(fed)


def test_a_ring_without_bias_ports_has_no_bias_block():
    assert noise.bias_feed(RING + BIAS) == ""
    assert "xbias" not in noise.tail_chain(RING)
