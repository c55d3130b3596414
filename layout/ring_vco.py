import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[0:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# band capacitors and their switches, re-sized after extraction
# each side is set so that on minus off, with the bottom-plate wiring and switch, is 5.0 fF per unit
# at typical, because the wiring is not binary and plain binary areas left bit 0 short by a fifth
# bit: (cap side um, switch w um, switch fingers)
BANDS = {
    4: (7.81, 12.8, 32),
    3: (5.55, 6.4, 16),
    2: (3.97, 3.2, 8),
    1: (2.83, 1.6, 4),
    0: (2.10, 0.8, 2),
}
FIXED_CAP = 4.91
SWITCH_L = 0.45

# the kit's pcells draw a finger under 0.3 um that is off the 10 nm grid without contacts
for _, switch_w, switch_ng in BANDS.values():
    finger_nm = switch_w * 1000 / switch_ng
    assert abs(finger_nm - round(finger_nm / 10) * 10) < 1e-6 and finger_nm >= 300, (switch_w, switch_ng)

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_vco")
layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def hwire(name, x1, x2, y, width, cell=None):
    return box(cell or top, name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width, cell=None):
    return box(cell or top, name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def cut_array(cell, cut, x, y, nx, ny, size, pitch):
    x0 = x - (nx - 1) * pitch / 2
    y0 = y - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * pitch, y0 + j * pitch
            box(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def stack(x, y, low, high, nx=1, ny=1, cell=None):
    """Vias from metal index low to high (0 is Metal1, 5 is TopMetal1) at one point."""
    cell = cell or top
    for level in range(low, high):
        if CUTS[level] == "tv1":
            cut_array(cell, "tv1", x, y, nx, ny, 0.42, 0.84)
            half_x = (nx - 1) * 0.42 + 0.21
            half_y = (ny - 1) * 0.42 + 0.21
            box(cell, "m5", x - half_x - 0.1, y - half_y - 0.1, x + half_x + 0.1, y + half_y + 0.1)
            box(cell, "tm1", x - max(half_x + 0.42, 0.82), y - max(half_y + 0.42, 0.82),
                x + max(half_x + 0.42, 0.82), y + max(half_y + 0.42, 0.82))
        else:
            cut_array(cell, CUTS[level], x, y, nx, ny, 0.19, 0.41)
            half_x = max((nx - 1) * 0.205 + 0.095 + 0.06, 0.2)
            half_y = max((ny - 1) * 0.205 + 0.095 + 0.06, 0.2)
            for metal in (METALS[level], METALS[level + 1]):
                box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def label(name, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    return layout.cell(cell.cell_index())


def shapes_of(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            found.append(shape.dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# mos with its own gate, source and drain bars
mos_cache = {}


def mos_cell(kind, w, l, ng, reach=0.0, pattern=None, stacked=False):
    """A pattern such as "ABBA" gives each drain strip to one of two drains: A leaves over the gate bar,
    B under the source bar. Stacked drains are joined on Metal3 straight above the strips instead."""
    key = (kind, w, l, ng, reach, pattern, stacked)
    if key in mos_cache:
        return mos_cache[key]
    pmos = kind == "pmosHV"
    device = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    cell = layout.create_cell("%s_w%g_l%g_ng%d" % (kind, w, l, ng) + ("_r%g" % reach if reach else "")
                              + ("_" + pattern if pattern else "") + ("_stacked" if stacked else ""))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    finger = w / ng
    strips = sorted(b for b in shapes_of(device, "m1") if b.height() >= finger - 1e-6 and b.width() < 0.2)
    gates = sorted(b for b in shapes_of(device, "gatpoly"))
    right = max(b.right for b in shapes_of(device, "activ"))

    # source bar and tie
    source_y = (-1.1 - reach, -0.7 - reach)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            box(cell, "m1", strip.left, source_y[1], strip.right, 0)
    source_bar = box(cell, "m1", min(0.0, strips[0].left), source_y[0],
                     max(right, strips[-1 if ng % 2 == 0 else -2].right), source_y[1])
    box(cell, "activ", 0, source_y[0], right, source_y[1])
    count = int((right - 0.14 - 0.16) / 0.36) + 1
    start = (right - (count - 1) * 0.36 - 0.16) / 2
    for index in range(count):
        x = start + index * 0.36
        box(cell, "cont", x, source_y[0] + 0.12, x + 0.16, source_y[0] + 0.28)
    if not pmos:
        box(cell, "psd", -0.03, source_y[0] - 0.03, right + 0.03, source_y[1] + 0.03)

    # gate bar
    box(cell, "gatpoly", gates[0].left, finger + 0.1, gates[-1].right, finger + 0.62)
    for gate in gates:
        cx = gate.center().x
        box(cell, "cont", cx - 0.08, finger + 0.32, cx + 0.08, finger + 0.48)
    gate_left = gates[0].center().x - 0.13
    gate_right = max(gates[-1].center().x + 0.13, gate_left + 0.4)
    gate_bar = box(cell, "m1", gate_left, finger + 0.26, gate_right, finger + 0.54)
    if pmos:
        box(cell, "psd", gates[0].left - 0.1, finger, gates[-1].right + 0.1, finger + 0.72)

    # drain straps and bar
    vias = max(1, int((finger - 0.1 + 0.22) / 0.41))
    drains = [strip for index, strip in enumerate(strips) if index % 2 == 1]
    pattern = pattern or "A" * len(drains)
    assert len(pattern) == len(drains)
    bars = {}
    if stacked:
        for strip in drains:
            box(cell, "m1", strip.center().x - 0.145, 0, strip.center().x + 0.145, finger)
            stack(strip.center().x, finger / 2, 0, 2, cell=cell)
        bars["A"] = hwire("m3", drains[0].center().x, drains[-1].center().x, finger / 2, 0.2, cell=cell)
    else:
        for strip, side in zip(drains, pattern):
            cx = strip.center().x
            box(cell, "m1", cx - 0.145, 0, cx + 0.145, finger)
            cut_array(cell, "v1", cx, finger / 2, 1, vias, 0.19, 0.41)
            if side == "A":
                box(cell, "m2", cx - 0.145, finger / 2 - (vias - 1) * 0.205 - 0.145, cx + 0.145, finger + 1.2)
            else:
                box(cell, "m2", cx - 0.145, source_y[0] - 0.6, cx + 0.145,
                    finger / 2 + (vias - 1) * 0.205 + 0.145)
        for side, y1, y2 in (("A", finger + 0.8, finger + 1.2), ("B", source_y[0] - 0.6, source_y[0] - 0.2)):
            xs = [strip.center().x for strip, owner in zip(drains, pattern) if owner == side]
            if xs:
                bars[side] = box(cell, "m2", min(xs) - 0.145, y1, max(xs) + 0.145, y2)

    # oxide and well
    box(cell, "tgo", -0.45, source_y[0] - 0.45, right + 0.45, finger + 1.0)
    if pmos:
        box(cell, "nwell", -0.62, source_y[0] - 0.7, right + 0.62, finger + 0.62)
    result = {"cell": cell, "g": gate_bar, "s": source_bar, "d": bars["A"], "d2": bars.get("B"), "width": right}
    mos_cache[key] = result
    return result


def place(device, x, y, flip_x=False, flip_y=False):
    """Place a cell so that its origin lands on (x, y); returns the pins in top coordinates."""
    if flip_x and flip_y:
        rotation = pya.DTrans.R180
    elif flip_x:
        rotation = pya.DTrans.M90
    elif flip_y:
        rotation = pya.DTrans.M0
    else:
        rotation = pya.DTrans.R0
    trans = pya.DTrans(rotation, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(device["cell"].cell_index(), trans))
    return {key: (value.transformed(trans) if isinstance(value, pya.DBox) else value)
            for key, value in device.items()}


def place_cell(cell, x, y, flip_x=False, flip_y=False):
    return place({"cell": cell}, x, y, flip_x, flip_y)


# ring
HBT_X = 8.35
ROWS = [
    # centre y, mirrored, left and right transistor as (collector, base)
    (9.84, False, ("i_p", "i_n"), ("i_n", "i_p")),     # xq4, xq3 on latch_i
    (3.13, False, ("i_p", "q_p"), ("i_n", "q_n")),     # xq1, xq2 on tail_i
    (-3.13, True, ("q_p", "i_n"), ("q_n", "i_p")),     # xq6, xq5 on tail_q
    (-9.84, True, ("q_p", "q_n"), ("q_n", "q_p")),     # xq8, xq7 on latch_q
]
TRUNK_X = {"i_p": -4.2, "q_p": -3.2, "q_n": 3.2, "i_n": 4.2}
TRUNK_END = 1.99
DROP_Y = 14.32
HOOK = 0.24


def hbt_cells():
    kit = pya.Layout()
    kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    device = layout.create_cell("npn13G2")
    device.copy_tree(kit.cell("npn13G2"))

    # contacts on the substrate ring, the outer rows tied on their inner side only
    cells = []
    for name, sides in (("npn13G2_tied", (3.33, -2.88)), ("npn13G2_tied_low", (-2.88,))):
        cell = layout.create_cell(name)
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        for y in sides:
            for index in range(15):
                x = -2.6 + index * 0.36
                box(cell, "cont", x, y - 0.08, x + 0.16, y + 0.08)
            box(cell, "m1", -2.7, y - 0.13, 2.7, y + 0.13)
        cells.append(cell)
    return cells


def draw_ring():
    inner, outer = hbt_cells()
    for centre, mirrored, left, right in ROWS:
        sign = -1 if mirrored else 1
        hbt = inner if abs(centre) < 5 else outer

        def at(local):
            return centre + sign * local

        place_cell(hbt, -HBT_X, centre, False, mirrored)
        place_cell(hbt, HBT_X, centre, True, mirrored)

        # collectors
        for side, (collector, _) in ((-1, left), (1, right)):
            hwire("m1", side * HBT_X, TRUNK_X[collector], at(1.13), HOOK)
            stack(TRUNK_X[collector], at(1.13), 0, 3, 1, 2)

        # bases, crossing pairs on Metal2 with the right one stepped down inside its own transistor
        if TRUNK_X[left[1]] > 0:
            riser = HBT_X - 1.5
            hwire("m1", -HBT_X, -riser, at(-1.14), HOOK)
            stack(-riser, at(-1.14), 0, 1)
            hwire("m2", -riser, TRUNK_X[left[1]], at(-1.14), HOOK)
            stack(TRUNK_X[left[1]], at(-1.14), 1, 3)
            hwire("m1", HBT_X, riser, at(-1.14), HOOK)
            vwire("m1", riser, at(-1.14), at(-2.3), HOOK)
            stack(riser, at(-2.3), 0, 1)
            hwire("m2", riser, TRUNK_X[right[1]], at(-2.3), HOOK)
            stack(TRUNK_X[right[1]], at(-2.3), 1, 3)
        else:
            for side, (_, base) in ((-1, left), (1, right)):
                hwire("m1", side * HBT_X, TRUNK_X[base], at(-1.14), HOOK)
                stack(TRUNK_X[base], at(-1.14), 0, 3)

        # emitters
        for side in (-1, 1):
            stack(side * HBT_X, centre, 1, 2, 2, 2)

    # output trunks
    for net, x in TRUNK_X.items():
        upper = net.startswith("i")
        vwire("m4", x, -TRUNK_END if upper else TRUNK_END, DROP_Y if upper else -DROP_Y, 0.5)

    # ground beside the rings, kept out of the channel to spare the outputs
    for side in (-1, 1):
        for y in (6.71, -6.71):
            box(top, "m1", side * (HBT_X - 2.7), y - 0.38, side * 24.3, y + 0.38)
        box(top, "m1", side * (HBT_X - 2.7), -0.38, side * (HBT_X + 2.7), 0.38)
        hwire("m1", side * (HBT_X + 2.7), side * 12.75, 0.0, 0.3)


def draw_loads():
    for net, x in TRUNK_X.items():
        upper = net.startswith("i")
        resistor = pcell("rppd", w="2u", l="4.05u", b=0)
        place_cell(resistor, x - 1.0, 14.6 if upper else -14.6, False, not upper)
        y = DROP_Y if upper else -DROP_Y
        stack(x, y, 0, 3, 2, 1)
        stack(x, y, 3, 5)
    for sign in (1, -1):
        hwire("m1", -12.3, 12.3, sign * 18.83, 0.6)
        for side in (-1, 1):
            stack(side * 12.3, sign * 18.83, 0, 1, 2, 1)
    for side in (-1, 1):
        vwire("m2", side * 12.3, -18.83, 18.83, 0.6)


# tails, tuning mirrors and clamps, right side for gate_p and mirrored for gate_n
# the tail pairs and the tuning mirror pairs share one device each, with drains interleaved ABBA
TAILS = (64, 1, 16, "ABBAABBA")
DIODE = (4, 1, 1)
CLAMP = (1, 0.45, 1)
MIRRORS = (16, 1, 8, "ABBA")
EN_Y = 12.3
ENB_Y = 12.9
ENB_X = 41.6
GATE_X = 38.8
TIE_Y = 6.71
CAP_GAP = 0.6
BANK_RIGHT = 5.1 + sum(side + 1.2 + CAP_GAP for side in [FIXED_CAP] + [BANDS[bit][0] for bit in BANDS]) - CAP_GAP
SPINE_X = max(48.0, BANK_RIGHT + 4.6)
VDDH_Y = 12.9


def draw_side(sign):
    flip = sign < 0
    tail_rows = (3.13, -3.13) if sign > 0 else (9.84, -9.84)

    def x(value):
        return sign * value

    def inner(bar):
        return bar.left + 0.145 if sign > 0 else bar.right - 0.145

    # tails with the diode beside them
    size, order = TAILS[:3], TAILS[3]
    tails = place(mos_cell("nmosHV", *size, pattern=order), x(13.0), -2.0, flip)
    diode = place(mos_cell("nmosHV", *DIODE), x(36.6), -2.0, flip)
    clamp = place(mos_cell("nmosHV", *CLAMP), x(39.6), -0.5, flip)
    box(top, "tgo", x(12.55), -4.0, x(39.6 + clamp["width"] + 0.45), 3.2)

    # emitters to tail drains
    upper_x, lower_x = inner(tails["d"]), inner(tails["d2"])
    upper_y, lower_y = tails["d"].center().y, tails["d2"].center().y
    if sign > 0:
        hwire("m3", x(-HBT_X), upper_x, tail_rows[0], 0.5)
        hwire("m3", x(-HBT_X), lower_x, tail_rows[1], 0.5)
        vwire("m3", lower_x, tail_rows[1], lower_y, 0.5)
    else:
        # the latch emitters step down under the enable line to the clamp
        for row, drain_x, drain_y in ((tail_rows[0], upper_x, upper_y), (tail_rows[1], lower_x, lower_y)):
            jog = 8.2 if row > 0 else -8.2
            hwire("m3", x(-HBT_X), x(12.0), row, 0.5)
            vwire("m3", x(12.0), row, jog, 0.5)
            hwire("m3", x(12.0), drain_x, jog, 0.5)
            vwire("m3", drain_x, jog, drain_y, 0.5)
    stack(upper_x + x(0.205), upper_y, 1, 2, 2, 1)
    stack(lower_x + x(0.205), lower_y, 1, 2, 2, 1)

    # gate line and diode
    gate = tails["g"]
    hwire("m1", gate.center().x, diode["g"].center().x, gate.center().y, gate.height())
    stack(x(36.1), gate.center().y, 0, 1)
    drain = diode["d"].center()
    vwire("m2", x(36.1), gate.center().y, drain.y, 0.4)
    clamp_drain = clamp["d"].center()
    hwire("m2", x(36.1), clamp_drain.x, drain.y, 0.4)
    vwire("m2", clamp_drain.x, clamp_drain.y, drain.y, 0.29)
    vwire("m2", x(GATE_X), drain.y, 13.5, 0.4)

    # clamp gate from enb
    gate = clamp["g"]
    hwire("m1", gate.center().x, x(ENB_X), gate.center().y, gate.height())
    stack(x(ENB_X), gate.center().y, 0, 3)
    vwire("m4", x(ENB_X), gate.center().y, ENB_Y, 0.3)
    stack(x(ENB_X), ENB_Y, 2, 3)

    # sources
    source_y = tails["s"].center().y
    vwire("m1", x(39.8), clamp["s"].center().y, source_y, 0.3)
    hwire("m1", x(35.3), x(39.8), source_y, 0.4)
    vwire("m1", x(12.85), -TIE_Y, TIE_Y, 0.6)
    hwire("m1", x(12.85), x(13.2), source_y, 0.4)
    for y in (TIE_Y, -TIE_Y):
        stack(x(24.0), y, 0, 2, 2, 1)
        hwire("m3", x(24.0), x(SPINE_X), y, 0.6)
        stack(x(SPINE_X), y, 1, 2, 1, 2)

    # tuning mirror and its clamp
    size, order = MIRRORS[:3], MIRRORS[3]
    mirror = place(mos_cell("pmosHV", *size, pattern=order), x(16.3), 12.0, flip, True)
    guard = place(mos_cell("pmosHV", *CLAMP, reach=1.0), x(14.2), 11.0, flip, True)
    right = 16.3 + mirror["width"]
    box(top, "nwell", x(14.2 - 0.62), 9.38, x(right + 0.62), 13.8)
    box(top, "tgo", x(14.2 - 0.45), 9.0, x(right + 0.45), 13.55)
    gate_y = mirror["g"].center().y
    hwire("m1", guard["g"].center().x, x(13.5), gate_y, 0.28)
    stack(x(13.5), gate_y, 0, 2)
    vwire("m3", x(13.5), gate_y, EN_Y, 0.3)
    hwire("m2", guard["d"].center().x, mirror["d"].center().x, mirror["d"].center().y, 0.4)
    hwire("m1", x(15.8), mirror["g"].center().x, gate_y, 0.28)
    stack(x(15.8), gate_y, 0, 1)
    vwire("m2", x(15.8), gate_y, mirror["d"].center().y, 0.4)
    hwire("m2", mirror["d2"].center().x, x(GATE_X), mirror["d2"].center().y, 0.4)
    hwire("m1", x(12.3), x(right), VDDH_Y, 0.4)
    stack(x(12.3), VDDH_Y, 0, 1)
    label("tune_p" if sign > 0 else "tune_n", "m1", mirror["g"].center().x, gate_y)


# band and enable inverters
LOGIC_X = -44.0
LOGIC_Y = -18.0
LOGIC_PITCH = 6.6
SEL_X = [-SPINE_X - 0.8 - 0.8 * bit for bit in range(5)]
LOGIC_VSS_X = -45.5
LOGIC_VDDH_X = -46.5
BANK_Y = 19.9
ROW_Y = [max([FIXED_CAP] + [BANDS[bit][0] for bit in BANDS]) + 2.81 + 5.0 * row for row in range(5)]


def sel_y(bit):
    return BANK_Y + ROW_Y[4 - bit] - 1.75


def draw_logic():
    inputs = ["band0", "band1", "band2", "band3", "band4", "en"]
    for index, name in enumerate(inputs):
        y = LOGIC_Y + index * LOGIC_PITCH
        pull_down = place(mos_cell("nmosHV", 0.5, 0.45, 1), LOGIC_X, y)
        pull_up = place(mos_cell("pmosHV", 1, 0.45, 1), LOGIC_X, y + 3.0, False, True)

        # drains and gates joined between the two devices
        box(top, "m2", LOGIC_X + 0.835, y + 0.8, LOGIC_X + 1.125, y + 1.7)
        box(top, "m1", LOGIC_X + 0.435, y + 0.76, LOGIC_X + 0.695, y + 1.74)
        hwire("m1", LOGIC_X + 0.565, LOGIC_X - 0.8, y + 1.25, 0.26)
        label(name, "m1", LOGIC_X - 0.6, y + 1.25)
        out_x = LOGIC_X + 0.98
        stack(out_x, y + 1.25, 1, 2)

        # enable goes east to the clamps, band selects west to their risers
        if name == "en":
            stack(LOGIC_X - 0.8, y + 1.25, 0, 2)
            vwire("m3", LOGIC_X - 0.8, y + 1.25, EN_Y, 0.3)
            hwire("m3", LOGIC_X - 0.8, 13.5, EN_Y, 0.3)
            vwire("m3", out_x, y + 1.25, ENB_Y, 0.3)
            hwire("m3", out_x, ENB_X, ENB_Y, 0.3)
        else:
            bit = index
            hwire("m3", out_x, SEL_X[bit], y + 1.25, 0.3)
            stack(SEL_X[bit], y + 1.25, 1, 2)

        # supplies
        hwire("m1", pull_down["s"].left, LOGIC_VSS_X, y - 0.9, 0.4)
        stack(LOGIC_VSS_X, y - 0.9, 0, 1)
        hwire("m1", pull_up["s"].right, LOGIC_VDDH_X, y + 3.9, 0.4)
        stack(LOGIC_VDDH_X, y + 3.9, 0, 1)
    vwire("m2", LOGIC_VSS_X, LOGIC_Y - 0.9, y - 0.9, 0.4)
    stack(LOGIC_VSS_X, TIE_Y, 1, 2)
    vwire("m2", LOGIC_VDDH_X, LOGIC_Y + 3.9, 18.83, 0.4)
    hwire("m1", -12.3, LOGIC_VDDH_X, 18.83, 0.3)
    box(top, "tgo", LOGIC_X - 0.45, LOGIC_Y - 1.55, LOGIC_X + 1.58, y + 4.55)
    for bit in range(5):
        vwire("m2", SEL_X[bit], -sel_y(bit), sel_y(bit), 0.3)
        for sign in (1, -1):
            stack(SEL_X[bit], sign * sel_y(bit), 1, 2)


# band capacitors with their switches, drawn once and mirrored onto each output
def bank_cell(strap_x):
    cell = layout.create_cell("bank_%s" % ("ring_i" if strap_x > 4 else "ring_q"))
    order = [("fixed", FIXED_CAP)] + [(bit, BANDS[bit][0]) for bit in (4, 3, 2, 1, 0)]
    left = 5.1
    centres = {}
    plates = []
    for bit, side in order:
        cap = pcell("cmim", w="%gu" % side, l="%gu" % side)
        cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(left + 0.6, 0.6))))
        plates += [plate.moved(pya.DVector(left + 0.6, 0.6)) for plate in shapes_of(cap, "tm1")]
        centres[bit] = (left + 0.6 + side / 2, side + 1.2)
        right = left + side + 1.2
        left = right + CAP_GAP

    # top plates to the output
    bus_bottom = min(1.13, min(plate.top for plate in plates) - 1.64)
    box(cell, "tm1", strap_x - 0.82, bus_bottom, max(plate.right for plate in plates), 2.77)
    box(cell, "tm1", strap_x - 0.82, DROP_Y - BANK_Y - 0.82, strap_x + 0.82, 2.77)

    # switches
    for row, bit in enumerate((4, 3, 2, 1, 0)):
        _, width, fingers = BANDS[bit]
        device = mos_cell("nmosHV", width, SWITCH_L, fingers, stacked=True)
        centre, plate_top = centres[bit]

        # a drain strip under the capacitor centre, the switch centred on it and clear of the strap
        pitch = 2 * (SWITCH_L + 0.38)
        first_drain = SWITCH_L + 0.38 + 0.15
        shift = 0
        while centre - first_drain - pitch * (shift + 1) >= 4.5 and shift + 1 <= (fingers - 2) // 4:
            shift += 1
        origin_x = centre - first_drain - pitch * shift
        origin_y = ROW_Y[row]
        trans = pya.DTrans(pya.DVector(origin_x, origin_y))
        cell.insert(pya.DCellInstArray(device["cell"].cell_index(), trans))
        gate = device["g"].transformed(trans)
        source = device["s"].transformed(trans)

        drain_y = device["d"].transformed(trans).center().y
        stack(centre, drain_y, 2, 3, cell=cell)
        vwire("m4", centre, drain_y, plate_top - 0.5, 0.3, cell=cell)
        stack(centre, plate_top - 0.5, 3, 4, cell=cell)

        jumper = origin_x - 0.45
        hwire("m1", jumper, gate.center().x, gate.center().y, gate.height(), cell=cell)
        stack(jumper, gate.center().y, 0, 1, cell=cell)
        vwire("m2", jumper, gate.center().y, origin_y - 1.75, 0.3, cell=cell)
        stack(jumper, origin_y - 1.75, 1, 2, cell=cell)
        hwire("m3", 0.0, -SEL_X[-1] + 0.6, origin_y - 1.75, 0.3, cell=cell)

        hwire("m1", 0.0, SPINE_X, origin_y - 0.9, 0.4, cell=cell)
        stack(SPINE_X, origin_y - 0.9, 0, 1, cell=cell)
    vwire("m2", SPINE_X, ROW_Y[0] - 0.9, ROW_Y[-1] - 0.9, 0.4, cell=cell)

    # fixed capacitor bottom plate to ground
    centre, plate_top = centres["fixed"]
    stack(centre, plate_top - 0.5, 3, 4, cell=cell)
    vwire("m4", centre, plate_top - 0.5, ROW_Y[0] - 0.9, 0.3, cell=cell)
    stack(centre, ROW_Y[0] - 0.9, 0, 3, cell=cell)
    return cell


def draw_banks():
    upper = bank_cell(TRUNK_X["i_n"])
    lower = bank_cell(TRUNK_X["q_n"])
    place_cell(upper, 0, BANK_Y)
    place_cell(upper, 0, BANK_Y, True)
    place_cell(lower, 0, -BANK_Y, False, True)
    place_cell(lower, 0, -BANK_Y, True, True)
    for side in (-1, 1):
        vwire("m2", side * SPINE_X, -BANK_Y - ROW_Y[0] + 0.9, BANK_Y + ROW_Y[0] - 0.9, 0.4)


def draw_labels():
    for net, x in TRUNK_X.items():
        label(net, "m4", x, 5.0 if net.startswith("i") else -5.0)
    label("vddh", "m1", 0.0, 18.83)
    label("vss", "m1", 18.0, TIE_Y)


def build(path):
    draw_ring()
    draw_loads()
    draw_side(1)
    draw_side(-1)
    draw_logic()
    draw_banks()
    draw_labels()
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


if __name__ == "__main__":
    build(sys.argv[1])
