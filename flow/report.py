"""Runs the OpenROAD flow on the control logic and prints its routing and timing figures."""
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RESULTS = pathlib.PurePath("ihp-sg13g2", "easel_logic", "base")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def route_violations(text):
    """Counts the violations in detailed routing's DRC report, which is empty when clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise ReportError("the DRC report holds no violation entries it can be read as")
    return count


def corner_figures(text):
    """Worst setup and hold slack over the corners, with the size and power lines."""
    per_corner = {}
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(setup|hold|power_mw) (\w+) ({NUMBER})", line.strip())
        if match:
            name, corner, value = match.groups()
            if corner not in CORNERS:
                raise ReportError(f"unknown corner in {line!r}")
            key = (name, corner)
            if key in per_corner:
                raise ReportError(f"{name} at {corner} given twice")
            per_corner[key] = float(value)
            continue
        match = re.fullmatch(rf"(cells|area_um2) ({NUMBER})", line.strip())
        if not match or match.group(1) in figures:
            raise ReportError(f"unreadable line: {line!r}")
        figures[match.group(1)] = float(match.group(2))

    missing = [f"{name}/{corner}" for name in ("setup", "hold", "power_mw") for corner in CORNERS
               if (name, corner) not in per_corner]
    missing += [name for name in ("cells", "area_um2") if name not in figures]
    if missing:
        raise ReportError("missing from the corner report: " + ", ".join(missing))

    figures["setup_slack_ns"] = min(per_corner["setup", corner] for corner in CORNERS)
    figures["hold_slack_ns"] = min(per_corner["hold", corner] for corner in CORNERS)
    for corner in CORNERS:
        figures[f"power_{corner}_mw"] = per_corner["power_mw", corner]
    return figures


def wall_seconds(text):
    match = re.fullmatch(r"wall_s = (\d+)", text.strip())
    if not match:
        raise ReportError(f"unreadable wall time: {text.strip()!r}")
    return int(match.group(1))


def figures(work):
    work = pathlib.Path(work)
    reports = work / "reports" / RESULTS
    results = work / "results" / RESULTS
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {name}")
    found = corner_figures(read(reports / "6_corners.rpt"))
    found["route_violations"] = route_violations(read(reports / "5_route_drc.rpt"))
    found["wall_s"] = wall_seconds(read(work / "wall.txt"))
    return found


def main():
    work = ROOT / "build" / "flow"
    run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                         env={**os.environ, "FLOW_WORK": str(work)})
    if run.returncode != 0:
        print(f"flow: run.sh exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
        found = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"cells = {found['cells']:.0f}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"power_slow_mw = {found['power_slow_mw']:.4f}")
    print(f"power_fast_mw = {found['power_fast_mw']:.4f}")
    print(f"wall_s = {found['wall_s']}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(used.ru_utime + used.ru_stime for used in usage):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
