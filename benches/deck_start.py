#!/usr/bin/env python3
"""Starting guesses (.nodeset lines) for a plain deck, from its operating point solved in
stages as the whole-loop bench solves its own, for decks whose corner ngspice can't start.

usage: python3 benches/deck_start.py DECK CORNER TEMP [SOURCE=DC ...] > guesses.txt

Each SOURCE=DC sets the dc value of one of the deck's sources for the solve."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import spice  # noqa: E402

PER_LINE = 6
NEAR_VDDH = 1.25
SKIPPED = {"vdd", "vddh"}

# inner nodes of the kit's resistors, capacitors and hbts (thermal, substrate, plate)
INNER = {"dt", "t", "s1", "1"}


def body(deck):
    """The deck without its title line and its control section."""
    lines = deck.splitlines()[1:]
    if ".control" not in lines:
        raise spice.SpiceError("the deck has no control section")
    return "\n".join(lines[:lines.index(".control")])


def with_dc(text, setting):
    """The deck with the named source's dc value replaced."""
    name, _, value = setting.partition("=")
    pattern = rf"(?im)^({re.escape(name)}\s+\S+\s+\S+\s+dc\s+)\S+"
    text, count = re.subn(pattern, lambda match: match.group(1) + value, text)
    if count != 1 or not value:
        raise spice.SpiceError(f"no source {name} with a dc value in the deck")
    return text


def guess(node, value, vddh):
    """One .nodeset entry, three figures, written against vddh when the node sits near it."""
    if value > NEAR_VDDH:
        below = float(f"{vddh - value:.3g}")
        return f"v({node})={{vddh-{below:g}}}" if below else f"v({node})={{vddh}}"
    return f"v({node})={value:.3g}"


def guesses(solved, vddh):
    """.nodeset lines from a solved deck, PER_LINE entries a line, in node order."""
    found = {}
    for line in solved.splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)=([-+.\deE]+)$", line)
        if match and match.group(1) not in SKIPPED and match.group(1).split(".")[-1] not in INNER:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise spice.SpiceError("the solved deck holds no node voltages")
    entries = [guess(node, found[node], vddh) for node in sorted(found)]
    return [".nodeset " + " ".join(entries[k:k + PER_LINE]) for k in range(0, len(entries), PER_LINE)]


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    deck, corner, temp = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    deck_text = deck.read_text()
    for setting in sys.argv[4:]:
        deck_text = with_dc(deck_text, setting)
    os.environ["CORNER"] = corner
    context = spice.context()
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", context["header"])
    context["header"] = header
    vddh = float(spice.corner(corner)["vddh"])
    text = "\n".join([f"* {deck.stem} start", header, context["netlist"], body(deck_text),
                      ".control", "op", ".endc", ".end"])
    solved = loop_whole.with_operating_point(context, text, context["netlist"], context["folder"],
                                             f"{deck.stem}_start", "xbias.")
    print("\n".join(guesses(solved, vddh)))


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"deck start failed: {error}", file=sys.stderr)
        sys.exit(1)
