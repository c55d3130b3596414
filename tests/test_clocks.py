import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 625e-12
EDGE = 30e-12
START = 1e-9
DELAY = 100e-12
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.M)


def control(name):
    text = (ROOT / "benches" / name).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, circuit, name):
    """The bench's own .control section on a stand-in circuit; the printed figures and the log."""
    deck = f"stand-in for {name}\n{circuit}\n{control(name)}\n.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            figures.setdefault(match[1].lower(), []).append(float(match[2]))
    return figures, log


def voided(log, name):
    """Whether signoff discards the run: a failed measure whose name other lines of the deck use."""
    deck = (ROOT / "benches" / name).read_text()
    return any(len(re.findall(rf"\b{failed}\b", deck)) > 1 for failed in FAILED.findall(log))


def clock(node, delay, high=PERIOD / 2, period=PERIOD):
    """A square wave whose rising edge crosses half swing at START + delay."""
    return (f"v{node} {node} 0 pulse(0 1.2 {START + delay - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
            f"{high - EDGE:.6g} {period:.6g})")


def clocks(skew=None, high=None, ring_skew=0):
    """Four outputs a quarter period apart, each DELAY after its input's zero crossing, from
    a ring whose q lags i by a quarter period and ring_skew."""
    skew = {"ck0": 0, "ck90": 0, "ck180": 0, "ck270": 0} | (skew or {})
    high = {"ck0": 0.5, "ck90": 0.5, "ck180": 0.5, "ck270": 0.5} | (high or {})
    lines = ["vd vdd 0 1.2"]
    for stage, start in (("i", START - DELAY), ("q", START - DELAY + PERIOD / 4 + ring_skew)):
        lines.append(f"v{stage}p {stage}_p 0 sin(2.3 0.2 {1 / PERIOD:.6g} {start:.6g})")
        lines.append(f"v{stage}n {stage}_n 0 sin(2.3 -0.2 {1 / PERIOD:.6g} {start:.6g})")
    for quarter, node in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines.append(clock(node, quarter * PERIOD / 4 + skew[node], high[node] * PERIOD))
    return "\n".join(lines)


@pytest.mark.spice
def test_quadrature_of_a_known_skew(tmp_path):
    figures, log = run(tmp_path, clocks({"ck90": 10e-12}), "clocks.sp")
    offset = 360 * 10e-12 / PERIOD
    assert not voided(log, "clocks.sp")
    assert figures["frequency_ghz"] == [pytest.approx(1.6, abs=1e-3)]
    assert figures["spacing_ck0_ck90_deg"] == [pytest.approx(90 + offset, abs=0.02)]
    assert figures["spacing_ck90_ck180_deg"] == [pytest.approx(90 - offset, abs=0.02)]
    assert figures["spacing_ck180_ck270_deg"] == [pytest.approx(90, abs=0.02)]
    assert figures["quadrature_error_deg"] == [pytest.approx(offset, abs=0.02)]


@pytest.mark.spice
def test_quadrature_twice_the_skew(tmp_path):
    figures, _ = run(tmp_path, clocks({"ck90": 20e-12}), "clocks.sp")
    assert figures["quadrature_error_deg"] == [pytest.approx(360 * 20e-12 / PERIOD, abs=0.02)]


@pytest.mark.spice
@pytest.mark.parametrize("larger", ["ck90", "ck270"])
def test_quadrature_takes_the_worst_in_either_place(tmp_path, larger):
    smaller = "ck270" if larger == "ck90" else "ck90"
    figures, _ = run(tmp_path, clocks({larger: -10e-12, smaller: 4e-12}), "clocks.sp")
    assert figures["quadrature_error_deg"] == [pytest.approx(360 * 10e-12 / PERIOD, abs=0.02)]


@pytest.mark.spice
def test_swapped_quadrature_outputs_are_caught(tmp_path):
    circuit = clocks({"ck90": PERIOD / 2, "ck270": -PERIOD / 2})
    figures, _ = run(tmp_path, circuit, "clocks.sp")
    assert figures["spacing_ck0_ck90_deg"] == [pytest.approx(270, abs=0.05)]
    assert figures["quadrature_error_deg"] == [pytest.approx(180, abs=0.05)]


@pytest.mark.spice
def test_ring_lag_and_buffer_delays(tmp_path):
    circuit = clocks({"ck90": 10e-12, "ck180": -6e-12}, ring_skew=4e-12)
    figures, _ = run(tmp_path, circuit, "clocks.sp")
    assert figures["ring_lag_deg"] == [pytest.approx(90 + 360 * 4e-12 / PERIOD, abs=0.02)]
    delays = [100, 100 + 10 - 4, 100 - 6, 100 - 4]
    assert figures["buffer_delay_ps"] == [pytest.approx(value, abs=0.1) for value in delays]
    assert figures["quadrature_error_deg"] == [pytest.approx(360 * 16e-12 / PERIOD, abs=0.02)]


@pytest.mark.spice
def test_duty_of_each_output_in_order(tmp_path):
    circuit = clocks(high={"ck0": 0.5, "ck90": 0.45, "ck180": 0.52, "ck270": 0.56})
    figures, _ = run(tmp_path, circuit, "clocks.sp")
    assert figures["duty_pct"] == [pytest.approx(value, abs=0.05) for value in (50, 45, 52, 56)]


@pytest.mark.spice
def test_stuck_output_fails(tmp_path):
    circuit = clocks().replace(clock("ck90", PERIOD / 4), "vck90 ck90 0 0")
    _, log = run(tmp_path, circuit, "clocks.sp")
    assert voided(log, "clocks.sp")


@pytest.mark.spice
def test_too_few_cycles_fail(tmp_path):
    circuit = clocks().replace(clock("ck0", 0), clock("ck0", 0, 1.5e-9, 3e-9))
    _, log = run(tmp_path, circuit, "clocks.sp")
    assert voided(log, "clocks.sp")


def ring(delay="100p", gain="0.5n", ck0="modulated"):
    """A ring at 1.6 GHz and a ck0 whose delay after it moves by gain times the vddh ripple,
    or one that rises every other ring cycle, or none."""
    lines = [".param ripple=20m", "vd vdd 0 1.2", "vh vddh 0 sin(2.5 {ripple} 50meg)",
             "vip i_p 0 sin(2.3 0.2 1.6g)", "vin i_n 0 sin(2.3 -0.2 1.6g)"]
    if ck0 == "modulated":
        lines.append(f"bck0 ck0 0 v = 0.6 + 0.6 * tanh(3 * sin(2 * pi * 1.6g * "
                     f"(time - {delay} - {{ripple}} * {gain} * sin(2 * pi * 50meg * time))))")
    elif ck0 == "halved":
        lines.append(clock("ck0", 100e-12 - START, 625e-12, 1.25e-9))
    else:
        lines.append("vck0 ck0 0 0")
    return "\n".join(lines)


@pytest.mark.spice
def test_edge_shift_of_a_known_modulation(tmp_path):
    figures, log = run(tmp_path, ring(), "clocks_ripple.sp")
    assert not voided(log, "clocks_ripple.sp")
    assert figures["ripple_mv"] == [pytest.approx(20, abs=0.1)]
    assert figures["edge_shift_ps"] == [pytest.approx(20, abs=0.3)]
    assert figures["ck_delay_ps"] == [pytest.approx(100, abs=0.5)]
    assert figures["edge_shift_no_ripple_ps"] == [pytest.approx(0, abs=0.3)]
    assert figures["ck_delay_no_ripple_ps"] == [pytest.approx(100, abs=0.5)]
    assert figures["missing_edges"] == [0]
    assert figures["missing_edges_no_ripple"] == [0]


@pytest.mark.spice
def test_missing_ck0_edges_are_counted(tmp_path):
    figures, log = run(tmp_path, ring(ck0="halved"), "clocks_ripple.sp")
    assert not voided(log, "clocks_ripple.sp")
    assert figures["missing_edges"] == [32]
    assert figures["missing_edges_no_ripple"] == [32]


@pytest.mark.spice
def test_edge_shift_scales_with_the_modulation(tmp_path):
    figures, _ = run(tmp_path, ring(delay="150p", gain="1n"), "clocks_ripple.sp")
    assert figures["edge_shift_ps"] == [pytest.approx(40, abs=0.5)]
    assert figures["ck_delay_ps"] == [pytest.approx(150, abs=0.5)]


@pytest.mark.spice
def test_edge_shift_without_ck0_fails(tmp_path):
    _, log = run(tmp_path, ring(ck0="none"), "clocks_ripple.sp")
    assert voided(log, "clocks_ripple.sp")


@pytest.mark.spice
@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_ring_spacing_shows_a_duty_error_of_q(tmp_path, offset):
    circuit = clocks().replace("vqp q_p 0 sin(2.3 ", f"vqp q_p 0 sin({2.3 + offset:g} ")
    figures, log = run(tmp_path, circuit, "clocks.sp")
    error = math.degrees(math.asin(abs(offset) / 0.4))
    assert not voided(log, "clocks.sp")
    assert figures["ring_lag_deg"] == [pytest.approx(90 - math.copysign(error, offset), abs=0.05)]
    assert figures["ring_spacing_error_deg"] == [pytest.approx(error, abs=0.05)]


@pytest.mark.spice
def test_ring_spacing_of_a_lagging_q(tmp_path):
    figures, _ = run(tmp_path, clocks(ring_skew=5e-12), "clocks.sp")
    assert figures["ring_spacing_error_deg"] == [pytest.approx(360 * 5e-12 / PERIOD, abs=0.02)]


def starting_points():
    """The clocks deck's .nodeset blocks under its .if on vddh, in order, as sets of nodes."""
    lines = (ROOT / "benches" / "clocks.sp").read_text().splitlines()
    blocks, current = [], None
    for line in lines:
        if line.startswith((".if", ".elseif", ".else")):
            current = set()
            blocks.append((line, current))
        elif line.startswith(".endif"):
            current = None
        elif line.startswith(".nodeset"):
            assert current is not None, "a .nodeset outside the corners' blocks"
            current.update(re.findall(r"v\(([^)]+)\)", line))
    return blocks


def test_each_corner_has_its_own_starting_point():
    blocks = starting_points()
    assert [condition for condition, _ in blocks] == [".if (vddh < 2.45)", ".elseif (vddh > 2.55)", ".else"]
    slow, fast, typical = (nodes for _, nodes in blocks)
    assert slow == fast == typical
    assert {"i_p", "q_n", "xbias.pgm", "xck0.bias", "xdiv4buf.ap"} <= typical


def test_each_corner_falls_in_one_block():
    text = (ROOT / "signoff" / "easel_strobe.limits.toml").read_text()
    supplies = [float(value) for value in re.findall(r"vddh = ([0-9.]+)", text)]
    assert sorted(supplies) == [2.375, 2.5, 2.625]
    assert [vddh < 2.45 for vddh in supplies].count(True) == 1
    assert [vddh > 2.55 for vddh in supplies].count(True) == 1
