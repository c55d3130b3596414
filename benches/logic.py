"""Logic bench: the control logic in Icarus under cocotb, closed around the event-driven loop model."""
import argparse
import json
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
TOP = "logic_top"


class BenchError(RuntimeError):
    pass


def corner_file():
    """The model bench's typical case once it exists, else the stated hand-made one."""
    typical = CASES / "corner_typical.json"
    return typical if typical.exists() else CASES / "corner_logic.json"


def sources():
    # the crossing model replaces the two-flop synchroniser so that its first flop can go either way
    rtl = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "synchronizer.sv")
    return [BENCHES / "logic_top.sv", BENCHES / "logic_crossing.sv", *rtl]


def summary(lines, expected):
    """Failed checks, cases run and the misses, from the result lines of the cases.

    Every expected case must have reported exactly once, or the run counts as broken."""
    records = {}
    for line in lines:
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, checks, missed = record["case"], int(record["checks"]), list(record["missed"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"unreadable result line {line!r}") from error
        if name in records:
            raise BenchError(f"case {name} reported twice")
        if checks < 1 or len(missed) > checks:
            raise BenchError(f"case {name} reports {checks} checks and {len(missed)} misses")
        records[name] = record
    absent = [name for name in expected if name not in records]
    if absent:
        raise BenchError("cases without a result: " + ", ".join(absent))
    unknown = [name for name in records if name not in expected]
    if unknown:
        raise BenchError("unexpected cases: " + ", ".join(unknown))
    failures = sum(len(records[name]["missed"]) for name in expected)
    misses = {name: records[name]["missed"] for name in expected if records[name]["missed"]}
    return failures, len(expected), misses, records


def run(folder, selected=None):
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(BENCHES))
    import logic_cases

    expected = [name for name, _, _ in logic_cases.CASES if not selected or name in selected]
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"],
                 build_dir=folder / "sim_build", always=True, log_file=folder / "build.log")
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_CORNER": str(corner_file()),
                   "PYTHONPATH": os.pathsep.join([str(BENCHES), str(ROOT)])}
    if selected:
        environment["LOGIC_CASES"] = ",".join(selected)
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                test_dir=folder, seed=1, plusargs=["+crossing_seed=7"], extra_env=environment,
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    if not results.exists():
        raise BenchError("the simulation wrote no results")
    return summary(results.read_text().splitlines(), expected)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="comma-separated case names (the whole list when absent)")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("RUN_DIR")
                          or ROOT / "build" / "runs" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    selected = arguments.cases.split(",") if arguments.cases else None
    print(f"logic: corner data {corner_file().relative_to(ROOT)}", file=sys.stderr)
    try:
        failures, cases, misses, records = run(folder, selected)
    except Exception as error:
        print(f"logic: the simulation could not run: {error}", file=sys.stderr)
        return 1
    for name, record in records.items():
        for note in record["notes"]:
            if "Traceback" not in note:
                print(f"logic: {name}: {note}", file=sys.stderr)
    for name, missed in misses.items():
        print(f"logic: miss {name}: " + "; ".join(missed), file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
