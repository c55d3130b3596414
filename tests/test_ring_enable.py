import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_clocks import run  # noqa: E402

NAME = "ring_enable.sp"


def stand_in(drops, gate_step=-0.01):
    """Tails whose degeneration voltages (ti, tq, li, lq) fall by the given fractions once the
    ring is enabled, against their operating point; the gate steps with en."""
    settled = {"ti": 0.1, "tq": 0.1, "li": 0.2, "lq": 0.2}
    lines = ["vd vdd 0 1.2", "vpll pll_source 0 dc 0 pwl(0 0 20n 0 20.05n 1.2)",
             "rpll pll_source en 1k", "rload en 0 1meg",
             "xring en ring", ".subckt ring en"]
    for (name, level), drop in zip(settled.items(), drops):
        lines.append(f"b{name} {name}_s 0 v = {level} * (1 - {drop} * (time > 1n ? 1 : 0))")
        lines.append(f"r{name} {name}_b 0 1k")
    lines.append(f"bgate fixed_gate 0 v = 1.2 + {gate_step} * (time > 20n ? 1 : 0)")
    lines.append(".ends ring")
    return "\n".join(lines)


@pytest.mark.spice
def test_error_of_a_known_drop(tmp_path):
    figures, log = run(tmp_path, stand_in((0.03, 0.0, 0.0, 0.01)), NAME)
    # 0.1 V * 3% and 0.2 V * 1% of 0.6 V in all
    assert figures["tail_error_pct"][0] == pytest.approx(100 * 0.005 / 0.6, rel=1e-3)
    assert figures["gate_step_mv"][0] == pytest.approx(-10.0, rel=1e-3)
    assert figures["degeneration_v"][0] == pytest.approx(0.15, rel=1e-6)


@pytest.mark.spice
def test_a_rise_is_printed_as_its_magnitude(tmp_path):
    figures, _ = run(tmp_path, stand_in((0.0, -0.06, 0.0, 0.0), gate_step=0.004), NAME)
    assert figures["tail_error_pct"][0] == pytest.approx(1.0, rel=1e-3)
    assert figures["gate_step_mv"][0] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.spice
def test_a_missing_tail_node_gives_no_figure(tmp_path):
    circuit = stand_in((0.03, 0.0, 0.0, 0.01)).replace("blq lq_s 0", "blq lq_x 0")
    figures, _ = run(tmp_path, circuit, NAME)
    assert "tail_error_pct" not in figures
