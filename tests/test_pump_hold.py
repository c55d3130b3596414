import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_clocks import run  # noqa: E402

NAME = "pump_hold.sp"


def stand_in(drift_n20, drift_n32, at=100e-9, slope=0.0):
    """vctrl at 0.6 V that steps by a drift (volts) at `at`, the drift set by the modulus n,
    then creeps by `slope` volts a microsecond."""
    return "\n".join([
        ".param n=20",
        f".param drift={{{drift_n20} + (n - 20) / 12 * ({drift_n32} - {drift_n20})}}",
        f"bvctrl vctrl 0 v = 0.6 + {{drift}} * (time > {at} ? 1 : 0) + {slope} * time * 1e6",
        "vup up 0 0", "vdn dn 0 0", "vpump_off pump_off 0 0",
        "rvctrl vctrl 0 1meg"])


@pytest.mark.spice
def test_drift_of_known_steps(tmp_path):
    figures, _ = run(tmp_path, stand_in(-0.030, -0.020), NAME)
    assert figures["drift_n20_mv"][0] == pytest.approx(-30.0, rel=1e-3)
    assert figures["drift_n32_mv"][0] == pytest.approx(-20.0, rel=1e-3)
    assert figures["drift_mv"][0] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.spice
def test_the_worse_modulus_in_either_order(tmp_path):
    figures, _ = run(tmp_path, stand_in(-0.020, -0.030), NAME)
    assert figures["drift_mv"][0] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.spice
def test_a_rise_counts_as_its_magnitude(tmp_path):
    figures, _ = run(tmp_path, stand_in(0.025, -0.010), NAME)
    assert figures["drift_n20_mv"][0] == pytest.approx(25.0, rel=1e-3)
    assert figures["drift_mv"][0] == pytest.approx(25.0, rel=1e-3)


@pytest.mark.spice
def test_a_step_before_the_last_reference_edge_is_not_drift(tmp_path):
    figures, _ = run(tmp_path, stand_in(-0.030, -0.020, at=50e-9), NAME)
    assert figures["drift_mv"][0] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.spice
def test_the_drift_reaches_2_us_and_the_late_part_is_the_last_microsecond(tmp_path):
    figures, _ = run(tmp_path, stand_in(0.0, 0.0, slope=0.004), NAME)
    # 4 mV a microsecond from 65 ns to 2065 ns, 1 us of it after 1065 ns
    assert figures["drift_mv"][0] == pytest.approx(8.0, rel=1e-3)
    assert figures["late_n20_mv"][0] == pytest.approx(4.0, rel=1e-3)
    assert figures["late_n32_mv"][0] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.spice
def test_a_missing_control_node_gives_no_figure(tmp_path):
    circuit = stand_in(-0.030, -0.020).replace("bvctrl vctrl 0", "bvctrl vcap 0").replace(
        "rvctrl vctrl 0", "rvctrl vcap 0")
    figures, _ = run(tmp_path, circuit, NAME)
    assert "drift_mv" not in figures
