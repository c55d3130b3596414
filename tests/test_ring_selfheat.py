import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_selfheat  # noqa: E402
import spice  # noqa: E402

RING = (ROOT / "circuits" / "ring_vco.spice").read_text()
BUFFER = (ROOT / "circuits" / "cml_to_cmos.spice").read_text()


def test_selft_changes_only_the_ring():
    netlist, names = ring_selfheat.with_selft(RING + "\n" + BUFFER, 1)
    blocks = spice.subcircuits(netlist)
    hbts = [line.split()[0] for line in RING.splitlines() if "npn13G2" in line and not line.startswith("*")]
    assert len(hbts) >= 8 and names == hbts
    devices = [line for line in blocks["ring_vco"].splitlines() if not line.startswith("*")]
    assert sum("selft=1" in line for line in devices) == len(hbts)
    assert not any("selft=0" in line for line in devices)
    assert blocks["cml_to_cmos"] == spice.subcircuits(BUFFER)["cml_to_cmos"]
    assert ring_selfheat.thermal_nodes(names)[0] == f"v(xring.{hbts[0]}.t)"


def test_selft_fails_without_a_ring_or_its_hbts():
    with pytest.raises(spice.SpiceError):
        ring_selfheat.with_selft(BUFFER, 1)
    with pytest.raises(spice.SpiceError):
        ring_selfheat.with_selft(RING.replace("selft=0", ""), 1)


def test_settled_frequency_takes_the_last_cycles():
    time = np.linspace(0, 30e-9, 60001)
    frequency = np.where(time < 10e-9, 1.0e9, 2.0e9)
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    assert ring_selfheat.settled_frequency(time, np.sin(phase)) == pytest.approx(2.0e9, rel=1e-3)


def test_settled_frequency_fails_on_a_stopped_or_garbled_ring():
    time = np.linspace(0, 30e-9, 6001)
    with pytest.raises(ValueError):
        ring_selfheat.settled_frequency(time, np.sin(2 * np.pi * 1e9 * time) * (time < 15e-9) - 0.5)
    with pytest.raises(ValueError):
        ring_selfheat.settled_frequency(time, np.full(time.size, np.nan))
    with pytest.raises(ValueError):
        ring_selfheat.settled_frequency(time[:-1], np.sin(2 * np.pi * 1e9 * time))


def test_change_keeps_its_sign():
    assert ring_selfheat.change_pct(2.0e9, 1.9e9) == pytest.approx(-5.0)
    assert ring_selfheat.change_pct(1.9e9, 2.0e9) == pytest.approx(5.263, rel=1e-3)
    with pytest.raises(ValueError):
        ring_selfheat.change_pct(0.0, 1e9)


def test_temperature_rise_takes_the_hottest_after_settling():
    time = np.linspace(0, 30e-9, 301)
    cool = np.where(time < ring_selfheat.SETTLED, 50.0, 4.0)
    hot = np.where(time < ring_selfheat.SETTLED, 0.0, 9.0)
    assert ring_selfheat.temperature_rise(time, [cool, hot]) == pytest.approx(9.0)
    assert ring_selfheat.temperature_rise(time, [hot, cool]) == pytest.approx(9.0)
    with pytest.raises(ValueError):
        ring_selfheat.temperature_rise(time[:10], [cool[:10]])
    with pytest.raises(ValueError):
        ring_selfheat.temperature_rise(time, [np.full(time.size, np.nan)])


def test_stop_time_leaves_room_for_a_slow_ring():
    stop = ring_selfheat.stop_time(1e9)
    assert stop == pytest.approx(ring_selfheat.SETTLED + 16e-9)
