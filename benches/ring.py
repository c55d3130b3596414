#!/usr/bin/env python3
"""Top of band 31 of ring_vco and the bands that place its range, with vtoi, bias and the
ring's next stages from circuits/ around the cell that signoff gives."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import vco  # noqa: E402

FIXTURES = ("vtoi", "bias", "cml_div2", "cml_to_cmos")
TOP = 31
GAIN_BAND = 25
BANDS = (TOP, GAIN_BAND, 0)
LEVELS = dict(zip(("low", "mid", "high"), vco.WINDOW))

# an extracted ring can run at half its schematic's speed, so a band whose run ends before
# enough cycles runs once more, sized for a ring this much slower than first expected
SLOW_RETRY = 0.5


def ring_nodes(netlist):
    """Every word of the ring_vco subcircuit in a netlist, which holds its node names."""
    blocks = spice.subcircuits(netlist)
    if "ring_vco" not in blocks:
        raise spice.SpiceError("the netlist defines no ring_vco")
    return set(blocks["ring_vco"].lower().split())


def check_probes(netlist):
    """vco's deck probes the ring's tail nodes by their schematic names."""
    missing = sorted({emitter for _, emitter in vco.HBT_NODES} - ring_nodes(netlist))
    if missing:
        raise spice.SpiceError(f"ring_vco has no node {', '.join(missing)}: an extraction names "
                               "its inner nets as the schematic only where LVS matched them")


def measure(context, band, previous, start):
    try:
        return vco.measure_band(context, band, previous, start)
    except ValueError as error:
        guessed = vco.expected(band, previous, vco.controls(context))
        slower = [{"frequency": SLOW_RETRY * frequency} for frequency in guessed]
        print(f"{context['corner']}: band {band} ({error}), run again for "
              f"{SLOW_RETRY:g} of the expected frequency", file=sys.stderr)
        return vco.measure_band(context, band, (band, slower), start)


def sweep(context, start):
    results, previous = {}, None
    for band in BANDS:
        results[band] = measure(context, band, previous, start)
        previous = (band, results[band])
    return results


def figures(results):
    rows = vco.window_rows(results)
    found = {"fmax_ghz": rows[TOP][-1] / 1e9}
    for band in sorted(results):
        for name, frequency in zip(LEVELS, rows[band]):
            found[f"f_band{band}_{name}_ghz"] = frequency / 1e9
    low, _, high = rows[GAIN_BAND]
    found[f"kvco_band{GAIN_BAND}_mhz_per_v"] = (high - low) / (vco.WINDOW[-1] - vco.WINDOW[0]) / 1e6
    return found


def main():
    context = spice.context(FIXTURES)
    check_probes(context["netlist"])
    start = vco.starting_point(context)
    found = figures(sweep(context, start))
    found["cpu_s"] = spice.cpu_seconds()
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
