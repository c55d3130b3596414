#!/usr/bin/env python3
"""Phase-domain model fitted to the block benches at one corner: bandwidth, peaking, relock,
calibration, cold lock and jitter. With `loop`, the loop bench on the rate-3 band instead."""
import argparse
import concurrent.futures
import contextlib
import io
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the package is imported before the benches, which put benches/ (and this file) first on the path
from model import linear, scenarios, search  # noqa: E402
from model.params import BAND_COUNT, CASES, KAPPA_PLAN, RATES, TRIMS, Corner, MissingBand, MissingLevel  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import charge_pump  # noqa: E402
import cml_div2  # noqa: E402
import cmos_div  # noqa: E402
import loop_filter  # noqa: E402
import loop_whole  # noqa: E402
import pfd  # noqa: E402
import run_label  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

CASE_COMMAND = "python3 benches/model.py --write-case"
CASE_PARTS = 4
SEARCH_PARTS = 4
DIVIDER_SWEEP_GHZ = (2.8, 3.2, 3.6, 4.0, 4.4, 4.8, 5.2)
LOOP_DIVIDER_GHZ = DIVIDER_SWEEP_GHZ[0]

# A run that reads one band runs the divider once, above that band's top by this margin, the
# first divider's own design margin. The fitted ring's divider starts to fail a few percent
# under its fmax, so a closer limit would move the run.
DIVIDER_MARGIN = 1.1

COUNTER_MHZ = 400
# output periods of the slowest modulus that the counter's delay is averaged over; its
# bench runs seven, for the counts. At slow the mean over two came to 308.35 ps against
# 308.4 over seven, for 35 against about 85 s of CPU.
COUNTER_PERIODS = 2
PUMP_LEVEL = 0.6
RELOCK_RUN_S = 10e-6
STARTS = {}

# the linear loop as loop_whole starts it: preset band, vref, N = 32, trim 3
PRESET_RATE = 3
PRESET_TRIM = 3


def printed_figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and not line.startswith("#"):
            found[name.strip()] = float(value)
    return found


def run_bench(main):
    """Runs another bench's main and returns the figures that it prints."""
    captured = io.StringIO()
    with contextlib.redirect_stdout(captured):
        main()
    return printed_figures(captured.getvalue())


def supplies(context):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corner(context["corner"])["vdd"])


def own_folder(context, name):
    """The context with a folder of its own for one thread. spice.run writes .spiceinit into
    its folder before every run, and an ngspice that starts in the same folder meanwhile can
    read it empty and run without the kit's device models."""
    return dict(context, folder=context["folder"] / name)


def sweep_in_parts(context, bands, start, parts, levels=None):
    """vco.sweep over the bands split into interleaved parts, each part in its own thread
    and so its own ngspice process; the results are the same as one sweep's."""
    bands = sorted(bands)
    chunks = [bands[k::parts] for k in range(parts) if bands[k::parts]]
    if not chunks:
        return {}
    with concurrent.futures.ThreadPoolExecutor(len(chunks)) as pool:
        done = list(pool.map(lambda chunk: vco.sweep(own_folder(context, f"vco_part{chunk[0]}"), chunk,
                                                     start=start, levels=levels), chunks))
    return {band: found[band] for found in done for band in found}


def idle_cores(limit=SEARCH_PARTS):
    """Cores that stand idle now, from 1 to limit. The searches' bands are measured one band
    to a process, so their figures do not depend on this."""
    idle = (os.cpu_count() or 1) - os.getloadavg()[0]
    return max(1, min(limit, int(idle)))


def sized_from(corner, band, levels):
    """The previous band that vco.measure_band sizes a run from: the band nearest to this one
    that is measured at vref, with the plan's tuning slope at the other levels. None while
    no band is measured at vref."""
    at_vref = {other: frequency for other, points in corner.bands.items()
               for level, frequency in points if level == corner.vref}
    if not at_vref:
        return None
    nearest = min(at_vref, key=lambda other: (abs(other - band), other))
    return nearest, [{"frequency": at_vref[nearest] * max(0.6, 1 + KAPPA_PLAN * (level - corner.vref))}
                     for level in levels]


def measure_each(context, wanted, start, workers, corner=None):
    """Each band alone at its own levels ({band: levels}), in up to `workers` threads and so
    ngspice processes.

    Without a previous band, vco sizes a run from a wide guess, so a lone band's run is about
    a fifth longer than a run of the vco sweep at slow, and more at typical. Each run is sized
    instead from the nearest band that the corner holds at vref, as the sweep sizes a band
    from the one before it."""
    bands = sorted(wanted)
    if not bands:
        return {}
    previous = {band: None if corner is None else sized_from(corner, band, wanted[band]) for band in bands}
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, len(bands)))) as pool:
        done = list(pool.map(lambda band: vco.measure_band(own_folder(context, f"vco_band{band}"), band,
                                                           previous[band], start, wanted[band]), bands))
    return dict(zip(bands, done))


def measure_levels(context, corner, asked, parts=1, each=True):
    """Measures each band of `asked` ({band: levels}) at the levels that its table lacks and
    returns how many points were added."""
    wanted = {}
    for band, levels in asked.items():
        held = {v for v, _ in corner.bands.get(band, [])}
        missing = tuple(level for level in levels if level not in held)
        if missing:
            wanted[band] = missing
    if not wanted:
        return 0

    # the vco sweep solves its starting point in stages (about 20 s), so it is solved once
    # here and reused for every band
    key = str(context["folder"])
    if key not in STARTS:
        STARTS[key] = vco.starting_point(context)
    if each:
        found = measure_each(context, wanted, STARTS[key], parts, corner)
    else:
        found = {}
        for levels in set(wanted.values()):
            group = [band for band in wanted if wanted[band] == levels]
            found |= sweep_in_parts(context, group, STARTS[key], parts, levels)

    for band, points in found.items():
        table = dict(corner.bands.get(band, []))
        table.update((float(point["control"]), float(point["frequency"])) for point in points)
        corner.bands[band] = sorted(table.items())
    return sum(len(levels) for levels in wanted.values())


def measure_bands(context, corner, bands, parts=1, each=False, levels=None):
    """The bands at the given control levels, or at every level of the vco bench."""
    levels = vco.controls(context) if levels is None else tuple(levels)
    return measure_levels(context, corner, {band: levels for band in bands}, parts, each)


def levels_for(context, corner, missing):
    """A band that a search counts is measured at vref, where the preset holds vctrl. One
    whose curve is needed is measured at every level that it lacks."""
    return vco.controls(context) if isinstance(missing, MissingLevel) else (corner.vref,)


def with_missing_bands(context, corner, function, *arguments):
    """Runs function, measuring each band that it asks for and the table lacks."""
    while True:
        try:
            return function(*arguments)
        except MissingBand as missing:
            if not measure_levels(context, corner, {missing.band: levels_for(context, corner, missing)}):
                raise


def all_with_missing_bands(context, corner, jobs):
    """Runs every job (a function and its arguments) to the end, measuring the bands that
    they ask for together, each round's bands in as many processes as there are idle cores,
    up to SEARCH_PARTS."""
    done = {}
    while len(done) < len(jobs):
        asked, misses = {}, []
        for key, (function, *arguments) in jobs.items():
            if key in done:
                continue
            try:
                done[key] = function(*arguments)
            except MissingBand as miss:
                levels = levels_for(context, corner, miss)
                asked[miss.band] = tuple(sorted(set(asked.get(miss.band, ())) | set(levels)))
                misses.append(miss)
        if misses and not measure_levels(context, corner, asked, parts=idle_cores()):
            raise misses[0]
    return {key: done[key] for key in jobs}


def pump_currents(context, vdd):
    """Up and down currents at 0.6 V for every trim, and the off current into vctrl."""
    local = dict(context, netlist=charge_pump.cells(context, ["charge_pump"]))
    folder = context["folder"] / "model_pump"
    saved = charge_pump.TRIMS
    charge_pump.TRIMS = tuple(TRIMS)
    try:
        text = charge_pump.dc_deck(local, vdd)
    finally:
        charge_pump.TRIMS = saved
    spice.run(text, folder, "dc")
    up, down = [], []
    for trim in TRIMS:
        vctrl, (current,) = spice.read_wrdata(folder / f"dc_up_{trim}.txt", 1)
        up.append(float(np.interp(PUMP_LEVEL, vctrl, current)))
        vctrl, (current,) = spice.read_wrdata(folder / f"dc_dn_{trim}.txt", 1)
        down.append(-float(np.interp(PUMP_LEVEL, vctrl, current)))
    vctrl, (current,) = spice.read_wrdata(folder / "dc_off_3.txt", 1)
    return up, down, float(np.interp(PUMP_LEVEL, vctrl, current))


def counter_delay(context, vdd):
    """Mean clock-to-out delay of cmos_div at 400 MHz over the four moduli."""
    rst_end = 3e-9
    period = 1e-6 / COUNTER_MHZ
    cases, first_load, _ = cmos_div.build_cases(COUNTER_MHZ, vdd, rst_end)
    cases = [case for case in cases if case["change"] is None]
    stop = first_load + (max(cmos_div.MODULI) * (COUNTER_PERIODS + 1) + 2) * period
    folder = context["folder"] / "model_counter"
    text = cmos_div.deck(context["header"], context["netlist"], COUNTER_MHZ, cases, stop, rst_end)
    spice.run(text, folder, "counter")
    time, columns = spice.read_wrdata(folder / "cmos_div.dat", 3 * len(cases))
    delays = []
    for k in range(len(cases)):
        clock, out, current = columns[3 * k:3 * k + 3]
        delays.extend(cmos_div.measure(time, clock, out, current, vdd, first_load, period)["delays"])
    return float(np.mean(delays))


def divides(context, gigahertz):
    """Whether the first CML divider divides exactly at this input frequency."""
    local = dict(context)
    if not os.environ.get("SIGNOFF_NETLIST"):
        local["netlist"] = (ROOT / "circuits" / "cml_div2.spice").read_text()
    text, nodes = cml_div2.deck(local, gigahertz * 1e9)
    folder = context["folder"] / f"model_divider_{gigahertz:.1f}"
    spice.run(text, folder, "cml_div2")
    return cml_div2.measure(folder, gigahertz * 1e9, nodes)["ok"]


def one_divider_run(gigahertz):
    return (f"cml_div2 deck at {gigahertz} GHz only, which divides; the real limit lies higher "
            f"and is not sought, because the run reads one band, whose table ends below "
            f"{gigahertz / DIVIDER_MARGIN:.3g} GHz")


def divider_limit(context):
    """Highest frequency of the sweep up to which the first CML divider divides exactly."""
    passing = None
    for gigahertz in DIVIDER_SWEEP_GHZ:
        if not divides(context, gigahertz):
            break
        passing = gigahertz
    if passing is None:
        raise ValueError(f"the first divider fails at {DIVIDER_SWEEP_GHZ[0]} GHz")
    return passing * 1e9


def fit(context, every_band, divider_ghz=None):
    """The corner's parameters, each from a block bench run here at this corner. Bands are
    measured as the searches ask for them unless every_band is set. With divider_ghz the
    divider is run at that frequency alone instead of swept, and its limit is set there."""
    vdd = supplies(context)

    def dividers():
        if divider_ghz is None:
            return divider_limit(context), ("cml_div2 deck swept from 2.8 GHz in 0.4 GHz steps, "
                                            "last frequency that divides")
        if not divides(context, divider_ghz):
            raise ValueError(f"the first divider fails at {divider_ghz} GHz")
        return divider_ghz * 1e9, one_divider_run(divider_ghz)

    # The counter and divider runs go on beside the pfd bench, the longest run of the fit.
    # Nothing that they call may print, because the benches' printed figures are captured
    # meanwhile.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        counter = pool.submit(counter_delay, context, vdd)
        divider_run = pool.submit(dividers)
        up, down, leakage = pump_currents(context, vdd)
        timing = run_bench(pfd.main)
        network = run_bench(loop_filter.main)
        delay = counter.result()
        fmax, divider = divider_run.result()
    corner = Corner(
        name=context["corner"], vdd=vdd, bands={}, icp_up_a=up, icp_down_a=down,
        leakage_a=leakage, reset_s=timing["reset_ps"] * 1e-12,
        dead_zone_s=max(timing["deadzone_ps"], 0.0) * 1e-12,
        r_ohm=network["r_kohm"] * 1e3, c_f=network["c_pf"] * 1e-12, c2_f=network["c2_pf"] * 1e-12,
        divider_delay_s=delay, divider_fmax_hz=fmax,
        sources={
            "bands": ("vco.sweep, the ring with its real loads, every band at every level" if every_band
                      else "vco.measure_band, the ring with its real loads; a band that a search only "
                           "counts at vref, where the preset holds vctrl, and any other band from 0 V "
                           "to the window's top, and at vdd where a run reaches above it"),
            "pump": f"charge_pump dc deck at {PUMP_LEVEL} V, every trim; leakage is the off current into vctrl",
            "pfd": "pfd bench: reset_ps and deadzone_ps",
            "filter": "loop_filter bench: r, c and c2 fitted to the simulated impedance",
            "divider_delay": f"cmos_div clock-to-out at {COUNTER_MHZ} MHz, mean of the four moduli, from div4_clk",
            "divider_fmax": divider,
            "preset": "preset_ohm is vref's 500 ohm source and the capacitor switch; not measured",
        })
    if every_band:
        # the whole table is for the stated case only, outside the sign-off run, so its
        # sweep runs in four processes
        measure_bands(context, corner, range(BAND_COUNT), parts=CASE_PARTS)
    return corner


def searched_bands(context, corner):
    """The four band searches, each visited band measured at vref only, then each stored band
    from 0 V to the window's top. Lock and gain read the window, and relock pulls vctrl
    under 0.35 V at every corner. vdd is measured later for a band whose run reaches it."""
    searches = all_with_missing_bands(
        context, corner, {rate: (search.search, corner, n) for rate, n in RATES.items()})
    stored = {found[0] for found in searches.values()}
    levels = [level for level in vco.controls(context) if level <= vco.WINDOW[-1]]
    measure_bands(context, corner, stored, parts=idle_cores(), each=True, levels=levels)
    return searches


def rate_figures(corner, searches):
    bands = {rate: found[0] for rate, found in searches.items()}
    rows = {}
    for rate, n in RATES.items():
        band, count, fail = searches[rate]
        vctrl = linear.lock_vctrl(corner, band, n)
        model = linear.loop(corner, rate, band=band, vctrl=vctrl)
        rows[rate] = {
            "band": band, "count": count, "fail": fail, "vctrl": vctrl, "kvco": model.kvco_hz,
            "bandwidth": linear.bandwidth_hz(model.closed_loop),
            "peaking": linear.peaking_db(model.closed_loop),
            "margin": linear.phase_margin_deg(model.open_loop),
            "relock": [], "relock_preset": [],
        }
    for start in RATES:
        for end in (start - 1, start + 1):
            if end not in RATES or rows[start]["fail"] or rows[end]["fail"]:
                continue
            kept, _ = scenarios.relock(corner, start, end, bands, run=RELOCK_RUN_S)
            preset, _ = scenarios.relock(corner, start, end, bands, preset=True, run=RELOCK_RUN_S)
            rows[end]["relock"].append((start, kept))
            rows[end]["relock_preset"].append((start, preset))
    return rows


def report(corner, rows):
    print(f"# phase-domain model fitted to the block benches at {corner.name}")
    for rate, row in rows.items():
        n = RATES[rate]
        print(f"# rate {rate} (N = {n}): band {row['band']}, count {row['count']}, "
              f"vctrl {row['vctrl']:.3f} V, kvco {row['kvco'] / 1e6:.1f} MHz/V")
        print(f"band_rate{rate} = {row['band']}")
        print(f"kvco_mhz_per_v_rate{rate} = {row['kvco'] / 1e6:.4g}")
        print(f"kappa_per_v_rate{rate} = {row['kvco'] / (n * corner.fref):.4g}")
        print(f"vctrl_rate{rate} = {row['vctrl']:.4g}")
        print(f"cal_miss_counts = {abs(row['count'] - 64)}")
        print(f"bandwidth_mhz = {row['bandwidth'] / 1e6:.4g}")
        print(f"peaking_db = {row['peaking']:.4g}")
        print(f"phase_margin_deg = {row['margin']:.4g}")
        for name, key in (("relock_us", "relock"), ("relock_preset_us", "relock_preset")):
            values = []
            for start, value in row[key]:
                if math.isinf(value):
                    print(f"# {name} from rate {start} did not stay under 100 ps within "
                          f"{RELOCK_RUN_S * 1e6:.0f} us; printed as that length")
                    value = RELOCK_RUN_S
                print(f"# {name} from rate {start}: {value * 1e6:.3f}")
                values.append(value)
            if values:
                print(f"{name} = {max(values) * 1e6:.4g}")


def cold_lock(context, corner):
    worst = 0.0
    for rate in RATES:
        value, _ = with_missing_bands(context, corner, scenarios.cold_lock, corner, rate)
        print(f"# cold lock at rate {rate}: {value * 1e6:.3f} us")
        worst = max(worst, value if math.isfinite(value) else math.inf)
    if math.isinf(worst):
        print("# a cold lock did not stay under 100 ps within the run; printed as the run's end")
        worst = 24 * 72 / corner.fref + RELOCK_RUN_S
    print(f"cold_lock_us = {worst * 1e6:.4g}")


def print_result(result, default_name):
    if isinstance(result, dict):
        for name, value in result.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    elif result is not None:
        print(f"{default_name} = {result:.4g}")


class PresetLoop:
    """What the linear loop reads of a corner (pump currents, filter and band table), for a
    bench that measures only those."""
    icp_up, icp_down, icp = Corner.icp_up, Corner.icp_down, Corner.icp
    points, table, frequency, kvco = Corner.points, Corner.table, Corner.frequency, Corner.kvco

    def __init__(self, name, vdd, pump, network, bands):
        self.name, self.vdd = name, vdd
        self.icp_up_a, self.icp_down_a, _ = pump
        self.r_ohm, self.c_f, self.c2_f = (network["r_kohm"] * 1e3, network["c_pf"] * 1e-12,
                                           network["c2_pf"] * 1e-12)
        self.bands = {band: sorted((float(v), float(f)) for v, f in points) for band, points in bands.items()}


def band_table(context, bands):
    """{band: [(vctrl_v, frequency_hz)]} of the bands at every level of the vco bench."""
    key = str(context["folder"])
    if key not in STARTS:
        STARTS[key] = vco.starting_point(context)
    found = vco.sweep(context, sorted(bands), start=STARTS[key])
    return {band: [(point["control"], point["frequency"]) for point in points]
            for band, points in found.items()}


def preset_loop(context):
    """The linear loop at loop_whole's preset state, from the pump, the filter and the preset
    band measured here, the band beside the pump and filter benches."""
    vdd = supplies(context)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        bands = pool.submit(band_table, context, [loop_whole.BAND])
        pump = pump_currents(context, vdd)
        network = run_bench(loop_filter.main)
        preset = PresetLoop(context["corner"], vdd, pump, network, bands.result())
    model = linear.loop(preset, PRESET_RATE, band=loop_whole.BAND, vctrl=Corner.vref, trim=PRESET_TRIM)
    return {
        "icp_ua": model.icp_a * 1e6,
        "r_kohm": preset.r_ohm / 1e3,
        "c_pf": preset.c_f * 1e12,
        "c2_pf": preset.c2_f * 1e12,
        "band_ghz": preset.frequency(loop_whole.BAND, Corner.vref) / 1e9,
        "kvco_mhz_per_v": model.kvco_hz / 1e6,
        "bandwidth_mhz": linear.bandwidth_hz(model.closed_loop) / 1e6,
        "peaking_db": linear.peaking_db(model.closed_loop),
        "phase_margin_deg": linear.phase_margin_deg(model.open_loop),
    }


def print_corner(corner):
    print(f"icp_up_ua = {corner.icp_up(3) * 1e6:.4g}")
    print(f"icp_dn_ua = {corner.icp_down(3) * 1e6:.4g}")
    print(f"leakage_na = {corner.leakage_a * 1e9:.4g}")
    print(f"reset_ps = {corner.reset_s * 1e12:.4g}")
    print(f"r_kohm = {corner.r_ohm / 1e3:.4g}")
    print(f"c_pf = {corner.c_f * 1e12:.4g}")
    print(f"c2_pf = {corner.c2_f * 1e12:.4g}")
    print(f"divider_delay_ps = {corner.divider_delay_s * 1e12:.4g}")
    print(f"divider_fmax_ghz = {corner.divider_fmax_hz / 1e9:.4g}")


def print_bands(corner):
    print(f"bands_measured = {len(corner.bands)}")
    print(f"bands_tabled = {sum(len(points) > 1 for points in corner.bands.values())}")


def model_bench(context, write_case):
    used = spice.cpu_seconds()
    corner = fit(context, write_case)
    # the case holds the fitted corner with every band, which the later runs don't change
    if write_case:
        if corner.name != "typical":
            raise ValueError("the stated case is written from the typical corner only")
        corner.to_json(CASES / "corner_typical.json",
                       generated_by=f"{CASE_COMMAND} (generated by the model bench at typical; not edited by hand)")
    print_corner(corner)
    stages = {"fit": spice.cpu_seconds() - used}

    used = spice.cpu_seconds()
    searches = searched_bands(context, corner)
    stages["bands"] = spice.cpu_seconds() - used
    print_bands(corner)

    used = spice.cpu_seconds()
    report(corner, with_missing_bands(context, corner, rate_figures, corner, searches))
    corner.to_json(context["folder"] / f"corner_{corner.name}.json", generated_by="python3 benches/model.py")
    cold_lock(context, corner)
    stages["scenarios"] = spice.cpu_seconds() - used

    from model import jitter
    used = spice.cpu_seconds()
    print_result(with_missing_bands(context, corner, jitter.estimate, context, corner), "jitter_ps")
    stages["jitter"] = spice.cpu_seconds() - used
    return stages


def divider_above_band(context, corner, band):
    """Top of the band's table, which the divider must clear by DIVIDER_MARGIN. When the limit
    set so far lies lower, the first sweep frequency that clears it is run instead."""
    top = max(frequency for _, frequency in corner.table(band))
    if DIVIDER_MARGIN * top <= corner.divider_fmax_hz:
        return top
    higher = [gigahertz for gigahertz in DIVIDER_SWEEP_GHZ if gigahertz * 1e9 >= DIVIDER_MARGIN * top]
    if not higher or not divides(context, higher[0]):
        raise ValueError(f"band {band} reaches {top / 1e9:.3f} GHz, and the first divider does not "
                         f"divide at {DIVIDER_MARGIN} times that")
    corner.divider_fmax_hz = higher[0] * 1e9
    corner.sources["divider_fmax"] = one_divider_run(higher[0])
    return top


def loop_bench(context):
    """The loop bench's runs read the pump, PFD, filter and counter, and the rate-3 band with
    its search; the other rates and the scenarios are the model bench's."""
    import loop_run

    used = spice.cpu_seconds()
    corner = fit(context, False, divider_ghz=LOOP_DIVIDER_GHZ)
    print_corner(corner)
    stages = {"fit": spice.cpu_seconds() - used}

    used = spice.cpu_seconds()
    band, count, _ = all_with_missing_bands(
        context, corner, {loop_run.RATE: (search.search, corner, loop_run.N)})[loop_run.RATE]
    measure_bands(context, corner, [band], parts=idle_cores(), each=True)
    top = divider_above_band(context, corner, band)
    stages["bands"] = spice.cpu_seconds() - used
    print(f"band_rate{loop_run.RATE} = {band}")
    print(f"count_rate{loop_run.RATE} = {count}")
    print(f"band_top_ghz = {top / 1e9:.4g}")
    print_bands(corner)
    corner.to_json(context["folder"] / f"corner_{corner.name}.json",
                   generated_by="python3 benches/model.py loop")

    used = spice.cpu_seconds()
    print_result(with_missing_bands(context, corner, loop_run.measure, context, corner), "loop")
    stages["loop"] = spice.cpu_seconds() - used
    return stages


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", choices=["loop", "linear"])
    parser.add_argument("--write-case", action="store_true")
    arguments = parser.parse_args()
    if arguments.part == "loop" and arguments.write_case:
        parser.error("the case is written by the model bench")

    context = spice.context()
    run_label.write(context["folder"], arguments.part or "model", context["corner"], context["netlist"])
    if arguments.part == "linear":
        print_result(preset_loop(context), "linear")
        print(f"cpu_s = {spice.cpu_seconds():.4g}")
        return
    if arguments.part == "loop":
        stages = loop_bench(context)
    else:
        stages = model_bench(context, arguments.write_case)
    for name, value in stages.items():
        print(f"{name}_cpu_s = {value:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, RuntimeError, cmos_div.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
