"""Runs ngspice decks for the command benches and reads their wrdata output."""
import os
import pathlib
import resource
import shutil
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "easel_strobe.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
LIBRARIES = {
    "cornerMOSlv.lib": "mos_{process}",
    "cornerMOShv.lib": "mos_{process}",
    "cornerRES.lib": "res_{res}",
    "cornerCAP.lib": "cap_{cap}",
    "cornerHBT.lib": "hbt_{hbt}",
    "cornerDIO.lib": "dio_{process}",
}


# cells that benches simulate from their extraction (make layout writes it)
DRAWN = {"ring_vco": ROOT / "build" / "extracted" / "own" / "ring_vco.spice"}


class SpiceError(RuntimeError):
    pass


# crossings of the ranges, each a locked corner with some of its entries taken from another
# corner or set outright; they run outside signoff (make crossings)
CROSSINGS = {
    "slow_cold": ("slow", {"temp": -40}),
    "fast_hot": ("fast", {"temp": 125, "supplies": "slow"}),
    "slow_passives_fast": ("slow", {"passives": "fast"}),
    "fast_passives_slow": ("fast", {"passives": "slow"}),
}


def crossing(name):
    """A crossing of CROSSINGS, built from the locked corners."""
    base, changes = CROSSINGS[name]
    found = corner(base) | {"name": name}
    if "supplies" in changes:
        other = corner(changes["supplies"])
        found |= {"vdd": other["vdd"], "vddh": other["vddh"], "params": other["params"]}
    if "passives" in changes:
        other = corner(changes["passives"])
        found |= {"res": other["res"], "cap": other["cap"]}
    if "temp" in changes:
        found["temp"] = changes["temp"]
    return found


def corner(name):
    """The corner of the locked limits file, with its supplies and temperature, or a crossing."""
    if name in CROSSINGS:
        return crossing(name)
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            found = {"res": "typ", "cap": "typ", "hbt": "typ"} | entry
            found["vddh"] = entry.get("params", {})["vddh"]
            return found
    raise SpiceError(f"no corner {name} in {LIMITS.name}")


def header(name, temp=None):
    """Model lines of a corner, for runs outside signoff (signoff writes its own)."""
    found = corner(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    lines = [f"* {name}"]
    for library, section in LIBRARIES.items():
        lines.append(f".lib {MODELS}/{library} {section.format(**found)}".replace("$PDK_ROOT", pdk))
    lines.append(f".include {MODELS}/sg13g2_bondpad.lib".replace("$PDK_ROOT", pdk))
    lines.append(f".temp {found['temp'] if temp is None else temp}")
    lines.append(f".param vdd={found['vdd']}")
    lines.append(f".param vddh={found['vddh']}")
    return "\n".join(lines) + "\n"


def cell_netlist(path):
    """A cell's netlist for runs outside signoff: the extraction of a drawn cell, as signoff
    simulates it, else the schematic. SCHEMATIC (drawn cells, comma separated) takes those
    cells from their schematic while a change is designed ahead of its layout."""
    drawn = DRAWN.get(path.stem)
    if path.stem in os.environ.get("SCHEMATIC", "").split(","):
        drawn = None
    if drawn is None:
        return path.read_text()
    if not drawn.exists():
        raise SpiceError(f"{path.stem} is drawn and {drawn} is missing: make layout")
    return drawn.read_text()


def context(fixtures=()):
    """Header and cell netlist of this run: signoff's when it runs us, else typical, with
    drawn cells extracted.

    fixtures names circuits/ files whose subcircuits a bench needs around its own cells.
    Only subcircuits that the netlist does not define already are added, so that an
    extracted cell is never replaced by its schematic."""
    if os.environ.get("SIGNOFF_HEADER"):
        header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        name = os.environ.get("SIGNOFF_CORNER", "typical")
    else:
        name = os.environ.get("CORNER", "typical")
        header_text = header(name)
        netlist = "\n".join(cell_netlist(p) for p in sorted((ROOT / "circuits").glob("*.spice"))
                            if p.name != "easel_strobe.spice")
        folder = pathlib.Path(os.environ.get("RUN_DIR", ROOT / "build" / "runs" / name))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = with_fixtures(netlist, fixtures)
    return {"corner": name, "header": header_text, "netlist": netlist, "folder": folder}


def subcircuits(text, source="netlist"):
    """Each .subckt block of a netlist text, {lower-case name: block}."""
    found, block = {}, None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if block is not None or len(words) < 2:
                raise SpiceError(f"{source}: a .subckt inside another or without a name")
            name, block = words[1].lower(), [line]
        elif block is not None:
            block.append(line)
            if keyword == ".ends":
                found[name] = "\n".join(block)
                block = None
    if block is not None:
        raise SpiceError(f"{source}: .subckt {name} has no .ends")
    return found


def with_fixtures(netlist, fixtures):
    """The netlist with the subcircuits of circuits/NAME.spice for each fixture name that it
    does not define yet."""
    if not fixtures:
        return netlist
    defined = {words[1] for words in map(str.split, netlist.lower().splitlines())
               if len(words) > 1 and words[0] == ".subckt"}
    added = []
    for fixture in fixtures:
        path = ROOT / "circuits" / f"{fixture}.spice"
        if not path.exists():
            raise SpiceError(f"missing fixture circuit {path}")
        blocks = subcircuits(path.read_text(), path.name)
        if not blocks:
            raise SpiceError(f"{path.name} defines no subcircuit")
        for name, block in blocks.items():
            if name not in defined:
                added.append(block)
                defined.add(name)
    return "\n".join([netlist, *added]) if added else netlist


def run(deck, folder, name="run"):
    """Writes and runs one deck in batch mode; fails on any ngspice error.

    There is no time-out here. A run's length is set by its stop time, and signoff's
    minutes for the bench are the only limit on the wall clock."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # runs side by side share a folder, so the file is swapped in whole, never rewritten in
    # place while another ngspice reads it
    staged = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(ROOT / "benches" / "spiceinit", staged)
    os.replace(staged, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or "no simulations run" in line.lower()]
    if done.returncode != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    return log


def cpu_seconds():
    """User and system time of this process and of its children that have ended."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total

def read_ascii_raw(path):
    """Names and values (points by names) of a real ascii raw file that ngspice wrote."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SpiceError(f"missing raw file {path.name}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
        names = [line.split()[1] for line in lines[start + 1:start + 1 + count]]
        data = np.array([line.split()[-1] for line in lines[values_at + 1:] if line.strip()],
                        dtype=float)
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path.name} is not an ascii raw file")
    if points < 1 or len(names) != count or data.size != count * points:
        raise SpiceError(f"{path.name}: not {points} whole points of {count} variables")
    return names, data.reshape(points, count)


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors into time and value arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SpiceError(f"missing wrdata file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path.name}: {data.shape[1]} columns, expected {2 * columns}")
    # breakpoints of event-driven parts repeat a time point; keep the last value
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def stats(log):
    """CPU time, points and iterations that ngspice reports with rusage all."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key, value = parts[0].strip().lower(), parts[1].split()[0] if parts[1].split() else ""
        if key in ("total analysis time (seconds)", "transient analysis time",
                   "transient iterations", "accepted timepoints", "rejected timepoints"):
            try:
                found[key] = float(value)
            except ValueError:
                pass
    return found
