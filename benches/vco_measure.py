"""Frequency and band-table figures of the ring oscillator."""
import numpy as np


def rising_crossings(time, signal):
    """Times where signal crosses zero upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if time.size < 3 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise ValueError("time or signal is short or not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_cycles(edges):
    """Rising crossings less those within half the median period of the last one kept, such
    as the pair that the start-up kick leaves at t = 0."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        return edges
    shortest = 0.5 * np.median(np.diff(edges))
    kept = [edges[0]]
    for edge in edges[1:]:
        if edge - kept[-1] >= shortest:
            kept.append(edge)
    return np.array(kept)


def frequency(time, signal, start=0.0, cycles=4):
    """Mean frequency over whole cycles after start, from rising zero crossings."""
    edges = rising_crossings(time, signal)
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} rising crossings after start, need {cycles + 1}")
    periods = np.diff(edges)
    if periods.max() > 1.5 * np.median(periods) or periods.min() < 0.5 * np.median(periods):
        raise ValueError("irregular periods, the oscillation is not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _ordered(table):
    """Band rows sorted by band; each row holds f at 0.35, 0.6 and 0.85 V."""
    if len(table) < 2:
        raise ValueError("need at least two bands")
    bands = sorted(table)
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("band numbers are not contiguous")
    rows = np.array([table[band] for band in bands], dtype=float)
    if rows.shape[1] != 3 or not np.all(np.isfinite(rows)) or np.any(rows <= 0):
        raise ValueError("every band needs three positive frequencies")
    if np.any(np.diff(rows[:, 1]) <= 0):
        raise ValueError("frequency at mid control does not rise with band")
    return bands, rows


def overlap_pct(table):
    """Least overlap of adjacent bands across the control window, in percent."""
    _, rows = _ordered(table)
    return float(np.min(100 * (rows[:-1, 2] / rows[1:, 0] - 1)))


def max_step_pct(table):
    """Largest step between adjacent bands at mid control, in percent."""
    _, rows = _ordered(table)
    return float(np.max(100 * (rows[1:, 1] / rows[:-1, 1] - 1)))


def kappa(row, low=0.35, high=0.85):
    """Fractional tuning gain per volt of one band, around its mid frequency."""
    f_low, f_mid, f_high = row
    if not (f_low > 0 and f_mid > 0 and f_high > 0) or high <= low:
        raise ValueError("bad band row")
    return (f_high - f_low) / ((high - low) * f_mid)


def nearest_band(table, target):
    """Band whose mid-control frequency is closest to target on a log scale."""
    bands, rows = _ordered(table)
    return bands[int(np.argmin(np.abs(np.log(rows[:, 1] / target))))]


def lag_deg(time, lead, lag, start=0.0, cycles=4):
    """Mean phase by which lag follows lead, from rising zero crossings, 0 to 360 degrees."""
    lead_edges = rising_crossings(time, lead)
    lag_edges = rising_crossings(time, lag)
    lead_edges = lead_edges[lead_edges >= start]
    if lead_edges.size < cycles + 1:
        raise ValueError(f"{lead_edges.size} rising crossings of lead after start, need {cycles + 1}")
    period = (lead_edges[-1] - lead_edges[0]) / (lead_edges.size - 1)
    phases = []
    for edge in lead_edges[:-1]:
        following = lag_edges[lag_edges > edge]
        if following.size == 0:
            break
        phases.append(360 * ((following[0] - edge) / period % 1.0))
    if len(phases) < cycles:
        raise ValueError("too few crossings of lag")
    return float(np.mean(phases))


def counted_edges(time, signal, hysteresis):
    """Rising zero crossings, each counted only once the signal has been below -hysteresis
    and then rises above +hysteresis, so ripple near zero adds no edges."""
    if not hysteresis > 0:
        raise ValueError("hysteresis must be positive")
    crossings = rising_crossings(time, signal)
    signal = np.asarray(signal, dtype=float)
    time = np.asarray(time, dtype=float)
    state = np.where(signal > hysteresis, 1, np.where(signal < -hysteresis, -1, 0))
    decided = np.nonzero(state)[0]
    changes = np.nonzero((state[decided[:-1]] < 0) & (state[decided[1:]] > 0))[0]
    edges = []
    for low, high in zip(decided[changes], decided[changes + 1]):
        inside = crossings[(crossings > time[low]) & (crossings <= time[high])]
        edges.append(inside[-1])
    return np.array(edges)


def division_error(time, clock, divided, ratio=2, start=0.0, hysteresis=0.05):
    """Clock cycles over ratio less divided cycles, as a magnitude, counted between the first
    and last divided edges after start; with fewer than two divided edges, over every clock
    cycle after start."""
    clock_edges = counted_edges(time, clock, hysteresis)
    clock_edges = clock_edges[clock_edges >= start]
    if clock_edges.size < 2 * ratio + 1:
        raise ValueError(f"{clock_edges.size} clock edges after start, need {2 * ratio + 1}")
    divided_edges = counted_edges(time, divided, hysteresis)
    divided_edges = divided_edges[(divided_edges >= clock_edges[0])
                                  & (divided_edges <= clock_edges[-1])]
    if divided_edges.size < 2:
        return (clock_edges.size - 1) / ratio
    phase = np.interp(divided_edges[[0, -1]], clock_edges, np.arange(clock_edges.size))
    cycles = round(float(phase[1] - phase[0]))
    return abs(cycles / ratio - (divided_edges.size - 1))
