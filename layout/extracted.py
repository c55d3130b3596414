#!/usr/bin/env python3
"""The ring's extracted netlist for simulation, made from Magic's: parallel MOS fingers merged
into one device each, every capacitor kept, and selft=0 on every HBT as in the schematic.

usage: python3 layout/extracted.py build/extracted/ring_vco.spice build/extracted/own/ring_vco.spice
"""
import pathlib
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
HBT = "npn13g2"
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
MARK = "extracted from its layout (written by layout/extracted.py)"


def joined(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def value(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * scales.get(found.group(2) or "", 1.0)


def parameters(words):
    found = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {word}")
        found[key.lower()] = text
    return found


def merge(lines):
    """The subcircuit's lines with each group of parallel fingers (same model, gate, bulk,
    length and pair of channel nodes) written as one device."""
    groups = {}
    kept = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            kept.append(line)
            continue
        model = next((w for w in words[1:] if w.lower() in MOS + (HBT,)), None)
        if model is None:
            kept.append(line)
            continue
        at = words.index(model)
        nodes, settings = words[1:at], parameters(words[at + 1:])
        if model.lower() == HBT:
            if "selft" in settings:
                raise ValueError(f"{words[0]} already sets selft")
            kept.append(f"{line} selft=0")
            continue
        if len(nodes) != 4:
            raise ValueError(f"{words[0]}: a MOS with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, channel, settings["l"])
        others = {k: v for k, v in settings.items() if k not in SUMMED}
        group = groups.setdefault(key, {"name": words[0], "w": 0.0, "ng": 0, "others": others,
                                        "area": {node: 0.0 for node in channel},
                                        "perimeter": {node: 0.0 for node in channel}})
        if group["others"] != others:
            raise ValueError(f"{words[0]}: fingers of {group['name']} differ in {others}")
        fingers = int(settings.get("ng", "1"))
        group["w"] += value(settings["w"])
        group["ng"] += fingers
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] += value(settings.get(area, "0"))
            group["perimeter"][node] += value(settings.get(perimeter, "0"))
    merged = []
    for (model, gate, bulk, channel, length), group in groups.items():
        drain, source = channel[0], channel[-1]
        area, perimeter = group["area"], group["perimeter"]
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                      f"w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']} "
                      f"ad={area[drain] * 1e12:.6g}p as={area[source] * 1e12:.6g}p "
                      f"pd={perimeter[drain] * 1e6:.6g}u ps={perimeter[source] * 1e6:.6g}u"
                      + "".join(f" {k}={v}" for k, v in group["others"].items() if k != "l"))
    return kept, merged


def main(source, target):
    lines = joined(pathlib.Path(source).read_text())
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SystemExit(f"{source}: one subcircuit expected")
    body, merged = merge(lines[starts[0] + 1:ends[0]])
    if not merged:
        raise SystemExit(f"{source}: no MOS device found")
    text = [f"* {pathlib.Path(source).name}, {MARK}, with its MOS fingers merged and selft=0 on "
            f"every HBT", lines[starts[0]], *merged, *body, lines[ends[0]]]
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(target).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
