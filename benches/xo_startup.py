#!/usr/bin/env python3
"""Long start-up run of xtal_osc from a small swing (make target, not in CI)."""
import sys

import numpy as np

import xo
import spice

START_SHARE = 0.3
STEADY_PEAK = 2.0e-3
STOP = 60e-6
EARLY = (2e-6, 12e-6)


def deck(ctx):
    vcs0 = START_SHARE * STEADY_PEAK / (2 * np.pi * xo.F0 * xo.CS)
    step = 1 / xo.F0 / xo.STEPS_PER_CYCLE
    return f"""* xtal_osc start-up
{xo.crystal_text(rs=xo.RS_TYPICAL, cp=xo.CP_TYPICAL, vcs0=vcs0)}
{xo.common(ctx)}
xxtal xin xout vddh 0 crystal
.options method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10
.save v(ref_logic) i(v.xxtal.xmotional.vstart)
.control
tran {step:.4g} {STOP:.4g} 0 {step:.4g}
wrdata startup.txt i(v.xxtal.xmotional.vstart) v(ref_logic)
.endc
.end
"""


def startup_time(mids, peaks, share=0.9):
    """First cycle at which the swing reaches share of its final value."""
    final = np.median(peaks[-200:])
    above = np.nonzero(peaks >= share * final)[0]
    if len(above) == 0 or final <= 2 * peaks[0]:
        raise xo.MeasureError("the swing does not grow to a steady value")
    return float(mids[above[0]]), float(final)


def runts(t, v, level, period):
    """High pulses on v narrower than a third of the period."""
    rise = xo.crossings(t, v, level, True)
    fall = xo.crossings(t, v, level, False)
    count = 0
    for start in rise:
        after = fall[fall > start]
        if len(after) and after[0] - start < period / 3:
            count += 1
    return count, len(rise)


def main():
    ctx = spice.context()
    spice.run(deck(ctx), ctx["folder"], "startup")
    t, (current, logic) = spice.read_wrdata(ctx["folder"] / "startup.txt", 2)
    mids, peaks = xo.cycle_amplitudes(t, current)
    early = (mids > EARLY[0]) & (mids < EARLY[1])
    rate = np.polyfit(mids[early], np.log(peaks[early]), 1)[0]
    print(f"start_share = {START_SHARE}")
    print(f"growth_per_ms = {rate * 1e-3:.2f}")
    print(f"efold_us = {1e6 / rate:.2f}")
    print(f"from_1na_us = {1e6 * np.log(STEADY_PEAK / 1e-9) / rate:.0f}")
    count, edges = runts(t, logic, 0.6, 1 / xo.F0)
    print(f"ref_logic_edges = {edges}")
    print(f"ref_logic_runts = {count}")
    if edges:
        print(f"ref_logic_first_us = {xo.crossings(t, logic, 0.6, True)[0] * 1e6:.2f}")
    reach, final = startup_time(mids, peaks)
    print(f"startup_us = {reach * 1e6:.1f}")
    print(f"final_peak_ma = {final * 1e3:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, xo.MeasureError) as error:
        print(f"xo_startup: {error}", file=sys.stderr)
        sys.exit(1)
