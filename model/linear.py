"""Linear phase-domain loop: open and closed loop, bandwidth, peaking, phase margin, noise transfers."""
import dataclasses
import math

import control
import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import search
from .params import RATES

GRID = np.logspace(3, 10, 1401)
_stored = {}


@dataclasses.dataclass
class LinearLoop:
    rate: int
    n: int
    band: int
    vctrl: float
    trim: int
    icp_a: float
    kvco_hz: float
    open_loop: control.TransferFunction
    closed_loop: control.TransferFunction


def stored_band(corner, n):
    """Band that the search stores for modulus n on this corner's table."""
    key = (id(corner), n)
    if key not in _stored or _stored[key][0] is not corner:
        _stored[key] = (corner, search.search(corner, n)[0])
    return _stored[key][1]


def lock_vctrl(corner, band, n):
    """vctrl at which the band runs at n times fref; the table's end if it never does."""
    target = n * corner.fref
    points = corner.points(band)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            vctrl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            corner.table(band, vctrl)
            return vctrl
    points = corner.table(band)
    return points[0][0] if target < points[0][1] else points[-1][0]


def _polynomials(corner, n, icp, kvco):
    """Numerator and denominator of A(s) = Icp*Kvco*Z(s)/(N*s), Kvco in Hz/V.

    The phase detector's Icp/(2 pi) A/rad cancels the 2 pi of Kvco in rad/s/V."""
    r, c, c2 = corner.r_ohm, corner.c_f, corner.c2_f
    series = c * c2 / (c + c2)
    numerator = icp * kvco * np.array([r * c, 1.0])
    denominator = n * (c + c2) * np.array([r * series, 1.0, 0.0, 0.0])
    return numerator, denominator


def loop(corner, rate, band=None, vctrl=0.6, trim=3):
    n = RATES[rate]
    band = stored_band(corner, n) if band is None else band
    icp = corner.icp(trim)
    kvco = corner.kvco(band, vctrl)
    if kvco <= 0:
        raise ValueError(f"band {band} has no tuning gain at {vctrl:.3f} V")
    numerator, denominator = _polynomials(corner, n, icp, kvco)
    open_loop = control.tf(numerator, denominator)
    closed_loop = control.tf(numerator, np.polyadd(denominator, numerator))
    return LinearLoop(rate, n, band, vctrl, trim, icp, kvco, open_loop, closed_loop)


def response(tf, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.polyval(tf.num[0][0], s) / np.polyval(tf.den[0][0], s)


def _dc(tf):
    return abs(response(tf, 1e-3))


def bandwidth_hz(tf):
    """First frequency above the peak at which |H| falls 3 dB under its low-frequency value."""
    level = _dc(tf) / math.sqrt(2)
    magnitude = np.abs(response(tf, GRID))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0:
        raise ValueError("response does not fall 3 dB within 10 GHz")
    k = peak + below[0]
    if k == 0:
        raise ValueError("response is below -3 dB at 1 kHz")
    return brentq(lambda f: abs(response(tf, f)) - level, GRID[k - 1], GRID[k], xtol=1e-6)


def peaking_db(tf):
    magnitude = np.abs(response(tf, GRID))
    k = int(np.argmax(magnitude))
    low, high = math.log(GRID[max(k - 1, 0)]), math.log(GRID[min(k + 1, GRID.size - 1)])
    best = minimize_scalar(lambda x: -abs(response(tf, math.exp(x))), bounds=(low, high),
                           method="bounded", options={"xatol": 1e-9})
    peak = max(-best.fun, magnitude[k])
    return 20 * math.log10(peak / _dc(tf))


def crossover_hz(tf):
    magnitude = np.abs(response(tf, GRID))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("open loop does not cross unity gain between 1 kHz and 10 GHz")
    k = below[0]
    return brentq(lambda f: abs(response(tf, f)) - 1, GRID[k - 1], GRID[k], xtol=1e-6)


def phase_margin_deg(tf):
    return 180 + math.degrees(np.angle(response(tf, crossover_hz(tf))))


def noise_transfer(corner, rate, band=None, vctrl=0.6, trim=3):
    """Transfer functions from each noise source to the output phase in rad.

    reference and divider: input phase (rad); pump: pump current (A); resistor: the filter
    resistor's noise voltage (V); ring: the ring's free-running phase (rad)."""
    linear = loop(corner, rate, band, vctrl, trim)
    numerator = linear.open_loop.num[0][0]
    characteristic = np.polyadd(linear.open_loop.den[0][0], numerator)
    kv = 2 * math.pi * linear.kvco_hz
    n, c, r = linear.n, corner.c_f, corner.r_ohm
    tracking = control.tf(n * numerator, characteristic)
    return {
        "reference": tracking,
        "divider": tracking,
        "pump": control.tf(kv * n * np.array([r * c, 1.0]), characteristic),
        "resistor": control.tf(kv * n * np.array([c, 0.0]), characteristic),
        "ring": control.tf(linear.open_loop.den[0][0], characteristic),
    }
