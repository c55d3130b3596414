#!/usr/bin/env python3
"""The clocks deck over fixed-seed mismatch samples with one device class at a time, the
others nominal: the spread of the ring's own I-to-Q lag and of each CK buffer's delay."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

DECK = ROOT / "benches" / "clocks.sp"
BUFFERS = ("ck0", "ck90", "ck180", "ck270")

# the kit's libraries with a mismatch section, by device class; cornerDIO has none
CLASSES = {
    "hbt": ("cornerHBT.lib",),
    "mos": ("cornerMOSlv.lib", "cornerMOShv.lib"),
    "passives": ("cornerRES.lib", "cornerCAP.lib"),
    "all": ("cornerHBT.lib", "cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"),
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!", re.I | re.M)


class SplitError(RuntimeError):
    pass


def seeds(count):
    """The seeds that signoff gives a row's samples, so that class "all" repeats its draw."""
    return list(range(1, count + 1))


def header(corner_name, device_class, seed):
    """Model lines of a corner with the mismatch sections of one device class, and the seed
    that draws the sample; device_class None gives the nominal header."""
    if device_class is not None and device_class not in CLASSES:
        raise SplitError(f"no device class {device_class}; the classes are {', '.join(CLASSES)}")
    mismatched = CLASSES.get(device_class, ())
    lines = []
    for line in spice.header(corner_name).splitlines():
        words = line.split()
        if words and words[0] == ".lib" and pathlib.Path(words[1]).name in mismatched:
            line = f"{line}_mismatch"
        lines.append(line)
    found = sum(line.endswith("_mismatch") for line in lines)
    if found != len(mismatched):
        raise SplitError(f"{found} of the {len(mismatched)} libraries of {device_class} in the header")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck(text, header_text, netlist):
    """The clocks deck with its own title, then the models, the cells and its body."""
    title, _, body = text.partition("\n")
    if not title.strip() or ".control" not in body:
        raise SplitError("the clocks deck has no title line or no control section")
    return f"{title}\n{header_text}{netlist}\n{body}"


def figures(log):
    """Frequency, ring lag and spacing error, quadrature error and the four buffer delays that
    the deck prints.
    A failed measure, a value that is not a number or a missing or extra figure fails."""
    failed = FAILED.findall(log)
    if failed:
        raise SplitError(f"failed measures: {', '.join(sorted(set(failed)))}")
    printed = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    found = {}
    for name, count in (("frequency_ghz", 1), ("ring_lag_deg", 1), ("ring_spacing_error_deg", 1),
                        ("quadrature_error_deg", 1), ("buffer_delay_ps", len(BUFFERS))):
        values = printed.get(name, [])
        if len(values) != count:
            raise SplitError(f"{name} printed {len(values)} times, expected {count}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise SplitError(f"{name} is not a number: {values}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise SplitError(f"{name} is not finite: {values}")
        found[name] = numbers if count > 1 else numbers[0]
    return found


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise SplitError(f"{len(values)} samples, a spread needs two or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(samples):
    """Spread of the ring lag and of each buffer's delay over {seed: figures}, and the worst
    spacing errors of the ring and at the ck outputs with their seeds."""
    if not samples:
        raise SplitError("no samples")
    lags = [found["ring_lag_deg"] for found in samples.values()]
    result = {"samples": len(samples), "ring_lag_mean_deg": sum(lags) / len(lags),
              "ring_lag_sigma_deg": sigma(lags)}
    for index, buffer in enumerate(BUFFERS):
        delays = [found["buffer_delay_ps"][index] for found in samples.values()]
        result[f"{buffer}_delay_mean_ps"] = sum(delays) / len(delays)
        result[f"{buffer}_delay_sigma_ps"] = sigma(delays)
    for name in ("ring_spacing_error", "quadrature_error"):
        worst = max(samples, key=lambda seed: samples[seed][f"{name}_deg"])
        result[f"{name}_worst_deg"] = samples[worst][f"{name}_deg"]
        result[f"{name}_worst_seed"] = worst
    return result


def run_one(context, device_class, seed):
    name = "nominal" if device_class is None else f"{device_class}_seed{seed}"
    text = deck(DECK.read_text(), header(context["corner"], device_class, seed), context["netlist"])
    log = spice.run(text, context["folder"] / name, name)
    return figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--classes", nargs="*", default=["hbt", "mos", "passives"], choices=list(CLASSES))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    context = spice.context(("vtoi", "bias", "cml_div2", "cml_to_cmos"))
    ring_source = "schematic" if "ring_vco" in os.environ.get("SCHEMATIC", "").split(",") else "extracted"
    print(f"corner = {context['corner']}")
    print(f"ring = {ring_source}")

    jobs = [(None, None)] + [(device_class, seed) for device_class in args.classes for seed in seeds(args.samples)]
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pending = {pool.submit(run_one, context, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(pending):
            job = pending[future]
            try:
                results[job] = future.result()
            except (spice.SpiceError, SplitError) as error:
                failures.append(job)
                print(f"clocks_mismatch: {job[0] or 'nominal'} seed {job[1]}: {error}", file=sys.stderr)

    if (None, None) in results:
        nominal = results[None, None]
        print(f"nominal_frequency_ghz = {nominal['frequency_ghz']:.4f}")
        print(f"nominal_ring_lag_deg = {nominal['ring_lag_deg']:.3f}")
        print(f"nominal_ring_spacing_error_deg = {nominal['ring_spacing_error_deg']:.3f}")
        print(f"nominal_quadrature_error_deg = {nominal['quadrature_error_deg']:.3f}")
        for buffer, delay in zip(BUFFERS, nominal["buffer_delay_ps"]):
            print(f"nominal_{buffer}_delay_ps = {delay:.2f}")
    for device_class in args.classes:
        samples = {seed: results[device_class, seed] for seed in seeds(args.samples)
                   if (device_class, seed) in results}
        for key, value in summary(samples).items():
            print(f"{device_class}_{key} = {value:.4g}" if isinstance(value, float) else f"{device_class}_{key} = {value}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    if failures:
        raise SplitError(f"{len(failures)} of {len(jobs)} runs failed")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, SplitError) as error:
        print(f"clocks_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
