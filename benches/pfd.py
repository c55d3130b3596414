#!/usr/bin/env python3
"""PFD bench: up minus dn width against phase offset, reset pulse and dead zone."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

PERIOD = 20e-9
EDGE = 50e-12
START = 5e-9
OFFSETS_PS = (-2000, -1000, -500, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 500, 1000, 2000)
# Every cycle ends in a reset, so one cycle an offset stands for itself. At slow, one cycle
# an offset against two: reset 243.9 ps both, dead zone 2.187 against 2.113 ps, gain and
# crossings the same to 0.1%, and 67 against 132 s of CPU.
CYCLES_EACH = 1
SMALL_PS = 100


def cells(context, names):
    """Cell netlist of the run; outside signoff only the named blocks, so a cell under edit elsewhere can't break the bench."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return context["netlist"]
    return "\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in names)


def high_time(time, value, threshold, start, stop):
    """Time that `value` spends above threshold between start and stop, crossings interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window outside the waveform")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(value)):
        raise ValueError("garbled waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value) - threshold
    total = 0.0
    for k in range(grid.size - 1):
        a, b, dt = level[k], level[k + 1], grid[k + 1] - grid[k]
        if a >= 0 and b >= 0:
            total += dt
        elif a > 0 or b > 0:
            total += dt * max(a, b) / (abs(a) + abs(b))
    return total


def phase_response(offsets, up_minus_dn, small=SMALL_PS * 1e-12):
    """Gain, linearity error and dead zone of a PFD transfer sampled at `offsets` (seconds)."""
    offsets, out = np.asarray(offsets, dtype=float), np.asarray(up_minus_dn, dtype=float)
    if offsets.size < 4 or offsets.shape != out.shape or not np.all(np.isfinite(out)):
        raise ValueError("transfer needs at least four finite points")
    if not (offsets.min() < 0 < offsets.max()):
        raise ValueError("offsets must span zero")
    gain, intercept = np.polyfit(offsets, out, 1)
    if gain <= 0:
        raise ValueError("pfd output does not rise with phase")
    linearity = float(np.max(np.abs(out - (gain * offsets + intercept))))
    near = (np.abs(offsets) <= small) & (offsets != 0)
    lost = np.abs(offsets[near]) - np.sign(offsets[near]) * (out[near] - intercept) / gain
    deadzone = float(max(0.0, lost.max())) if near.any() else float("nan")
    return {"gain": float(gain), "offset": float(intercept), "linearity": linearity, "deadzone": deadzone}


def fb_edges(offsets):
    """Rising edge times of fb, each offset held for CYCLES_EACH reference cycles."""
    edges = []
    for k, offset in enumerate(offsets):
        for cycle in range(CYCLES_EACH):
            edges.append(START + (k * CYCLES_EACH + cycle + 1) * PERIOD + offset)
    return edges


def pwl_clock(rises, vdd):
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise:.6e} 0")
        points.append(f"{rise + EDGE:.6e} {vdd}")
        points.append(f"{rise + PERIOD / 2:.6e} {vdd}")
        points.append(f"{rise + PERIOD / 2 + EDGE:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def deck(context, vdd, offsets):
    cycles = len(offsets) * CYCLES_EACH + 1
    ref = [START + (k + 1) * PERIOD for k in range(cycles - 1)]
    stop = START + cycles * PERIOD
    return f"""* pfd transfer {context['corner']}
{context['header']}
{context['netlist']}
vdd vdd 0 {{vdd}}
vref refsrc 0 {pwl_clock(ref, vdd)}
vfb fbsrc 0 {pwl_clock(fb_edges(offsets), vdd)}
ven ensrc 0 pwl(0 0 2n 0 2.05n {{vdd}})
rref refsrc ref 100
rfb fbsrc fb 100
ren ensrc en 100
xpfd ref fb en 0 up upb dn dnb vdd 0 pfd
iib vdd ib 8u
xpump up upb dn dnb 0 vdd vdd ib vctrl vdd 0 charge_pump
vctrl vctrl 0 0.6
.options method=trap
.control
tran 2p {stop:.6e} 0 10p
wrdata pfd.txt v(up) v(dn) v(upb) v(dnb)
.endc
.end
"""


def main():
    context = spice.context()
    context["netlist"] = cells(context, ["pfd", "charge_pump"])
    vdd = spice.corner(context["corner"])["vdd"]
    folder = context["folder"] / "pfd"
    offsets = [p * 1e-12 for p in OFFSETS_PS]
    spice.run(deck(context, vdd, offsets), folder, "pfd")
    time, (up, dn, upb, dnb) = spice.read_wrdata(folder / "pfd.txt", 4)

    out, widths_up, widths_dn = [], [], []
    for k, offset in enumerate(offsets):
        start = START + (k * CYCLES_EACH + CYCLES_EACH) * PERIOD - PERIOD / 2
        width_up = high_time(time, up, vdd / 2, start, start + PERIOD)
        width_dn = high_time(time, dn, vdd / 2, start, start + PERIOD)
        widths_up.append(width_up)
        widths_dn.append(width_dn)
        out.append(width_up - width_dn)
    response = phase_response(offsets, out)
    zero = offsets.index(0.0)
    cross_up = crossing_level(time, up, upb)
    print(f"reset_ps = {0.5 * (widths_up[zero] + widths_dn[zero]) * 1e12:.4g}")
    print(f"deadzone_ps = {response['deadzone'] * 1e12:.4g}")
    print(f"gain = {response['gain']:.4g}")
    print(f"offset_ps = {response['offset'] * 1e12:.4g}")
    print(f"linearity_ps = {response['linearity'] * 1e12:.4g}")
    print(f"crossing_up_v = {cross_up:.4g}")
    print(f"crossing_dn_v = {crossing_level(time, dn, dnb):.4g}")


def crossing_level(time, true, complement):
    """Mean voltage at which a true and complement pair cross."""
    difference = np.asarray(true) - np.asarray(complement)
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if index.size == 0:
        raise ValueError("pair never crosses")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    levels = true[index] + fraction * (true[index + 1] - true[index])
    return float(np.mean(levels))


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    except (spice.SpiceError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
