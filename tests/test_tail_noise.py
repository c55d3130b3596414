import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import tail_noise  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_jitter import raw_text  # noqa: E402

NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum"]
FREQUENCIES = np.logspace(3, 8, 51)


def write_raw(path, inputs, outputs, frequencies=FREQUENCIES):
    rows = [[f, i, o] for f, i, o in zip(frequencies, inputs, outputs)]
    path.write_text(raw_text(NAMES, rows))
    return tail_noise.noise.read_noise(path)


def test_flat_input_noise_and_gain_are_read_back(tmp_path):
    gm = 400e-6
    inputs = np.full(FREQUENCIES.size, (45e-9) ** 2)
    frequency, found = write_raw(tmp_path / "flat.raw", inputs, inputs * gm ** 2)
    figures = tail_noise.referred(frequency, found)
    assert figures["tail_noise_1m_nv"] == pytest.approx(45, rel=1e-3)
    assert figures["tail_noise_100k_nv"] == pytest.approx(45, rel=1e-3)
    assert figures["tail_gm_ua_per_v"] == pytest.approx(400, rel=1e-3)
    assert figures["tail_current_noise_1m_pa"] == pytest.approx(18, rel=1e-3)


def test_flicker_noise_is_read_at_each_point(tmp_path):
    inputs = (150e-9) ** 2 * 1e5 / FREQUENCIES
    frequency, found = write_raw(tmp_path / "flicker.raw", inputs, inputs * 1e-8)
    figures = tail_noise.referred(frequency, found)
    assert figures["tail_noise_100k_nv"] == pytest.approx(150, rel=1e-3)
    assert figures["tail_noise_1m_nv"] == pytest.approx(150 / math.sqrt(10), rel=1e-3)
    assert figures["tail_noise_10k_nv"] == pytest.approx(150 * math.sqrt(10), rel=1e-3)


def test_missing_gain_or_short_sweep_fails(tmp_path):
    frequency, found = write_raw(tmp_path / "zero.raw", np.zeros(FREQUENCIES.size),
                                 np.full(FREQUENCIES.size, 1e-24))
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.referred(frequency, found)
    short = np.logspace(3, 5.5, 26)
    frequency, found = write_raw(tmp_path / "short.raw", np.ones(short.size), np.ones(short.size), short)
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.referred(frequency, found)
    found.pop("inoise_spectrum")
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.referred(frequency, found)


def test_tail_currents_are_read_with_their_sign():
    log = "\n".join(["i(vhold_tail_i) = -4.0e-04", "i(vhold_tail_q) = -4.2e-04",
                     "i(vhold_latch_i) = -4.4e-04", "i(vhold_latch_q) = -4.6e-04"])
    found = tail_noise.tail_currents(log)
    assert found == {"tail_i": 4.0e-4, "tail_q": 4.2e-4, "latch_i": 4.4e-4, "latch_q": 4.6e-4}
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.tail_currents(log.replace("latch_q", "latch_x"))
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.tail_voltages("v(ring_tail_i) = 1.2\n")
    log = "\n".join(f"v({node}) = 1.25" for node in tail_noise.held_nodes())
    assert tail_noise.tail_voltages(log)["i_p"] == 1.25


def test_the_difference_takes_input_tails_less_cross_tails():
    voltages = {node: 1.2 for node in tail_noise.held_nodes()}
    body = tail_noise.held_body(voltages)
    assert "vhold_i_p i_p 0 dc 1.200000" in body
    line = next(line for line in body.splitlines() if line.startswith("bdifference"))
    assert line == ("bdifference difference 0 v = 0 - i(vhold_tail_i) - i(vhold_tail_q) "
                    "+ i(vhold_latch_i) + i(vhold_latch_q)")


# one device of each part at 1 kHz to 100 MHz, with a gain of 400 uA/V; each ring part is
# one instance whose sources come as a total and its parts, so a part counted twice shows
PART_DENSITIES = {"onoise_q.xqa_ring.qnpn13g2": 16e-24, "onoise_q.xqa_ring.qnpn13g2_ic": 10e-24,
                  "onoise_q.xqa_ring.qnpn13g2_rb": 6e-24, "onoise_n.xma_ring.nsg13_hv_nmos": 4e-24,
                  "onoise_n.xra_ring.nr1": 1.44e-24, "onoise_n.xra_ring.nr1_body thermal noise": 1.44e-24,
                  "onoise_n.xvtoi.xm1.nsg13_hv_nmos": 9e-24, "onoise_n.xbias.xr1.nr1": 0.64e-24}
PART_KINDS = {"xqa_ring": "hbt", "xma_ring": "mos", "xra_ring": "passive"}
PART_TOTAL = 16e-24 + 4e-24 + 1.44e-24 + 9e-24 + 0.64e-24


def write_parts(path, densities, total=PART_TOTAL, gm=400e-6):
    names = ["frequency", "inoise_spectrum", *densities, "onoise_spectrum"]
    rows = [[f, total / gm ** 2, *densities.values(), total] for f in FREQUENCIES]
    path.write_text(raw_text(names, rows))
    return tail_noise.noise.read_noise(path)


def test_shares_split_the_noise_by_part(tmp_path):
    frequency, found = write_parts(tmp_path / "parts.raw", PART_DENSITIES)
    figures = tail_noise.shares(frequency, found, PART_KINDS)
    expected = {"ring_hbt": 10, "ring_mos": 5, "ring_passive": 3, "vtoi": 7.5, "bias": 2}
    for part, value in expected.items():
        assert figures[f"tail_noise_1m_{part}_nv"] == pytest.approx(value, rel=1e-3)
        assert figures[f"tail_noise_100k_{part}_nv"] == pytest.approx(value, rel=1e-3)


def test_shares_refuse_noise_that_does_not_add_up(tmp_path):
    frequency, found = write_parts(tmp_path / "short.raw", PART_DENSITIES, total=2 * PART_TOTAL)
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.shares(frequency, found, PART_KINDS)
    frequency, found = write_parts(tmp_path / "unknown.raw", PART_DENSITIES)
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.shares(frequency, found, {"xqa_ring": "hbt", "xma_ring": "mos"})
    frequency, found = write_parts(tmp_path / "none.raw", {})
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.shares(frequency, found, PART_KINDS)


def test_ring_devices_are_sorted_by_kind():
    netlist = """.subckt ring_vco a b vss
xq1 a b vss vss npn13G2 Nx=1 selft=0
xm1 a b vss vss sg13_hv_nmos w=1u l=1u
xr1 a b vss rppd w=0.5u l=2u
r2 a b 1k
.ends ring_vco
"""
    assert tail_noise.ring_kinds(netlist) == {"xq1_ring": "hbt", "xm1_ring": "mos",
                                              "xr1_ring": "passive", "r2_ring": "passive"}
    with pytest.raises(tail_noise.TailNoiseError):
        tail_noise.ring_kinds(netlist.replace("rppd", "nokit_res"))


BIAS_PORTS = tail_noise.noise.joined(
    spice.subcircuits((ROOT / "circuits" / "bias.spice").read_text())["bias"])[0].split()[2:]
RING_PORTS = tail_noise.noise.joined(
    spice.subcircuits((ROOT / "circuits" / "ring_vco.spice").read_text())["ring_vco"])[0].split()[2:]

# Each tail is a 1 kohm resistor from its node to a tuning node that follows vctrl, up on
# the input side and down on the cross side. The difference then moves by 4 mA/V, and its
# noise is that of four 1 kohm resistors.
# An HBT from an output to each tail node sets its voltage, as the ring's core does.
KNOWN = f"""
.subckt ring_vco {' '.join(RING_PORTS)}
xq1 i_p vddh tail_i vss npn13G2 Nx=1 selft=0
xq2 i_n vddh tail_q vss npn13G2 Nx=1 selft=0
xq3 q_p vddh latch_i vss npn13G2 Nx=1 selft=0
xq4 q_n vddh latch_q vss npn13G2 Nx=1 selft=0
r1 tail_i tune_p 1k
r2 tail_q tune_p 1k
r3 latch_i tune_n 1k
r4 latch_q tune_n 1k
r5 vddh i_p 1k
r6 vddh i_n 1k
r7 vddh q_p 1k
r8 vddh q_n 1k
.ends ring_vco
.subckt vtoi vctrl en ib tune_p tune_n vdd vddh vss
ep tune_p vss vctrl vss 1
eneg tune_n vss vctrl vss -1
rib ib vss 10k
.ends vtoi
.subckt bias {' '.join(BIAS_PORTS)}
rref vref middle 5k
rmiddle middle vss 5k
.ends bias
"""


@pytest.mark.spice
@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
def test_known_tails_give_their_gain_and_thermal_noise(tmp_path):
    context = {"corner": "typical", "header": spice.header("typical"), "netlist": KNOWN,
               "folder": tmp_path}
    figures = tail_noise.measure(context)
    assert figures["tail_gm_ua_per_v"] == pytest.approx(4000, rel=0.01)
    four_kt = 4 * 1.380649e-23 * 300.15
    expected = math.sqrt(4 * four_kt / 1e3) / 4e-3
    assert figures["tail_noise_1m_nv"] == pytest.approx(expected * 1e9, rel=0.02)
    assert figures["tail_noise_100k_nv"] == pytest.approx(expected * 1e9, rel=0.02)
    assert figures["tail_noise_1m_ring_passive_nv"] == pytest.approx(expected * 1e9, rel=0.02)
    assert figures["tail_noise_1m_ring_hbt_nv"] < 0.05 * expected * 1e9
    # the cross tails draw more and so sit lowest
    assert figures["tail_cross_ua"] == pytest.approx((figures["tail_node_min_v"] + 0.6) * 1e3, rel=1e-3)
    assert 900 < figures["tail_input_ua"] < 1100
