"""Integrated jitter of the loop, an estimate from device noise and simulated sensitivities.

ngspice has no periodic noise analysis and its devices are silent in transient, so each
source's density comes from .noise at held bias points and the ring's from its impulse
sensitivity (benches/noise.py). No noiseless transient is read as random jitter."""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from . import linear
from .params import RATES

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOW, HIGH = 10e3, 25e6
TARGET = 1.6e9
TRANSFER = {"ring": "ring", "bias": "ring", "reference": "reference", "pump": "pump",
            "resistor": "resistor", "dividers": "divider", "buffers": None}


def integrate(frequency, density, low=LOW, high=HIGH, points=2001):
    """Integral of a one-sided density from low to high, log-log between its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal 1-d arrays")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not increase")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density is negative or not finite")
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError("the band runs past the density's frequencies")
    fine = np.logspace(math.log10(low), math.log10(high), points)
    values = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[np.interp(np.log(fine), np.log(frequency), density) == 0] = 0.0
    return float(np.trapezoid(values, fine))


def gain_squared(transfer, frequency):
    if transfer is None:
        return np.ones_like(frequency)
    return np.abs(linear.response(transfer, frequency)) ** 2


def output_noise(sources, transfers, frequency):
    """Output phase density (rad^2/Hz) of each source through its transfer."""
    return {name: gain_squared(transfers[name], frequency) * density
            for name, density in sources.items()}


def ring_band(corner, target=TARGET, vctrl=0.6):
    return min(corner.bands, key=lambda band: abs(corner.frequency(band, vctrl) - target))


def measure(context, corner):
    """Each source's density on the noise grid, in the input units of its transfer: the
    ring and bias as the ring's phase at the measured frequency (rad^2/Hz), reference and
    dividers as phase at fref, pump as current, resistor as voltage, buffers as phase at
    the output."""
    sys.path.append(str(ROOT / "benches"))
    import noise

    band = ring_band(corner)
    ring = noise.ring(context, band, corner.frequency(band, 0.6))
    grid = noise.GRID
    reference, reference_edge = noise.reference(context, corner.fref)
    buffer, buffer_edge = noise.buffer(context, ring["common"], ring["swing"], ring["frequency"],
                                       ring["frequency"])
    divider, divider_edge = noise.buffer(context, ring["common"], ring["swing"], ring["frequency"],
                                         corner.fref)
    angular = (2 * np.pi * corner.fref) ** 2
    sources = {
        "ring": sum(ring["parts"].values()),
        "bias": ring["ib_gain"] ** 2 * noise.bias(context) / grid ** 2,
        "reference": angular * reference,
        "pump": noise.pump(context, corner.reset_s, fref=corner.fref),
        "resistor": noise.resistor(context),
        "dividers": angular * divider,
        "buffers": (2 * np.pi * ring["frequency"]) ** 2 * buffer,
    }
    details = {"band": band, "ring_hz": ring["frequency"], "ring_parts": ring["parts"],
               "isf_residual": ring["isf"]["residual"], "isf_linearity": ring["isf"]["linearity"],
               "reference_edge_s": reference_edge, "buffer_edge_s": buffer_edge,
               "divider_edge_s": divider_edge, "ring_cpu_s": ring["cpu_s"]}
    return grid, sources, details


def at_rate(corner, rate, grid, sources, ring_hz):
    """Output phase density of each source at one rate. The ring's phase density is
    scaled by the square of the frequency ratio, which keeps its timing noise, and the
    output buffers' by the same, since their timing noise is read at the ring's rate."""
    n = RATES[rate]
    scale = (n * corner.fref / ring_hz) ** 2
    scaled = dict(sources)
    for name in ("ring", "bias", "buffers"):
        scaled[name] = sources[name] * scale
    transfers = {name: (linear.noise_transfer(corner, rate)[key] if key else None)
                 for name, key in TRANSFER.items()}
    return output_noise(scaled, transfers, grid), n * corner.fref


def figures(corner, grid, sources, ring_hz):
    """Rms jitter (ps) at each rate, the worst, and each source's share at the worst rate."""
    found, worst, worst_parts = {}, -1.0, None
    for rate in sorted(RATES):
        parts, output_hz = at_rate(corner, rate, grid, sources, ring_hz)
        variance = {name: integrate(grid, density) for name, density in parts.items()}
        jitter = math.sqrt(sum(variance.values())) / (2 * math.pi * output_hz) * 1e12
        found[f"jitter_ps_rate{rate}"] = jitter
        if jitter > worst:
            worst, worst_parts, worst_hz, worst_rate = jitter, variance, output_hz, rate
    found["jitter_ps"] = worst
    found["jitter_worst_rate"] = worst_rate
    total = sum(worst_parts.values())
    for name, variance in worst_parts.items():
        found[f"jitter_{name}_ps"] = math.sqrt(variance) / (2 * math.pi * worst_hz) * 1e12
        found[f"jitter_{name}_share_pct"] = 100 * variance / total
    return found


def estimate(context, corner):
    """Figures of the jitter row at this corner, all estimates from device noise."""
    grid, sources, details = measure(context, corner)
    found = figures(corner, grid, sources, details["ring_hz"])
    found["jitter_isf_residual_pct"] = 100 * details["isf_residual"]
    found["jitter_isf_linearity"] = details["isf_linearity"]
    np.savez(context["folder"] / "jitter.npz", grid=grid, ring_hz=details["ring_hz"],
             **{f"source_{name}": density for name, density in sources.items()},
             **{f"ring_{name}": density for name, density in details["ring_parts"].items()})
    print(f"{corner.name}: jitter is an estimate from device noise (.noise at held bias "
          f"points and the ring's impulse sensitivity), band {details['band']} at "
          f"{details['ring_hz'] / 1e9:.4f} GHz", file=sys.stderr)
    return found


def plot(run, label, corner, path):
    """Output phase noise by source at the worst rate, from a run's saved densities."""
    sys.path.append(str(ROOT / "benches"))
    import run_label
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    saved = np.load(pathlib.Path(run) / "jitter.npz")
    grid = saved["grid"]
    sources = {name[len("source_"):]: saved[name] for name in saved.files if name.startswith("source_")}
    found = figures(corner, grid, sources, float(saved["ring_hz"]))
    parts, output_hz = at_rate(corner, int(found["jitter_worst_rate"]), grid, sources,
                               float(saved["ring_hz"]))
    inside = (grid >= 1e3) & (grid <= 1e8)
    figure, axis = plt.subplots(figsize=(6.0, 3.8), dpi=80)
    for name, density in parts.items():
        shown = np.where(density[inside] > 0, 10 * np.log10(np.maximum(density[inside], 1e-300) / 2), np.nan)
        axis.semilogx(grid[inside], shown, label=f"{name} {found[f'jitter_{name}_ps']:.2f} ps")
    total = sum(parts.values())[inside]
    axis.semilogx(grid[inside], 10 * np.log10(total / 2), "k", linewidth=2,
                  label=f"total {found['jitter_ps']:.2f} ps")
    axis.axvspan(LOW, HIGH, color="0.92", zorder=0)
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    title = (f"Output phase noise by source, estimate from device noise, {output_hz / 1e9:.1f} GHz\n"
             f"{run_label.caption(label)}, {label['ring']} ring, loop case {corner.name}")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return title


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help="draw doc/phase_noise.png from a run")
    parser.add_argument("--run", default=None, help="run folder holding jitter.npz and run.json")
    parser.add_argument("--case", default=None,
                        help="corner json of the loop; by default the run's own (the model bench's)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "phase_noise.png"))
    arguments = parser.parse_args()

    from .params import Corner
    sys.path.append(str(ROOT / "benches"))
    import run_label
    import spice

    if arguments.plot:
        run = arguments.run or os.environ.get("RUN_DIR")
        if not run:
            raise SystemExit("name the run folder with --run or RUN_DIR")
        label = run_label.read(run)
        corner = Corner.from_json(arguments.case or pathlib.Path(run) / f"corner_{label['corner']}.json")
        plot(run, label, corner, arguments.output)
        return

    # the estimate alone, on the loop case given or the one fitted into the run folder
    context = spice.context()
    corner = Corner.from_json(arguments.case or context["folder"] / f"corner_{context['corner']}.json")
    run_label.write(context["folder"], "model.jitter", context["corner"], context["netlist"])
    for name, value in estimate(context, corner).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
