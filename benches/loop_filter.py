#!/usr/bin/env python3
"""Loop filter bench: 8-cycle preset from both rails, simulated r and c, switch leakage."""
import os
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

VREF = 0.6
VREF_OHM = 500
PRESET_TIME = 160e-9
DELAY = 2e-9
EDGE = 50e-12
STARTS = (0.0, 1.2)
LEAK_LEVELS = (0.35, 0.85)


def cells(context, names):
    """Cell netlist of the run; outside signoff only the named blocks, so a cell under edit elsewhere can't break the bench."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return context["netlist"]
    return "\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in names)


def fit_rc(freq, impedance):
    """R, C and C2 of (R + 1/sC) in parallel with 1/sC2, fitted to an impedance sweep."""
    freq, impedance = np.asarray(freq, dtype=float), np.asarray(impedance, dtype=complex)
    if freq.size < 6 or freq.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("impedance sweep is short or garbled")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise and be positive")
    omega = 2 * np.pi * freq
    admittance = 1 / impedance
    total = admittance[0].imag / omega[0]
    ripple = admittance[-1].imag / omega[-1]
    resistance = 1 / max(admittance[-1].real, 1e-12)
    if total <= 0 or ripple <= 0:
        raise ValueError("impedance is not capacitive")

    def model(params):
        r, c, c2 = np.exp(params)
        s = 1j * omega
        return s * c2 + s * c / (1 + s * r * c)

    def residual(params):
        error = (model(params) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    start = np.log([resistance, max(total - ripple, ripple), ripple])
    solution = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residual(solution.x))) > 0.02:
        raise ValueError("impedance does not fit a series rc with a ripple capacitor")
    r, c, c2 = np.exp(solution.x)
    return float(r), float(c), float(c2)


def value_at(time, value, when):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or when < time[0] or when > time[-1] or not np.all(np.isfinite(value)):
        raise ValueError("time outside the waveform")
    return float(np.interp(when, time, value))


def preset_deck(context, start):
    return f"""* loop filter preset from {start} v {context['corner']}
{context['header']}
{context['netlist']}
vdd vdd 0 {{vdd}}
vrefsrc refsrc 0 {VREF}
rref refsrc vref {VREF_OHM}
vpreset presetsrc 0 pulse(0 {{vdd}} {DELAY} {EDGE} {EDGE} 1 2)
rpreset presetsrc preset 100
xfilter vctrl preset vref vdd 0 loop_filter
.ic v(vctrl)={start} v(xfilter.vcap)={start}
.options method=trap
.control
tran 10p {DELAY + PRESET_TIME + 5e-9:.4e} 0 200p
wrdata preset.txt v(xfilter.vcap) v(vctrl)
.endc
.end
"""


def ac_deck(context):
    leak = "\n".join(f"alter vctrlsrc {level}\nop\nprint i(vrefsrc)" for level in LEAK_LEVELS)
    return f"""* loop filter impedance and leakage {context['corner']}
{context['header']}
{context['netlist']}
vdd vdd 0 {{vdd}}
vrefsrc vref 0 {VREF}
vpreset preset 0 0
xfilter vctrl preset vref vdd 0 loop_filter
vctrlsrc drive 0 0.6
rbig drive vctrl 1e12
itest 0 vctrl dc 0 ac 1
.control
ac dec 20 100k 10g
wrdata impedance.txt v(vctrl)
alter rbig 1
{leak}
.endc
.end
"""


def main():
    context = spice.context()
    context["netlist"] = cells(context, ["loop_filter"])
    folder = context["folder"] / "loop_filter"

    errors = []
    for start in STARTS:
        tag = f"preset_{int(start * 10):02d}"
        spice.run(preset_deck(context, start), folder / tag, tag)
        time, (vcap, vctrl) = spice.read_wrdata(folder / tag / "preset.txt", 2)
        when = DELAY + PRESET_TIME
        errors.append(abs(value_at(time, vcap, when) - VREF))
        errors.append(abs(value_at(time, vctrl, when) - VREF))

    log = spice.run(ac_deck(context), folder, "ac")
    freq, (real, imag) = read_complex(folder / "impedance.txt")
    resistance, capacitance, ripple = fit_rc(freq, real + 1j * imag)
    leaks = [abs(float(line.split("=")[1])) for line in log.splitlines() if line.strip().startswith("i(vrefsrc)")]
    if len(leaks) != len(LEAK_LEVELS):
        raise ValueError("leakage operating points missing")

    print(f"preset_error_mv = {max(errors) * 1e3:.4g}")
    print(f"r_kohm = {resistance / 1e3:.4g}")
    print(f"c_pf = {capacitance * 1e12:.4g}")
    print(f"c2_pf = {ripple * 1e12:.4g}")
    print(f"leakage_na = {max(leaks) * 1e9:.4g}")


def read_complex(path):
    """Reads a wrdata file of one complex vector: frequency, real and imaginary parts."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SpiceError(f"missing wrdata file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise spice.SpiceError(f"{path.name}: {data.shape[1]} columns, expected 3")
    return data[:, 0], (data[:, 1], data[:, 2])


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
    except (spice.SpiceError, ValueError) as error:
        print(f"loop_filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
