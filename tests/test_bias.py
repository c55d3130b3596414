import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bias_bench", ROOT / "benches" / "bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 1001)
    assert bias.window_mean(time, 2 * time * 1e6, 2e-6, 4e-6) == pytest.approx(6.0, rel=1e-6)


def test_window_mean_needs_points():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        bias.window_mean(time, time, 2e-6, 3e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    values = 1.0 - np.exp(-time / 1e-6)
    # 1 % band is reached at tau * ln(100)
    assert bias.settle_time(time, values, 1.0, 0.01, 10e-6) == pytest.approx(4.605e-6, rel=1e-3)
    assert bias.settle_time(time, values, 1.0, 0.02, 10e-6) == pytest.approx(3.912e-6, rel=1e-3)


def test_settle_time_counts_a_late_glitch():
    time = np.linspace(0, 10e-6, 10001)
    values = np.ones_like(time)
    values[(time > 6e-6) & (time < 6.5e-6)] = 0.5
    assert bias.settle_time(time, values, 1.0, 0.01, 10e-6) == pytest.approx(6.5e-6, abs=2e-9)


def test_settle_time_rejects_a_waveform_that_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        bias.settle_time(time, np.zeros_like(time), 1.0, 0.01, 10e-6)
    with pytest.raises(ValueError):
        bias.settle_time(time, np.ones_like(time), 0.0, 0.01, 10e-6)


def test_resistance_sign_free_and_scaled():
    assert bias.resistance(0.600, 0.595, 0.0, 100e-6) == pytest.approx(50.0)
    assert bias.resistance(0.600, 0.610, 0.0, -100e-6) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        bias.resistance(0.6, 0.6, 1e-6, 1e-6)


def test_with_temp_replaces_the_temperature_line():
    header = "* slow\n.temp 125\n.param vdd=1.14\n"
    assert ".temp -40" in bias.with_temp(header, -40)
    assert ".temp 125" not in bias.with_temp(header, -40)
    assert bias.with_temp(header, None) == header


def test_supplies_from_header():
    assert bias.supplies(".param vdd=1.14\n.param vddh=2.375\n") == (1.14, 2.375)
    with pytest.raises(bias.spice.SpiceError):
        bias.supplies(".param vdd=1.14\n")


def synthetic_run(icp=8e-6, scale=1.0):
    """Settled waveforms in the bench's vector order, with the supply currents of a known power."""
    time = np.linspace(0, bias.STOP, 25001)
    ramp = np.clip(time / bias.RAMP, 0, 1)
    columns = {name: np.zeros_like(time) for name in bias.VECTORS}
    columns["v(x1.nbg)"] = 1.03 * ramp
    columns["v(vref)"] = 0.6 * ramp
    columns["i(vs_cp)"] = icp * ramp * scale
    columns["v(ib_cp)-v(cp_load)"] = 9e3 * columns["i(vs_cp)"]
    columns["i(vs_vco)"] = 50e-6 * ramp
    columns["i(vs_tail)"] = 50e-6 * ramp
    for name in bias.CGM_OUTPUTS:
        columns[f"i(vs_{name})"] = 50e-6 * ramp
    columns["i(v_vddh)"] = -(400e-6 + 450e-6) * ramp
    columns["i(v_vdd)"] = -(icp + 50e-6) * ramp
    load = np.zeros_like(time)
    load[(time > bias.SOURCE_STEP[0]) & (time < bias.SOURCE_STEP[1])] = 100e-6
    load[(time > bias.SINK_STEP[0]) & (time < bias.SINK_STEP[1])] = -100e-6
    columns["i(vs_load)"] = load
    columns["v(vref)"] = columns["v(vref)"] - 50.0 * load
    columns["v(xlf_high.vcap)"] = np.full_like(time, 0.605)
    columns["v(xlf_low.vcap)"] = np.full_like(time, 0.597)
    return time, [columns[name] for name in bias.VECTORS]


def test_measure_reads_known_figures():
    figures = bias.measure(*synthetic_run(), 1.2, 2.5)
    assert figures["ib_cp_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["ib_vco_ua"] == pytest.approx(50.0, rel=1e-3)
    assert figures["ib_tail_ua"] == pytest.approx(50.0, rel=1e-3)
    assert figures["icp_r_v"] == pytest.approx(0.072, rel=1e-3)
    # 2.5 V * 850 uA + 1.2 V * 58 uA, less the delivered 2.5 V * 500 uA + 1.2 V * 8 uA
    assert figures["power_mw"] == pytest.approx(0.935, rel=1e-3)
    assert figures["vref_rout_source_ohm"] == pytest.approx(50.0, rel=1e-2)
    assert figures["vref_rout_sink_ohm"] == pytest.approx(50.0, rel=1e-2)
    assert figures["preset_from_high_mv"] == pytest.approx(5.0, abs=0.1)
    assert figures["preset_from_low_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["startup_us"] == pytest.approx(1.0, rel=0.05)


def test_negative_preset_error_is_printed_as_its_magnitude(capsys):
    time, columns = synthetic_run()
    bias.report(bias.measure(time, columns, 1.2, 2.5))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["preset_from_low_mv"]) == pytest.approx(3.0, abs=0.1)
    assert float(lines["preset_from_high_mv"]) == pytest.approx(5.0, abs=0.1)


def preset_wave(first, second):
    """0.6 V with two excursions (mV) inside the judged window and a large one before it."""
    start = 20e-6
    time = np.linspace(start, start + 1e-6, 10001)
    values = np.full_like(time, 0.6)
    values[time < start + 100e-9] = 0.9
    values[(time > start + 300e-9) & (time < start + 310e-9)] += first * 1e-3
    values[(time > start + 500e-9) & (time < start + 510e-9)] += second * 1e-3
    return time, values, start


@pytest.mark.parametrize("first, second", [(4, -7), (-7, 4), (7, -4), (-4, 7)])
def test_preset_error_picks_the_worst_in_either_order(first, second):
    time, values, start = preset_wave(first, second)
    assert bias.preset_error(time, values, 0.6, start) == pytest.approx(7.0, abs=1e-6)


def test_preset_error_starts_at_the_window():
    time, values, start = preset_wave(0, 0)
    assert bias.preset_error(time, values, 0.6, start) == pytest.approx(0.0, abs=1e-9)
    values[np.abs(time - (start + 161e-9)) < 1e-9] = 0.58
    assert bias.preset_error(time, values, 0.6, start) == pytest.approx(20.0, abs=1e-6)


def test_preset_error_reads_the_value_at_160_ns():
    start = 0.0
    time = np.array([0.0, 100e-9, 200e-9, 400e-9, 900e-9])
    values = np.array([1.2, 0.9, 0.6, 0.6, 0.6])
    # linear from 0.9 V at 100 ns to 0.6 V at 200 ns gives 0.72 V at 160 ns
    assert bias.preset_error(time, values, 0.6, start) == pytest.approx(120.0, rel=1e-6)


def test_preset_error_rejects_a_short_or_garbled_run():
    time, values, start = preset_wave(0, 0)
    with pytest.raises(ValueError):
        bias.preset_error(time[time < start + 500e-9], values[time < start + 500e-9], 0.6, start)
    values[6000] = np.nan
    with pytest.raises(ValueError):
        bias.preset_error(time, values, 0.6, start)


def test_simulate_needs_the_loop_filter(tmp_path):
    with pytest.raises(bias.spice.SpiceError):
        bias.simulate(".param vdd=1.2\n.param vddh=2.5\n", ".subckt bias a b\n.ends bias\n", tmp_path, "bias")
    assert not (tmp_path / "bias.sp").exists()


def test_deck_presets_through_the_filter_cells():
    deck = bias.deck("* header", "* cells")
    assert deck.count(" loop_filter\n") == 2
    assert "cap_cmim" not in deck


def test_measure_catches_a_halved_current():
    figures = bias.measure(*synthetic_run(scale=0.5), 1.2, 2.5)
    assert figures["ib_cp_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["icp_r_v"] == pytest.approx(0.036, rel=1e-3)


def test_measure_rejects_missing_columns():
    time, columns = synthetic_run()
    with pytest.raises(ValueError):
        bias.measure(time, columns[:-1], 1.2, 2.5)


@pytest.mark.spice
def test_typical_run(tmp_path, monkeypatch):
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    context = bias.spice.context()
    figures = bias.simulate(context["header"], context["netlist"], tmp_path, "bias")
    assert figures["ib_cp_ua"] == pytest.approx(8.0, rel=0.05)
    assert figures["vbg_v"] == pytest.approx(1.03, abs=0.05)
