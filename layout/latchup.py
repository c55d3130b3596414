#!/usr/bin/env python3
"""Parts of N+Activ in PWell farther from a substrate tie than the kit's LU.b allows.

LU.b (20 um): any portion of N+Activ inside PWell lies within 20 um of a pSD-PWell tie. The
kit's KLayout deck flags only the N+Activ shapes that touch no sized tie, so a long device
with a tie at one end passes there even when its far end is out of reach; this takes the
shapes apart and gives each part that is out of reach. The layers and their derivation are
the kit deck's (ihp-sg13g2.drc and feol/7_2_latchup.drc): the tie region grows in 0.5 um
octagon steps, as there.

usage: python3 layout/latchup.py LAYOUT.gds [CELL]   exit 1 when a part is out of reach
"""
import pathlib
import sys

import klayout.db as db

LIMIT_UM = 20.0  # LU.b of the kit's rule table
STEP_UM = 0.5
OCTAGON = 1  # KLayout's octagon_limit

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)


def regions(path, cell=None):
    """N+Activ in PWell and the pSD-PWell ties of the named or only top cell, in database units."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{path} has no cell {cell}")

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, nsd_block, nwell = shapes(ACTIV), shapes(PSD), shapes(NSD_BLOCK), shapes(NWELL)
    digisub = shapes(DIGISUB)
    chip = db.Region(top.bbox())
    pwell = chip - shapes(PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))
    n_activ = activ - (psd + nsd_block)
    ties = (activ & psd) & pwell
    return (n_activ & pwell).merged(), ties.merged(), layout.dbu


def far_parts(path, cell=None, limit_um=LIMIT_UM):
    """(parts, checked): the boxes in um of each N+Activ part beyond limit_um of every tie, and
    the number of N+Activ shapes in PWell that were judged. A layout with none to judge fails."""
    n_fet, ties, dbu = regions(path, cell)
    if n_fet.is_empty():
        raise ValueError(f"{path} has no N+Activ in PWell to judge")
    reach = ties.dup()
    grown = 0.0
    while grown < limit_um - 1e-9:
        reach = reach.sized(round(STEP_UM / dbu), round(STEP_UM / dbu), OCTAGON)
        grown += STEP_UM
    parts = []
    for polygon in (n_fet - reach).merged().each():
        box = polygon.bbox()
        parts.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(parts), n_fet.count()


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    parts, checked = far_parts(*argv[1:])
    print(f"LU.b by part: {checked} N+Activ shapes in PWell, {len(parts)} parts beyond {LIMIT_UM:g} um of a tie")
    for left, bottom, right, top in parts:
        print(f"  ({left:.2f}, {bottom:.2f}) to ({right:.2f}, {top:.2f}), centre "
              f"({(left + right) / 2:.2f}, {(bottom + top) / 2:.2f})")
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
