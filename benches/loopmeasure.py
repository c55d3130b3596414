"""Edge, phase and power measurements of the locked loop."""
import numpy as np

from clock_measure import MeasureError, checked, crossings


def edges(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    return crossings(t, v, level, rising)


def frequency(edges, start, stop):
    """Mean frequency from the rising edges that fall within [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start:.3g} and {stop:.3g} s, 3 needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def phase_errors(ref, fb):
    """fb minus ref for each reference edge, against its nearest feedback edge."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no reference or no feedback edge")
    nearest = np.searchsorted(fb, ref)
    below = fb[np.clip(nearest - 1, 0, fb.size - 1)]
    above = fb[np.clip(nearest, 0, fb.size - 1)]
    return np.where(np.abs(above - ref) < np.abs(below - ref), above - ref, below - ref)


def lock_phase(ref, fb, cycles=20):
    """Largest |t_fb - t_ref| over the last reference cycles."""
    ref = np.asarray(ref, dtype=float)
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} reference edges, {cycles + 1} needed")
    last = ref[-cycles:]
    errors = phase_errors(last, fb)
    period = np.median(np.diff(ref))
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return float(np.max(np.abs(errors)))


def settle_time(ref, fb, bound, start=0.0):
    """Reference edge after which |phase error| stays under bound; inf if never."""
    ref = np.asarray(ref, dtype=float)
    ref = ref[ref >= start]
    errors = np.abs(phase_errors(ref, fb))
    outside = np.nonzero(errors >= bound)[0]
    if outside.size == 0:
        return float(ref[0]) if ref.size else float("inf")
    if outside[-1] == ref.size - 1:
        return float("inf")
    return float(ref[outside[-1] + 1])


def average_power(t, supplies, start, stop):
    """Mean of the sum of v*i over [start, stop]; supplies is a list of (volts, current drawn)."""
    t = np.asarray(t, dtype=float)
    if not supplies:
        raise MeasureError("no supply given")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("averaging window lies outside the waveform")
    power = np.zeros_like(t)
    for volts, current in supplies:
        _, current = checked(t, current)
        power += volts * current
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("averaging window holds under two points")
    return float(np.trapezoid(power[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def cycles_per_reference(ref, ring):
    """Ring cycles within each reference cycle, counted on rising ring edges and interpolated
    at both ends, so that a ring edge that sits on a reference edge is not counted twice."""
    ref = np.asarray(ref, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if ref.size < 2:
        raise MeasureError(f"{ref.size} reference edges, 2 needed")
    if ring.size < 2 or np.any(np.diff(ring) <= 0) or np.any(np.diff(ref) <= 0):
        raise MeasureError("edges must be increasing, with at least two ring edges")
    if ring[0] > ref[0] or ring[-1] < ref[-1]:
        raise MeasureError("ring edges do not cover the reference edges")
    return np.diff(np.interp(ref, ring, np.arange(ring.size, dtype=float)))


def count_error(counts, n):
    """Largest difference of the rounded cycle counts from n."""
    counts = np.asarray(counts, dtype=float)
    if counts.size == 0 or not np.all(np.isfinite(counts)):
        raise MeasureError("no finite cycle count")
    return int(np.max(np.abs(np.rint(counts) - n)))


def correction_sign(start_error, charge, errors, lock=0.0):
    """1 when the pump's net charge opposes the starting phase error and the error, taken
    from the loop's lock phase, shrinks.

    A late feedback edge (positive error) needs charge into the filter, which raises vctrl
    and the ring's frequency."""
    errors = np.asarray(errors, dtype=float)
    offset = start_error - lock
    if not (np.isfinite(offset) and np.isfinite(charge)) or offset == 0:
        raise MeasureError("starting error or charge is not a finite, signed number")
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no phase error to judge")
    return int(charge * offset > 0 and abs(errors[-1] - lock) < abs(offset))


def ripple_spur_dbc(t, v, start, stop, fref, kvco, points_per_cycle=400):
    """Reference spur of a ring tuned by v, from v's component at fref over whole cycles.

    The component is fitted together with a straight line, so that a slow drift of v does
    not count. The sideband of narrowband FM is beta/2 of the carrier, with beta = kvco*A/fref."""
    t, v = checked(t, v)
    cycles = (stop - start) * fref
    whole = int(round(cycles))
    if whole < 1 or abs(cycles - whole) > 0.01:
        raise MeasureError("the window is not a whole number of reference cycles")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the window lies outside the waveform")
    grid = np.linspace(start, stop, whole * points_per_cycle + 1)
    angle = 2 * np.pi * fref * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)
    amplitude = float(np.hypot(fit[2], fit[3]))
    if not amplitude > 1e-9:
        raise MeasureError("no ripple at the reference frequency")
    return float(20 * np.log10(kvco * amplitude / fref / 2))


def model_error_pct(run_ref, run_errors, model_ref, model_errors, start_error):
    """Largest difference between run and model phase errors at the same reference edges,
    in percent of the starting error. Edge times are counted from each one's first edge."""
    run_ref, run_errors = np.asarray(run_ref, dtype=float), np.asarray(run_errors, dtype=float)
    model_ref, model_errors = np.asarray(model_ref, dtype=float), np.asarray(model_errors, dtype=float)
    if run_ref.size < 2 or model_ref.size < 2:
        raise MeasureError("too few edges to compare")
    if run_ref.shape != run_errors.shape or model_ref.shape != model_errors.shape:
        raise MeasureError("edges and errors differ in length")
    if start_error == 0 or not np.isfinite(start_error):
        raise MeasureError("starting error must be finite and not zero")
    run_ref = run_ref - run_ref[0]
    model_ref = model_ref - model_ref[0]
    period = np.median(np.diff(run_ref))
    worst = 0.0
    for time, error in zip(run_ref, run_errors):
        k = int(np.argmin(np.abs(model_ref - time)))
        if abs(model_ref[k] - time) > period / 4:
            if time > model_ref[-1] + period / 4:
                raise MeasureError("the model stops before the run")
            raise MeasureError(f"the model has no edge near {time:.4g} s")
        worst = max(worst, abs(error - model_errors[k]))
    return 100.0 * worst / abs(start_error)
