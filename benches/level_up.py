#!/usr/bin/env python3
"""Testbench of level_up: delay and output levels with a band-switch load."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import xo  # noqa: E402

PERIOD = 20e-9
EDGE = 100e-12
CYCLES = 3


def deck(ctx):
    return f"""* level_up
{ctx['header']}{ctx['netlist']}
vvddh vddh 0 {{vddh}}
vvdd vdd 0 {{vdd}}
vstim stim 0 pulse(0 {{vdd}} {PERIOD / 4:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})

* source: two lv inverters from the stimulus
xs1n stim_b stim 0 0 sg13_lv_nmos w=1u l=0.13u
xs1p stim_b stim vdd vdd sg13_lv_pmos w=2u l=0.13u
xs2n in stim_b 0 0 sg13_lv_nmos w=1u l=0.13u
xs2p in stim_b vdd vdd sg13_lv_pmos w=2u l=0.13u

xdut in out out_b vdd vddh 0 level_up

* load: band switch gates and wire on each output
xsw1 sw1 out 0 0 sg13_hv_nmos w=10u l=0.45u
xsw2 sw2 out_b 0 0 sg13_hv_nmos w=10u l=0.45u
xw1 out 0 cparasitic c=30f
xw2 out_b 0 cparasitic c=30f
.options method=trap
.control
tran 2p {CYCLES * PERIOD:.4g} 0 10p
wrdata level_up.txt v(in) v(out) v(out_b)
.endc
.end
"""


def delays(t, source, output, source_level, output_level, inverting=False):
    """Mean delays (rising, falling output) from source crossings to the next output crossing."""
    t, (source, output) = xo.check(t, source, output)
    found = {}
    for rising in (True, False):
        edges = xo.crossings(t, source, source_level, rising != inverting)
        answers = xo.crossings(t, output, output_level, rising)
        if len(edges) == 0:
            raise xo.MeasureError("source does not switch")
        values = []
        for edge in edges:
            after = answers[answers > edge]
            if len(after) == 0 or after[0] - edge > PERIOD / 2:
                raise xo.MeasureError("output does not follow the source")
            values.append(after[0] - edge)
        found["rise" if rising else "fall"] = float(np.mean(values))
    return found["rise"], found["fall"]


def levels(v, supply_voltage):
    """Median low and high levels of a logic signal."""
    v = np.asarray(v, dtype=float)
    low, high = v[v < supply_voltage / 2], v[v >= supply_voltage / 2]
    if len(low) == 0 or len(high) == 0 or not np.all(np.isfinite(v)):
        raise xo.MeasureError("signal does not switch")
    return float(np.median(low)), float(np.median(high))


def supply(ctx, name):
    found = re.search(rf"^\.param {name}=([\d.eE+-]+)", ctx["header"], flags=re.M)
    if not found:
        raise xo.MeasureError(f"header has no {name}")
    return float(found.group(1))


def main(ctx=None):
    ctx = ctx or spice.context()
    spice.run(deck(ctx), ctx["folder"], "level_up")
    t, (source, out, out_b) = spice.read_wrdata(ctx["folder"] / "level_up.txt", 3)
    vdd, vddh = supply(ctx, "vdd"), supply(ctx, "vddh")
    rise, fall = delays(t, source, out, vdd / 2, vddh / 2)
    rise_b, fall_b = delays(t, source, out_b, vdd / 2, vddh / 2, inverting=True)
    print(f"delay_ns = {max(rise, fall, rise_b, fall_b) * 1e9:.3f}")
    print(f"delay_rise_ns = {rise * 1e9:.3f}")
    print(f"delay_fall_ns = {fall * 1e9:.3f}")
    high = min(levels(out, vddh)[1], levels(out_b, vddh)[1])
    low = max(levels(out, vddh)[0], levels(out_b, vddh)[0])
    print(f"high_v = {high:.3f}")
    print(f"low_v = {low:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    except (spice.SpiceError, xo.MeasureError) as error:
        print(f"level_up: {error}", file=sys.stderr)
        sys.exit(1)
