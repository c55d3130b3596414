#!/usr/bin/env python3
"""Check of the noise method on a known source: a seeded white current into one ring node,
whose accumulated jitter must grow as the ring's impulse sensitivity predicts."""
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

BAND = loop_whole.BAND
NODE = "i_p"

# one-sided density of the injected current, held for HOLD of a cycle at a time
DENSITY = 4e-21
HOLD = 1 / 16
SEED = 1

SETTLE_CYCLES = 30
# Over 400-cycle parts of a 1000-cycle run the ratio read 0.999 to 1.082 (1.051 over the
# whole; typical, extracted ring), so 400 cycles leave it well inside its row. The run
# without the source only shows the floor, six decades under the growth, so it runs 250.
CYCLES = 400
FLOOR_CYCLES = 250
STEPS_PER_CYCLE = 100

# increments of the phase are correlated over the cycle or two in which a kick's shift
# settles, so the growth is taken from their autocovariance up to this lag
SPREAD = 3


class CheckError(ValueError):
    pass


def source(period, density=DENSITY, hold=HOLD):
    """A seeded unit gaussian voltage, constant over each hold time, and the current that
    it drives into NODE, whose density below 1/hold is the stated one-sided density."""
    step = hold * period
    sigma = np.sqrt(density / (2 * step))
    lines = (f"vunit unit 0 trrandom(2 {step:.6e} 0 1 0)\n"
             f"binject 0 {NODE} i = {sigma:.6e}*v(unit)")
    return lines, sigma, step


def run_deck(context, period, cycles, with_source, initial):
    """The ring with its loads as the noise estimate has them, started from the `initial`
    lines of the ring's own point and running `cycles` cycles after settling, with or without
    the source. Returns the rising crossings of i_p - i_n, the unit source's waveform and the
    run's statistics."""
    name = "noise_on" if with_source else "noise_off"
    lines = source(period)[0] if with_source else "vunit unit 0 dc 0"
    step = period / STEPS_PER_CYCLE
    start = SETTLE_CYCLES * period
    stop = start + (cycles + 2) * period
    body = f"""{lines}
ikick 0 i_n pulse(0 300u 10p 20p 20p 100p)
{chr(10).join(initial)}
.options method=trap seed={SEED}
.control
save v(i_p) v(i_n) v(unit)
tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}
wrdata {name}.txt v(i_p)-v(i_n) v(unit)
rusage all
.endc"""
    deck = noise.ring_deck(context, BAND, body, noise.ring_instance(context["netlist"]),
                           title=f"ring {name}")
    log = vco.settled(spice.run(deck, context["folder"], name), BAND)
    time, (difference, unit) = spice.read_wrdata(context["folder"] / f"{name}.txt", 2)
    return noise.rising(time, difference), (time, unit), spice.stats(log)


def phases(crossings):
    """Phase of each cycle (rad, positive when late) against a clock of the run's own mean
    period."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 3 or np.any(np.diff(crossings) <= 0):
        raise CheckError("too few crossings, or crossings out of order")
    cycles = np.arange(crossings.size)
    period, offset = np.polyfit(cycles, crossings, 1)
    if np.any(np.abs(np.diff(crossings) / period - 1) > 0.5):
        raise CheckError("a cycle is missing or doubled")
    return 2 * np.pi * (crossings - (offset + period * cycles)) / period, period


def growth(theta, period, spread=SPREAD):
    """Growth of the accumulated phase variance (rad^2/s): the long-run variance of the
    phase increments from cycle to cycle, their autocovariance summed to `spread` cycles."""
    increments = np.diff(np.asarray(theta, dtype=float))
    if increments.size < 50 * (spread + 1):
        raise CheckError(f"{increments.size} cycles are too few")
    if not np.all(np.isfinite(increments)):
        raise CheckError("the phase is not finite")
    increments = increments - increments.mean()
    covariance = [np.mean(increments[:increments.size - lag] * increments[lag:])
                  for lag in range(spread + 1)]
    return float((covariance[0] + 2 * sum(covariance[1:])) / period)


def predicted(coefficients, sigma, step, frequency):
    """Expected growth of the phase variance (rad^2/s) for a held white current of rms sigma
    and hold time step into a node whose sensitivity has these Fourier coefficients (rad/C).
    Each harmonic n of the sensitivity takes the source's density at n times the carrier."""
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.size < 3 or coefficients.size % 2 == 0:
        raise CheckError("the sensitivity needs a0 and pairs of harmonics")
    total = coefficients[0] ** 2
    for n in range(1, (coefficients.size - 1) // 2 + 1):
        power = (coefficients[2 * n - 1] ** 2 + coefficients[2 * n] ** 2) / 2
        total += power * np.sinc(n * frequency * step) ** 2
    return float(sigma ** 2 * step * total)


def realized(coefficients, crossings, unit, sigma, step, points=8):
    """Phase of each cycle (rad, positive when late) that the sensitivity gives for the
    run's own source: each held charge weighted by the sensitivity at the ring's phase,
    averaged over its hold."""
    crossings = np.asarray(crossings, dtype=float)
    time, value = (np.asarray(part, dtype=float) for part in unit)
    first = int(np.ceil(crossings[0] / step))
    last = int(np.floor(crossings[-1] / step))
    if last - first < 2 or time[0] > first * step or time[-1] < last * step:
        raise CheckError("the source's record does not span the crossings")
    holds = np.arange(first, last)
    charge = sigma * step * np.interp((holds + 0.5) * step, time, value)
    inside = (holds[:, None] + (np.arange(points) + 0.5) / points) * step
    cycle = np.searchsorted(crossings, inside, side="right") - 1
    phase = 2 * np.pi * (inside - crossings[cycle]) / (crossings[cycle + 1] - crossings[cycle])
    weight = noise.fourier(coefficients, phase.ravel()).reshape(phase.shape).mean(axis=1)
    shift = np.concatenate([[0.0], np.cumsum(weight * charge)])
    # a positive shift brings the later edges early
    ends = np.searchsorted((np.append(holds, last)) * step, crossings, side="right")
    return -shift[np.clip(ends - 1, 0, shift.size - 1)]


def main():
    context = spice.context()
    # both runs start from the ring's own point: from ngspice's transient fallback the ring's
    # bias filter is not settled, its tails are starved and it decays from the kick
    initial = noise.start_lines(context, BAND)
    time, waves, schedule, _, _ = noise.isf_run(context, BAND, vco.guess(BAND), initial=initial)
    found = noise.isf(time, waves, schedule)
    coefficients = found["coefficients"][NODE]
    crossings = noise.rising(time, waves["i_p"] - waves["i_n"])
    period = float(np.mean(np.diff(crossings[crossings < schedule[0][0]][-8:])))

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        on = pool.submit(run_deck, context, period, CYCLES, True, initial)
        off = pool.submit(run_deck, context, period, FLOOR_CYCLES, False, initial)
        (on_crossings, unit, on_stats), (off_crossings, _, _) = on.result(), off.result()

    theta, period_on = phases(on_crossings)
    theta_off, _ = phases(off_crossings)
    _, sigma, step = source(period)
    expected = predicted(coefficients, sigma, step, 1 / period_on)
    # the sensitivity's phase for the run's own source has the same sampling spread as the
    # run, so their ratio does not wait on the count of cycles as the density's prediction does
    theta_own = realized(coefficients, on_crossings, unit, sigma, step)
    measured = growth(theta, period_on)
    own = growth(theta_own, period_on)
    half = theta.size // 2
    halves = [growth(theta[part], period_on) / growth(theta_own[part], period_on)
              for part in (slice(0, half + 1), slice(half, None))]
    figures = {
        "ring_ghz": 1e-9 / period_on,
        "cycles": theta.size - 1,
        "density_a2_per_hz": DENSITY,
        "isf_rms_rad_per_fc": float(np.sqrt(predicted(coefficients, 1, 1, 0)) * 1e-15),
        "growth_expected_rad2_per_s": expected,
        "growth_measured_rad2_per_s": measured,
        "growth_own_source_rad2_per_s": own,
        "growth_ratio": measured / own,
        "growth_ratio_first_half": halves[0],
        "growth_ratio_second_half": halves[1],
        "growth_ratio_density": measured / expected,
        "own_source_ratio_density": own / expected,
        "floor_ratio": growth(theta_off, period_on) / measured,
        "block_correlation": float(np.corrcoef(np.diff(theta[::8]), np.diff(theta_own[::8]))[0, 1]),
        "isf_residual_pct": 100 * found["residual"],
        "isf_linearity": found["linearity"],
    }
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    figures["points"] = on_stats.get("accepted timepoints", 0.0)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, noise.NoiseError, CheckError, ValueError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
