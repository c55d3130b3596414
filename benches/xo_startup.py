#!/usr/bin/env python3
"""Long start-up runs of xtal_osc (make targets, not in CI)."""
import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

import xo
import spice

START_SHARE = 0.3
STEADY_PEAK = 2.0e-3
NOISE_PEAK = 1e-9
STOP = 100e-6
NOISE_STOP = 150e-6
EARLY = (2e-6, 12e-6)
NOISE_FIT = (10e-6, None)
MIN_CYCLES = 100
MAX_SCATTER = 0.02
SETTLED_CHANGE = 0.005

# Tolerances of each case. At 1 nA the amplifier nodes move by microvolts, so the
# noise-level case needs vntol and abstol well under its signals.
TOLERANCES = {
    "startup": "reltol=1e-4 vntol=1e-5 abstol=1e-10",
    "noise": "reltol=1e-4 vntol=1e-9 abstol=1e-15",
}


def deck(ctx, peak, stop, tolerances, steps=xo.STEPS_PER_CYCLE):
    vcs0 = peak / (2 * np.pi * xo.F0 * xo.CS)
    step = 1 / xo.F0 / steps
    return f"""* xtal_osc start-up from {peak:.3g} A of motional current
{xo.crystal_text(rs=xo.RS_TYPICAL, cp=xo.CP_TYPICAL, vcs0=vcs0)}
{xo.common(ctx)}
xxtal xin xout vddh 0 crystal
.options method=trap {tolerances}
.save i(v.xxtal.xmotional.vstart) v(ref_logic)
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.end
"""


def rneg_deck(ctx):
    """xo's impedance sweep with the typical crystal board of the start-up runs."""
    return f"""* xtal_osc negative resistance, typical board
{xo.crystal_text(rs=xo.RS_TYPICAL, cp=xo.CP_TYPICAL)}
{xo.common(ctx)}
xboard xin xout vddh 0 crystal_board
iprobe xout xin dc 0 ac 1
.control
ac lin 41 45e6 55e6
let zr = real(v(xin) - v(xout))
let zi = imag(v(xin) - v(xout))
wrdata rneg.txt zr zi
.endc
.end
"""


def motional_inductance(cs=xo.CS, cp=xo.CP_TYPICAL, load=6e-12, f0=xo.F0):
    """ls as the crystal fixture sets it from xtal_f, xtal_cs, xtal_cp and xtal_cl."""
    return 1 / ((2 * np.pi * f0 / (1 + cs / (2 * (cp + load)))) ** 2 * cs)


def small_signal_rate(rneg, rs, inductance):
    """Growth rate of the motional current with -R across the crystal, in 1/s."""
    if not inductance > 0 or not np.isfinite(rneg):
        raise xo.MeasureError("no negative resistance or motional inductance")
    return float((rneg - rs) / (2 * inductance))


def run_streamed(text, folder, name):
    """Runs a deck in batch mode with its rawfile written as the run goes.

    A long run that must be stopped still leaves every time point it reached in the
    rawfile, and read_raw takes the complete ones."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spice.ROOT / "benches" / "spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_ASCIIRAWFILE="1")
    wall = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    wall = time.monotonic() - wall
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or "no simulations run" in line.lower()]
    if done.returncode != 0 or bad:
        raise spice.SpiceError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    return wall, usage.ru_utime + usage.ru_stime


def read_raw(path, names):
    """Time and the named vectors of an ascii rawfile, complete points only."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SpiceError(f"missing rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        top = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise spice.SpiceError(f"{path.name}: no rawfile header") from error
    variables = [line.split()[1].lower() for line in lines[top + 1:values]]
    if len(variables) != count or variables[0] != "time":
        raise spice.SpiceError(f"{path.name}: garbled variable list")
    numbers = []
    for line in lines[values + 1:]:
        words = line.split()
        numbers.append(words[-1] if words else "nan")
    points = len(numbers) // count
    try:
        data = np.array(numbers[:points * count], dtype=float).reshape(points, count)
    except ValueError as error:
        raise spice.SpiceError(f"{path.name}: garbled values") from error
    columns = []
    for name in names:
        if name.lower() not in variables:
            raise spice.SpiceError(f"{path.name}: no vector {name}")
        columns.append(data[:, variables.index(name.lower())])
    return data[:, 0], columns


def growth_rate(mids, peaks, start, end=None):
    """Exponential growth rate of the cycle peaks between start and end, in 1/s.

    Fails unless the swing grows and ln(peak) follows a straight line within
    MAX_SCATTER over at least MIN_CYCLES cycles."""
    mids, peaks = np.asarray(mids, dtype=float), np.asarray(peaks, dtype=float)
    if mids.shape != peaks.shape or not np.all(np.isfinite(peaks)) or np.any(peaks <= 0):
        raise xo.MeasureError("cycle peaks missing or garbled")
    keep = (mids > start) & (mids < (np.inf if end is None else end))
    if keep.sum() < MIN_CYCLES:
        raise xo.MeasureError("too few cycles in the fit window")
    rate, offset = np.polyfit(mids[keep], np.log(peaks[keep]), 1)
    scatter = np.max(np.abs(np.log(peaks[keep]) - (rate * mids[keep] + offset)))
    growth = rate * (mids[keep][-1] - mids[keep][0])
    if rate <= 0 or growth < 5 * scatter or scatter > MAX_SCATTER:
        raise xo.MeasureError("the swing does not grow exponentially in the fit window")
    return float(rate)


def startup_time(mids, peaks, share=0.9):
    """First cycle at which the swing reaches share of its final value."""
    if len(peaks) < 400:
        raise xo.MeasureError("too few cycles for a final swing")
    final = np.median(peaks[-200:])
    before = np.median(peaks[-400:-200])
    above = np.nonzero(peaks >= share * final)[0]
    if len(above) == 0 or final <= 2 * peaks[0]:
        raise xo.MeasureError("the swing does not grow to a steady value")
    if abs(final / before - 1) > SETTLED_CHANGE:
        raise xo.MeasureError(f"the swing still moves {100 * (final / before - 1):+.1f} % "
                              "in the last 8 us")
    return float(mids[above[0]]), float(final)


def first_peak(peaks):
    """Swing at the start, from the whole cycles after the first, which the step at t = 0 cuts."""
    if len(peaks) < 11:
        raise xo.MeasureError("too few cycles for the starting swing")
    return float(np.median(peaks[1:11]))


def time_to_grow(low, high, rate):
    """Time for a swing growing at rate to go from low to high."""
    if not (0 < low < high) or not rate > 0:
        raise xo.MeasureError("no growth from the lower to the higher swing")
    return float(np.log(high / low) / rate)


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


def simulate(ctx, name, peak, stop, tolerances=None, steps=xo.STEPS_PER_CYCLE):
    tolerances = tolerances or TOLERANCES[name]
    print(f"{name}_tolerances = {tolerances}")
    print(f"{name}_steps_per_cycle = {steps}")
    wall, cpu = run_streamed(deck(ctx, peak, stop, tolerances, steps), ctx["folder"], name)
    print(f"{name}_stop_us = {stop * 1e6:.1f}")
    print(f"{name}_wall_s = {wall:.0f}")
    print(f"{name}_cpu_s_per_us = {cpu / (stop * 1e6):.1f}")


def reached(t, stop, whole=False):
    """Prints how far a run got; a run cut short fails where whole is asked for."""
    print(f"simulated_to_us = {t[-1] * 1e6:.2f}")
    if t[-1] < 0.999 * stop:
        message = f"the run stopped at {t[-1] * 1e6:.2f} us of {stop * 1e6:.1f} us"
        if whole:
            raise xo.MeasureError(message)
        print(f"# {message}", file=sys.stderr)


def measure_startup(folder, stop=STOP, whole=False, then=None):
    """Figures of a start-up run; then(rate, start_peak) runs before the start-up time,
    which a run cut short cannot give."""
    t, (current, logic) = read_raw(folder / "startup.raw", ["i(v.xxtal.xmotional.vstart)", "v(ref_logic)"])
    mids, peaks = xo.cycle_amplitudes(t, current)
    rate = growth_rate(mids, peaks, *EARLY)
    start_peak = first_peak(peaks)
    print(f"first_peak_ma = {start_peak * 1e3:.4f}")
    print(f"growth_per_ms = {rate * 1e-3:.2f}")
    print(f"efold_us = {1e6 / rate:.2f}")
    count, edges = runts(t, logic, 0.6, 1 / xo.F0)
    print(f"ref_logic_edges = {edges}")
    print(f"ref_logic_runts = {count}")
    if edges:
        print(f"ref_logic_first_us = {xo.crossings(t, logic, 0.6, True)[0] * 1e6:.2f}")
    if then:
        then(rate, start_peak)
    reached(t, stop, whole)
    reach, final = startup_time(mids, peaks)
    print(f"startup_us = {reach * 1e6:.1f}")
    print(f"final_peak_ma = {final * 1e3:.4f}")
    return rate, start_peak, reach


def measure_noise(folder, stop):
    t, (current,) = read_raw(folder / "noise.raw", ["i(v.xxtal.xmotional.vstart)"])
    reached(t, stop)
    mids, peaks = xo.cycle_amplitudes(t, current)
    rate = growth_rate(mids, peaks, *NOISE_FIT)
    print(f"noise_first_peak_na = {first_peak(peaks) * 1e9:.4f}")
    print(f"noise_last_peak_na = {peaks[-1] * 1e9:.4f}")
    print(f"noise_growth_per_ms = {rate * 1e-3:.2f}")
    print(f"noise_efold_us = {1e6 / rate:.2f}")
    return rate


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=("startup", "noise"), default="startup")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the rawfiles already in the run folder")
    parser.add_argument("--stop-us", type=float, help="length of the run")
    parser.add_argument("--tolerances", help="ngspice tolerances in place of the case's own")
    parser.add_argument("--steps-per-cycle", type=int, default=xo.STEPS_PER_CYCLE)
    parser.add_argument("--start-share", type=float, default=START_SHARE,
                        help="starting swing of the startup case, as a share of STEADY_PEAK")
    args = parser.parse_args()
    ctx = spice.context()
    folder = ctx["folder"]

    if args.case == "startup":
        stop = STOP if args.stop_us is None else args.stop_us * 1e-6
        print(f"start_share = {args.start_share}")
        if not args.measure_only:
            simulate(ctx, "startup", args.start_share * STEADY_PEAK, stop, args.tolerances,
                     args.steps_per_cycle)
        measure_startup(folder, stop)
        return

    # The noise-level start is simulated only long enough for its growth rate. The
    # time from 1 nA to the 30 % start is computed from that rate, and the 30 % run
    # in its own folder supplies the rest.
    stop = NOISE_STOP if args.stop_us is None else args.stop_us * 1e-6
    spice.run(rneg_deck(ctx), folder, "rneg")
    frequency, (real, imag) = spice.read_wrdata(folder / "rneg.txt", 2)
    rneg = xo.rneg_from_ac(frequency, real, imag)
    ac_rate = small_signal_rate(rneg, xo.RS_TYPICAL, motional_inductance())
    print(f"rneg_typical_ohm = {rneg:.1f}")
    print(f"rneg_efold_us = {1e6 / ac_rate:.2f}")
    if not args.measure_only:
        simulate(ctx, "noise", NOISE_PEAK, stop, args.tolerances, args.steps_per_cycle)
    small_rate = measure_noise(folder, stop)
    startup_folder = folder.parent / "xo-startup"
    print(f"# the rest is read from {startup_folder}", file=sys.stderr)
    times = []

    # The regulator starts to cut gm before the 30 % swing, so the small-signal rate
    # gives the shorter time and the 30 % run's early rate the longer one.
    def to_start(early_rate, start_peak):
        print(f"rate_ratio = {small_rate / early_rate:.3f}")
        times.append(time_to_grow(NOISE_PEAK, start_peak, small_rate))
        times.append(time_to_grow(NOISE_PEAK, start_peak, early_rate))
        print(f"computed_1na_to_start_us = {times[0] * 1e6:.0f}")
        print(f"computed_1na_to_start_at_early_rate_us = {times[1] * 1e6:.0f}")

    _, _, reach = measure_startup(startup_folder, whole=True, then=to_start)
    print(f"noise_startup_us = {(times[0] + reach) * 1e6:.0f}")
    print(f"noise_startup_at_early_rate_us = {(times[1] + reach) * 1e6:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, xo.MeasureError) as error:
        print(f"xo_startup: {error}", file=sys.stderr)
        sys.exit(1)
