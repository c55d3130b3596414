#!/usr/bin/env python3
"""Whole loop on transistors at 1.6 GHz (N = 32), from the IP's own preset with a phase
error, until lock; prints lock_phase_ps and power_mw."""
import argparse
import importlib.util
import os
import pathlib
import re
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import events  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import loopmeasure  # noqa: E402
import run_label  # noqa: E402
import spice  # noqa: E402

# 12.5 ps steps stall this deck (design notes); 10 ps costs the same per nanosecond
STEP = 10e-12
RATE = {"sel1": 1, "sel0": 1, "trim2": 0, "trim1": 1, "trim0": 1}

# band 24 is the typical table's band for 1.6 GHz at 0.6 V (1.590 GHz during the preset on the extraction)
BAND = 24
RATE_INDEX = 3
RESET_AT = 10e-9
ENABLE_AT = 40e-9

# The crystal starts from a warm-up of the reference path alone (the loop bench's), restarted
# so that the first reference edge after enable leads the first feedback edge by START_PHASE.
# Started from its motional state alone, its reference edges drifted 1.95 ns later over the
# first 0.6 us while the amplifier's bias settled. The preset band runs 0.6% slow at
# typical, so the pump starts upward, and from this start the model (stated case at
# typical) settles under 45 ps in 0.42 us. The first feedback edge after enable comes
# 50.146 ns into the run (make loop-whole, typical, extracted ring).
MOTIONAL_PEAK = 2.1e-3
MOTIONAL_PHASE_DEG = -86.0
FIRST_FEEDBACK = 50.146e-9
START_PHASE = 1.9e-9
START_PHASE_MIN = 0.5e-9

# The stop is fixed at 1.0 us (100,000 points at STEP), which leaves 0.54 us of SETTLE
# before the 20-cycle hold. From the warm start (1891 ps) the fitted model settles under
# BOUND in 0.320 us and the transistor loop in 0.348 us (make loop-whole, typical, extracted
# ring), so SETTLE is 1.69 times the model's figure and 1.55 times the loop's. A longer stop
# would pass the 100,000 points that the bench may take.
STOP = 1.0e-6
HOLD_CYCLES = 20
SETTLE = STOP - ENABLE_AT - (HOLD_CYCLES + 1) * 20e-9
MODEL_SETTLE = 0.320e-6
assert SETTLE > MODEL_SETTLE
BOUND = 100e-12
BAND_BITS = 5


def supplies():
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"])
    found = spice.corner(os.environ.get("CORNER", "typical"))
    return float(found["vdd"]), float(found["vddh"])


def without_subcircuits(netlist, names):
    """The netlist without the named subcircuits and the comment line just above each, which
    for an extracted cell is the header that names it so."""
    kept, skipping = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
            if kept and kept[-1].startswith("*"):
                kept.pop()
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends" and skipping:
            skipping = False
    return "\n".join(kept) + "\n"


def behavioural(names):
    text = (ROOT / "benches" / "behavioural" / "blocks.spice").read_text()
    blocks = re.findall(r"(\.subckt (\w+) .*?\.ends \2)", text, flags=re.S)
    return "\n".join(block for block, name in blocks if name in names) + "\n"


def control_sources(levels, vdd):
    lines = []
    for name, level in levels.items():
        if isinstance(level, tuple):
            start, finish, at = level
            lines.append(f"v{name} {name}_src 0 pwl(0 {start * vdd} {at} {start * vdd} "
                         f"{at + 50e-12} {finish * vdd})")
        else:
            lines.append(f"v{name} {name}_src 0 {level * vdd}")
        lines.append(f"r{name} {name}_src {name} 100")
    return "\n".join(lines) + "\n"


def band_levels(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)}


def ring_kick(prefix):
    """A 100 ps current pulse at t = 0 unbalances the ring so that it starts at once;
    an .ic on its outputs stalls the first time point."""
    return f"ikick {prefix}i_n 0 pulse(0 300u 10p 20p 20p 100p)"


def node_voltages(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and "(" not in words[0]:
            found[words[0]] = float(words[2])
    return found


def bias_alone(ctx, netlist, folder, name="bias_alone"):
    """Node voltages of bias by itself, with diode loads like its consumers'."""
    outputs = ("ib_vco", "ib_tail", "ib_div1", "ib_div2", "ib_div3", "ib_b0", "ib_b1", "ib_b2", "ib_b3", "ib_b4")
    loads = [f"xm{index} {node} {node} 0 0 sg13_hv_nmos w=4u l=1u" for index, node in enumerate(outputs)]
    deck = ["bias alone", ctx["header"], netlist, "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
            "ven en 0 {vddh}", f"xbias en vref ib_cp {' '.join(outputs)} vddh vdd 0 bias",
            "xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u", *loads,
            ".control", "op", "print all", ".endc", ".end"]
    found = node_voltages(spice.run("\n".join(deck) + "\n", folder, name))
    inner = {node[len("xbias."):]: value for node, value in found.items() if node.startswith("xbias.")}
    if not inner:
        raise spice.SpiceError("the bias operating point gave no node voltages")
    return inner


def with_operating_point(ctx, deck, netlist, folder, name, bias_prefix):
    """Gives the deck's transient a starting point that its own solver can't find.

    ngspice's gmin and source stepping fail on the whole circuit with bias in it, so the
    point is built in three steps: the deck with bias as a stand-in and its .ic nodes held
    by sources, bias by itself, then the deck with the transistor bias started from both,
    whose solution becomes a .nodeset on every node."""
    lines = deck.splitlines()
    start = lines.index(".control")
    body = [line for line in lines[:start] if not line.startswith(".ic")]
    held = re.findall(r"v\(([^)]+)\)=([-+.\deE]+)", " ".join(l for l in lines if l.startswith(".ic")))
    body += [f"vhold{index} {node} 0 {value}" for index, (node, value) in enumerate(held)]
    solve = [".control", "op", "print all", ".endc", ".end"]

    stand_in = without_subcircuits("\n".join(body), {"bias"}) + behavioural({"bias"})
    guess = node_voltages(spice.run(stand_in + "\n".join(solve) + "\n", folder, f"{name}_guess"))
    guess = {node: value for node, value in guess.items() if not node.startswith(bias_prefix)}
    alone = bias_alone(ctx, netlist, folder, f"{name}_bias")
    guess |= {bias_prefix + node: value for node, value in alone.items()}
    start_lines = [f".nodeset v({node})={value:.9g}" for node, value in guess.items()]

    solved = node_voltages(spice.run("\n".join(body + start_lines + solve) + "\n", folder, f"{name}_op"))
    forced = {node for node, _ in held}
    nodeset = [f".nodeset v({node})={value:.9g}" for node, value in solved.items() if node not in forced]
    if not nodeset:
        raise spice.SpiceError(f"{name}: the operating point gave no node voltages")
    return "\n".join(lines[:start] + nodeset + lines[start:]) + "\n"


def whole_deck(ctx, netlist, stop, reference=None):
    """The IP at band BAND and rate 3, preset held from the operating point until
    ENABLE_AT, when the PFD is enabled. reference, when given, is the reference path's state
    from its warm-up (crystal and xtal_osc nodes), else the crystal starts from its phase."""
    levels = {"xo_en": 1, "xo_oe": 1, "bias_en": 1, "pll_en": 1,
              "preset": (1, 0, ENABLE_AT), "pfd_en": (0, 1, ENABLE_AT), "pump_off": 0,
              "div_rst": (1, 0, RESET_AT), **RATE, **band_levels(BAND)}
    ports = ("xin xout ck0 ck90 ck180 ck270 fb_clk div4_clk ref_logic xo_en xo_oe bias_en pll_en "
             "pfd_en pump_off preset div_rst sel1 sel0 band4 band3 band2 band1 band0 "
             "trim2 trim1 trim0 vddh vdd 0")
    side = 8.16e-6
    vdd, _ = supplies()
    deck = [f"whole loop at band {BAND}", ctx["header"], netlist,
            (ROOT / "circuits" / "easel_strobe.spice").read_text(),
            crystal_at(MOTIONAL_PHASE_DEG) if reference is None else
            crystal_fixture(f"{reference['vcs0']:.9g}", f"{reference['is0']:.9g}"),
            "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", control_sources(levels, vdd),
            f"xdut {ports} easel_strobe", "xcrystal xin xout vddh 0 crystal"]
    for node in ("ck0", "ck90", "ck180", "ck270"):
        deck.append(f"xload_{node} {node} 0 cap_cmim w={side} l={side}")
    for node in ("fb_clk", "div4_clk", "ref_logic"):
        deck.append(f"xload_{node} {node} 0 cparasitic c=10f")
    deck.append(ring_kick("xdut."))
    if reference is not None:
        deck += [f".ic v({node})={value:.9g}" for node, value in reference["nodes"].items()]
    deck += [".options method=trap vntol=1e-5 abstol=1e-10",
             ".control",
             "save v(xdut.ref_loop) v(fb_clk) v(xdut.vctrl) i(vvdd) i(vvddh) v(xdut.i_p) v(xdut.i_n)",
             f"tran {STEP} {stop:.9g} 0 {STEP}",
             "wrdata loop.txt v(xdut.ref_loop) v(fb_clk) v(xdut.vctrl) i(vvdd) i(vvddh) "
             "v(xdut.i_p) v(xdut.i_n)",
             "rusage all", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def crystal_fixture(vcs0, is0):
    """The crystal with its motional branch started with cs charged vcs0 (V, a number or an
    expression) beyond its dc state and is0 (A, as text) through ls."""
    text = (ROOT / "benches" / "crystal.spice").read_text()
    settings = {
        ".param xtal_vcs0=0": f".param xtal_vcs0={vcs0}",
        ".param xtal_is0=0": f".param xtal_is0={is0}",
        # a 1 ps step of kilovolts stalls the first time points of this deck
        ".param xtal_rise=1p": ".param xtal_rise=20p",
    }
    for line, replacement in settings.items():
        if line not in text:
            raise spice.SpiceError(f"crystal fixture has no line {line}")
        text = text.replace(line, replacement)
    return text


def crystal_at(phase_deg, digits=6):
    """The crystal at its steady amplitude, the motional current's peak taken from the xo
    bench at typical and its phase given: at 0 degrees cs holds the whole swing and the
    current is zero."""
    phase = np.radians(phase_deg)
    return crystal_fixture(f"{{{MOTIONAL_PEAK * np.cos(phase):.6g}/(6.283185307*xtal_f*xtal_cs)}}",
                           f"{MOTIONAL_PEAK * np.sin(phase):.{digits}g}")


def warm_reference(ctx):
    """The reference path's state from the loop bench's warm-up, at the restart that puts a
    reference edge START_PHASE ahead of FIRST_FEEDBACK."""
    import loop_run
    warm = loop_run.warm_reference(ctx)
    restart = loop_run.restart_time(warm, FIRST_FEEDBACK - START_PHASE)
    return loop_run.warm_state(warm, restart)


def run_whole(ctx, netlist, folder, stop, name, reference=None):
    deck = with_operating_point(ctx, whole_deck(ctx, netlist, stop, reference), netlist, folder, name,
                                "xdut.xbias.")
    log = spice.run(deck, folder, name)
    t, (ref, fb, vc, i_vdd, i_vddh, i_p, i_n) = spice.read_wrdata(folder / "loop.txt", 7)
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SpiceError(f"loop.txt ends at {t[-1]:.4g} s, before {stop:.4g} s")
    return {"t": t, "ref": ref, "fb": fb, "vctrl": vc, "i_vdd": i_vdd, "i_vddh": i_vddh,
            "i_p": i_p, "i_n": i_n, "log": log}


def model_bench():
    """benches/model.py under its own name, since the package model/ takes that one."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fitted_corner(ctx):
    """The model's corner from the block benches, run here while the whole deck runs. The
    comparison reads band BAND alone, so the divider runs once, above that band's top."""
    bench = model_bench()
    local = bench.own_folder(ctx, "fit")
    corner = bench.fit(local, False, divider_ghz=bench.LOOP_DIVIDER_GHZ)
    bench.measure_bands(local, corner, [BAND])
    bench.divider_above_band(local, corner, BAND)
    return corner


def in_background(function, *arguments):
    found = {}

    def target():
        try:
            found["value"] = function(*arguments)
        except Exception as error:  # re-raised in the caller's thread
            found["error"] = error

    thread = threading.Thread(target=target)
    thread.start()

    def result():
        thread.join()
        if "error" in found:
            raise found["error"]
        return found["value"]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks to replace by stand-ins")
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()

    ctx = spice.context()
    folder = ctx["folder"]
    swapped = {name for name in args.behavioural.split(",") if name}
    netlist = without_subcircuits(ctx["netlist"], swapped) + behavioural(swapped)
    run_label.write(folder, "loop_whole", ctx["corner"], netlist)
    vdd, vddh = supplies()
    wall = time.time()

    # stand-in blocks keep the crystal's own start, since the warm-up takes xtal_osc's transistors
    reference = None if swapped else warm_reference(ctx)
    whole = in_background(run_whole, ctx, netlist, folder, args.stop, "loop", reference)
    corner, model_failure = None, None
    if not swapped:
        # a model that can't be fitted leaves model_error_pct unprinted, so its row fails,
        # while the transistor run's own rows are still judged
        try:
            corner = fitted_corner(ctx)
        except (spice.SpiceError, ValueError, RuntimeError, KeyError) as error:
            model_failure = f"model not fitted: {error}"
    run = whole()
    ref = loopmeasure.edges(run["t"], run["ref"], vdd / 2)
    fb = loopmeasure.edges(run["t"], run["fb"], vdd / 2)
    ring = loopmeasure.edges(run["t"], run["i_p"] - run["i_n"], 0.0)
    closed = ref[ref > ENABLE_AT]
    errors = loopmeasure.phase_errors(closed, fb)
    lock = loopmeasure.lock_phase(closed, fb, HOLD_CYCLES)
    settle = loopmeasure.settle_time(closed, fb, BOUND)
    window = (closed[-HOLD_CYCLES - 1], closed[-1])
    power = -loopmeasure.average_power(run["t"], [(vdd, run["i_vdd"]), (vddh, run["i_vddh"])],
                                       *window)
    preset_hz = loopmeasure.frequency(ring, ENABLE_AT / 2, ENABLE_AT)
    stats = spice.stats(run["log"])

    if abs(errors[0]) < START_PHASE_MIN:
        raise loopmeasure.MeasureError(f"the run starts at {errors[0] * 1e12:.0f} ps, under the "
                                       f"stated {START_PHASE_MIN * 1e12:.0f} ps")
    vctrl_enable = float(np.interp(ENABLE_AT, run["t"], run["vctrl"]))
    print(f"band = {BAND}")
    print(f"ring_preset_ghz = {preset_hz / 1e9:.4f}")
    print(f"vctrl_enable_v = {vctrl_enable:.4f}")
    print(f"initial_phase_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_us = {(settle - ENABLE_AT) * 1e6:.3f}")
    print(f"vctrl_final_v = {np.interp(window[1], run['t'], run['vctrl']):.4f}")
    print(f"lock_phase_ps = {lock * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    if corner is not None:
        table_hz = corner.frequency(BAND, vctrl_enable)
        print(f"table_preset_ghz = {table_hz / 1e9:.4f}")
        print(f"preset_table_error_pct = {(preset_hz - table_hz) / table_hz * 100:.3f}")
        span = closed[-1] - closed[0] + 20e-9
        try:
            # the model's reference follows the run's own reference edges, whose spacing moves
            # while the crystal path's delay settles after the stated start
            model_times, model_errors = events.step_response(
                corner, RATE_INDEX, BAND, vctrl_enable, errors[0], preset_hz, span,
                reference_s=closed)
            difference = loopmeasure.model_error_pct(closed, errors, model_times, model_errors,
                                                     errors[0])
            print(f"model_error_pct = {difference:.2f}")
            model_settle = loopmeasure.settle_time(model_times, model_times + model_errors, BOUND)
            print(f"model_settle_us = {(model_settle - model_times[0]) * 1e6:.3f}")
        except (ValueError, RuntimeError) as error:
            model_failure = f"model comparison failed: {error}"
    for key, label in (("transient analysis time", "transient_cpu_s"), ("accepted timepoints", "points"),
                       ("rejected timepoints", "rejected_points"),
                       ("transient iterations", "iterations")):
        if key not in stats:
            raise spice.SpiceError(f"ngspice did not report {key}")
        print(f"{label} = {stats[key]:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - wall:.0f}")
    print(f"blocks_behavioural = {len(swapped)}")
    if model_failure:
        print(model_failure, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        print(f"loop_whole failed: {error}", file=sys.stderr)
        sys.exit(1)
