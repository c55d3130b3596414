#!/usr/bin/env python3
"""Tuning curves of every band from the vco bench's tables (vco_table.csv of each corner).

usage: python3 doc/plots.py build/signoff/easel_strobe/spec/vco doc/tuning_curves.png
"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import run_label  # noqa: E402

CONTROLS = (0.35, 0.6, 0.85)
COLUMNS = ("f035_ghz", "f060_ghz", "f085_ghz")
CORNERS = (("slow", "tab:blue"), ("typical", "tab:green"), ("fast", "tab:red"))


def main(folder, output):
    labels = [run_label.read(pathlib.Path(folder) / corner) for corner, _ in CORNERS]
    if len({(label["commit"], label["ring"]) for label in labels}) != 1:
        raise SystemExit(f"{folder}: the corners come from different runs")
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for corner, colour in CORNERS:
        path = pathlib.Path(folder) / corner / "vco_table.csv"
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) != 32:
            raise SystemExit(f"{path}: {len(rows)} bands, 32 expected")
        for index, row in enumerate(rows):
            axes.plot(CONTROLS, [float(row[column]) for column in COLUMNS], color=colour, lw=0.8,
                      label=corner if index == 0 else None)
    axes.axhspan(1.0, 1.6, color="0.9", zorder=0)
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"ring_vco bands 0 to 31, {labels[0]['ring']} ring\n"
                   f"vco bench, commit {labels[0]['commit']}", fontsize=10)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
