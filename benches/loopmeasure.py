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
