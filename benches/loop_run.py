#!/usr/bin/env python3
"""Loop settling with the ring and dividers fitted to their benches, then ten reference
cycles on transistors alone started in lock."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
# the model package is imported first, because loop_whole puts benches/, which holds the
# model bench's model.py, ahead of it on the path
from model import events, params, search  # noqa: E402
import loop_whole  # noqa: E402
import loopmeasure  # noqa: E402
import spice  # noqa: E402

RATE = 3
N = params.RATES[RATE]
TRIM = 3
HOLD_CYCLES = 20

# settling run; its ring follows the band table's five points (0 V, the window's three
# levels and vdd), as the model does
TABLE_POINTS = 5
START_PHASE = 1e-9
ENABLE_AT = 3e-9
FIRST_REF = 5e-9
REF_EDGE = 50e-12
# The fitted ring's feedback edge lasts about 30 ps, which a 40 ps step follows through the
# deck's truncation-error control. The settling run at slow (band 27, 2.6 us) at 20 and at
# 40 ps: every phase error within 5.3 ps of the other, the last 20 cycles' 57.19 against
# 57.79 ps, and 438 against 232 s of analysis.
SETTLE_STEP = 40e-12
SETTLED = 10e-12
SETTLE_MARGIN = 1.25
BOUND = 100e-12

# ten cycles on transistors
CYCLES = 10
OFFSET = 50e-12
OFFSET_TOLERANCE = 20e-12
ALIGN_STOP = 40e-9
WARM_STOP = 1e-6
WARM_WINDOW = 60e-9
WARM_STEP = 20e-12
WARM_NAMES = {"xin": "xin", "xout": "xout", "ref_loop": "xdut.ref_loop", "ref_logic": "ref_logic"}
SPUR_CYCLES = 5

BIAS_OUTPUTS = ("ib_tail", "ib_div1", "ib_div2", "ib_div3", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3", "ib_buf4")
WIRES = {"ref_loop": "20f", "fb_clk": "20f", "up": "5f", "dn": "5f", "vctrl": "30f",
         "tune_p": "10f", "tune_n": "10f", "vref": "20f"}


def table_ring(corner, band):
    """Parameters of the fitted ring that put the band's table in it, point for point."""
    points = corner.table(band)
    if len(points) != TABLE_POINTS:
        raise loopmeasure.MeasureError(f"band {band} has {len(points)} table points, not {TABLE_POINTS}")
    voltages = [v for v, _ in points]
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise loopmeasure.MeasureError(f"band {band}'s table points do not rise in vctrl")
    return " ".join([f"v{k}={v:.10g}" for k, (v, _) in enumerate(points)]
                    + [f"f{k}={f / 1e9:.10g}" for k, (_, f) in enumerate(points)])


def model_start(corner, band, f0):
    """Settling time of the model from the bench's planned start."""
    model_ref, model_errors = events.step_response(corner, RATE, band, corner.vref, START_PHASE, f0, 4e-6,
                                                      trim=TRIM)
    return loopmeasure.settle_time(model_ref, model_ref + model_errors, SETTLED)


def settling_deck(context, corner, band, stop):
    f0 = corner.frequency(band, corner.vref)
    first_fb = FIRST_REF + START_PHASE
    phase0 = 1 - corner.fref * first_fb - (f0 / N - corner.fref) * first_fb \
        + corner.divider_delay_s * f0 / N
    ring = table_ring(corner, band)
    ring += (f" n={N} fref={corner.fref:.10g} fmax={corner.divider_fmax_hz:.6g} "
             f"delay={corner.divider_delay_s:.6g} phase0={phase0:.10g}")
    period = 1 / corner.fref
    controls = {"pfd_en": f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {{vdd}})",
                "preset": f"pwl(0 {{vdd}} {ENABLE_AT} {{vdd}} {ENABLE_AT + 50e-12} 0)",
                **{f"trim{bit}": "{vdd}" if TRIM >> bit & 1 else "0" for bit in range(3)},
                "bias_en": "{vddh}", "pll_en": "{vddh}"}
    deck = [f"loop settling at band {band}, fitted ring", context["header"], context["netlist"],
            (ROOT / "benches" / "behavioural" / "fitted.spice").read_text(),
            "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}"]
    # controls come straight from their sources, as in the xo bench, because through 100 ohm
    # the first time point stopped on preset at slow
    deck += [f"v{name} {name} 0 {value}" for name, value in controls.items()]

    # reference, 50 ps edges through 100 ohm
    deck += [f"vclock ref_src 0 pulse(0 {{vdd}} {FIRST_REF - REF_EDGE / 2:.6g} {REF_EDGE} {REF_EDGE} "
             f"{period / 2 - REF_EDGE:.6g} {period:.6g})",
             "rclock ref_src ref_loop 100"]

    deck += [f"xbias bias_en vref ib_cp ib_vco {' '.join(BIAS_OUTPUTS)} vddh vdd 0 bias",
             "xpfd ref_loop fb_clk pfd_en 0 up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb trim2 trim1 trim0 ib_cp vctrl vdd 0 charge_pump",
             "xlf vctrl preset vref vdd 0 loop_filter",
             "xvtoi vctrl pll_en ib_vco tune_p tune_n vdd vddh 0 vtoi",
             f"xring vctrl tune_p tune_n fb_clk vdd vddh 0 fitted_ring {ring}"]
    deck += [f"xm{node} {node} {node} 0 0 sg13_hv_nmos w=4u l=1u" for node in BIAS_OUTPUTS]
    deck += [f"xw_{node} {node} 0 cparasitic c={c}" for node, c in WIRES.items()]
    deck += [".options method=trap vntol=1e-5 abstol=1e-10",
             ".control",
             "save v(ref_loop) v(fb_clk) v(vctrl) v(xring.freq) v(xlf.vcap)",
             f"tran 1p {stop:.9g} 0 {SETTLE_STEP}",
             "wrdata settle.txt v(ref_loop) v(fb_clk) v(vctrl) v(xring.freq) v(xlf.vcap)",
             "rusage all", ".endc", ".end"]
    return "\n".join(deck) + "\n", f0


def read_run(path, columns, stop):
    """Waveforms of a run, which must reach its stop time."""
    t, values = spice.read_wrdata(path, columns)
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SpiceError(f"{pathlib.Path(path).name} ends at {t[-1]:.4g} s, before {stop:.4g} s")
    return t, values


def cpu_figures(log, prefix):
    stats = spice.stats(log)
    found = {}
    for key, label in (("transient analysis time", "cpu_s"), ("accepted timepoints", "points")):
        if key not in stats:
            raise spice.SpiceError(f"ngspice did not report {key}")
        found[f"{prefix}_{label}"] = stats[key]
    return found


def run_settling(context, corner, band):
    f0 = corner.frequency(band, corner.vref)
    settled = model_start(corner, band, f0)
    if not np.isfinite(settled):
        raise loopmeasure.MeasureError("the model does not settle from the planned start")
    stop = FIRST_REF + SETTLE_MARGIN * settled + (HOLD_CYCLES + 1) / corner.fref
    deck, _ = settling_deck(context, corner, band, stop)
    folder = context["folder"]
    # at fast the bias block's enable node stops the first time point, so the deck starts from
    # an operating point solved in stages, as the whole deck does
    deck = loop_whole.with_operating_point(context, deck, context["netlist"], folder, "settle", "xbias.")
    log = spice.run(deck, folder, "settle")
    t, (ref, fb, vctrl, freq, vcap) = read_run(folder / "settle.txt", 5, stop)
    vdd, _ = loop_whole.supplies()

    ref_edges = loopmeasure.edges(t, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges > ENABLE_AT]
    fb_edges = loopmeasure.edges(t, fb, vdd / 2)
    errors = loopmeasure.phase_errors(ref_edges, fb_edges)
    first = ref_edges[0]
    vctrl0 = float(np.interp(first, t, vctrl))
    ring0 = float(np.interp(first, t, freq)) * 1e9
    model_ref, model_errors = events.step_response(corner, RATE, band, vctrl0, errors[0], ring0,
                                                   ref_edges[-1] - first + 1e-9, trim=TRIM)
    hold = (ref_edges[-HOLD_CYCLES - 1], ref_edges[-1])
    inside = (t >= hold[0]) & (t <= hold[1])

    figures = {
        "band": band,
        "start_phase_ps": errors[0] * 1e12,
        "ring_start_ghz": ring0 / 1e9,
        "vctrl_start_v": vctrl0,
        "settle_us": (loopmeasure.settle_time(ref_edges, fb_edges, BOUND) - first) * 1e6,
        "settle_phase_ps": loopmeasure.lock_phase(ref_edges, fb_edges, HOLD_CYCLES) * 1e12,
        "model_error_pct": loopmeasure.model_error_pct(ref_edges, errors, model_ref, model_errors,
                                                       errors[0]),
        "vctrl_lock_v": float(np.mean(vctrl[inside])),
        "lock_mean_ps": float(np.mean(errors[-HOLD_CYCLES:])) * 1e12,
        "settle_spur_dbc": loopmeasure.ripple_spur_dbc(t, vctrl, *hold, corner.fref,
                                                       corner.kvco(band, float(np.mean(vctrl[inside])))),
    }
    figures |= cpu_figures(log, "settle")
    return figures


def crystal_at(phase_deg):
    """The whole-loop bench's crystal, motional current at phase_deg."""
    return loop_whole.crystal_at(phase_deg, digits=9)


def read_raw(path):
    """Names and values of an ngspice ascii raw file, one row a time point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SpiceError(f"missing raw file {path}")
    text = path.read_text()
    try:
        head, values = text.split("Values:\n", 1)
        count = int(head.split("No. Variables:")[1].split()[0])
        points = int(head.split("No. Points:")[1].split()[0])
        rows = head.split("Variables:\n", 1)[1].strip().splitlines()
        names = [row.split()[1] for row in rows]
        data = np.array(values.split(), dtype=float).reshape(points, count + 1)[:, 1:]
    except (IndexError, ValueError) as error:
        raise spice.SpiceError(f"{path.name} is not an ascii raw file: {error}") from error
    if len(names) != count:
        raise spice.SpiceError(f"{path.name} names {len(names)} vectors, not {count}")
    return names, data


def warm_reference(context):
    """The crystal and xtal_osc alone, run until the amplifier's slow bias and detector
    nodes have settled, with every node kept over the last WARM_WINDOW.

    en comes straight from its source, as in the xo bench. Through 100 ohm it stopped the
    first time point at slow."""
    deck = ["reference warm-up", context["header"], context["netlist"],
            crystal_at(loop_whole.MOTIONAL_PHASE_DEG),
            "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", "ven en 0 {vddh}",
            "xxo xin xout en en ref_loop ref_logic vddh vdd 0 xtal_osc", "xcrystal xin xout vddh 0 crystal",
            "xw_ref ref_loop 0 cparasitic c=20f", "xload ref_logic 0 cparasitic c=10f",
            ".options method=trap vntol=1e-5 abstol=1e-10",
            ".control", "set filetype=ascii",
            f"tran 10p {WARM_STOP:.6g} {WARM_STOP - WARM_WINDOW:.6g} {WARM_STEP}",
            "write warm.raw", "rusage all", ".endc", ".end"]
    folder = context["folder"]
    log = spice.run("\n".join(deck) + "\n", folder, "warm")
    names, data = read_raw(folder / "warm.raw")
    vdd, _ = loop_whole.supplies()
    column = {name: k for k, name in enumerate(names)}
    for needed in ("time", "v(ref_loop)", "i(l.xcrystal.xmotional.lm)"):
        if needed not in column:
            raise spice.SpiceError(f"warm.raw has no {needed}")
    t = data[:, column["time"]]
    edges = loopmeasure.edges(t, data[:, column["v(ref_loop)"]], vdd / 2)
    if edges.size < 2:
        raise loopmeasure.MeasureError("the warm-up window holds under two reference edges")
    return {"names": names, "data": data, "column": column, "t": t, "edges": edges,
            "period": float(np.mean(np.diff(edges))), "log": log}


def warm_state(warm, at):
    """Node voltages of the reference path and the crystal's motional state at time `at` of
    the warm-up, named as in the whole deck."""
    if not warm["t"][0] <= at <= warm["t"][-1]:
        raise loopmeasure.MeasureError(f"{at:.6g} s lies outside the warm-up window")

    def value(name):
        return float(np.interp(at, warm["t"], warm["data"][:, warm["column"][name]]))

    nodes = {}
    for name in warm["names"]:
        inner = name[2:-1]
        if not name.startswith("v(") or "#" in inner:
            continue
        if inner.startswith("xxo."):
            nodes["xdut." + inner] = value(name)
        elif inner in WARM_NAMES:
            nodes[WARM_NAMES[inner]] = value(name)
    held = value("v(xcrystal.xmotional.m2)") - value("v(xcrystal.xmotional.m3)")
    # istart drives its current into m2, which returns through lm against lm's own sense
    return {"nodes": nodes, "vcs0": held - (value("v(xin)") - value("v(xout)")),
            "is0": -value("i(l.xcrystal.xmotional.lm)")}


def restart_time(warm, first_edge, margin=1e-9):
    """Warm-up time to restart from so that the next reference edge, and every one a period
    later, falls at `first_edge` (mod the period) after the restart."""
    period = warm["period"]
    lead = first_edge % period
    for edge in warm["edges"]:
        if edge - lead >= warm["t"][0] + margin:
            return edge - lead
    raise loopmeasure.MeasureError("the warm-up window is too short to restart from")


def transistor_deck(context, band, vctrl, state, enable_at, stop):
    vdd, _ = loop_whole.supplies()
    levels = {"xo_en": 1, "xo_oe": 1, "bias_en": 1, "pll_en": 1, "preset": 0,
              "pfd_en": (0, 1, enable_at), "pump_off": 0, "div_rst": (1, 0, loop_whole.RESET_AT),
              **loop_whole.RATE, **loop_whole.band_levels(band)}
    ports = ("xin xout ck0 ck90 ck180 ck270 fb_clk div4_clk ref_logic xo_en xo_oe bias_en pll_en "
             "pfd_en pump_off preset div_rst sel1 sel0 band4 band3 band2 band1 band0 "
             "trim2 trim1 trim0 vddh vdd 0")
    side = 8.16e-6
    deck = [f"ten cycles in lock at band {band}", context["header"], context["netlist"],
            (ROOT / "circuits" / "easel_strobe.spice").read_text(),
            loop_whole.crystal_fixture(f"{state['vcs0']:.9g}", f"{state['is0']:.9g}"),
            "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", loop_whole.control_sources(levels, vdd),
            f"xdut {ports} easel_strobe", "xcrystal xin xout vddh 0 crystal"]
    deck += [f"xload_{node} {node} 0 cap_cmim w={side} l={side}" for node in ("ck0", "ck90", "ck180", "ck270")]
    deck += [f"xload_{node} {node} 0 cparasitic c=10f" for node in ("fb_clk", "div4_clk", "ref_logic")]
    deck += [loop_whole.ring_kick("xdut."),
             f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlf.vcap)={vctrl:.6f}",
             *[f".ic v({node})={value:.9g}" for node, value in state["nodes"].items()],
             ".options method=trap vntol=1e-5 abstol=1e-10",
             ".control",
             "save v(xdut.ref_loop) v(fb_clk) v(xdut.vctrl) v(xdut.xlf.vcap) v(xdut.i_p) v(xdut.i_n)",
             # gmin stepping fails on the whole deck before source stepping finds its point,
             # so the transient goes straight to source stepping. The option is set here and
             # not in .options, because the first deck of the staged operating point needs
             # gmin stepping.
             "option gminsteps=0",
             f"tran {loop_whole.STEP} {stop:.9g} 0 {loop_whole.STEP}",
             "wrdata cycles.txt v(xdut.ref_loop) v(fb_clk) v(xdut.vctrl) v(xdut.xlf.vcap) "
             "v(xdut.i_p) v(xdut.i_n)",
             "rusage all", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def with_nodeset(deck, nodeset):
    """The deck with the .nodeset lines of another run's staged operating point."""
    if not nodeset or any(not line.startswith(".nodeset v(") for line in nodeset):
        raise spice.SpiceError("no operating point to start from")
    lines = deck.splitlines()
    start = lines.index(".control")
    return "\n".join(lines[:start] + list(nodeset) + lines[start:]) + "\n"


def run_transistors(context, band, vctrl, state, enable_at, stop, name, nodeset=None):
    """One run of the transistor deck. Without nodeset its operating point is solved in
    stages first. The ten cycles take the alignment run's instead, because the two decks
    differ only in the reference path's state and vctrl, which .ic holds either way."""
    folder = context["folder"]
    deck = transistor_deck(context, band, vctrl, state, enable_at, stop)
    if nodeset is None:
        deck = loop_whole.with_operating_point(context, deck, context["netlist"], folder, name, "xdut.xbias.")
    else:
        deck = with_nodeset(deck, nodeset)
    log = spice.run(deck, folder, name)
    t, (ref, fb, vc, vcap, i_p, i_n) = read_run(folder / "cycles.txt", 6, stop)
    (folder / "cycles.txt").rename(folder / f"{name}.txt")
    vdd, _ = loop_whole.supplies()
    return {"t": t, "vctrl": vc, "vcap": vcap, "log": log,
            "nodeset": [line for line in deck.splitlines() if line.startswith(".nodeset")],
            "ref": loopmeasure.edges(t, ref, vdd / 2),
            "fb": loopmeasure.edges(t, fb, vdd / 2),
            "ring": loopmeasure.edges(t, i_p - i_n, 0.0)}


def alignment(first, warm, restart, corner, band, vctrl, start):
    """Restart time, enable time and vctrl that put a feedback edge `start` after a
    reference edge with the ring at N times the reference, from a run with the PFD off."""
    period = warm["period"]
    ring_hz = loopmeasure.frequency(first["ring"], ALIGN_STOP - 20e-9, ALIGN_STOP)
    target_hz = N / period
    locked = vctrl + (target_hz - ring_hz) / corner.kvco(band, vctrl)

    # cmos_div gives a short first cycle after its reset, so the second edge is the first
    # whole one. The ring runs at target_hz from its start near t = 0, so the edge moves in
    # proportion.
    fb = first["fb"][first["fb"] > loop_whole.RESET_AT]
    if fb.size < 2:
        raise loopmeasure.MeasureError(f"{fb.size} feedback edges after the divider reset, 2 needed")
    aim = fb[1] * ring_hz / target_hz

    # the whole deck's reference lags the warm-up's by its own load, which the first run shows
    later = warm["edges"][warm["edges"] > restart]
    lag = first["ref"][0] - (later[0] - restart)
    return {"locked": locked, "restart": restart_time(warm, aim - start - lag),
            "enable_at": aim - period / 4, "ring_hz": ring_hz, "period": period, "aim": aim,
            "lag": lag}


def ten_cycles(context, corner, band, vctrl, lock):
    """The offset goes to the side away from the lock phase of the settling run, so that the
    loop must correct at least OFFSET."""
    start = -OFFSET if lock > 0 else OFFSET
    warm = warm_reference(context)
    restart = restart_time(warm, 5e-9)
    first = run_transistors(context, band, vctrl, warm_state(warm, restart), 1.0, ALIGN_STOP, "align")
    plan = alignment(first, warm, restart, corner, band, vctrl, start)
    stop = plan["aim"] + CYCLES * plan["period"] + 3e-9
    run = run_transistors(context, band, plan["locked"], warm_state(warm, plan["restart"]),
                          plan["enable_at"], stop, "cycles", first["nodeset"])

    closed = run["ref"][run["ref"] > plan["enable_at"]][:CYCLES + 1]
    if closed.size < CYCLES + 1:
        raise loopmeasure.MeasureError(f"{closed.size} reference edges after enable, {CYCLES + 1} needed")
    errors = loopmeasure.phase_errors(closed, run["fb"])
    if abs(errors[0] - start) > OFFSET_TOLERANCE:
        raise loopmeasure.MeasureError(f"the run started at {errors[0] * 1e12:.1f} ps, "
                                       f"not {start * 1e12:.0f} ps")
    counts = loopmeasure.cycles_per_reference(closed, run["ring"])

    def charge(at):
        return (corner.c_f * np.interp(at, run["t"], run["vcap"])
                + corner.c2_f * np.interp(at, run["t"], run["vctrl"]))

    net = charge(closed[-1] + 2e-9) - charge(plan["enable_at"])
    window = (closed[-SPUR_CYCLES - 1], closed[-1])
    figures = {
        "count_error": loopmeasure.count_error(counts, N),
        "count_spread": float(np.max(np.abs(counts - N))),
        "correction_sign": loopmeasure.correction_sign(errors[0], net, errors, lock),
        "spur_dbc": loopmeasure.ripple_spur_dbc(run["t"], run["vctrl"], *window, 1 / plan["period"],
                                                corner.kvco(band, plan["locked"])),
        "cycles_start_ps": errors[0] * 1e12,
        "cycles_end_ps": errors[-1] * 1e12,
        "cycles_charge_fc": net * 1e15,
        "ring_open_ghz": plan["ring_hz"] / 1e9,
        "ring_table_error_pct": (plan["ring_hz"] / corner.frequency(band, vctrl) - 1) * 100,
        "vctrl_cycles_v": plan["locked"],
    }
    figures |= cpu_figures(warm["log"], "warm")
    figures |= cpu_figures(first["log"], "align")
    figures |= cpu_figures(run["log"], "cycles")
    return figures


def measure(context, corner):
    band, _, failed = search.search(corner, N)
    if failed:
        raise loopmeasure.MeasureError(f"the band search for N = {N} fails at {corner.name}")
    figures = run_settling(context, corner, band)
    figures |= ten_cycles(context, corner, band, figures["vctrl_lock_v"], figures["lock_mean_ps"] * 1e-12)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner_json", help="corner written by the model bench (Corner.to_json)")
    args = parser.parse_args()
    figures = measure(spice.context(), params.Corner.from_json(args.corner_json))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, loopmeasure.MeasureError) as error:
        print(f"loop_run failed: {error}", file=sys.stderr)
        sys.exit(1)
