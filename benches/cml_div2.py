#!/usr/bin/env python3
"""Testbench of cml_div2: division across the input range up to its failure, current and
output swing."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock_measure  # noqa: E402
import spice  # noqa: E402

FREQUENCIES_GHZ = [0.3, 0.6, 1.0, 1.6, 2.2, 2.8]
LOW_END_GHZ = 0.3
STEP_GHZ = 0.25
CEILING_GHZ = 40.0
CYCLES = 40
SETTLE_CYCLES = 8
SWING = 0.35
IB = 50e-6
EDGE = 40e-12


def transistors():
    """Collector and emitter nodes of every HBT in the block, as bench node names."""
    text = (ROOT / "circuits" / "cml_div2.spice").read_text()
    ports = text.split("\n", 1)[0].split()[2:]
    outside = dict(zip(ports, ["in_p", "in_n", "ib", "en", "out_p", "out_n", "vddh_dut", "0"]))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "npn13G2":
            name = lambda node: outside.get(node, f"xdut.{node}")  # noqa: E731
            found[words[0]] = (name(words[1]), name(words[3]))
    return found


DRIVER = """
* ring-like driver: a kit hbt pair switched hard, on the ring's 560 ohm loads and fixed band
* caps (band 31) with the top level's wire estimate
xqdp in_n src_p driver_tail 0 npn13G2 Nx=1 selft=0
xqdn in_p src_n driver_tail 0 npn13G2 Nx=1 selft=0
xrdt driver_tail 0 0 rppd w=1u l=8.5u  $ 2.3 kohm, about 0.64 mA, so 360 mV a side as the ring gives
xrlp vddh in_p 0 rppd w=2u l=4.05u
xrln vddh in_n 0 rppd w=2u l=4.05u
xcfp in_p 0 cap_cmim w=5.2u l=5.2u
xcfn in_n 0 cap_cmim w=5.2u l=5.2u
xwip in_p 0 cparasitic c=15f
xwin in_n 0 cparasitic c=15f
"""


def source(frequency):
    """The driver from a sine above the low end; at the low end the first divider's square
    output."""
    if frequency / 1e9 > LOW_END_GHZ:
        return (f"vsp src_p 0 sin({{vddh - 0.4}} 0.2 {frequency} 0 0 0)\n"
                f"vsn src_n 0 sin({{vddh - 0.4}} 0.2 {frequency} 0 0 180)\n{DRIVER}")
    period = 1.0 / frequency
    width = period / 2 - EDGE
    return (f"vsp src_p 0 pulse({{vddh - {SWING}}} {{vddh}} 0 {EDGE} {EDGE} {width} {period})\n"
            f"vsn src_n 0 pulse({{vddh}} {{vddh - {SWING}}} 0 {EDGE} {EDGE} {width} {period})\n"
            "rsp src_p in_p 50\nrsn src_n in_n 50")


def deck(context, frequency):
    period = 1.0 / frequency
    stop = CYCLES * period
    step = period / 50
    nodes = sorted({node for pair in transistors().values() for node in pair if node != "0"})
    probes = " ".join(f"v({node})" for node in nodes)
    return f"""cml_div2 testbench at {frequency / 1e9:.2f} GHz
{context['header']}
{context['netlist']}
vsup vddh 0 {{vddh}}
vmeas vddh vddh_dut 0
vload vddh vddh_load 0
ibias vddh ib {IB}
ibias2 vddh ib2 {IB}
ven en 0 {{vddh}}
{source(frequency)}
xdut in_p in_n ib en out_p out_n vddh_dut 0 cml_div2
xload out_p out_n ib2 en div4_p div4_n vddh_load 0 cml_div2
xwop out_p 0 cparasitic c=10f
xwon out_n 0 cparasitic c=10f
xwdp div4_p 0 cparasitic c=10f
xwdn div4_n 0 cparasitic c=10f
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata waves.txt v(in_p) v(in_n) v(out_p) v(out_n) i(vmeas) v(vddh) v(div4_p) v(div4_n)
wrdata stress.txt {probes}
.endc
.end
""", nodes


def measure(folder, frequency, nodes):
    time, (in_p, in_n, out_p, out_n, current, supply, div4_p, div4_n) = spice.read_wrdata(
        folder / "waves.txt", 8)
    period = 1.0 / frequency
    start = SETTLE_CYCLES * period
    window = time >= start
    try:
        ok = clock_measure.divides_by(time, in_p - in_n, out_p - out_n, 2, 0.0, 0.0, start)
    except clock_measure.MeasureError:
        ok = False
    try:
        cascade = clock_measure.divides_by(time, out_p - out_n, div4_p - div4_n, 2, 0.0, 0.0,
                                           start + 2 * period)
    except clock_measure.MeasureError:
        cascade = False
    stress_time, stress = spice.read_wrdata(folder / "stress.txt", len(nodes))
    voltage = dict(zip(nodes, stress))
    voltage["0"] = np.zeros_like(stress_time)
    vce = max(float(np.max(voltage[c] - voltage[e])) for c, e in transistors().values())
    return {
        "ok": ok,
        "cascade": cascade,
        "current_ma": 1e3 * (float(np.mean(current[window])) + IB),
        "swing_mv": 1e3 * clock_measure.swing(time, out_p, start),
        "high_drop_mv": 1e3 * float(np.mean(supply[window]) - np.percentile(out_p[window], 95)),
        "vce_max_v": vce,
    }


def highest_passing(results):
    """Highest input frequency above the low end below which every point divides."""
    passing = 0.0
    for gigahertz in sorted(f for f in results if f > LOW_END_GHZ):
        if not results[gigahertz]["ok"]:
            return passing
        passing = gigahertz
    raise spice.SpiceError(f"the divider still divides at {passing:.2f} GHz, no failure found")


def simulate(context, gigahertz):
    frequency = gigahertz * 1e9
    text, nodes = deck(context, frequency)
    folder = context["folder"] / f"cml_div2_{gigahertz:.2f}"
    spice.run(text, folder, "cml_div2")
    return measure(folder, frequency, nodes)


def main():
    context = spice.context()
    if not os.environ.get("SIGNOFF_NETLIST"):
        context["netlist"] = (ROOT / "circuits" / "cml_div2.spice").read_text()
    results = {gigahertz: simulate(context, gigahertz) for gigahertz in FREQUENCIES_GHZ}

    # upward in fixed steps past the last fixed point until the first point that fails
    gigahertz = FREQUENCIES_GHZ[-1]
    while all(result["ok"] for f, result in results.items() if f > LOW_END_GHZ):
        gigahertz = round(gigahertz + STEP_GHZ, 3)
        if gigahertz > CEILING_GHZ:
            break
        results[gigahertz] = simulate(context, gigahertz)
    passing = highest_passing(results)
    typical = results[1.6]
    vddh = float(re.search(r"\.param vddh=([0-9.]+)", context["header"]).group(1))
    print(f"fmax_ok_ghz = {passing:.2f}")
    print(f"sweep_step_ghz = {STEP_GHZ:.2f}")
    print(f"low_end_ok = {int(results[LOW_END_GHZ]['ok'])}")
    for gigahertz in FREQUENCIES_GHZ:
        print(f"divides_{gigahertz:.1f}ghz = {int(results[gigahertz]['ok'])}".replace(".", "p", 1))
    fixed = [results[gigahertz] for gigahertz in FREQUENCIES_GHZ]
    print(f"cascade_ok = {int(all(r['cascade'] for r in fixed))}")
    print(f"current_ma = {typical['current_ma']:.3f}")
    print(f"power_mw = {typical['current_ma'] * vddh:.3f}")
    print(f"swing_mv = {min(r['swing_mv'] for r in fixed):.1f}")
    print(f"swing_max_mv = {max(r['swing_mv'] for r in fixed):.1f}")
    print(f"high_drop_mv = {max(r['high_drop_mv'] for r in fixed):.1f}")
    print(f"vce_max_v = {max(r['vce_max_v'] for r in fixed):.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    except (spice.SpiceError, clock_measure.MeasureError) as error:
        print(f"cml_div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
