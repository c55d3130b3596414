"""Edge, duty and division measurements on sampled clock waveforms."""
import numpy as np


class MeasureError(ValueError):
    pass


def checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("time and value must be equal 1-d arrays of at least 3 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level in one direction."""
    t, v = checked(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def _edges(t, v, level, start):
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    return rises[rises >= start], falls[falls >= start]


def duty_pct(t, v, level, start=0.0, min_cycles=3):
    """Mean high time over whole periods, rising edge to rising edge, in percent."""
    rises, falls = _edges(t, v, level, start)
    if rises.size < min_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, need {min_cycles + 1}")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError("rising and falling edges do not alternate")
        highs.append((inside[0] - first) / (second - first))
    return 100.0 * float(np.mean(highs))


def period(t, v, level, start=0.0, min_cycles=3, spread=0.05):
    """Mean period between rising crossings; fails if the periods are uneven."""
    rises, _ = _edges(t, v, level, start)
    if rises.size < min_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, need {min_cycles + 1}")
    periods = np.diff(rises)
    mean = float(np.mean(periods))
    if np.max(np.abs(periods - mean)) > spread * mean:
        raise MeasureError("periods differ by more than the allowed spread")
    return mean


def divides_by(t, v_in, v_out, ratio, level_in, level_out, start=0.0, tolerance=0.02):
    """True when every output period is ratio input periods and edges count out exactly."""
    period_in = period(t, v_in, level_in, start)
    try:
        period_out = period(t, v_out, level_out, start, min_cycles=2)
    except MeasureError:
        return False
    if abs(period_out / period_in - ratio) > tolerance * ratio:
        return False
    rises_in, _ = _edges(t, v_in, level_in, start)
    rises_out, _ = _edges(t, v_out, level_out, start)
    inside = rises_in[(rises_in >= rises_out[0]) & (rises_in < rises_out[-1])]
    return inside.size == ratio * (rises_out.size - 1)


def delay(t, v_in, v_out, level_in, level_out, start=0.0, rising=True):
    """Mean time from each input edge to the next output edge of the same sense."""
    edges_in = crossings(t, v_in, level_in, rising)
    edges_in = edges_in[edges_in >= start]
    edges_out = crossings(t, v_out, level_out, rising)
    delays = []
    for edge in edges_in:
        later = edges_out[edges_out > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 3:
        raise MeasureError("fewer than 3 input edges with a following output edge")
    period_in = period(t, v_in, level_in, start)
    if np.ptp(delays) > 0.1 * period_in:
        raise MeasureError("delay does not settle")
    return float(np.mean(delays))


def transition(t, v, low, high, start=0.0, rising=True):
    """Mean time between the low and high thresholds on rising or falling edges."""
    if not low < high:
        raise MeasureError("low threshold must be below the high one")
    first = crossings(t, v, low if rising else high, rising)
    second = crossings(t, v, high if rising else low, rising)
    first = first[first >= start]
    times = []
    for edge in first:
        later = second[second > edge]
        if later.size:
            times.append(later[0] - edge)
    if len(times) < 3:
        raise MeasureError("fewer than 3 whole transitions")
    return float(np.mean(times))


def swing(t, v, start=0.0):
    """Settled peak-to-peak value after start, 5th to 95th percentile in time.

    Short glitches at the clock edges would otherwise count as swing."""
    t, v = checked(t, v)
    inside = t >= start
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no samples after start")
    times = t[inside]
    values = v[inside]
    weights = np.gradient(times)
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order]) / np.sum(weights)
    low = values[order][np.searchsorted(cumulative, 0.05)]
    high = values[order][min(np.searchsorted(cumulative, 0.95), values.size - 1)]
    return float(high - low)


def edge_count(t, v, low, high, start, stop):
    """Rising edges between start and stop, each counted when v passes high after it was
    last below low, so that a partial swing or a glitch at mid level does not count."""
    t, v = checked(t, v)
    if not low < high:
        raise MeasureError("low threshold must be below the high one")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("the window is not inside the waveform")
    # an edge under way at start counts, as the same edge under way at stop does not
    before = v[(t < start) & ((v <= low) | (v >= high))]
    armed, count = bool(before.size and before[-1] <= low), 0
    for value in v[(t >= start) & (t < stop)]:
        if value <= low:
            armed = True
        elif value >= high and armed:
            count += 1
            armed = False
    return count


def lost_edges(t, v_in, v_out, level_in, low_out, high_out, start, period, cycles):
    """Input edges that give no output edge, or the other way round, over whole periods.

    The window holds exactly `cycles` periods of the input, so a buffer that follows every
    edge counts the same number at its output whatever its delay."""
    stop = start + cycles * period
    found_in = crossings(t, v_in, level_in, True)
    found_in = found_in[(found_in >= start) & (found_in < stop)]
    if found_in.size == 0:
        raise MeasureError("no input edges in the window")
    return abs(found_in.size - edge_count(t, v_out, low_out, high_out, start, stop))
