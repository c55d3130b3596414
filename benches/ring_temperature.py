#!/usr/bin/env python3
"""Frequency of one band at a fixed control voltage from -40 to 125 C at each process corner,
with the ring's real loads and bias, and its tuning gain across the control window."""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import vco_measure  # noqa: E402

# band 25, near 1.6 GHz at 0.6 V at typical
BAND = 25
TEMPERATURES = (-40, 27, 125)
CORNERS = ("typical", "slow", "fast")
DRIFT_LIMIT_PCT = 6.0
STEPS = (60, 90)

# the hot operating points of the stepped start converge only with these
HOT_OPTIONS = " gmin=1e-11 itl1=1000"


def drift_pct(frequencies):
    """Largest less smallest frequency over the temperatures, in percent of the 27 C one.
    frequencies maps a temperature to a frequency."""
    if 27 not in frequencies or len(frequencies) < 2:
        raise ValueError("the drift needs 27 C and at least one other temperature")
    values = list(frequencies.values())
    if not all(value > 0 for value in values):
        raise ValueError("every frequency must be positive")
    return 100 * (max(values) - min(values)) / frequencies[27]


def at_temperature(context, temp, name):
    found = dict(context)
    found["header"], count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", context["header"])
    if count != 1:
        raise spice.SpiceError("the corner header has no single .temp line")
    found["folder"] = context["folder"] / name
    return found


def stepped_start(context, temp, guesses):
    """.nodeset lines of the operating point at temp, solved from guesses of a cooler one."""
    here = at_temperature(context, temp, f"step{temp}")
    text = vco.deck(here, BAND, "save all\nop\nprint all", start=guesses)
    text = text.replace(" gminsteps=0", HOT_OPTIONS)
    solved = loop_whole.node_voltages(spice.run(text, here["folder"], "step"))
    if not solved:
        raise spice.SpiceError(f"no operating point at {temp} C")
    return [f".nodeset v({node})={value:.9g}" for node, value in solved.items()]


def start(context, temp):
    """The staged operating point at temp. Where the staged solve fails (125 C), the point
    is stepped up from 27 C through STEPS."""
    try:
        return vco.starting_point(at_temperature(context, temp, "start"), BAND)
    except spice.SpiceError:
        if temp <= 27:
            raise
    guesses = vco.starting_point(at_temperature(context, 27, "start"), BAND)
    for step in [*STEPS, temp]:
        guesses = stepped_start(context, step, guesses)
    return guesses


def measure(context, temp):
    """Band BAND across the control window at one temperature, {level: frequency}."""
    here = at_temperature(context, temp, f"t{temp}")
    begin = start(context, temp)
    frequencies = vco.expected(BAND, None, vco.WINDOW)
    # the transient's own operating point needs gmin stepping at 125 C, and a run that
    # stalls on its time step (fast at 125 C) runs again at the vco bench's shorter steps
    steps = (vco.LONGEST_STEP, *vco.RETRY_STEPS)
    for attempt, longest in enumerate(steps):
        text = vco.deck(here, BAND, vco.band_runs(BAND, vco.WINDOW, frequencies, longest), start=begin)
        name = f"band{BAND}" if attempt == 0 else f"band{BAND}_retry{attempt}"
        try:
            spice.run(text.replace(" gminsteps=0", HOT_OPTIONS if temp > 27 else ""), here["folder"], name)
            break
        except spice.SpiceError as error:
            if not vco.stalled(error, here["folder"] / f"{name}.log") or attempt == len(steps) - 1:
                raise
    vddh = vco.parameter(here, "vddh")
    return {level: vco.measure_point(here["folder"] / f"band{BAND}_{index}.txt", vddh)["frequency"]
            for index, level in enumerate(vco.WINDOW)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    corners = parser.parse_args().corner or CORNERS
    folder = pathlib.Path(os.environ.get("RUN_DIR", ROOT / "build" / "runs" / "ring-temperature"))
    failed = []
    for corner in corners:
        os.environ["CORNER"] = corner
        context = spice.context() | {"folder": folder / corner}
        rows = {temp: measure(context, temp) for temp in TEMPERATURES}
        middle = {temp: row[0.6] for temp, row in rows.items()}
        drift = drift_pct(middle)
        for temp, row in rows.items():
            kappa = vco_measure.kappa(tuple(row[level] for level in vco.WINDOW))
            print(f"{corner}_{temp}_f_ghz = {row[0.6] / 1e9:.4g}")
            print(f"{corner}_{temp}_kappa_per_v = {kappa:.4g}")
        print(f"{corner}_drift_pct = {drift:.4g}")
        if drift > DRIFT_LIMIT_PCT:
            failed.append(corner)
    if failed:
        print(f"drift over {DRIFT_LIMIT_PCT:g}% at {', '.join(failed)}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"ring temperature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
