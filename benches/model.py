#!/usr/bin/env python3
"""Phase-domain model fitted to the block benches at one corner: bandwidth, peaking, relock,
calibration and cold lock."""
import argparse
import concurrent.futures
import contextlib
import io
import math
import os
import pathlib
import resource
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the package is imported before the benches, which put benches/ (and this file) first on the path
from model import linear, scenarios, search  # noqa: E402
from model.params import BAND_COUNT, CASES, RATES, TRIMS, Corner, MissingBand  # noqa: E402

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
COUNTER_MHZ = 400
PUMP_LEVEL = 0.6
RELOCK_RUN_S = 10e-6
FIT_PARTS = 4
STARTS = {}
PRINTING = threading.Lock()

# the linear loop as loop_whole starts it: preset band, vref, N = 32, trim 3
PRESET_RATE = 3
PRESET_TRIM = 3

# every search's first trial is the middle band, which is measured while the blocks are fitted
FIRST_TRIAL = 1 << (search.BITS - 1)


def printed_figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and not line.startswith("#"):
            found[name.strip()] = float(value)
    return found


def run_bench(main):
    """Runs another bench's main and returns the figures that it prints.

    Taking stdout is global to the process, so only one bench runs this way at a time."""
    captured = io.StringIO()
    with PRINTING, contextlib.redirect_stdout(captured):
        main()
    return printed_figures(captured.getvalue())


def side_by_side(jobs, workers):
    """Each job (a function and its arguments) in up to `workers` threads, and so ngspice
    processes; the results by key. A failed job raises once all have ended."""
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, len(jobs)))) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, *arguments) in jobs.items()}
    return {key: future.result() for key, future in futures.items()}


class Clock:
    """CPU time of this process and its finished children, and wall time, since the last lap."""

    def __init__(self):
        self.wall, self.cpu = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return time.time(), own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        wall, cpu = self.now()
        print(f"{name}_cpu_s = {cpu - self.cpu:.4g}")
        print(f"{name}_wall_s = {wall - self.wall:.4g}")
        self.wall, self.cpu = wall, cpu


def supplies(context):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corner(context["corner"])["vdd"])


def sweep_in_parts(context, bands, start, parts):
    """vco.sweep over the bands split into interleaved parts, each part in its own thread
    and so its own ngspice process; the results are the same as one sweep's."""
    bands = sorted(bands)
    chunks = [bands[k::parts] for k in range(parts) if bands[k::parts]]
    if not chunks:
        return {}
    with concurrent.futures.ThreadPoolExecutor(len(chunks)) as pool:
        done = list(pool.map(lambda chunk: vco.sweep(context, chunk, start=start), chunks))
    return {band: found[band] for found in done for band in found}


def idle_cores(limit=SEARCH_PARTS):
    """Cores that stand idle now, from 1 to limit. The searches' bands are measured one band
    to a process, so their figures do not depend on this."""
    idle = (os.cpu_count() or 1) - os.getloadavg()[0]
    return max(1, min(limit, int(idle)))


def measure_each(context, bands, start, workers):
    """vco.sweep of each band alone, in up to `workers` threads and so ngspice processes."""
    bands = sorted(bands)
    if not bands:
        return {}
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, len(bands)))) as pool:
        done = list(pool.map(lambda band: vco.sweep(context, [band], start=start), bands))
    return {band: found[band] for found in done for band in found}


def measure_bands(context, corner, bands, parts=1, each=False):
    # the vco sweep solves its starting point in stages (about 20 s), so it is solved once
    # here and reused for every band that the searches ask for
    if hasattr(vco, "starting_point") and hasattr(vco, "sweep"):
        key = str(context["folder"])
        if key not in STARTS:
            STARTS[key] = vco.starting_point(context)
        if each:
            found = measure_each(context, bands, STARTS[key], parts)
        else:
            found = sweep_in_parts(context, bands, STARTS[key], parts)
        table = {band: [(point["control"], point["frequency"]) for point in points]
                 for band, points in found.items()}
    else:
        table = vco.table(context, bands=sorted(bands))
    for band, points in table.items():
        corner.bands[band] = sorted((float(v), float(f)) for v, f in points)


def with_missing_bands(context, corner, function, *arguments):
    """Runs function, measuring each band that it asks for and the table lacks."""
    while True:
        try:
            return function(*arguments)
        except MissingBand as missing:
            measure_bands(context, corner, [missing.band])


def all_with_missing_bands(context, corner, jobs):
    """Runs every job (a function and its arguments) to the end, measuring the bands that
    they ask for together, each round's bands in as many processes as there are idle cores,
    up to SEARCH_PARTS."""
    done = {}
    while len(done) < len(jobs):
        missing = set()
        for key, (function, *arguments) in jobs.items():
            if key in done:
                continue
            try:
                done[key] = function(*arguments)
            except MissingBand as miss:
                missing.add(miss.band)
        if missing:
            measure_bands(context, corner, missing, parts=idle_cores(), each=True)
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
    cases, first_load, stop = cmos_div.build_cases(COUNTER_MHZ, vdd, rst_end)
    cases = [case for case in cases if case["change"] is None]
    folder = context["folder"] / "model_counter"
    text = cmos_div.deck(context["header"], context["netlist"], COUNTER_MHZ, cases, stop, rst_end)
    spice.run(text, folder, "counter")
    time, columns = spice.read_wrdata(folder / "cmos_div.dat", 3 * len(cases))
    delays = []
    for k in range(len(cases)):
        clock, out, current = columns[3 * k:3 * k + 3]
        delays.extend(cmos_div.measure(time, clock, out, current, vdd, first_load, period)["delays"])
    return float(np.mean(delays))


def divider_limit(context):
    """Highest frequency of the sweep up to which the first CML divider divides exactly."""
    local = dict(context)
    if not os.environ.get("SIGNOFF_NETLIST"):
        local["netlist"] = (ROOT / "circuits" / "cml_div2.spice").read_text()
    passing = None
    for gigahertz in DIVIDER_SWEEP_GHZ:
        text, nodes = cml_div2.deck(local, gigahertz * 1e9)
        folder = context["folder"] / f"model_divider_{gigahertz:.1f}"
        spice.run(text, folder, "cml_div2")
        if not cml_div2.measure(folder, gigahertz * 1e9, nodes)["ok"]:
            break
        passing = gigahertz
    if passing is None:
        raise ValueError(f"the first divider fails at {DIVIDER_SWEEP_GHZ[0]} GHz")
    return passing * 1e9


def band_table(context, bands):
    """{band: [(vctrl_v, frequency_hz)]} of the bands, measured one after another."""
    key = str(context["folder"])
    if key not in STARTS:
        STARTS[key] = vco.starting_point(context)
    found = vco.sweep(context, sorted(bands), start=STARTS[key])
    return {band: [(point["control"], point["frequency"]) for point in points]
            for band, points in found.items()}


def pfd_and_filter():
    return run_bench(pfd.main), run_bench(loop_filter.main)


def fit(context, every_band, bands=()):
    """The corner's parameters, each from a block bench run here at this corner, with the
    block benches and the given bands side by side on the cores that stand idle. Other
    bands are measured as the searches ask for them unless every_band is set."""
    vdd = supplies(context)
    jobs = {"timing": (pfd_and_filter,), "delay": (counter_delay, context, vdd),
            "pump": (pump_currents, context, vdd), "fmax": (divider_limit, context)}
    if bands:
        jobs["bands"] = (band_table, context, bands)
    found = side_by_side(jobs, idle_cores(FIT_PARTS))
    up, down, leakage = found["pump"]
    timing, network = found["timing"]
    delay, fmax = found["delay"], found["fmax"]
    corner = Corner(
        name=context["corner"], vdd=vdd, bands={}, icp_up_a=up, icp_down_a=down,
        leakage_a=leakage, reset_s=timing["reset_ps"] * 1e-12,
        dead_zone_s=max(timing["deadzone_ps"], 0.0) * 1e-12,
        r_ohm=network["r_kohm"] * 1e3, c_f=network["c_pf"] * 1e-12, c2_f=network["c2_pf"] * 1e-12,
        divider_delay_s=delay, divider_fmax_hz=fmax,
        sources={
            "bands": "vco.table, the ring with its real loads",
            "pump": f"charge_pump dc deck at {PUMP_LEVEL} V, every trim; leakage is the off current into vctrl",
            "pfd": "pfd bench: reset_ps and deadzone_ps",
            "filter": "loop_filter bench: r, c and c2 fitted to the simulated impedance",
            "divider_delay": f"cmos_div clock-to-out at {COUNTER_MHZ} MHz, mean of the four moduli, from div4_clk",
            "divider_fmax": "cml_div2 deck swept from 2.8 GHz in 0.4 GHz steps, last frequency that divides",
            "preset": "preset_ohm is vref's 500 ohm source and the capacitor switch; not measured",
        })
    for band, points in found.get("bands", {}).items():
        corner.bands[band] = sorted((float(v), float(f)) for v, f in points)
    if every_band:
        # the whole table is for the stated case only, outside the sign-off run, so its
        # sweep runs in four processes
        measure_bands(context, corner, range(BAND_COUNT), parts=CASE_PARTS)
    return corner


def rate_figures(context, corner):
    searches = all_with_missing_bands(
        context, corner, {rate: (search.search, corner, n) for rate, n in RATES.items()})
    bands = {rate: found[0] for rate, found in searches.items()}
    neighbours = {b for found in searches.values() for b in (found[0] - 1, found[0] + 1) if 0 <= b < BAND_COUNT}
    measure_bands(context, corner, neighbours - set(corner.bands), parts=idle_cores(), each=True)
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
    points, frequency, kvco = Corner.points, Corner.frequency, Corner.kvco

    def __init__(self, name, pump, network, bands):
        self.name = name
        self.icp_up_a, self.icp_down_a, _ = pump
        self.r_ohm, self.c_f, self.c2_f = (network["r_kohm"] * 1e3, network["c_pf"] * 1e-12,
                                           network["c2_pf"] * 1e-12)
        self.bands = {band: sorted((float(v), float(f)) for v, f in points) for band, points in bands.items()}


def preset_loop(context):
    """The linear loop at loop_whole's preset state, from the pump, the filter and the preset
    band measured here side by side."""
    vdd = supplies(context)
    found = side_by_side({"pump": (pump_currents, context, vdd), "network": (run_bench, loop_filter.main),
                          "bands": (band_table, context, [loop_whole.BAND])}, idle_cores(3))
    preset = PresetLoop(context["corner"], found["pump"], found["network"], found["bands"])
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


def print_fit(corner):
    print(f"icp_up_ua = {corner.icp_up(3) * 1e6:.4g}")
    print(f"icp_dn_ua = {corner.icp_down(3) * 1e6:.4g}")
    print(f"leakage_na = {corner.leakage_a * 1e9:.4g}")
    print(f"reset_ps = {corner.reset_s * 1e12:.4g}")
    print(f"r_kohm = {corner.r_ohm / 1e3:.4g}")
    print(f"c_pf = {corner.c_f * 1e12:.4g}")
    print(f"c2_pf = {corner.c2_f * 1e12:.4g}")
    print(f"divider_delay_ps = {corner.divider_delay_s * 1e12:.4g}")
    print(f"divider_fmax_ghz = {corner.divider_fmax_hz / 1e9:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", choices=["loop", "linear"])
    parser.add_argument("--write-case", action="store_true")
    arguments = parser.parse_args()

    context = spice.context()
    run_label.write(context["folder"], arguments.part or "model", context["corner"], context["netlist"])
    clock = Clock()
    if arguments.part == "linear":
        print_result(preset_loop(context), "linear")
        clock.lap("linear")
        return

    corner = fit(context, arguments.write_case, bands=() if arguments.write_case else (FIRST_TRIAL,))
    # the case holds the fitted corner with every band, which the later runs don't change
    if arguments.write_case:
        if corner.name != "typical":
            raise ValueError("the stated case is written from the typical corner only")
        corner.to_json(CASES / "corner_typical.json",
                       generated_by=f"{CASE_COMMAND} (generated by the model bench at typical; not edited by hand)")
    print_fit(corner)
    clock.lap("fit")

    # the loop bench needs the fitted corner and the bands of its own search only
    if arguments.part == "loop":
        import loop_run
        print_result(with_missing_bands(context, corner, loop_run.measure, context, corner), "loop")
        clock.lap("loop")
    else:
        report(corner, rate_figures(context, corner))
        clock.lap("rates")
        cold_lock(context, corner)
        clock.lap("cold_lock")
        from model import jitter
        print_result(with_missing_bands(context, corner, jitter.estimate, context, corner), "jitter_ps")
        clock.lap("noise")
    print(f"bands_measured = {len(corner.bands)}")
    corner.to_json(context["folder"] / f"corner_{corner.name}.json", generated_by="python3 benches/model.py")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, RuntimeError, cmos_div.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
