"""Relock after a rate change and cold lock, run on the event-driven loop."""
import math

import numpy as np

from . import search
from .events import Loop
from .linear import lock_vctrl
from .params import RATES

BOUND_S = 100e-12
HOLD_S = 2e-6
SETTLE_BEFORE_S = 3e-6
RUN_AFTER_S = 10e-6
PRESET_CYCLES = 8


def settle_time(times, errors, bound=BOUND_S, hold=HOLD_S):
    """First pair time after which |error| stays under bound to the end of the record.

    Returns inf when the record ends outside the bound or holds less than `hold` after
    settling, because then the loop has not been seen to stay."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise ValueError("settling needs matching records of at least two pairs")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)) or np.any(np.diff(times) <= 0):
        raise ValueError("garbled pair record")
    outside = np.nonzero(np.abs(errors) >= bound)[0]
    settled = times[0] if outside.size == 0 else (math.inf if outside[-1] == times.size - 1 else times[outside[-1] + 1])
    if times[-1] - settled < hold:
        return math.inf
    return float(settled)


def _pairs_after(loop, start):
    pairs = np.array([pair for pair in loop.record if pair[0] >= start], dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1] - pairs[:, 0]


def _next_reference_rise(loop):
    while True:
        at, name, level = loop.next_edge()
        if name == "ref_logic" and level:
            return at


def locked_loop(corner, rate, band, trim=3, seed=1, settle=SETTLE_BEFORE_S):
    """A loop started in lock at rate on band (vctrl at the lock point, edges aligned) and run
    for `settle` so that static offsets from leakage and mismatch have formed."""
    n = RATES[rate]
    loop = Loop(corner, rate=rate, seed=seed)
    loop.set_inputs(band=band, n=n, trim=trim, pfd_en=False)
    first = 1.0 / corner.fref
    loop.reference(False, 0.0)
    loop.reference(True, 0.0, first)
    loop.run_until(0.0)
    loop.place(lock_vctrl(corner, band, n), first)
    loop.set_inputs(pfd_en=True)
    loop.run_until(settle)
    return loop


def relock(corner, start_rate, end_rate, bands, trims=None, preset=False, seed=1, run=RUN_AFTER_S):
    """Time from the rate change to |phase error| under 100 ps for good, in seconds.

    The change loads n and band on a ref_logic rising edge and keeps vctrl; with preset the
    filter is preset for 8 reference cycles with the PFD off first, as after a wake."""
    trims = trims or {rate: 3 for rate in RATES}
    loop = locked_loop(corner, start_rate, bands[start_rate], trims[start_rate], seed)
    change = _next_reference_rise(loop)
    loop.set_inputs(band=bands[end_rate], n=RATES[end_rate], trim=trims[end_rate])
    if preset:
        loop.set_inputs(preset=True, pfd_en=False)
        loop.run_until(change + PRESET_CYCLES / corner.fref - 1e-12)
        _next_reference_rise(loop)
        loop.set_inputs(preset=False, pfd_en=True)
    loop.record.clear()
    loop.run_until(change + run)
    times, errors = _pairs_after(loop, change)
    return settle_time(times, errors) - change, loop


def cold_lock(corner, rate, trims=None, seed=1, run=RUN_AFTER_S):
    """From crystal-ready: the four band searches, then lock at `rate`. Returns the time to
    |phase error| under 100 ps for good, the stored bands and the search results."""
    trims = trims or {r: 3 for r in RATES}
    loop = Loop(corner, rate=rate, seed=seed)
    loop.set_inputs(preset=True, pfd_en=False, pump_off=True)
    start = _next_reference_rise(loop)
    results = {r: search.run(loop, RATES[r]) for r in RATES}
    loop.set_inputs(band=results[rate][0], n=RATES[rate], trim=trims[rate])
    release = _next_reference_rise(loop)
    loop.set_inputs(preset=False, pfd_en=True, pump_off=False)
    loop.record.clear()
    loop.run_until(release + run)
    times, errors = _pairs_after(loop, release)
    return settle_time(times, errors) - start, results
