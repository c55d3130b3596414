#!/usr/bin/env python3
"""Testbench of xtal_osc: negative resistance, crystal drive, reference duty and current."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

F0 = 50e6
RS_MAX = 50.0
CP_MAX = 2e-12
RS_TYPICAL = 30.0
CP_TYPICAL = 1.5e-12
CS = 3e-15
STEPS_PER_CYCLE = 50
SEARCH_TIME = 4e-6
SETTLE_TIME = 2e-6
LAST_CYCLES = 50
OE_OFF = 3.6e-6
START_CURRENT = 1.8e-3
SEARCH_RUNS = 6
STEADY_RATE = 500


class MeasureError(ValueError):
    pass


def crystal_text(rs=None, cp=None, vcs0=None):
    """The crystal fixture with its parameters set."""
    text = (ROOT / "benches" / "crystal.spice").read_text()
    for name, value in (("xtal_rs", rs), ("xtal_cp", cp), ("xtal_vcs0", vcs0)):
        if value is None:
            continue
        text, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value:.6g}", text,
                              flags=re.M)
        if count != 1:
            raise MeasureError(f"crystal.spice has no .param {name}")
    return text


def common(ctx, en="{vddh}", oe="{vddh}"):
    return f"""{ctx['header']}{ctx['netlist']}
vvddh vddh 0 {{vddh}}
vvdd vdd 0 {{vdd}}
* en and oe are static, so they come straight from sources. Through 1 kohm and
* 50 fF they formed a 50 ps pole that trap integration rang on at 0.4 ns steps.
ven en 0 {en}
voe oe 0 {oe}
xosc xin xout en oe ref_loop ref_logic vddh vdd 0 xtal_osc

* next stages: pfd input on ref_loop, clock tree on ref_logic
xloop_n loop_b ref_loop 0 0 sg13_lv_nmos w=1u l=0.13u
xloop_p loop_b ref_loop vdd vdd sg13_lv_pmos w=2u l=0.13u
xwire_loop ref_loop 0 cparasitic c=20f
xlogic_n logic_b ref_logic 0 0 sg13_lv_nmos w=2u l=0.13u
xlogic_p logic_b ref_logic vdd vdd sg13_lv_pmos w=4u l=0.13u
xwire_logic ref_logic 0 cparasitic c=100f
"""


def ac_deck(ctx):
    """Impedance looking into the motional branch's terminals, branch removed."""
    return f"""* xtal_osc negative resistance
{crystal_text(rs=RS_MAX, cp=CP_MAX)}
{common(ctx)}
xboard xin xout vddh 0 crystal_board
iprobe xout xin dc 0 ac 1
.control
op
print i(vvddh) i(vvdd)
ac lin 41 45e6 55e6
let zr = real(v(xin) - v(xout))
let zi = imag(v(xin) - v(xout))
wrdata rneg.txt zr zi
.endc
.end
"""


def tran_deck(ctx, peak_current, stop, name):
    """Crystal started with the motional current zero and cs charged for peak_current."""
    vcs0 = peak_current / (2 * np.pi * F0 * CS)
    step = 1 / F0 / STEPS_PER_CYCLE
    return f"""* xtal_osc at steady swing
{crystal_text(rs=RS_TYPICAL, cp=CP_TYPICAL, vcs0=vcs0)}
{common(ctx, oe=f"pwl(0 {{vddh}} {OE_OFF:.7g} {{vddh}} {OE_OFF + 1e-10:.7g} 0)")}
xxtal xin xout vddh 0 crystal
* reltol 1e-4 for a crystal Q near 20,000. The looser vntol and abstol keep trap
* from stalling (timestep too small) in most runs, not in all.
.options method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10
.save v(ref_logic) v(ref_loop) v(xin) i(vvddh) i(vvdd) i(v.xxtal.xmotional.vstart)
.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.txt i(v.xxtal.xmotional.vstart) v(ref_logic) v(xin) i(vvddh) i(vvdd) v(ref_loop)
.endc
.end
"""


def check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time axis missing or not increasing")
    out = []
    for s in signals:
        s = np.asarray(s, dtype=float)
        if s.shape != t.shape or not np.all(np.isfinite(s)):
            raise MeasureError("signal missing, garbled or of another length")
        out.append(s)
    return t, out


def rneg_from_ac(frequency, real, imag, f0=F0):
    """Negative resistance -Re(Z) at f0 from an impedance sweep."""
    frequency, (real, imag) = check(frequency, real, imag)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError("sweep does not cover f0")
    return -float(np.interp(f0, frequency, real))


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level in one direction."""
    s = v - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def integral(t, v, start, end):
    """Trapezoidal integral of v from start to end."""
    grid = np.concatenate(([start], t[(t > start) & (t < end)], [end]))
    values = np.interp(grid, t, v)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def cycle_amplitudes(t, current):
    """Mid time and peak (sqrt 2 times rms) of each whole cycle of a sine current."""
    t, (current,) = check(t, current)
    edges = crossings(t, current, 0.0)
    if len(edges) < 3:
        raise MeasureError("fewer than two whole cycles")
    mids, peaks = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        mean_square = integral(t, current**2, start, end) / (end - start)
        mids.append((start + end) / 2)
        peaks.append(np.sqrt(2 * mean_square))
    return np.array(mids), np.array(peaks)


def growth_rate(t, current, skip):
    """Rate of change of ln(amplitude) after skip, in 1/s (positive grows)."""
    mids, peaks = cycle_amplitudes(t, current)
    keep = mids > skip
    if keep.sum() < 10:
        raise MeasureError("too few cycles after the settling time")
    return float(np.polyfit(mids[keep], np.log(peaks[keep]), 1)[0]), float(peaks[keep][-1])


def mean_power(t, current, resistance, cycles):
    """Power in a resistance averaged over the last whole cycles of its current."""
    t, (current,) = check(t, current)
    edges = crossings(t, current, 0.0)
    if len(edges) < cycles + 1:
        raise MeasureError("fewer whole cycles than asked for")
    start, end = edges[-cycles - 1], edges[-1]
    return resistance * integral(t, current**2, start, end) / (end - start)


def duty(t, v, level, start):
    """High share of the whole cycles after start, from rising edge to rising edge."""
    t, (v,) = check(t, v)
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    rise = rise[rise > start]
    if len(rise) < 3:
        raise MeasureError("no clock after the start time")
    period = np.median(np.diff(rise))
    if rise[0] - start > 2 * period or t[-1] - rise[-1] > 2 * period:
        raise MeasureError("clock does not run through the window")
    high = 0.0
    for start, end in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > start) & (fall < end)]
        if len(falls) != 1:
            raise MeasureError("not one falling edge in a cycle")
        high += falls[0] - start
    return high / (rise[-1] - rise[0])


def mean_over(t, v, start, end):
    t, (v,) = check(t, v)
    return integral(t, v, start, end) / (end - start)


def idle_deck(ctx):
    """Operating point with en low."""
    return f"""* xtal_osc disabled
{crystal_text(rs=RS_MAX, cp=CP_MAX)}
{common(ctx, en="0")}
xboard xin xout vddh 0 crystal_board
* Disabled, the internal nodes hang on picoamp leakage at -40 C, where the operating
* point does not converge. rshunt ties each node to ground through 1 Tohm.
.options rshunt=1e12
.control
op
print i(vvddh) i(vvdd)
.endc
.end
"""


def supply_current(log):
    """Sum of the vddh and vdd currents printed by an operating point, in A."""
    found = [re.search(rf"^i\(v{name}\)\s*=\s*(\S+)", log, flags=re.M) for name in ("vddh", "vdd")]
    if not all(found):
        raise MeasureError("operating point currents missing from the log")
    return -sum(float(match.group(1)) for match in found)


def run_tran(ctx, peak_current, stop, name):
    folder = ctx["folder"]
    spice.run(tran_deck(ctx, peak_current, stop, name), folder, name)
    t, signals = spice.read_wrdata(folder / f"{name}.txt", 6)
    return t, signals


def steady_run(ctx):
    """Run at the peak motional current where the swing neither grows nor decays.

    A secant search on the starting current; the last run is returned with its data.
    """
    points = []
    for k in range(SEARCH_RUNS):
        if k < 2:
            peak = START_CURRENT * (1, 0.8)[k]
        else:
            (a, rate_a), (b, rate_b) = points[-2][:2], points[-1][:2]
            peak = b - rate_b * (b - a) / (rate_b - rate_a) if rate_b != rate_a else b
            peak = float(np.clip(peak, 0.5 * b, 2 * b))
        t, signals = run_tran(ctx, peak, SEARCH_TIME, f"search{k}")
        rate, _ = growth_rate(t, signals[0], SETTLE_TIME)
        points.append((peak, rate, t, signals))
        print(f"# search {k}: start {peak * 1e3:.4f} mA, growth {rate:.4g} /s", file=sys.stderr)
        if abs(rate) < STEADY_RATE:
            break
    peak, rate, t, signals = min(points, key=lambda point: abs(point[1]))
    return peak, rate, t, signals


def main(ctx=None):
    ctx = ctx or spice.context()
    folder = ctx["folder"]

    log = spice.run(ac_deck(ctx), folder, "rneg")
    frequency, (real, imag) = spice.read_wrdata(folder / "rneg.txt", 2)
    print(f"rneg_ohm = {rneg_from_ac(frequency, real, imag):.2f}")
    print(f"start_current_ma = {supply_current(log) * 1e3:.3f}")
    print(f"idle_current_ua = {supply_current(spice.run(idle_deck(ctx), folder, 'idle')) * 1e6:.3f}")

    peak, rate, t, (current, logic, xin, ivddh, ivdd, loop) = steady_run(ctx)
    vdd = spice_vdd(ctx)
    end = OE_OFF
    start = end - LAST_CYCLES / F0
    window = t < end
    last = (t > start) & window
    print(f"drive_uw = {mean_power(t[window], current[window], RS_TYPICAL, LAST_CYCLES) * 1e6:.2f}")
    print(f"motional_peak_ma = {peak * 1e3:.4f}")
    print(f"envelope_growth_per_ms = {rate * 1e-3:.3f}")
    print(f"xin_peak_v = {np.ptp(xin[last]) / 2:.3f}")
    print(f"ref_duty_pct = {duty(t[window], logic[window], vdd / 2, start) * 100:.2f}")
    print(f"ivddh_ma = {-mean_over(t, ivddh, start, end) * 1e3:.3f}")
    print(f"ivdd_ma = {-mean_over(t, ivdd, start, end) * 1e3:.3f}")

    # oe low from OE_OFF: ref_loop held, ref_logic still running
    held = t > OE_OFF + 2e-9
    print(f"oe_low_ref_loop_max_v = {loop[held].max():.3f}")
    print(f"oe_low_ref_logic_duty_pct = {duty(t, logic, vdd / 2, OE_OFF + 2e-9) * 100:.2f}")

def spice_vdd(ctx):
    found = re.search(r"^\.param vdd=([\d.eE+-]+)", ctx["header"], flags=re.M)
    if not found:
        raise MeasureError("header has no vdd")
    return float(found.group(1))


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    except (spice.SpiceError, MeasureError) as error:
        print(f"xo: {error}", file=sys.stderr)
        sys.exit(1)
