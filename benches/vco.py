#!/usr/bin/env python3
"""Band table, range and tuning gain of vtoi with ring_vco."""
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import vco_measure  # noqa: E402

CONTROLS = (0.35, 0.6, 0.85)
BANDS = range(32)
TARGET = 1.6e9
SETTLE = 1.5e-9
CYCLES = 6

# collector and emitter nodes of every ring hbt
HBT_NODES = [("i_p", "tail_i"), ("i_n", "tail_i"), ("i_n", "latch_i"), ("i_p", "latch_i"),
             ("q_n", "tail_q"), ("q_p", "tail_q"), ("q_n", "latch_q"), ("q_p", "latch_q")]

LOAD = """
.subckt vco_load in_p in_n bias vddh vss
xq1 out_n in_p tail vss npn13G2 Nx=1
xq2 out_p in_n tail vss npn13G2 Nx=1
xr1 vddh out_n vss rppd w=1u l=11u
xr2 vddh out_p vss rppd w=1u l=11u
xm tail bias vss vss sg13_hv_nmos w=4u l=1u
.ends vco_load
"""


def guess(band):
    """Typical mid-control frequency of a band, only to size the run and its time step."""
    return 1 / (0.478e-9 + 0.0249e-9 * (31 - band))


def deck(context, band, runs, enable="{vddh}"):
    bits = "\n".join(
        f"vb{bit} band_source{bit} 0 {{{'vddh' if band >> bit & 1 else 0}}}\n"
        f"rb{bit} band_source{bit} band{bit} 1k" for bit in range(5))
    loads = "\n".join(f"xl{pair}{k} {pair}_p {pair}_n load_bias vddh_load 0 vco_load"
                      for k in range(3) for pair in ("i", "q"))
    wires = "\n".join(f"xcw{k} {node} 0 cparasitic c=20f"
                      for k, node in enumerate(("i_p", "i_n", "q_p", "q_n")))
    # ib scales as 1/rsh_rppd, as the bias block's V_BG/R does, so that vref and the vtoi gain
    # follow the resistor corner the way they do on chip
    return f"""* vco band {band}
{context['header']}
{context['netlist']}
{LOAD}
vh vddh 0 {{vddh}}
vl vddh_load 0 {{vddh}}
vd vdd 0 {{vdd}}
ven enable_source 0 {enable}
ren enable_source en 1k
{bits}
vctl control_source 0 dc 0.6
rctl control_source vctrl 1k
iib vddh_load ib {{50u*260/rsh_rppd}}
ilb vddh_load load_bias 100u
xmlb load_bias load_bias 0 0 sg13_hv_nmos w=4u l=1u
xvtoi vctrl en ib tune_p tune_n vdd vddh 0 vtoi
xring tune_p tune_n band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh 0 ring_vco
{loads}
{wires}
ikick i_n 0 pulse(0 300u 10p 20p 20p 100p)
.options method=trap
.control
{runs}
.endc
.end
"""


def band_deck(context, band):
    estimate = guess(band)
    stop = SETTLE + (CYCLES + 2) / (0.75 * estimate)
    step = 1 / (60 * 1.3 * estimate)
    vce = " ".join(f"v({c})-v(xring.{e})" for c, e in HBT_NODES)
    runs = [f"alter vctl dc={control}\ntran {step:.4g} {stop:.4g}\n"
            f"wrdata band{band}_{index}.txt v(i_p)-v(i_n) i(vh) v(i_p) {vce}"
            for index, control in enumerate(CONTROLS)]
    return deck(context, band, "\n".join(runs))


def measure_enable(context, band, off=8e-9, stop=11e-9):
    """Quadrature lag, control pin current, and what is left after en falls."""
    folder = context["folder"]
    step = 1 / (60 * 1.3 * guess(band))
    vce = " ".join(f"v({c})-v(xring.{e})" for c, e in HBT_NODES)
    runs = (f"tran {step:.4g} {stop:.4g}\n"
            f"wrdata enable.txt v(i_p)-v(i_n) v(q_p)-v(q_n) i(vh) i(vctl) {vce}")
    enable = f"pwl(0 {{vddh}} {off:.4g} {{vddh}} {off + 100e-12:.4g} 0)"
    spice.run(deck(context, band, runs, enable), folder, "vco_enable")
    time, columns = spice.read_wrdata(folder / "enable.txt", 4 + len(HBT_NODES))
    in_phase, quadrature, supply_current, control_current = columns[:4]
    running = (time >= SETTLE) & (time < off)
    stopped = time >= stop - 1e-9
    lag = vco_measure.lag_deg(time[running], in_phase[running], quadrature[running], cycles=CYCLES)
    return {
        "quadrature_lag_deg": lag,
        "vctrl_current_na": float(np.abs(np.mean(control_current[running]))) * 1e9,
        "off_swing_mv": float(np.ptp(in_phase[stopped])) * 1e3,
        "off_current_ua": -float(np.mean(supply_current[stopped])) * 1e6,
        "off_vce_max_v": max(float(np.max(column[time >= off])) for column in columns[4:]),
    }


def measure_band(context, band):
    folder = context["folder"]
    spice.run(band_deck(context, band), folder, f"vco_band{band}")
    row, power, swing, vce = [], [], [], 0.0
    for index in range(len(CONTROLS)):
        data = folder / f"band{band}_{index}.txt"
        time, columns = spice.read_wrdata(data, 3 + len(HBT_NODES))
        settled = time >= SETTLE
        row.append(vco_measure.frequency(time, columns[0], start=SETTLE, cycles=CYCLES))
        power.append(-np.mean(columns[1][settled]) * supply(context))
        swing.append((np.ptp(columns[2][settled]), supply(context) - np.max(columns[2][settled])))
        vce = max(vce, max(float(np.max(column)) for column in columns[3:]))
    return row, power, swing, vce


def supply(context):
    for line in context["header"].splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == "vddh":
            return float(words[2])
    raise spice.SpiceError("no vddh in the corner header")


def main():
    context = spice.context()
    table, powers, swings, vce_max = {}, {}, [], 0.0
    for band in BANDS:
        table[band], powers[band], swing, vce = measure_band(context, band)
        swings.extend(swing)
        vce_max = max(vce_max, vce)

    nearest = vco_measure.nearest_band(table, TARGET)
    kappa = vco_measure.kappa(table[nearest])
    path = context["folder"] / "vco_table.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f035_ghz", "f060_ghz", "f085_ghz", "kappa_per_v", "kvco_mhz_per_v"])
        for band in BANDS:
            low, mid, high = table[band]
            writer.writerow([band, f"{low / 1e9:.4f}", f"{mid / 1e9:.4f}", f"{high / 1e9:.4f}",
                             f"{vco_measure.kappa(table[band]):.4f}", f"{(high - low) / 0.5 / 1e6:.1f}"])

    figures = {
        "fmin_ghz": table[min(BANDS)][0] / 1e9,
        "fmax_ghz": table[max(BANDS)][2] / 1e9,
        "overlap_pct": vco_measure.overlap_pct(table),
        "max_step_pct": vco_measure.max_step_pct(table),
        "band_1g6": nearest,
        "f_1g6_ghz": table[nearest][1] / 1e9,
        "kappa_per_v": kappa,
        "kvco_mhz_per_v": kappa * table[nearest][1] / 1e6,
        "kappa_min_per_v": min(vco_measure.kappa(table[band]) for band in BANDS),
        "kappa_max_per_v": max(vco_measure.kappa(table[band]) for band in BANDS),
        "power_mw": powers[nearest][1] * 1e3,
        "swing_min_mv": min(pp for pp, _ in swings) * 1e3,
        "swing_max_mv": max(pp for pp, _ in swings) * 1e3,
        "high_drop_max_mv": max(drop for _, drop in swings) * 1e3,
        "vce_max_v": vce_max,
    }
    figures |= measure_enable(context, nearest)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"{context['corner']}: table in {path}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
