#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, judged on the
block's rows."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

SUMMARY = ROOT / "build" / "crossings.txt"
RUNS = ROOT / "build" / "runs"


class Bench:
    def __init__(self, script, rows, shown=(), aliases=None, corner_only=()):
        self.script = script
        self.rows = rows
        self.shown = tuple(shown)
        self.aliases = aliases or {}
        self.corner_only = set(corner_only)


# shortest first, the ring last; rows names the signoff bench whose figures the rows read
BENCHES = {
    "bias": Bench("bias.py", "bias", ["ib_cp_ua", "vref_v"]),
    "pfd": Bench("pfd.py", "pfd", ["deadzone_ps"]),
    "charge_pump": Bench("charge_pump.py", "pump", ["icp_up_ua", "icp_dn_ua"]),
    "loop_filter": Bench("loop_filter.py", "filter", ["r_kohm", "c_pf"]),
    "xo": Bench("xo.py", "xo", ["ref_duty_pct", "xin_peak_v"]),
    "level_up": Bench("level_up.py", "shifter", ["high_v", "low_v"]),
    # the bench prints its -40 and 125 C figures only at the slow corner, whose temperature
    # ends the crossings reach by themselves
    "cml_to_cmos": Bench("cml_to_cmos.py", "buffer", ["delay_ps", "duty_pct", "power_mw"],
                         corner_only=["buffer_edges_cold", "buffer_edges_hot",
                                      "buffer_delay_cold", "buffer_delay_hot"]),
    "cml_div2": Bench("cml_div2.py", "divider", ["swing_mv", "cascade_ok"]),
    "cmos_div": Bench("cmos_div.py", "counter", ["delay_ps"]),
    "ring": Bench("ring.py", "ring", ["kvco_band25_mhz_per_v"],
                  {"vco.fmin_ghz": "f_band0_low_ghz", "vco.fmax_ghz": "fmax_ghz"}),
}


def load_rows(folder=ROOT / "signoff"):
    """Every [[spec]] of the signoff configurations and their limits files."""
    rows = []
    for path in sorted(folder.glob("*.toml")):
        rows.extend(tomllib.loads(path.read_text()).get("spec", []))
    if not rows:
        raise spice.SpiceError(f"no rows in {folder}")
    return rows


def bench_rows(bench, rows):
    """The rows that the bench's figures answer, as (row, printed key)."""
    found = []
    for row in rows:
        if row["name"] in bench.corner_only:
            continue
        figure = row["figure"]
        if figure in bench.aliases:
            found.append((row, bench.aliases[figure]))
        elif figure.split(".", 1)[0] == bench.rows:
            found.append((row, figure.split(".", 1)[1]))
    return found


def parse_figures(text):
    """The `name = value` lines that a bench prints, as floats."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
        figures[match.group(1)] = value
    return figures


def judge(figures, rows):
    """(verdict, misses) of the figures against (row, key) pairs; a missing or non-finite
    figure is a miss."""
    misses = []
    for row, key in rows:
        value = figures.get(key)
        if value is None or not math.isfinite(value):
            misses.append(f"{row['name']}: {key} missing")
        elif "min" in row and value < row["min"]:
            misses.append(f"{row['name']}: {key} {value:.4g} below {row['min']:g}")
        elif "max" in row and value > row["max"]:
            misses.append(f"{row['name']}: {key} {value:.4g} above {row['max']:g}")
    return ("fail" if misses else "pass"), misses


def limits_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"min {low:g}" if low is not None else f"max {high:g}"


def line(name, crossing, verdict, figures, rows, shown, folder, seconds):
    parts = [f"{name:<12} {crossing:<19} {verdict:<5}"]
    for row, key in rows:
        value = figures.get(key)
        text = "missing" if value is None else f"{value:.4g}"
        part = f"{key}={text} ({limits_text(row)})"
        if part not in parts:
            parts.append(part)
    parts += [f"{key}={figures[key]:.4g}" for key in shown if key in figures]
    parts.append(f"{seconds:.0f} s")
    parts.append(str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder))
    return "  ".join(parts)


def run_bench(name, crossing, rows):
    bench = BENCHES[name]
    folder = RUNS / f"crossings-{crossing}-{name}"
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"CORNER": crossing, "RUN_DIR": str(folder)}
    started = time.monotonic()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / bench.script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (folder / "bench.out").write_text(done.stdout)
    (folder / "bench.err").write_text(done.stderr)
    matched = bench_rows(bench, rows)
    try:
        figures = parse_figures(done.stdout)
        verdict, misses = judge(figures, matched)
    except ValueError as error:
        figures, verdict, misses = {}, "fail", [str(error)]
    # some benches print their error and still leave with status 0
    failed = [text for text in done.stderr.splitlines() if "failed" in text.lower()
              or text.startswith(f"{bench.script[:-3]}:")]
    if done.returncode != 0 or failed:
        verdict = "fail"
        misses.insert(0, f"bench stopped ({done.returncode}): {' '.join(failed[-1:]) or 'see bench.err'}")
    if not matched and verdict == "pass":
        verdict = "ran"
    return line(name, crossing, verdict, figures, matched, bench.shown, folder, seconds), misses, verdict


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(spice.CROSSINGS))
    parser.add_argument("--summary", type=pathlib.Path, default=SUMMARY)
    args = parser.parse_args(argv)
    names = args.benches.split(",")
    crossings = args.crossings.split(",")
    unknown = [n for n in names if n not in BENCHES] + [c for c in crossings if c not in spice.CROSSINGS]
    if unknown:
        print(f"unknown bench or crossing: {', '.join(unknown)}", file=sys.stderr)
        return 2
    rows = load_rows()

    args.summary.parent.mkdir(parents=True, exist_ok=True)
    lines, verdicts = [], []
    for name in names:
        for crossing in crossings:
            text, misses, verdict = run_bench(name, crossing, rows)
            verdicts.append(verdict)
            lines.append(text)
            lines.extend(f"    {miss}" for miss in misses)
            print(text, flush=True)
            for miss in misses:
                print(f"    {miss}", flush=True)
            args.summary.write_text("\n".join(lines) + "\n")

    failures = verdicts.count("fail")
    lines.append(f"failures = {failures} of {len(verdicts)}")
    args.summary.write_text("\n".join(lines) + "\n")
    print(lines[-1])
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
