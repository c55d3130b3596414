#!/usr/bin/env python3
"""Charge pump bench: up and dn currents over the control window, leakage and net charge per cycle."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

WINDOW = (0.35, 0.85)
PERIOD = 20e-9
PULSE = 200e-12
EDGE = 50e-12
PULSE_LEVELS = (0.35, 0.6, 0.85)
TRIMS = (3, 0, 7)


def mismatch_pct(vctrl, up, dn, window=WINDOW):
    """Worst |up - dn| over the window, in percent of their mean."""
    vctrl, up, dn = (np.asarray(x, dtype=float) for x in (vctrl, up, dn))
    if not (vctrl.shape == up.shape == dn.shape) or vctrl.size == 0:
        raise ValueError("sweeps differ in length or are empty")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise ValueError("non-finite current")
    inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
    if not inside.any() or vctrl[inside].min() > window[0] + 1e-6 or vctrl[inside].max() < window[1] - 1e-6:
        raise ValueError("sweep does not cover the control window")
    mean = 0.5 * (up[inside] + dn[inside])
    if np.any(mean <= 0):
        raise ValueError("pump current is not positive in the window")
    return float(np.max(np.abs(up[inside] - dn[inside]) / mean) * 100)


def net_charge(time, current, start, stop):
    """Charge delivered by `current` between start and stop (trapezoid on the simulator's points)."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window outside the waveform")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(current)):
        raise ValueError("garbled waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def cells(context, names):
    """Cell netlist of the run; outside signoff only the named blocks, so a cell under edit elsewhere can't break the bench."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return context["netlist"]
    return "\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in names)


def trim_bits(trim):
    return [(trim >> bit) & 1 for bit in (2, 1, 0)]


def dc_deck(context, vdd):
    lines = [f"* charge pump dc {context['corner']}", context["header"], context["netlist"], """
vdd vdd 0 {vdd}
iib vdd ib 8u
xpump up upb dn dnb trim2 trim1 trim0 ib vctrl vdd 0 charge_pump
vctrl vctrl 0 0.6
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
.control
"""]
    for trim in TRIMS:
        bits = trim_bits(trim)
        for name, bit in zip(("vtrim2", "vtrim1", "vtrim0"), bits):
            lines.append(f"alter {name} {vdd if bit else 0}")
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1)), ("off", (0, 0))):
            lines.append(f"alter vup {vdd if up else 0}")
            lines.append(f"alter vupb {0 if up else vdd}")
            lines.append(f"alter vdn {vdd if dn else 0}")
            lines.append(f"alter vdnb {0 if dn else vdd}")
            lines.append("dc vctrl 0.3 0.9 0.025")
            lines.append(f"wrdata dc_{state}_{trim}.txt i(vctrl)")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def pulse_deck(context, level):
    return f"""* charge pump pulses {context['corner']}
{context['header']}
{context['netlist']}
.param delay=10n
vdd vdd 0 {{vdd}}
iib vdd ib 8u
xpump up upb dn dnb vdd 0 vdd ib vctrl vdd 0 charge_pump
vctrl vctrl 0 {level}
vup upsrc 0 pulse(0 {{vdd}} {{delay}} {EDGE} {EDGE} {PULSE - EDGE} {PERIOD})
vupb upbsrc 0 pulse({{vdd}} 0 {{delay}} {EDGE} {EDGE} {PULSE - EDGE} {PERIOD})
vdn dnsrc 0 pulse(0 {{vdd}} {{delay}} {EDGE} {EDGE} {PULSE - EDGE} {PERIOD})
vdnb dnbsrc 0 pulse({{vdd}} 0 {{delay}} {EDGE} {EDGE} {PULSE - EDGE} {PERIOD})
rup upsrc up 100
rupb upbsrc upb 100
rdn dnsrc dn 100
rdnb dnbsrc dnb 100
.options method=trap
.control
tran 5p 90n 0 10p
wrdata pulse.txt i(vctrl)
.endc
.end
"""


def main():
    context = spice.context()
    context["netlist"] = cells(context, ["charge_pump"])
    folder = context["folder"] / "charge_pump"
    vdd = spice.corner(context["corner"])["vdd"]
    spice.run(dc_deck(context, vdd), folder, "dc")

    figures = {}
    for trim in TRIMS:
        vctrl, (up,) = spice.read_wrdata(folder / f"dc_up_{trim}.txt", 1)
        _, (dn,) = spice.read_wrdata(folder / f"dc_dn_{trim}.txt", 1)
        dn = -dn
        inside = (vctrl >= WINDOW[0] - 1e-9) & (vctrl <= WINDOW[1] + 1e-9)
        suffix = "" if trim == 3 else f"_trim{trim}"
        figures[f"icp_up_ua{suffix}"] = float(np.interp(0.6, vctrl, up) * 1e6)
        figures[f"icp_dn_ua{suffix}"] = float(np.interp(0.6, vctrl, dn) * 1e6)
        figures[f"mismatch_pct{suffix}"] = mismatch_pct(vctrl, up, dn)
        if trim == 3:
            _, (off,) = spice.read_wrdata(folder / f"dc_off_{trim}.txt", 1)
            figures["leakage_na"] = float(np.max(np.abs(off[inside])) * 1e9)
            figures["icp_up_min_ua"] = float(up[inside].min() * 1e6)
            figures["icp_dn_min_ua"] = float(dn[inside].min() * 1e6)

    for level in PULSE_LEVELS:
        tag = f"pulse_{int(round(level * 100))}"
        spice.run(pulse_deck(context, level), folder / tag, tag)
        time, (current,) = spice.read_wrdata(folder / tag / "pulse.txt", 1)
        start = 10e-9 + 3 * PERIOD - PERIOD / 2
        figures[f"net_charge_fc_{int(round(level * 100)):03d}"] = net_charge(time, current, start, start + PERIOD) * 1e15

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    except (spice.SpiceError, ValueError) as error:
        print(f"charge_pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
