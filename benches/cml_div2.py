#!/usr/bin/env python3
"""Testbench of cml_div2: division across the input range, current and output swing."""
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


def source(frequency):
    """Sine from the ring above the low end; at the low end the first divider's square output."""
    if frequency / 1e9 > LOW_END_GHZ:
        return (f"vsp src_p 0 sin({{vddh - {SWING / 2}}} {SWING / 2} {frequency} 0 0 0)\n"
                f"vsn src_n 0 sin({{vddh - {SWING / 2}}} {SWING / 2} {frequency} 0 0 180)")
    period = 1.0 / frequency
    width = period / 2 - EDGE
    return (f"vsp src_p 0 pulse({{vddh - {SWING}}} {{vddh}} 0 {EDGE} {EDGE} {width} {period})\n"
            f"vsn src_n 0 pulse({{vddh}} {{vddh - {SWING}}} 0 {EDGE} {EDGE} {width} {period})")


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
rsp src_p in_p 50
rsn src_n in_n 50
xdut in_p in_n ib en out_p out_n vddh_dut 0 cml_div2
xload out_p out_n ib2 en div4_p div4_n vddh_load 0 cml_div2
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


def main():
    context = spice.context()
    if not os.environ.get("SIGNOFF_NETLIST"):
        context["netlist"] = (ROOT / "circuits" / "cml_div2.spice").read_text()
    results = {}
    for gigahertz in FREQUENCIES_GHZ:
        frequency = gigahertz * 1e9
        text, nodes = deck(context, frequency)
        folder = context["folder"] / f"cml_div2_{gigahertz:.1f}"
        spice.run(text, folder, "cml_div2")
        results[gigahertz] = measure(folder, frequency, nodes)

    passing = 0.0
    for gigahertz in sorted(f for f in FREQUENCIES_GHZ if f > LOW_END_GHZ):
        if not results[gigahertz]["ok"]:
            break
        passing = gigahertz
    typical = results[1.6]
    vddh = float(re.search(r"\.param vddh=([0-9.]+)", context["header"]).group(1))
    print(f"fmax_ok_ghz = {passing:.2f}")
    print(f"low_end_ok = {int(results[LOW_END_GHZ]['ok'])}")
    for gigahertz in FREQUENCIES_GHZ:
        print(f"divides_{gigahertz:.1f}ghz = {int(results[gigahertz]['ok'])}".replace(".", "p", 1))
    print(f"cascade_ok = {int(all(r['cascade'] for r in results.values()))}")
    print(f"current_ma = {typical['current_ma']:.3f}")
    print(f"power_mw = {typical['current_ma'] * vddh:.3f}")
    print(f"swing_mv = {min(r['swing_mv'] for r in results.values()):.1f}")
    print(f"swing_max_mv = {max(r['swing_mv'] for r in results.values()):.1f}")
    print(f"high_drop_mv = {max(r['high_drop_mv'] for r in results.values()):.1f}")
    print(f"vce_max_v = {max(r['vce_max_v'] for r in results.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, clock_measure.MeasureError) as error:
        print(f"cml_div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
