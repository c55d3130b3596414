"""Reset test of the control logic in Icarus: no output bit may be x or z after reset."""
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "rtl" / "easel_logic.sv"
MOMENTS = ("in_reset", "released", "qualified")


class ResetError(RuntimeError):
    pass


def output_ports(source):
    """Width of every output of the top module, by name."""
    ports = {}
    for match in re.finditer(r"output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", source):
        high, low, name = match.groups()
        ports[name] = int(high) - int(low) + 1 if high else 1
    if not ports:
        raise ResetError("no outputs found in the top module")
    return ports


def unknown_bits(log, ports):
    """Counts output bits that are x or z at any checked moment.

    Every port must be reported at every moment with its full width, and the log
    must reach its end, or the run counts as failed."""
    if "end of test" not in log:
        raise ResetError("the simulation did not reach its end")
    seen = {}
    for line in log.splitlines():
        if not line.startswith("check "):
            continue
        fields = line.split()
        if len(fields) != 4 or not re.fullmatch(r"[01xzXZ]+", fields[3]):
            raise ResetError(f"unreadable line: {line!r}")
        moment, name, value = fields[1:]
        if name not in ports or moment not in MOMENTS:
            raise ResetError(f"unexpected line: {line!r}")
        if len(value) != ports[name]:
            raise ResetError(f"{name} has {len(value)} bits, not {ports[name]}")
        if (moment, name) in seen:
            raise ResetError(f"{name} reported twice at {moment}")
        seen[moment, name] = value.lower()
    missing = [f"{m}/{n}" for m in MOMENTS for n in ports if (m, n) not in seen]
    if missing:
        raise ResetError("not reported: " + ", ".join(missing))

    unknown = 0
    for name, width in ports.items():
        for bit in range(width):
            if any(seen[m, name][bit] in "xz" for m in MOMENTS):
                unknown += 1
    return unknown, sum(ports.values())


def simulate(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    binary = folder.resolve() / "reset_tb.vvp"
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary),
         str(ROOT / "benches" / "reset_tb.sv"), *sources],
        capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise ResetError("iverilog failed:\n" + compile_.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetError("vvp failed:\n" + run.stderr)
    return run.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR")
                          or os.environ.get("RUN_DIR")
                          or ROOT / "build" / "runs" / "logic" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = simulate(folder)
        unknown, checked = unknown_bits(log, output_ports(TOP.read_text()))
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(used.ru_utime + used.ru_stime for used in usage):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
