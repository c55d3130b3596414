#!/usr/bin/env python3
"""Band table, range, tuning gain and divider count of vtoi with ring_vco, loaded and biased
as in the top level."""
import concurrent.futures
import csv
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import run_label  # noqa: E402
import spice  # noqa: E402
import vco_measure  # noqa: E402

WINDOW = (0.35, 0.6, 0.85)
BANDS = range(32)
TARGET = 1.6e9
# one skipped and four measured cycles a level, four being the least that the divider count
# takes (five ring edges after the start). Against two skipped and six measured, bands 0, 8,
# 16, 24 and 31 moved by at most 0.088% at any level (fast, band 31 at vdd).
SKIP = 1
CYCLES = 4
# bands interleaved over this many ngspice processes, a fixed count so that every run
# splits the same way
PARTS = 4
STEPS_PER_CYCLE = 50

# steps above about 12 ps end in "timestep too small" on a ring hbt once the real loads are
# in, whatever the ring's period, so every run keeps under this one
LONGEST_STEP = 10e-12
# and at 10 ps an hbt can still stall at one band and level (band 15 at 0.85 V at fast after
# the re-centring); such a band runs again at each of these steps in turn
RETRY_STEPS = (8e-12, 5e-12)
HYSTERESIS = 0.05

# at slow the direct solve of every operating point fails after 100 iterations that cost as
# much as the source stepping which then finds it, so where the starting band's does, the
# sweep's runs go straight to source stepping
NO_DIRECT = ".options noopiter"
# A deck above HOT is solved at its own temperature first, as at slow and 125 C. Some find
# no operating point there (typical at 125 C, and fast at 125 C with the low supply), not
# even from their own solution as a nodeset. Their start is solved at 27 C and marked SWEPT,
# and each of their runs is started from it swept up in temperature by a dc sweep, whose last
# point is given as .ic, with gmin stepping for the transient's own operating point.
ROOM = 27.0
HOT = 60.0
TEMPERATURE_STEP = 7.0
SWEPT = "* solved at 27 C, each run swept up in temperature"

# run length and step are sized from the expected frequency, with room for a ring this much
# slower or faster than expected
SLOWER = 0.85
FASTER = 1.15

# collector and emitter nodes of every ring hbt
HBT_NODES = [("i_p", "tail_i"), ("i_n", "tail_i"), ("i_n", "latch_i"), ("i_p", "latch_i"),
             ("q_n", "tail_q"), ("q_p", "tail_q"), ("q_n", "latch_q"), ("q_p", "latch_q")]
VCE = " ".join(f"v({c})-v(xring.{e})" for c, e in HBT_NODES)
PROBES = f"v(i_p)-v(i_n) v(d2_p)-v(d2_n) i(vh) v(i_p) {VCE}"
SAVED = " ".join(f"v({node})" for node in ["i_p", "i_n", "q_p", "q_n", "d2_p", "d2_n"]
                 + sorted({f"xring.{e}" for _, e in HBT_NODES}))

# top level's wire estimates on the nets that this bench contains
WIRES = {"vctrl": "30f", "tune_p": "10f", "tune_n": "10f", "ib_tail": "10f", "i_p": "15f", "i_n": "15f",
         "q_p": "15f", "q_n": "15f", "d2_p": "10f", "d2_n": "10f", "d4_p": "10f", "d4_n": "10f",
         "div4_clk": "15f", "vref": "20f"}

LOADS = """
* ck buffers, each output loaded with 100 fF
xck0 i_p i_n ib_buf0 en ck0 vddh_load vdd 0 cml_to_cmos
xck180 i_n i_p ib_buf1 en ck180 vddh_load vdd 0 cml_to_cmos
xck90 q_p q_n ib_buf2 en ck90 vddh_load vdd 0 cml_to_cmos
xck270 q_n q_p ib_buf3 en ck270 vddh_load vdd 0 cml_to_cmos
xcl0 ck0 0 cap_cmim w=8.16u l=8.16u
xcl180 ck180 0 cap_cmim w=8.16u l=8.16u
xcl90 ck90 0 cap_cmim w=8.16u l=8.16u
xcl270 ck270 0 cap_cmim w=8.16u l=8.16u

* feedback divider up to div4_clk, and the q-side dummy
xdiv1 i_p i_n ib_div1 en d2_p d2_n vddh_load 0 cml_div2
xdiv2 d2_p d2_n ib_div2 en d4_p d4_n vddh_load 0 cml_div2
xdiv4buf d4_p d4_n ib_buf4 en div4_clk vddh_load vdd 0 cml_to_cmos
xdummy q_p q_n ib_div3 en dummy_p dummy_n vddh_load 0 cml_div2

* bias, with the pump's input as a diode
xbias bias_en vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4
+ vddh_load vdd 0 bias
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u
"""


def guess(band):
    """Typical mid-control frequency of a band, only to size the first run of a sweep."""
    return 1 / (0.469e-9 + 0.0275e-9 * (31 - band))


def parameter(context, name):
    for line in context["header"].splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == name:
            return float(words[2])
    raise spice.SpiceError(f"no {name} in the corner header")


def controls(context):
    return (0.0, *WINDOW, parameter(context, "vdd"))


def deck(context, band, runs, enable="{vddh}", start=(), saved=True, gmin_steps=False):
    # band bits and enables are static 2.5 V levels, as level_up gives them, through 1 kOhm;
    # level_up itself is left out because it adds a fifth to the cost of every point
    levels = {f"band{bit}": "{vddh}" if band >> bit & 1 else "0" for bit in range(5)}
    levels |= {"en": enable, "bias_en": "{vddh}"}
    sources = "\n".join(f"v{name} {name}_source 0 {level}\nr{name} {name}_source {name} 1k"
                        for name, level in levels.items())
    wires = "\n".join(f"xw_{node} {node} 0 cparasitic c={value}" for node, value in WIRES.items())
    # gmin stepping fails on this deck and then source stepping finds the point; skipping
    # straight to source stepping cuts each operating point from about 4 s to under 1 s
    return f"""* vco band {band}
{context['header']}
{context['netlist']}
vh vddh 0 {{vddh}}
vl vddh_load 0 {{vddh}}
vd vdd 0 {{vdd}}
{sources}
vctl control_source 0 dc 0.6
rctl control_source vctrl 1k
xvtoi vctrl en ib_vco tune_p tune_n vdd vddh 0 vtoi
xring tune_p tune_n ib_tail band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh 0 ring_vco
{LOADS}
{wires}
ikick i_n 0 pulse(0 300u 10p 20p 20p 100p)
.options method=trap{'' if gmin_steps else ' gminsteps=0'}
{chr(10).join(start)}
.control
{f'save {SAVED} i(vh) i(vctl)' if saved else ''}
{runs}
.endc
.end
"""


def expected(band, previous, levels):
    """Expected frequency at each control level: the previous band's measurement scaled by
    guess(), or for the first band guess() with a wide margin."""
    if previous is None:
        return [0.8 * guess(band) * max(0.6, 1 + 0.4 * (level - 0.6)) for level in levels]
    last_band, last_points = previous
    return [point["frequency"] * guess(band) / guess(last_band) for point in last_points]


def band_runs(band, levels, frequencies, longest=LONGEST_STEP, indices=None):
    runs = []
    indices = range(len(levels)) if indices is None else indices
    for index, level, frequency in zip(indices, levels, frequencies):
        step = min(longest, 1 / (STEPS_PER_CYCLE * FASTER * frequency))
        stop = (SKIP + CYCLES + 1) / (SLOWER * frequency)
        runs.append(f"alter vctl dc={level}\ntran {step:.4g} {stop:.4g}\n"
                    f"wrdata band{band}_{index}.txt {PROBES}")
    return "\n".join(runs)


def measure_point(path, vddh):
    time, columns = spice.read_wrdata(path, 4 + len(HBT_NODES))
    ring, divided, supply_current, output = columns[:4]
    # the kick can leave a rising crossing or two within a few ps of zero at fast, so the
    # skipped cycles are counted on edges with hysteresis
    edges = vco_measure.counted_edges(time, ring, HYSTERESIS)
    if edges.size <= SKIP:
        raise ValueError(f"{path.name}: {edges.size} ring edges, the ring does not run")
    start = edges[SKIP]
    settled = time >= start
    return {
        "frequency": vco_measure.frequency(time, ring, start=start, cycles=CYCLES),
        "count_error": vco_measure.division_error(time, ring, divided, 2, start, HYSTERESIS),
        "power": -float(np.mean(supply_current[settled])) * vddh,
        "swing": float(np.ptp(output[settled])),
        "high_drop": vddh - float(np.max(output[settled])),
        "vce": max(float(np.max(column)) for column in columns[4:]),
    }


def temperature(header):
    """Temperature of a corner header in C; ngspice runs at 27 C without a .temp line."""
    found = re.findall(r"^\.temp\s+([-+.\deE]+)\s*$", header, flags=re.M | re.I)
    if len(found) > 1:
        raise spice.SpiceError("the corner header sets its temperature twice")
    return float(found[0]) if found else ROOM


def at_temperature(context, degrees):
    """The context with its header's temperature set to degrees."""
    line = f".temp {degrees:g}"
    header = context["header"]
    if re.search(r"^\.temp\s", header, flags=re.M | re.I):
        header = re.sub(r"^\.temp\s.*$", line, header, flags=re.M | re.I)
    else:
        header = header.rstrip("\n") + "\n" + line + "\n"
    return dict(context, header=header)


def hot(context):
    return temperature(context["header"]) > HOT


def starting_point(context, band=16):
    """Node voltages of one band at 0.6 V, as .nodeset lines for every run of the sweep,
    followed by NO_DIRECT where the direct solve fails from them. A deck above HOT whose own
    point is not found gets the 27 C solution followed by SWEPT instead.

    Source stepping alone fails on this deck at slow and at some bands at fast, so the point
    is solved once in stages (bias as a stand-in, then bias alone, then the whole deck, with
    gmin stepping allowed) and every later operating point starts from it."""
    if not hot(context):
        return solved_start(context, band)
    try:
        return solved_start(context, band)
    except spice.SpiceError:
        # the reason stays in the start's logs, because a caller reads "failed" on stderr
        # as a failed bench
        print(f"{context['corner']}: no operating point of its own at "
              f"{temperature(context['header']):g} C, every run is swept up from {ROOM:g} C",
              file=sys.stderr)
    return solved_start(at_temperature(context, ROOM), band, "vco_start_room", direct=False) + [SWEPT]


def solved_start(context, band, name="vco_start", direct=True):
    text = deck(context, band, "op").replace(" gminsteps=0", "")
    solved = loop_whole.with_operating_point(context, text, context["netlist"],
                                             context["folder"], name, "xbias.")
    nodeset = [line for line in solved.splitlines() if line.startswith(".nodeset")]
    if not direct:
        return nodeset

    log = spice.run(deck(context, band, "op", start=nodeset), context["folder"], f"{name}_direct")
    if "source stepping" in log.lower():
        return nodeset + [NO_DIRECT]
    return nodeset


def swept(start):
    """Whether the start lines ask for every run to be swept up in temperature."""
    return SWEPT in start


def unsolved(error, log):
    """Whether a failed run found no operating point, from the error or the run's log."""
    text = (str(error) + (log.read_text() if log.exists() else "")).lower()
    return "source stepping failed" in text or "operating point could not" in text


def temperature_sweep(target):
    """Start, stop and step of a dc sweep of temperature from ROOM to target."""
    steps = max(1, math.ceil(abs(target - ROOM) / TEMPERATURE_STEP))
    return ROOM, target, (target - ROOM) / steps


def last_point(path, target):
    """Node voltages at the last point of an ascii raw file of a temperature sweep, which
    must have reached target."""
    path = pathlib.Path(path)
    names, data = spice.read_ascii_raw(path)
    if names[0] != "temp-sweep":
        raise spice.SpiceError(f"{path.name}: not a sweep of temperature")
    last = data[-1]
    if abs(last[0] - target) > 1e-6 * max(1.0, abs(target)):
        raise spice.SpiceError(f"{path.name}: the sweep stopped at {last[0]:g} C, not {target:g} C")
    if not np.all(np.isfinite(last)):
        raise spice.SpiceError(f"{path.name}: the last point is not finite")
    return {name[2:-1]: float(value) for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name}


def swept_points(context, band, levels, start, enable="{vddh}", name=None):
    """Node voltages of the band at each control level at the deck's temperature, each swept
    up from the 27 C solution, as .ic lines for each level's own run."""
    name = name or f"vco_band{band}_sweep"
    target = temperature(context["header"])
    low, high, step = temperature_sweep(target)
    commands = ["set filetype=ascii"]
    for index, level in enumerate(levels):
        commands += [f"alter vctl dc={level}", f"dc temp {low:g} {high:.9g} {step:.9g}",
                     f"write {name}_{index}.raw all"]
    text = deck(context, band, "\n".join(commands), enable, start, saved=False, gmin_steps=True)
    spice.run(text, context["folder"], name)
    found = []
    for index in range(len(levels)):
        point = last_point(context["folder"] / f"{name}_{index}.raw", target)
        found.append([f".ic v({node})={value:.9g}" for node, value in point.items()])
    return found


def stalled(error, log):
    """Whether a failed run stopped on its time step, from the error or the run's log.

    A run that found no operating point also reports a time step too small, from the
    transient that ngspice tries last for the point, and a shorter step does not help it."""
    text = str(error) + (log.read_text() if log.exists() else "")
    return "timestep too small" in text.lower() and not unsolved(error, log)


def run_with_retries(context, band, make, name, steps=(LONGEST_STEP, *RETRY_STEPS)):
    """Runs the deck that make(longest step) gives at the first of steps; a run that stalls
    on its time step is made again at each later one, and any other failure, or a stall at
    the last, is raised. Returns the log and the steps from the one that the run ended at."""
    for attempt, longest in enumerate(steps):
        run_name = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            return spice.run(make(longest), context["folder"], run_name), steps[attempt:]
        except spice.SpiceError as error:
            log = context["folder"] / f"{run_name}.log"
            error.log = log
            if not stalled(error, log) or attempt == len(steps) - 1:
                raise
            print(f"{context['corner']}: band {band} stalled at {longest * 1e12:.0f} ps steps, "
                  f"run again at {steps[attempt + 1] * 1e12:.0f} ps", file=sys.stderr)


def settled(log, band):
    """The log of a band's run, which must not have taken any operating point from ngspice's
    transient fallback.

    That fallback stops long before the ring's 500 kOhm and 20 pF bias filter settles, so the
    tails run at a fraction of their current and the ring decays from its kick."""
    if "transient op" in log.lower():
        raise spice.SpiceError(f"band {band}: an operating point came from the transient "
                               "fallback, with the ring's bias filter not settled")
    return log


def run_band(context, band, levels, frequencies, start):
    """The band's levels in one ngspice run, or for a SWEPT start one run a level, each from
    its own point swept up in temperature. A run without the direct solve that finds no
    operating point is made again with it."""
    if not swept(start):
        try:
            return settled(run_with_retries(
                context, band,
                lambda longest: deck(context, band, band_runs(band, levels, frequencies, longest),
                                     start=start),
                f"vco_band{band}")[0], band)
        except spice.SpiceError as error:
            log = getattr(error, "log", context["folder"] / f"vco_band{band}.log")
            if NO_DIRECT not in start or not unsolved(error, log):
                raise
            print(f"{context['corner']}: band {band} found no operating point by source "
                  "stepping alone, run again with the direct solve first", file=sys.stderr)
            direct = [line for line in start if line != NO_DIRECT]
            return run_band(context, band, levels, frequencies, direct)
    return run_swept(context, band, levels, frequencies, start)[0]


def run_swept(context, band, levels, frequencies, start, steps=(LONGEST_STEP, *RETRY_STEPS)):
    """Each level in a run of its own from its own point swept up in temperature, the first
    at the first of steps. Once a level stalls, the later ones start at the step that it ended
    at, because a swept point that stalls at 10 ps does so at most levels (20 of 22 in the
    drift bench's 125 C table at fast, none at typical). Returns the logs and the steps that
    a later swept run may start from."""
    logs = []
    for index, (level, frequency, initial) in enumerate(
            zip(levels, frequencies, swept_points(context, band, levels, start))):
        # the direct solve failed from every swept point of the drift bench at typical and
        # at fast, after 100 iterations that cost nearly as much as the gmin stepping which
        # then finds the point, so these runs go straight to gmin stepping
        log, steps = run_with_retries(
            context, band,
            lambda longest: deck(context, band,
                                 band_runs(band, [level], [frequency], longest, [index]),
                                 start=[*initial, NO_DIRECT], gmin_steps=True),
            f"vco_band{band}_{index}", steps)
        logs.append(log)
    return settled("\n".join(logs), band), steps


def measure_band(context, band, previous=None, start=(), levels=None):
    """Every control level of one band (or the given levels) in one ngspice run, each level
    from its own operating point."""
    folder = context["folder"]
    levels = controls(context) if levels is None else tuple(levels)
    frequencies = expected(band, previous, levels)
    run_band(context, band, levels, frequencies, start)
    vddh = parameter(context, "vddh")
    points = []
    for index, level in enumerate(levels):
        point = measure_point(folder / f"band{band}_{index}.txt", vddh)
        point["control"] = level
        points.append(point)
    return points


def sweep(context, bands=BANDS, start=None, levels=None):
    if start is None:
        start = starting_point(context)
    results, previous = {}, None
    for band in bands:
        results[band] = measure_band(context, band, previous, start, levels)
        previous = (band, results[band])
    return results


def sweep_in_parts(context, bands=BANDS, start=None, parts=PARTS):
    """sweep over the bands dealt round `parts` threads, each its own ngspice process."""
    if start is None:
        start = starting_point(context)
    bands = sorted(bands)
    chunks = [bands[k::parts] for k in range(parts) if bands[k::parts]]
    with concurrent.futures.ThreadPoolExecutor(len(chunks)) as pool:
        done = list(pool.map(lambda chunk: sweep(context, chunk, start=start), chunks))
    return {band: found[band] for band in bands for found in done if band in found}


def table(context, bands=BANDS):
    """Frequency against control voltage of each band, {band: [(vctrl_v, frequency_hz)]}."""
    return {band: sorted((point["control"], point["frequency"]) for point in points)
            for band, points in sweep(context, bands).items()}


def at(points, level):
    for point in points:
        if point["control"] == level:
            return point
    raise ValueError(f"no point at {level} V")


def window_rows(results):
    """Each band's frequencies at the control window's three levels, as vco_measure takes them."""
    rows = {}
    for band, points in results.items():
        rows[band] = tuple(at(points, level)["frequency"] for level in WINDOW)
    return rows


def measure_enable(context, band, off=8e-9, stop=11e-9, start=()):
    """Quadrature lag, control pin current, and what is left after en falls."""
    folder = context["folder"]
    runs = (f"tran {LONGEST_STEP:.4g} {stop:.4g}\n"
            f"wrdata enable.txt v(i_p)-v(i_n) v(q_p)-v(q_n) i(vh) i(vctl) {VCE}")
    enable = f"pwl(0 {{vddh}} {off:.4g} {{vddh}} {off + 100e-12:.4g} 0)"
    if swept(start):
        (initial,) = swept_points(context, band, [0.6], start, enable, "vco_enable_sweep")
        spice.run(deck(context, band, runs, enable, initial, gmin_steps=True), folder, "vco_enable")
    else:
        spice.run(deck(context, band, runs, enable, start), folder, "vco_enable")
    time, columns = spice.read_wrdata(folder / "enable.txt", 4 + len(HBT_NODES))
    in_phase, quadrature, supply_current, control_current = columns[:4]
    running = (time >= 1.5e-9) & (time < off)
    stopped = time >= stop - 1e-9
    lag = vco_measure.lag_deg(time[running], in_phase[running], quadrature[running], cycles=6)
    return {
        "quadrature_lag_deg": lag,
        "vctrl_current_na": float(np.abs(np.mean(control_current[running]))) * 1e9,
        "off_swing_mv": float(np.ptp(in_phase[stopped])) * 1e3,
        "off_current_ua": -float(np.mean(supply_current[stopped])) * 1e6,
        "off_vce_max_v": max(float(np.max(column[time >= off])) for column in columns[4:]),
    }


def write_table(path, results, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f035_ghz", "f060_ghz", "f085_ghz", "kappa_per_v",
                         "kvco_mhz_per_v", "f000_ghz", "fvdd_ghz", "divider_count_error"])
        for band, points in results.items():
            low, mid, high = rows[band]
            writer.writerow([band, f"{low / 1e9:.4f}", f"{mid / 1e9:.4f}", f"{high / 1e9:.4f}",
                             f"{vco_measure.kappa(rows[band]):.4f}",
                             f"{(high - low) / 0.5 / 1e6:.1f}",
                             f"{points[0]['frequency'] / 1e9:.4f}",
                             f"{points[-1]['frequency'] / 1e9:.4f}",
                             f"{max(point['count_error'] for point in points):g}"])


def summary(results):
    """Range, band, gain and divider figures of a sweep's results."""
    rows = window_rows(results)
    every = [point for points in results.values() for point in points]
    nearest = vco_measure.nearest_band(rows, TARGET)
    kappa = vco_measure.kappa(rows[nearest])
    return {
        "fmin_ghz": rows[min(rows)][0] / 1e9,
        "fmax_ghz": rows[max(rows)][2] / 1e9,
        "overlap_pct": vco_measure.overlap_pct(rows),
        "max_step_pct": vco_measure.max_step_pct(rows),
        "band_1g6": nearest,
        "f_1g6_ghz": rows[nearest][1] / 1e9,
        "f_preset_ghz": rows[loop_whole.BAND][1] / 1e9,
        "kappa_per_v": kappa,
        "kvco_mhz_per_v": kappa * rows[nearest][1] / 1e6,
        "kappa_min_per_v": min(vco_measure.kappa(row) for row in rows.values()),
        "kappa_max_per_v": max(vco_measure.kappa(row) for row in rows.values()),
        "ring_fmin_ghz": min(point["frequency"] for point in every) / 1e9,
        "ring_fmax_ghz": max(point["frequency"] for point in every) / 1e9,
        "divider_count_error": max(point["count_error"] for point in every),
        "power_mw": at(results[nearest], 0.6)["power"] * 1e3,
        "swing_min_mv": min(point["swing"] for point in every) * 1e3,
        "swing_max_mv": max(point["swing"] for point in every) * 1e3,
        "high_drop_max_mv": max(point["high_drop"] for point in every) * 1e3,
        "vce_max_v": max(point["vce"] for point in every),
    }


def main():
    context = spice.context()
    run_label.write(context["folder"], "vco", context["corner"], context["netlist"])
    start = starting_point(context)
    results = sweep_in_parts(context, start=start)
    path = context["folder"] / "vco_table.csv"
    write_table(path, results, window_rows(results))

    figures = summary(results)
    figures |= measure_enable(context, figures["band_1g6"], start=start)
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"{context['corner']}: table in {path}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
