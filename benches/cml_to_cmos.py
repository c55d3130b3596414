#!/usr/bin/env python3
"""Testbench of cml_to_cmos as the ring drives it into 100 fF."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock_measure  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 1.6e9
CYCLES = 40
SETTLE_CYCLES = 16
COUNTED_CYCLES = 20

# ring outputs in the clocks deck at typical, band 25 at 0.6 V: single-ended peak and the
# common level below vddh
SWING = 0.177
COMMON_BELOW_VDDH = 0.279

# the bias block's ib_buf outputs, as an ideal source
IB = 50e-6

# slow runs again at both ends of the temperature range, where the buffer has lost edges
TEMPERATURES = {"slow": {"cold": -40, "hot": 125}}


def supplies(header):
    return (float(re.search(r"\.param vdd=([0-9.]+)", header).group(1)),
            float(re.search(r"\.param vddh=([0-9.]+)", header).group(1)))


def with_temperature(header, temp):
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", header)
    if count != 1:
        raise spice.SpiceError("the header has no single .temp line")
    return text


def deck(context, frequency=FREQUENCY, enabled=True):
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

* ring outputs, each through one of the ring's 336 ohm loads
vsp src_p 0 sin({{vddh - {COMMON_BELOW_VDDH}}} {SWING} {frequency} 0 0 0)
vsn src_n 0 sin({{vddh - {COMMON_BELOW_VDDH}}} {SWING} {frequency} 0 0 180)
xrsp src_p in_p 0 rppd w=8u l=10.08u
xrsn src_n in_n 0 rppd w=8u l=10.08u

xdut in_p in_n ib en out vddh_dut vdd_dut 0 cml_to_cmos
xload out 0 cap_cmim w=8.16u l=8.16u
.options method=trap
{analysis}
.end
"""


def measure(folder, frequency, vdd, vddh):
    """Lost edges over the counted cycles; delay, duty and power when none is lost."""
    time, (in_p, in_n, out, current_low, current_high) = spice.read_wrdata(folder / "waves.txt", 5)
    period = 1.0 / frequency
    # a quarter period off the source's zero crossings, so no input edge sits on the window's ends
    start = (SETTLE_CYCLES + 0.25) * period
    difference = in_p - in_n
    found = {"lost_edges": clock_measure.lost_edges(time, difference, out, 0.0, 0.2 * vdd, 0.8 * vdd,
                                                    start, period, COUNTED_CYCLES)}
    if found["lost_edges"]:
        return found
    window = time >= start
    middle = vdd / 2
    power = -(np.mean(current_low[window]) * vdd + np.mean(current_high[window]) * vddh) + IB * vddh
    found["delay_ps"] = 1e12 * clock_measure.delay(time, difference, out, 0.0, middle, start)
    found["duty_pct"] = clock_measure.duty_pct(time, out, middle, start)
    found["power_mw"] = 1e3 * power
    return found


def main():
    context = spice.context()
    if not os.environ.get("SIGNOFF_NETLIST"):
        context["netlist"] = (ROOT / "circuits" / "cml_to_cmos.spice").read_text()
    vdd, vddh = supplies(context["header"])
    runs = {"": context["header"]}
    for suffix, temp in TEMPERATURES.get(context["corner"], {}).items():
        runs[f"_{suffix}"] = with_temperature(context["header"], temp)

    start = spice.cpu_seconds()
    for suffix, header in runs.items():
        folder = context["folder"] / f"cml_to_cmos{suffix or '_corner'}"
        spice.run(deck(context | {"header": header}), folder, "cml_to_cmos")
        for name, value in measure(folder, FREQUENCY, vdd, vddh).items():
            print(f"{name}{suffix} = {value:.4g}")

    folder = context["folder"] / "cml_to_cmos_off"
    spice.run(deck(context, enabled=False), folder, "cml_to_cmos")
    _, (out, current_low, current_high) = spice.read_wrdata(folder / "state.txt", 3)
    print(f"off_out_v = {float(out[0]):.3f}")
    print(f"off_power_uw = {1e6 * float(-current_low[0] * vdd - current_high[0] * vddh):.2f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, clock_measure.MeasureError) as error:
        print(f"cml_to_cmos bench failed: {error}", file=sys.stderr)
        sys.exit(1)
