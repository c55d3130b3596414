#!/usr/bin/env python3
"""Testbench of cml_to_cmos: duty, delay, edges and power into 100 fF, and the disabled state."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock_measure  # noqa: E402
import spice  # noqa: E402

FREQUENCIES_GHZ = [1.0, 1.6, 2.2, 0.4]
CYCLES = 30
SETTLE_CYCLES = 12
SWING = 0.35
IB = 50e-6
LOAD = 100e-15


def supplies(header):
    return (float(re.search(r"\.param vdd=([0-9.]+)", header).group(1)),
            float(re.search(r"\.param vddh=([0-9.]+)", header).group(1)))


def deck(context, frequency, enabled=True):
    period = 1.0 / frequency
    step = period / 100
    analysis = (f".tran {step} {CYCLES * period} 0 {step}\n.control\nrun\n"
                "wrdata waves.txt v(in_p) v(in_n) v(out) i(vlow) i(vhigh)\n.endc")
    if not enabled:
        analysis = ".control\nop\nwrdata state.txt v(out) i(vlow) i(vhigh)\n.endc"
    return f"""cml_to_cmos testbench at {frequency / 1e9:.2f} GHz
{context['header']}
{context['netlist']}
vlow vdd_dut 0 {{vdd}}
vhigh vddh_dut 0 {{vddh}}
vbias vddh_bias 0 {{vddh}}
ibias vddh_bias ib {IB}
ven en 0 {'{vddh}' if enabled else 0}
vsp src_p 0 sin({{vddh - {SWING / 2}}} {SWING / 2} {frequency} 0 0 0)
vsn src_n 0 sin({{vddh - {SWING / 2}}} {SWING / 2} {frequency} 0 0 180)
rsp src_p in_p 50
rsn src_n in_n 50
xdut in_p in_n ib en out vddh_dut vdd_dut 0 cml_to_cmos
xload out 0 cparasitic c={LOAD}
.options method=trap
{analysis}
.end
"""


def measure(folder, frequency, vdd, vddh):
    time, (in_p, in_n, out, current_low, current_high) = spice.read_wrdata(folder / "waves.txt", 5)
    start = SETTLE_CYCLES / frequency
    window = time >= start
    difference = in_p - in_n
    middle = vdd / 2
    power = -(np.mean(current_low[window]) * vdd + np.mean(current_high[window]) * vddh) + IB * vddh
    return {
        "duty_pct": clock_measure.duty_pct(time, out, middle, start),
        "delay_ps": 1e12 * clock_measure.delay(time, difference, out, 0.0, middle, start),
        "delay_fall_ps": 1e12 * clock_measure.delay(time, difference, out, 0.0, middle, start,
                                                    rising=False),
        "rise_ps": 1e12 * clock_measure.transition(time, out, 0.1 * vdd, 0.9 * vdd, start),
        "fall_ps": 1e12 * clock_measure.transition(time, out, 0.1 * vdd, 0.9 * vdd, start,
                                                   rising=False),
        "power_mw": 1e3 * power,
    }


def main():
    context = spice.context()
    if not os.environ.get("SIGNOFF_NETLIST"):
        context["netlist"] = (ROOT / "circuits" / "cml_to_cmos.spice").read_text()
    vdd, vddh = supplies(context["header"])
    for gigahertz in FREQUENCIES_GHZ:
        frequency = gigahertz * 1e9
        folder = context["folder"] / f"cml_to_cmos_{gigahertz:.1f}"
        spice.run(deck(context, frequency), folder, "cml_to_cmos")
        found = measure(folder, frequency, vdd, vddh)
        tag = f"{gigahertz:.1f}ghz".replace(".", "p")
        for name, value in found.items():
            print(f"{name}_{tag} = {value:.2f}")

    folder = context["folder"] / "cml_to_cmos_off"
    spice.run(deck(context, 1e9, enabled=False), folder, "cml_to_cmos")
    _, (out, current_low, current_high) = spice.read_wrdata(folder / "state.txt", 3)
    print(f"off_out_v = {float(out[0]):.3f}")
    print(f"off_power_uw = {1e6 * float(-current_low[0] * vdd - current_high[0] * vddh):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, clock_measure.MeasureError) as error:
        print(f"cml_to_cmos bench failed: {error}", file=sys.stderr)
        sys.exit(1)
