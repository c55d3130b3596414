"""The name of a run (bench, corner, commit and ring netlist), written into its folder for the
plots that are drawn from it."""
import importlib.util
import json
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FILE = "run.json"
KEYS = ("bench", "corner", "commit", "ring")


def extraction_mark():
    """The text that the extraction writer puts in the header of every netlist it writes."""
    specification = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module.MARK


def ring_source(text):
    """extracted where the extraction writer's header is in the netlist, or where signoff's
    own header of the cell says so, since signoff writes its cells without their comments."""
    if extraction_mark() in text or re.search(r"^\*\s*ring_vco, extracted by the project\s*$", text, flags=re.M):
        return "extracted"
    return "schematic"


def commit(folder=ROOT):
    """The checked-out commit, marked dirty when tracked files differ from it, or None
    outside a git work tree."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=folder,
                              capture_output=True, text=True)
    except OSError:
        return None
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else None


def write(folder, bench, corner, netlist):
    label = {"bench": bench, "corner": corner, "commit": commit(), "ring": ring_source(netlist)}
    (pathlib.Path(folder) / FILE).write_text(json.dumps(label) + "\n")
    return label


def read(folder):
    path = pathlib.Path(folder) / FILE
    if not path.exists():
        raise ValueError(f"{folder}: no {FILE}, so the run can't be named")
    try:
        label = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(label, dict) or any(not isinstance(label.get(key), str) or not label[key]
                                          for key in KEYS):
        raise ValueError(f"{path} lacks one of {', '.join(KEYS)}")
    if label["ring"] not in ("extracted", "schematic"):
        raise ValueError(f"{path}: ring is {label['ring']!r}")
    return label


def caption(label):
    return f"{label['bench']} bench, {label['corner']} corner, commit {label['commit']}"
