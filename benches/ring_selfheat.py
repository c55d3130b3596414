#!/usr/bin/env python3
"""Ring frequency with the ring's HBTs self-heating (selft=1) against selft=0, at 0.6 V control."""
import argparse
import re
import resource
import sys

import numpy as np

import ring
import spice
import vco
import vco_measure

CONTROL = 0.6
BANDS = (31, 25, 0)
SELFT = (0, 1)

# The HBT thermal time constant is near 5 ns (rth 11 kK/W, cth 0.43 pJ/K at Nx=1), so
# each run settles for several of them and the frequency is taken over the cycles after.
SETTLED = 18e-9
CYCLES = 6
SLOWEST = 0.5
LIMIT_PCT = 2.0


def with_selft(netlist, value):
    """The netlist with selft set to value on every HBT of ring_vco and nowhere else, and
    the names of those HBTs."""
    blocks = spice.subcircuits(netlist)
    if "ring_vco" not in blocks:
        raise spice.SpiceError("the netlist defines no ring_vco")
    block = blocks["ring_vco"]
    lines, names = [], []
    for line in block.splitlines():
        if not line.startswith("*") and re.search(r"\bselft=\d\b", line, flags=re.I):
            names.append(line.split()[0].lower())
            line = re.sub(r"\bselft=\d\b", f"selft={value}", line, flags=re.I)
        lines.append(line)
    if not names:
        raise spice.SpiceError("ring_vco sets selft on no HBT")
    return netlist.replace(block, "\n".join(lines)), names


def thermal_nodes(names):
    """Each HBT's thermal node in the deck, whose voltage is its temperature rise in K."""
    return [f"v(xring.{name}.t)" for name in names]


def stop_time(frequency):
    """Settling time and room for CYCLES and two more of a ring SLOWEST times as fast as expected."""
    return SETTLED + (CYCLES + 2) / (SLOWEST * frequency)


def runs(band, frequency, longest, heat=()):
    step = min(longest, 1 / (vco.STEPS_PER_CYCLE * vco.FASTER * frequency))
    text = (f"alter vctl dc={CONTROL}\ntran {step:.4g} {stop_time(frequency):.4g}\n"
            f"wrdata band{band}.txt {vco.PROBES}")
    if heat:
        text = f"save {' '.join(heat)}\n{text}\nwrdata heat{band}.txt {' '.join(heat)}"
    return text


def run_band(context, band, frequency, start, heat=()):
    """One band at CONTROL; a run that stalls on its time step is made again at a shorter one."""
    steps = (vco.LONGEST_STEP, *vco.RETRY_STEPS)
    for attempt, longest in enumerate(steps):
        name = f"band{band}" if attempt == 0 else f"band{band}_retry{attempt}"
        try:
            spice.run(vco.deck(context, band, runs(band, frequency, longest, heat), start=start),
                      context["folder"], name)
            return
        except spice.SpiceError as error:
            if not vco.stalled(error, context["folder"] / f"{name}.log") or attempt == len(steps) - 1:
                raise
            print(f"band {band} stalled at {longest * 1e12:.0f} ps steps", file=sys.stderr)


def settled_frequency(time, signal):
    """Mean frequency over the last CYCLES whole cycles after SETTLED."""
    edges = vco_measure.rising_crossings(time, signal)
    edges = edges[edges >= SETTLED]
    if edges.size < CYCLES + 1:
        raise ValueError(f"{edges.size} ring edges after {SETTLED * 1e9:g} ns, the ring does not run")
    return vco_measure.frequency(time, signal, start=edges[-CYCLES - 1], cycles=CYCLES)


def temperature_rise(time, rises):
    """Largest mean temperature rise of the HBTs after SETTLED, in K."""
    settled = time >= SETTLED
    if not settled.any() or not all(np.all(np.isfinite(rise)) for rise in rises):
        raise ValueError("no temperature after the settling time")
    return max(float(np.mean(rise[settled])) for rise in rises)


def change_pct(cool, heated):
    if not (cool > 0 and heated > 0):
        raise ValueError("no frequency to compare")
    return 100 * (heated / cool - 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", type=int, nargs="+", default=list(BANDS))
    args = parser.parse_args()

    base = spice.context(ring.FIXTURES)
    ring.check_probes(base["netlist"])
    start = vco.starting_point(base)
    print(f"corner = {base['corner']}")

    found = {}
    for value in SELFT:
        netlist, names = with_selft(base["netlist"], value)
        context = base | {"netlist": netlist, "folder": base["folder"] / f"selft{value}"}
        context["folder"].mkdir(parents=True, exist_ok=True)
        print(f"selft{value}_hbts = {len(names)}")
        heat = thermal_nodes(names) if value else ()
        for band in args.bands:
            run_band(context, band, vco.guess(band), start, heat)
            time, columns = spice.read_wrdata(context["folder"] / f"band{band}.txt",
                                              4 + len(vco.HBT_NODES))
            found[value, band] = settled_frequency(time, columns[0])
            print(f"f_band{band}_selft{value}_ghz = {found[value, band] / 1e9:.4f}")
            if heat:
                time, rises = spice.read_wrdata(context["folder"] / f"heat{band}.txt", len(heat))
                print(f"band{band}_hbt_rise_max_k = {temperature_rise(time, rises):.2f}")

    worst = 0.0
    for band in args.bands:
        change = change_pct(found[0, band], found[1, band])
        worst = max(worst, abs(change))
        print(f"selfheat_band{band}_pct = {change:+.3f}")
    print(f"selfheat_worst_pct = {worst:.3f}")
    print(f"within_{LIMIT_PCT:g}_pct = {worst <= LIMIT_PCT}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"ring_selfheat: {error}", file=sys.stderr)
        sys.exit(1)
