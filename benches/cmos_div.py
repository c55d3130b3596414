#!/usr/bin/env python3
"""cmos_div bench: counts, clock-to-out delay, power and sel changes at one corner."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

MODULI = {5: "00", 6: "01", 7: "10", 8: "11"}
SWITCHES = [(8, 7), (5, 8)]
FREQUENCIES_MHZ = [400, 700]
PERIODS = 6
POWER_MHZ = 400


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-d arrays of one length")
    if time.size < 3:
        raise MeasureError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("samples are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def rising_edges(time, value, threshold, hysteresis):
    """Times where value rises through threshold, after having been below threshold - hysteresis.

    The crossing time is interpolated linearly between the samples that bracket the threshold.
    """
    time, value = _checked(time, value)
    if hysteresis <= 0:
        raise MeasureError("hysteresis must be positive")
    low = threshold - hysteresis
    high = threshold + hysteresis
    edges = []
    armed = False
    last_below = None
    for k in range(value.size):
        if value[k] < low:
            armed = True
        if value[k] < threshold:
            last_below = k
        if armed and value[k] > high:
            j = last_below
            t0, t1, v0, v1 = time[j], time[j + 1], value[j], value[j + 1]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(edges)


def cycle_counts(clock_edges, out_edges):
    """Clock rising edges in each interval (a, b] between consecutive output rising edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size < 2:
        raise MeasureError("fewer than two output edges")
    if clock_edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise MeasureError("edges are not in time order")
    if out_edges[0] < clock_edges[0] or out_edges[-1] > clock_edges[-1]:
        raise MeasureError("output edges outside the clock record")
    counts = np.diff(np.searchsorted(clock_edges, out_edges, side="right"))
    if np.any(counts == 0):
        raise MeasureError("an output period holds no clock edge")
    return counts


def clock_to_out(clock_edges, out_edges):
    """Delay of each output rising edge from the last clock rising edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size == 0 or clock_edges.size == 0:
        raise MeasureError("no edges")
    index = np.searchsorted(clock_edges, out_edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every clock edge")
    return out_edges - clock_edges[index]


def count_error(counts, modulus):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no periods counted")
    return int(np.max(np.abs(counts - modulus)))


def switch_error(out_edges, counts, change, old, new):
    """Periods that break the pattern old ... old new ... new around a sel change.

    The period that holds the change must still be old, and every period after it new.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    counts = np.asarray(counts)
    if counts.size != out_edges.size - 1:
        raise MeasureError("counts do not match the output edges")
    holding = np.nonzero((out_edges[:-1] <= change) & (change < out_edges[1:]))[0]
    if holding.size != 1:
        raise MeasureError("the change is not inside the counted periods")
    p = holding[0]
    if p < 1 or counts.size - p - 1 < 2:
        raise MeasureError("too few periods around the change")
    expected = np.where(np.arange(counts.size) <= p, old, new)
    return int(np.sum(counts != expected))


def deck(header, netlist, frequency_mhz, cases, stop, rst_end):
    period = 1e-6 / frequency_mhz
    lines = [f"cmos_div bench at {frequency_mhz} MHz", header, netlist,
             ".param tclk=" + f"{period:.6e}",
             "vbench vbench 0 {vdd}",
             "vss vss 0 0",
             "vrst rst_src 0 pwl(0 {vdd} " + f"{rst_end:.4e}" + " {vdd} " + f"{rst_end + 60e-12:.4e}" + " 0)",
             "rrst rst_src rst 200"]
    vectors = []
    for k, case in enumerate(cases):
        lines += [
            f"* case {k}: {case['name']}",
            f"vsrc{k} src{k} 0 pulse(0 {{vdd}} 0 60p 60p {{tclk/2-60p}} {{tclk}})",
            f"rsrc{k} src{k} drv{k} 200",
            f"xa{k} clkn{k} drv{k} vss vss sg13_lv_nmos w=0.5u l=0.13u",
            f"xb{k} clkn{k} drv{k} vbench vbench sg13_lv_pmos w=1u l=0.13u",
            f"xc{k} clk{k} clkn{k} vss vss sg13_lv_nmos w=1u l=0.13u",
            f"xd{k} clk{k} clkn{k} vbench vbench sg13_lv_pmos w=2u l=0.13u",
            f"vdut{k} vdut{k} 0 {{vdd}}",
        ]
        for bit, wave in (("1", case["sel1"]), ("0", case["sel0"])):
            lines.append(f"vsel{bit}_{k} selsrc{bit}_{k} 0 pwl({wave})")
            lines.append(f"rsel{bit}_{k} selsrc{bit}_{k} sel{bit}_{k} 200")
        lines += [
            f"xdut{k} clk{k} sel1_{k} sel0_{k} rst out{k} vdut{k} vss cmos_div",
            f"cload{k} out{k} 0 20f",
            f"xe{k} pfd{k} out{k} vss vss sg13_lv_nmos w=0.5u l=0.13u",
            f"xf{k} pfd{k} out{k} vbench vbench sg13_lv_pmos w=1u l=0.13u",
        ]
        vectors += [f"v(clk{k})", f"v(out{k})", f"i(vdut{k})"]
    lines += [
        ".options method=trap",
        "* direct newton at the operating point fails at ss and -40 c, so start from source stepping",
        ".options noopiter srcsteps=20",
        f".tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}",
        ".control",
        "run",
        "wrdata cmos_div.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels(value, vdd):
    return f"{vdd if value == '1' else 0}"


def sel_pwl(before, after, change, vdd):
    """Level of one sel bit, changing at `change` with a 60 ps edge."""
    if change is None or before == after:
        return f"0 {levels(before, vdd)} 1 {levels(before, vdd)}"
    return (f"0 {levels(before, vdd)} {change:.4e} {levels(before, vdd)} "
            f"{change + 60e-12:.4e} {levels(after, vdd)}")


def build_cases(frequency_mhz, vdd, rst_end):
    period = 1e-6 / frequency_mhz
    # the counter leaves reset at 0, so the eighth clock edge after release loads it
    first_load = (np.ceil(rst_end / period) + 7) * period
    cases = []
    for modulus, sel in MODULI.items():
        cases.append({"name": f"div{modulus}", "modulus": modulus, "change": None,
                      "sel1": sel_pwl(sel[0], sel[0], None, vdd),
                      "sel0": sel_pwl(sel[1], sel[1], None, vdd)})
    for old, new in SWITCHES:
        change = first_load + (3 * old + old / 2 + 0.25) * period
        cases.append({"name": f"switch{old}to{new}", "old": old, "new": new, "change": change,
                      "sel1": sel_pwl(MODULI[old][0], MODULI[new][0], change, vdd),
                      "sel0": sel_pwl(MODULI[old][1], MODULI[new][1], change, vdd)})
    stop = first_load + (8 * (PERIODS + 1) + 2) * period
    return cases, first_load, stop


def measure(time, clock, out, current, vdd, first_load, period):
    threshold, hysteresis = vdd / 2, 0.1 * vdd
    clock_edges = rising_edges(time, clock, threshold, hysteresis)
    out_edges = rising_edges(time, out, threshold, hysteresis)
    if clock_edges.size < 2:
        raise MeasureError("the clock does not run")
    out_edges = out_edges[(out_edges > first_load - period / 2) & (out_edges < clock_edges[-1])]
    if out_edges.size < 3:
        raise MeasureError(f"only {out_edges.size} output edges after reset")
    counts = cycle_counts(clock_edges, out_edges)
    delays = clock_to_out(clock_edges, out_edges)
    window = (time >= out_edges[0]) & (time <= out_edges[-1])
    power = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd
    return {"counts": counts, "out_edges": out_edges, "delays": delays, "power": power}


def main():
    context = spice.context()
    corner = spice.corner(context["corner"])
    vdd = corner["vdd"]
    rst_end = 3e-9
    figures = {"count_error": 0, "switch_error": 0}
    delays_by_frequency = {}
    power = 0.0
    for frequency_mhz in FREQUENCIES_MHZ:
        period = 1e-6 / frequency_mhz
        cases, first_load, stop = build_cases(frequency_mhz, vdd, rst_end)
        text = deck(context["header"], context["netlist"], frequency_mhz, cases, stop, rst_end)
        name = f"cmos_div_{frequency_mhz}"
        folder = pathlib.Path(context["folder"]) / name
        spice.run(text, folder, name)
        time, columns = spice.read_wrdata(folder / "cmos_div.dat", 3 * len(cases))
        for k, case in enumerate(cases):
            clock, out, current = columns[3 * k:3 * k + 3]
            found = measure(time, clock, out, current, vdd, first_load, period)
            counts = found["counts"]
            if case["change"] is None:
                error = count_error(counts, case["modulus"])
                figures["count_error"] = max(figures["count_error"], error)
                delays_by_frequency.setdefault(frequency_mhz, []).append(found["delays"])
                if frequency_mhz == POWER_MHZ:
                    power = max(power, found["power"])
            else:
                error = switch_error(found["out_edges"], counts, case["change"], case["old"], case["new"])
                figures["switch_error"] = max(figures["switch_error"], error)
            print(f"# {frequency_mhz} MHz {case['name']}: counts {' '.join(map(str, counts))}, "
                  f"delay {1e12 * found['delays'].mean():.1f} ps, {1e3 * found['power']:.4f} mW")
    every_delay = np.concatenate([d for group in delays_by_frequency.values() for d in group])
    spread = max(np.ptp([d.mean() for d in group]) for group in delays_by_frequency.values())
    figures["delay_ps"] = 1e12 * every_delay.max()
    figures["delay_spread_ps"] = 1e12 * spread
    figures["power_mw"] = 1e3 * power
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
        sys.exit(status)
    except (spice.SpiceError, MeasureError) as error:
        print(f"cmos_div: {error}", file=sys.stderr)
        sys.exit(1)
