#!/usr/bin/env python3
"""Bias bench: power-up, output currents, Icp*R over corners and the vref load response."""
import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

FILTER_LENGTH = "69.4u"
CGM_OUTPUTS = ["div1", "div2", "div3", "buf0", "buf1", "buf2", "buf3", "buf4"]
SWEEP = [("typical", None), ("slow", None), ("fast", None), ("slow", -40), ("fast", 125)]
ICP_R_TOLERANCE = 0.05

# timeline (s)
RAMP = 1e-6
IDLE = (13e-6, 14e-6)
SOURCE_STEP = (14e-6, 16e-6)
SINK_STEP = (16e-6, 18e-6)
PRESET_HIGH = 20e-6
PRESET_LOW = 22e-6
PRESET_WINDOW = 160e-9
PRESET_HOLD = 0.8e-6
EDGE = 50e-12
DISABLE = 23e-6
STOP = 25e-6

VECTORS = ["v(x1.nbg)", "v(vref)", "v(ib_cp)-v(cp_load)", "i(vs_cp)", "i(vs_vco)", "i(vs_tail)"] + \
    [f"i(vs_{name})" for name in CGM_OUTPUTS] + \
    ["i(v_vddh)", "i(v_vdd)", "i(vs_load)", "v(xlf_high.vcap)", "v(xlf_low.vcap)"]


def with_temp(header, temp):
    if temp is None:
        return header
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", header)
    if count == 0:
        text = header + f".temp {temp}\n"
    return text


def deck(header, netlist):
    loads = "\n".join(
        f"vs_{name} ib_{name} {name}_load 0\n"
        f"xl_{name} {name}_load {name}_load 0 0 sg13_hv_nmos w=20u l=2u"
        for name in CGM_OUTPUTS)
    return f"""bias bench
{header}
{netlist}

* supplies ramped from zero, en with them through 1 k
v_vddh vddh 0 pwl(0 0 {RAMP} {{vddh}})
v_vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
v_en en_drive 0 pwl(0 0 {RAMP} {{vddh}} {DISABLE} {{vddh}} {DISABLE + 2e-9} 0)
r_en en_drive en 1k

x1 en vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 vddh vdd 0 bias

* pump input behind the filter resistor replica
xr_filter ib_cp cp_sense 0 rppd w=2u l={FILTER_LENGTH}
vs_cp cp_sense cp_load 0
xl_cp cp_load cp_load 0 0 sg13_lv_nmos w=1u l=4u

vs_vco ib_vco vco_load 0
xl_vco vco_load vco_load 0 0 sg13_hv_nmos w=20u l=2u

* ring tail reference into a unit of the ring's reference diode
vs_tail ib_tail tail_load 0
xl_tail tail_load tail_load tail_source 0 sg13_hv_nmos w=16u l=1u ng=2
xr_tail tail_source 0 0 rppd w=1u l=38.4u
{loads}

* vref load steps of about 100 uA, out then in
v_load load_drive 0 pwl(0 0.6 {SOURCE_STEP[0]} 0.6 {SOURCE_STEP[0] + 1e-9} 0 {SINK_STEP[0]} 0 {SINK_STEP[0] + 1e-9} 1.2 {SINK_STEP[1]} 1.2 {SINK_STEP[1] + 1e-9} 0.6)
r_load load_drive load_node 6k
vs_load load_node vref 0

* filter preset from 1.2 V and from 0 V through the filter's own switches
xlf_high vctrl_high preset_high vref vdd 0 loop_filter
xlf_low vctrl_low preset_low vref vdd 0 loop_filter
xw_vref vref 0 cparasitic c=20f
xw_high vctrl_high 0 cparasitic c=30f
xw_low vctrl_low 0 cparasitic c=30f
v_pre_high pre_high 0 {{vdd}}
xpre_high vctrl_high gpre_high pre_high 0 sg13_hv_nmos w=10u l=0.5u
v_gpre_high gpre_high 0 pwl(0 0 {RAMP} {{vddh}} {PRESET_HIGH - 100e-9} {{vddh}} {PRESET_HIGH - 99e-9} 0)
xpre_low vctrl_low gpre_low 0 0 sg13_hv_nmos w=10u l=0.5u
v_gpre_low gpre_low 0 pwl(0 0 {RAMP} {{vddh}} {PRESET_LOW - 100e-9} {{vddh}} {PRESET_LOW - 99e-9} 0)
v_preset_high preset_high_drive 0 pwl(0 0 {PRESET_HIGH} 0 {PRESET_HIGH + EDGE} {{vdd}} {PRESET_HIGH + PRESET_HOLD} {{vdd}} {PRESET_HIGH + PRESET_HOLD + EDGE} 0)
r_preset_high preset_high_drive preset_high 100
v_preset_low preset_low_drive 0 pwl(0 0 {PRESET_LOW} 0 {PRESET_LOW + EDGE} {{vdd}} {PRESET_LOW + PRESET_HOLD} {{vdd}} {PRESET_LOW + PRESET_HOLD + EDGE} 0)
r_preset_low preset_low_drive preset_low 100

.options method=trap
.control
tran 1n {STOP * 1e6:g}u 0 5n uic
wrdata bias.txt {' '.join(VECTORS)}
rusage
.endc
.end
"""


def window_mean(time, values, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal in time."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points between {start} and {stop}")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, values, final, tolerance, stop):
    """First time after which the waveform stays within tolerance*|final| of final, up to stop."""
    if final == 0 or not np.isfinite(final):
        raise ValueError("settling needs a finite, non-zero final value")
    inside = time <= stop
    outside = np.abs(values[inside] - final) > tolerance * abs(final)
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= inside.sum():
        raise ValueError("waveform never settles")
    return float(time[last + 1])


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise ValueError(f"{when} outside the run")
    return float(np.interp(when, time, values))


def preset_error(time, values, target, start):
    """Largest distance in mV from target, from PRESET_WINDOW after start until the preset ends."""
    begin, end = start + PRESET_WINDOW, start + PRESET_HOLD
    inside = (time > begin) & (time <= end)
    if inside.sum() < 2 or end > time[-1]:
        raise ValueError(f"preset window {begin} to {end} is not in the run")
    errors = np.append(values[inside], value_at(time, values, begin)) - target
    if not np.all(np.isfinite(errors)):
        raise ValueError("preset waveform is not finite")
    return float(np.max(np.abs(errors)) * 1e3)


def resistance(v_idle, v_loaded, i_idle, i_loaded):
    """Small-signal output resistance from two settled points."""
    if i_loaded == i_idle:
        raise ValueError("no current step")
    return abs((v_loaded - v_idle) / (i_loaded - i_idle))


def measure(time, columns, vdd, vddh):
    named = dict(zip(VECTORS, columns))
    if len(named) != len(VECTORS):
        raise ValueError("missing vectors")
    idle = lambda vector: window_mean(time, named[vector], *IDLE)  # noqa: E731
    # ammeters sit from the bias output to the load, so delivered current is positive
    icp, ivco, itail = idle("i(vs_cp)"), idle("i(vs_vco)"), idle("i(vs_tail)")
    cgm = [idle(f"i(vs_{name})") for name in CGM_OUTPUTS]
    supply = -vddh * idle("i(v_vddh)") - vdd * idle("i(v_vdd)")
    delivered = vdd * icp + vddh * (ivco + itail + sum(cgm))
    vref = idle("v(vref)")

    def settled(vector, start, stop):
        return window_mean(time, named[vector], stop - 0.2e-6, stop)

    i_idle = idle("i(vs_load)")
    rout_source = resistance(vref, settled("v(vref)", *SOURCE_STEP), i_idle, settled("i(vs_load)", *SOURCE_STEP))
    rout_sink = resistance(vref, settled("v(vref)", *SINK_STEP), i_idle, settled("i(vs_load)", *SINK_STEP))
    startup = max(settle_time(time, named[vector], idle(vector), tolerance, IDLE[1])
                  for vector, tolerance in [("v(x1.nbg)", 0.01), ("i(vs_cp)", 0.02), ("i(vs_div1)", 0.02),
                                            ("i(vs_vco)", 0.02), ("i(vs_tail)", 0.02)])
    off = window_mean(time, -vddh * named["i(v_vddh)"] - vdd * named["i(v_vdd)"], STOP - 0.5e-6, STOP)
    return {
        "vbg_v": idle("v(x1.nbg)"),
        "vref_v": vref,
        "ib_cp_ua": icp * 1e6,
        "ib_vco_ua": ivco * 1e6,
        "ib_tail_ua": itail * 1e6,
        "ib_div1_ua": cgm[0] * 1e6,
        "ib_buf0_ua": cgm[3] * 1e6,
        "ib_cgm_min_ua": min(cgm) * 1e6,
        "ib_cgm_max_ua": max(cgm) * 1e6,
        "icp_r_v": idle("v(ib_cp)-v(cp_load)"),
        "power_mw": (supply - delivered) * 1e3,
        "vref_rout_source_ohm": rout_source,
        "vref_rout_sink_ohm": rout_sink,
        "preset_from_high_mv": preset_error(time, named["v(xlf_high.vcap)"], vref, PRESET_HIGH),
        "preset_from_low_mv": preset_error(time, named["v(xlf_low.vcap)"], vref, PRESET_LOW),
        "startup_us": (startup - time[0]) * 1e6,
        "disabled_uw": off * 1e6,
    }


def supplies(header):
    found = {}
    for name in ("vdd", "vddh"):
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", header)
        if not match:
            raise spice.SpiceError(f"no {name} in the corner header")
        found[name] = float(match.group(1))
    return found["vdd"], found["vddh"]


def simulate(header, netlist, folder, name):
    if not re.search(r"(?im)^\.subckt\s+loop_filter\s", netlist):
        raise spice.SpiceError("no loop_filter in the netlist, so the preset load is missing")
    spice.run(deck(header, netlist), folder, name)
    time, columns = spice.read_wrdata(pathlib.Path(folder) / "bias.txt", len(VECTORS))
    return measure(time, columns, *supplies(header))


def report(figures, prefix=""):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, help="override the corner temperature")
    parser.add_argument("--sweep", action="store_true",
                        help="typical, slow, fast and both at the other temperature end")
    args = parser.parse_args()
    context = spice.context()
    try:
        if not args.sweep:
            figures = simulate(with_temp(context["header"], args.temp), context["netlist"],
                               context["folder"], "bias")
            report(figures)
            return 0

        results = {}
        for corner, temp in SWEEP:
            label = corner if temp is None else f"{corner}_{'m' if temp < 0 else ''}{abs(int(temp))}"
            header = spice.header(corner, temp=temp)
            try:
                results[label] = simulate(header, context["netlist"], context["folder"] / label, "bias")
            except (spice.SpiceError, ValueError) as error:
                raise spice.SpiceError(f"{label}: {error}") from error
        reference = results["typical"]["icp_r_v"]
        worst = 0.0
        for label, figures in results.items():
            figures["icp_r_dev_pct"] = (figures["icp_r_v"] / reference - 1) * 100
            worst = max(worst, abs(figures["icp_r_dev_pct"]))
            report(figures, f"{label}.")
        print(f"icp_r_worst_dev_pct = {worst:.6g}")
        return 0 if worst <= ICP_R_TOLERANCE * 100 else 1
    except (spice.SpiceError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    sys.exit(status)
