import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import jitter  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import noise  # noqa: E402

GRID = np.logspace(3, 10, 141)


def test_flat_density_integrates_to_width_times_level():
    density = np.full_like(GRID, 2e-12)
    assert jitter.integrate(GRID, density) == pytest.approx(2e-12 * (25e6 - 10e3), rel=1e-4)


def test_one_over_f_squared_matches_closed_form():
    density = 1e-2 / GRID ** 2
    expected = 1e-2 * (1 / 10e3 - 1 / 25e6)
    assert jitter.integrate(GRID, density) == pytest.approx(expected, rel=1e-4)


def test_a_doubled_source_doubles_its_variance():
    single = {"pump": np.full_like(GRID, 1e-24), "resistor": np.full_like(GRID, 1e-16)}
    doubled = dict(single, pump=2 * single["pump"])
    transfers = {"pump": None, "resistor": None}
    first = jitter.output_noise(single, transfers, GRID)
    second = jitter.output_noise(doubled, transfers, GRID)
    ratio = jitter.integrate(GRID, second["pump"]) / jitter.integrate(GRID, first["pump"])
    assert ratio == pytest.approx(2.0, rel=1e-6)
    assert np.array_equal(first["resistor"], second["resistor"])


def test_integration_refuses_bad_densities():
    with pytest.raises(ValueError):
        jitter.integrate(GRID, np.full_like(GRID, -1e-20))
    with pytest.raises(ValueError):
        jitter.integrate(GRID, np.full_like(GRID, np.nan))
    with pytest.raises(ValueError):
        jitter.integrate(np.logspace(5, 7, 10), np.ones(10))


def ring_wave(kicks, shift_per_kick, frequency=1.6e9, step=5e-12, stop=40e-9):
    """A sine whose phase jumps by each kick's shift a quarter cycle after the kick."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    for at, shift in zip(kicks, shift_per_kick):
        phase = phase + shift * (time > at + 0.25 / frequency)
    return time, np.sin(phase)


def test_kick_response_reads_phase_and_sign():
    frequency = 1.6e9
    period = 1 / frequency
    kick = 10.3 * period
    time, wave = ring_wave([kick], [0.05])
    crossings = noise.rising(time, wave)
    phase, shift = noise.kick_response(crossings, kick)
    assert shift == pytest.approx(0.05, abs=2e-3)
    assert phase == pytest.approx(2 * np.pi * 0.3, abs=0.02)

    time, wave = ring_wave([kick], [-0.05])
    _, shift = noise.kick_response(noise.rising(time, wave), kick)
    assert shift == pytest.approx(-0.05, abs=2e-3)


def test_fourier_fit_recovers_a_known_sensitivity():
    phase = np.linspace(0, 2 * np.pi, 17, endpoint=False)
    value = 1e13 * (0.2 + np.sin(phase) - 0.3 * np.cos(2 * phase))
    coefficients = noise.fourier_fit(phase, value)
    assert coefficients[0] == pytest.approx(0.2e13, rel=1e-6)
    assert noise.fourier(coefficients, np.array([np.pi / 2]))[0] == pytest.approx(1.5e13, rel=1e-6)


def raw_text(names, rows, title="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    lines = ["Title: * test", f"Plotname: {title}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xm1.nsg13_lv_nmos",
         "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xr1.nr1", "onoise_spectrum"]


def test_noise_output_is_read_and_grouped(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(raw_text(NAMES, [[1e3, 1, 3e-20, 2.9e-20, 1e-22, 3.01e-20],
                                     [1e6, 1, 4e-23, 1e-23, 1e-22, 1.4e-22]]))
    frequency, found = noise.read_noise(path)
    parts = noise.contributions(found)
    assert list(frequency) == [1e3, 1e6]
    assert set(parts) == {"xm1", "xr1"}
    assert parts["xm1"][0] == pytest.approx(3e-20)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    text = raw_text(NAMES, [[1e3, 1, 3e-20, 2.9e-20, 1e-22, 3.01e-20],
                            [1e6, 1, 4e-23, 1e-23, 1e-22, 1.4e-22]])
    path.write_text(text[: len(text) // 2])
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)
    path.write_text(text.replace("4.000000e-23", "4.0x0e-23"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)
    path.write_text(raw_text(NAMES, [[1e3, 1, 3e-20, 2.9e-20, 1e-22, 3.01e-20]] * 2,
                             title="Transient Analysis"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)


@pytest.mark.parametrize("bad", [-1e-24, float("nan")])
def test_negative_or_nan_density_fails(tmp_path, bad):
    path = tmp_path / "bad.raw"
    path.write_text(raw_text(NAMES, [[1e3, 1, 3e-20, 2.9e-20, bad, 3.01e-20],
                                     [1e6, 1, 4e-23, 1e-23, 1e-22, 1.4e-22]]))
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)


def test_sampled_edge_noise_folds_white_noise_into_half_the_rate():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 1e-16)
    slope = 1e9
    timing = noise.sampled(frequency, density, slope, 50e6, 1e9)
    below = noise.GRID < 25e6
    expected = (1e-16 + 2 / 50e6 * 1e-16 * (1e9 - 25e6)) / slope ** 2
    assert timing[below][-1] == pytest.approx(expected, rel=2e-2)
    assert np.all(timing[~below] == 0)
    assert math.isclose(noise.sampled(frequency, 4 * density, slope, 50e6, 1e9)[0],
                        4 * timing[0], rel_tol=1e-9)


def test_flattened_cell_keeps_wiring_capacitors_and_ground():
    netlist = """.subckt cell a b vss
X0 a g vss vss sg13_hv_nmos w=1u l=0.45u
Cw0 a g 1.5e-18
Rfloat0 g 0 1e15
.ends
"""
    text = noise.flattened(netlist, "cell", ["top_a", "top_b", "0"], "c_")
    lines = text.splitlines()
    assert lines[0] == "X0_c top_a c_g 0 0 sg13_hv_nmos w=1u l=0.45u"
    assert lines[1] == "Cw0_c top_a c_g 1.5e-18"
    assert lines[2] == "Rfloat0_c c_g 0 1e15"


def test_flattened_cell_refuses_an_unknown_element():
    netlist = ".subckt cell a vss\nV1 a vss 1\n.ends\n"
    with pytest.raises(noise.NoiseError):
        noise.flattened(netlist, "cell", ["a", "0"], "c_")


def test_tail_chain_names_match_the_noise_output_in_either_case():
    netlist = """.subckt ring_vco tune_p tune_n ib_tail i_p vss
X21 latch_i fixed_gate xi_s vss sg13_hv_nmos w=256u l=1u ng=32
xmr ib_tail ib_tail ref_s vss sg13_hv_nmos w=16u l=1u ng=2
X7 i_p q_p tail_i vss npn13g2 nx=1 selft=0
Cw3 fixed_gate vss 1e-17
.ends
"""
    assert noise.tail_chain(netlist) == {"x21_ring", "xmr_ring", "cw3_ring", "xvtoi", "xbias"}
