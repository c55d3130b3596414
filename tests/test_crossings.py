import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import crossings
import spice


# crossing headers

def test_slow_cold_is_slow_at_minus_40(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = spice.header("slow_cold")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerMOShv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_wcs" in text
    assert "cornerHBT.lib hbt_wcs" in text and "cornerDIO.lib dio_ss" in text
    assert ".temp -40\n" in text
    assert ".param vdd=1.14\n" in text and ".param vddh=2.375\n" in text


def test_fast_hot_takes_the_low_supplies(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = spice.header("fast_hot")
    assert "cornerMOSlv.lib mos_ff" in text and "cornerHBT.lib hbt_bcs" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 125\n" in text
    assert ".param vdd=1.14\n" in text and ".param vddh=2.375\n" in text
    assert spice.corner("fast_hot")["params"]["vddh"] == 2.375


def test_passives_cross_the_transistors(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    slow_devices = spice.header("slow_passives_fast")
    assert "mos_ss" in slow_devices and "hbt_wcs" in slow_devices
    assert "res_bcs" in slow_devices and "cap_bcs" in slow_devices
    assert ".temp 125\n" in slow_devices and ".param vdd=1.14\n" in slow_devices
    fast_devices = spice.header("fast_passives_slow")
    assert "mos_ff" in fast_devices and "hbt_bcs" in fast_devices
    assert "res_wcs" in fast_devices and "cap_wcs" in fast_devices
    assert ".temp -40\n" in fast_devices and ".param vddh=2.625\n" in fast_devices


def test_locked_corners_are_unchanged_by_the_crossings():
    assert spice.corner("slow")["temp"] == 125
    assert spice.corner("fast")["vdd"] == 1.26 and spice.corner("fast")["res"] == "bcs"
    assert spice.corner("slow")["cap"] == "wcs"


def test_unknown_crossing_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(spice.SpiceError):
        spice.header("nokit_cold")


# figures and rows

ROW_BAND = {"name": "icp_r", "figure": "bias.icp_r_v", "min": 0.0684, "max": 0.0756}
ROW_MAX = {"name": "pfd_reset", "figure": "pfd.reset_ps", "max": 250}


def test_parse_figures_reads_name_value_lines():
    text = "# 400 MHz mod 4: counts 4 4\nreset_ps = 244.1\ndeadzone_ps = -0.5\ncount_error = 0\n"
    assert crossings.parse_figures(text) == {"reset_ps": 244.1, "deadzone_ps": -0.5, "count_error": 0}


def test_parse_figures_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        crossings.parse_figures("reset_ps = 24x4\n")


def test_judge_inside_below_and_above():
    rows = [(ROW_BAND, "icp_r_v")]
    assert crossings.judge({"icp_r_v": 0.072}, rows) == ("pass", [])
    verdict, misses = crossings.judge({"icp_r_v": 0.036}, rows)
    assert verdict == "fail" and "below" in misses[0]
    verdict, misses = crossings.judge({"icp_r_v": 0.144}, rows)
    assert verdict == "fail" and "above" in misses[0]


def test_judge_names_each_miss_in_either_order():
    rows = [(ROW_BAND, "icp_r_v"), (ROW_MAX, "reset_ps")]
    _, first = crossings.judge({"icp_r_v": 0.05, "reset_ps": 300}, rows)
    _, second = crossings.judge({"icp_r_v": 0.072, "reset_ps": 300}, rows)
    _, third = crossings.judge({"icp_r_v": 0.05, "reset_ps": 200}, rows)
    assert len(first) == 2 and second == ["pfd_reset: reset_ps 300 above 250"]
    assert third == ["icp_r: icp_r_v 0.05 below 0.0684"]


def test_judge_fails_on_a_missing_or_non_finite_figure():
    rows = [(ROW_MAX, "reset_ps")]
    assert crossings.judge({}, rows)[0] == "fail"
    assert crossings.judge({"reset_ps": float("nan")}, rows)[0] == "fail"


def test_bench_rows_follow_the_signoff_bench_and_aliases():
    rows = crossings.load_rows()
    pump = {key for _, key in crossings.bench_rows(crossings.BENCHES["charge_pump"], rows)}
    assert pump == {"mismatch_pct", "mismatch_pct_trim0", "mismatch_pct_trim7"}
    ring = {row["figure"]: key for row, key in crossings.bench_rows(crossings.BENCHES["ring"], rows)}
    assert ring["vco.fmin_ghz"] == "f_band0_low_ghz" and ring["ring.fmax_ghz"] == "fmax_ghz"
    assert "vco.overlap_pct" not in ring


def test_rows_of_the_buffers_own_temperature_runs_are_left_to_the_slow_corner():
    rows = crossings.load_rows()
    buffer = {row["name"] for row, _ in crossings.bench_rows(crossings.BENCHES["cml_to_cmos"], rows)}
    assert {"buffer_edges", "buffer_delay"} <= buffer
    assert not buffer & {"buffer_edges_cold", "buffer_edges_hot", "buffer_delay_cold", "buffer_delay_hot"}
    names = {row["name"] for row in rows}
    for bench in crossings.BENCHES.values():
        assert bench.corner_only <= names


def test_every_bench_script_exists():
    for bench in crossings.BENCHES.values():
        assert (crossings.ROOT / "benches" / bench.script).exists()


def test_line_shows_a_figure_of_two_equal_rows_once(tmp_path):
    row = {"name": "ring_top", "figure": "ring.fmax_ghz", "min": 1.6}
    alias = {"name": "range_high", "figure": "vco.fmax_ghz", "min": 1.6}
    text = crossings.line("ring", "fast_hot", "pass", {"fmax_ghz": 1.9},
                          [(row, "fmax_ghz"), (alias, "fmax_ghz")], (), tmp_path, 12)
    assert text.count("fmax_ghz=1.9 (min 1.6)") == 1
    assert "missing" in crossings.line("ring", "fast_hot", "fail", {}, [(row, "fmax_ghz")], (),
                                       tmp_path, 12)
