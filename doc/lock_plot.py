#!/usr/bin/env python3
"""Lock transient of a loop_whole run: phase error at each reference edge, and vctrl.

usage: python3 doc/lock_plot.py build/signoff/easel_strobe/spec/loop_whole/typical doc/lock_transient.png
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import loopmeasure  # noqa: E402
import run_label  # noqa: E402
import spice  # noqa: E402
from clock_measure import MeasureError  # noqa: E402

COLUMNS = 7


def deck_facts(deck):
    """vdd and whether the deck holds the ring's extraction, known by the header that
    layout/extracted.py writes."""
    found = re.search(r"^\.param vdd=([-+.\deE]+)\s*$", deck, flags=re.M)
    if not found:
        raise MeasureError("the deck has no .param vdd")
    return float(found.group(1)), run_label.ring_source(deck) == "extracted"


def transient(folder):
    """The run's phase errors after enable and its vctrl waveform, checked against the
    figures that the bench printed for the same run."""
    folder = pathlib.Path(folder)
    for name in ("loop.txt", "loop.sp", "command.log"):
        if not (folder / name).exists():
            raise MeasureError(f"{folder}: no {name}")
    label = run_label.read(folder)
    vdd, extracted = deck_facts((folder / "loop.sp").read_text())
    printed = loop_whole.model_bench().printed_figures((folder / "command.log").read_text())
    for name in ("band", "initial_phase_ps", "lock_phase_ps"):
        if name not in printed:
            raise MeasureError(f"command.log has no {name}")

    t, (ref, fb, vctrl, *_) = spice.read_wrdata(folder / "loop.txt", COLUMNS)
    closed = loopmeasure.edges(t, ref, vdd / 2)
    closed = closed[closed > loop_whole.ENABLE_AT]
    fb_edges = loopmeasure.edges(t, fb, vdd / 2)
    errors = loopmeasure.phase_errors(closed, fb_edges)
    lock = loopmeasure.lock_phase(closed, fb_edges, loop_whole.HOLD_CYCLES)

    # the bench prints these rounded to 0.1 and 0.01 ps
    if abs(errors[0] * 1e12 - printed["initial_phase_ps"]) > 0.06 or \
            abs(lock * 1e12 - printed["lock_phase_ps"]) > 0.006:
        raise MeasureError("loop.txt and command.log do not come from the same run")
    return {"t": t, "vctrl": vctrl, "edges": closed, "errors": errors, "lock": lock,
            "band": int(printed["band"]), "extracted": extracted, "label": label}


def main(folder, output):
    run = transient(folder)
    ring = "extracted ring" if run["extracted"] else "schematic ring"
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)

    # phase error
    hold = run["edges"][-loop_whole.HOLD_CYCLES - 1]
    upper.axhspan(-loop_whole.BOUND * 1e12, loop_whole.BOUND * 1e12, color="0.9", zorder=0,
                  label="within 100 ps")
    upper.axvspan(hold * 1e6, run["edges"][-1] * 1e6, color="tab:green", alpha=0.15, zorder=0,
                  label="last 20 cycles")
    upper.plot(run["edges"] * 1e6, run["errors"] * 1e12, ".-", color="tab:blue", lw=0.8, ms=3)
    upper.legend(loc="upper center", fontsize=7)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(f"loop_whole, band {run['band']}, N = 32, whole loop on transistors, {ring}\n"
                    f"initial {run['errors'][0] * 1e12:.0f} ps, last 20 cycles within "
                    f"{run['lock'] * 1e12:.1f} ps", fontsize=9)

    # control voltage
    lower.plot(run["t"] * 1e6, run["vctrl"], color="tab:red", lw=0.8)
    lower.axvline(loop_whole.ENABLE_AT * 1e6, color="0.5", ls="--", lw=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us); preset released and PFD enabled at the dashed line")
    figure.text(0.01, 0.005, run_label.caption(run["label"]), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (ValueError, spice.SpiceError) as error:
        raise SystemExit(f"lock_plot: {error}")
