import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[0:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python"), str(HERE)]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
import schematic  # noqa: E402

SCHEMATIC = HERE.parent / "circuits" / "ring_vco.spice"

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


def microns(value):
    return "%gu" % value


# mos with its own gate, source and drain bars
mos_cache = {}


def mos_cell(kind, w, l, ng, stacked=False, tie=True):
    """A MOS with its gate bar on top, its source bar below and its drains joined over the gate bar
    on Metal2, or on Metal3 straight above the strips when stacked. An untied one has no substrate
    or well contact in its source bar."""
    key = (kind, w, l, ng, stacked, tie)
    if key in mos_cache:
        return mos_cache[key]

    # the kit's pcells draw a finger under 0.3 um that is off the 10 nm grid without contacts
    finger_nm = w * 1000 / ng
    if abs(finger_nm - round(finger_nm / 10) * 10) > 1e-6 or finger_nm < 300:
        raise ValueError(f"{kind} w={w} ng={ng}: a finger of {finger_nm:g} nm can't be drawn")

    pmos = kind == "pmosHV"
    device = pcell(kind, w=microns(w), l=microns(l), ng=ng)
    cell = layout.create_cell("%s_w%g_l%g_ng%d" % (kind, w, l, ng) + ("_stacked" if stacked else "")
                              + ("" if tie else "_untied"))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    finger = w / ng
    strips = sorted(b for b in shapes_of(device, "m1") if b.height() >= finger - 1e-6 and b.width() < 0.2)
    gates = sorted(b for b in shapes_of(device, "gatpoly"))
    right = max(b.right for b in shapes_of(device, "activ"))

    # source bar and tie
    source_y = (-1.1, -0.7)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            box(cell, "m1", strip.left, source_y[1], strip.right, 0)
    source_bar = box(cell, "m1", min(0.0, strips[0].left), source_y[0],
                     max(right, strips[-1 if ng % 2 == 0 else -2].right), source_y[1])
    if tie:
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
    if stacked:
        for strip in drains:
            box(cell, "m1", strip.center().x - 0.145, 0, strip.center().x + 0.145, finger)
            stack(strip.center().x, finger / 2, 0, 2, cell=cell)
        drain_bar = hwire("m3", drains[0].center().x, drains[-1].center().x, finger / 2, 0.2, cell=cell)
    else:
        for strip in drains:
            cx = strip.center().x
            box(cell, "m1", cx - 0.145, 0, cx + 0.145, finger)
            cut_array(cell, "v1", cx, finger / 2, 1, vias, 0.19, 0.41)
            box(cell, "m2", cx - 0.145, finger / 2 - (vias - 1) * 0.205 - 0.145, cx + 0.145, finger + 1.2)
        xs = [strip.center().x for strip in drains]
        drain_bar = box(cell, "m2", min(xs) - 0.145, finger + 0.8, max(xs) + 0.145, finger + 1.2)

    # oxide and well
    box(cell, "tgo", -0.45, source_y[0] - 0.45, right + 0.45, finger + 1.0)
    if pmos:
        box(cell, "nwell", -0.62, source_y[0] - 0.7, right + 0.62, finger + 0.62)
    result = {"cell": cell, "g": gate_bar, "s": source_bar, "d": drain_bar, "width": right,
              "top": finger + 1.2, "bottom": source_y[0] - (0.7 if pmos else 0.45)}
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


# ring core: each pair is a checkerboard of npn13G2 cells on either side of a channel that
# carries every output twice, once for each side, so the two halves of a pair are mirror images
HBT_X = 8.35
COLUMN_PITCH = 6.3
ROW_PITCH = 6.71
FIRST_ROW = 3.13
COLLECTOR = 1.13
BASE = -1.14
OVER = 2.0
HOOK = 0.24
TRUNK_WIDTH = 0.3
# outer to inner on the left of the I half; the right side has each partner in the same place,
# and the Q half swaps the stages, so every trunk crosses its neighbour at the axis
TRUNKS = {"i_p": 4.2, "q_p": 3.2, "i_n": 2.2, "q_n": 1.2}
STRAPS = {"i_p": 2.8, "i_n": 3.6, "q_p": 2.8, "q_n": 3.6}
CROSSING = 0.8
# each latch transistor's emitters on a strap of their own either side of the row's middle
STRAP_OFFSET = 0.35
STRAP_WIDTH = 0.3
EMITTER_COLUMNS = (16.2, 17.0)


def partner(net):
    return net[:-1] + ("n" if net.endswith("p") else "p")


def stage_of(net):
    return 1 if net.startswith("i") else -1


def other_stage(net):
    return ("q" if net.startswith("i") else "i") + net[1:]


def trunk_x(net, side, half):
    if half < 0:
        net = other_stage(net)
    return -TRUNKS[net] if side < 0 else TRUNKS[partner(net)]


def drop_x(net):
    """The trunk that reaches the load and the bank, at the same place for both stages."""
    return trunk_x(net, -1 if net.endswith("p") else 1, stage_of(net))


class Plan:
    def __init__(self, ring):
        self.ring = ring
        self.columns, self.rows, self.own, _ = schematic.grid(ring["count"])
        self.outer = HBT_X + (self.columns // 2 - 1) * COLUMN_PITCH
        self.half_width = self.outer + 3.35
        self.top_row = FIRST_ROW + (2 * self.rows - 1) * ROW_PITCH
        self.drop = self.top_row + 4.48
        self.vddh = self.drop + ring["load"][1] + 0.56
        self.bank = self.vddh + 0.97
        self.supply = self.half_width + 0.6
        self.ground = self.outer + 3.0

    def row_y(self, half, block, row):
        """Centre of a row; block 0 is the input pair next to the axis, 1 the latch."""
        return half * (FIRST_ROW + (block * self.rows + row) * ROW_PITCH)

    def boundaries(self):
        inner = [FIRST_ROW + 3.58 + n * ROW_PITCH for n in range(2 * self.rows - 1)]
        return [0.0] + inner + [-y for y in inner]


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
            box(cell, "m1", -3.15, y - 0.13, 3.15, y + 0.13)
        cells.append(cell)
    return cells


def draw_core(plan):
    inner, outer = hbt_cells()
    plan.hbt = inner
    blocks = plan.ring["blocks"]
    halves = ((1, (blocks[1], blocks[0])), (-1, (blocks[2], blocks[3])))
    extent = {}

    def reach(net, side, half, y):
        x, low, high = extent.get((net, side, half), (trunk_x(net, side, half), y, y))
        extent[(net, side, half)] = (x, min(low, y), max(high, y))

    for half, pairs in halves:
        for block, (emitter, left, right) in enumerate(pairs):
            for row in range(plan.rows):
                centre = plan.row_y(half, block, row)
                outermost = block == 1 and row == plan.rows - 1

                def at(local):
                    return centre + half * local

                for side in (-1, 1):
                    for column in range(plan.columns // 2):
                        x = side * (HBT_X + column * COLUMN_PITCH)
                        place_cell(outer if outermost else inner, x, centre, side > 0, half < 0)
                        collector, base = left if ((column, row) in plan.own) == (side < 0) else right
                        collector_x, base_x = trunk_x(collector, side, half), trunk_x(base, side, half)

                        # the inner column reaches the channel on Metal1, the next one over it on Metal2
                        if column == 0:
                            hwire("m1", x, collector_x, at(COLLECTOR), HOOK)
                            stack(collector_x, at(COLLECTOR), 0, 3, 1, 2)
                            hwire("m1", x, base_x, at(BASE), HOOK)
                            stack(base_x, at(BASE), 0, 3)
                            reach(collector, side, half, at(COLLECTOR))
                            reach(base, side, half, at(BASE))
                        else:
                            for pin, net, level in ((COLLECTOR, collector, OVER), (BASE, base, -OVER)):
                                trunk = trunk_x(net, side, half)
                                vwire("m1", x, at(pin), at(level), 0.3)
                                stack(x, at(level), 0, 1)
                                hwire("m2", x, trunk, at(level), 0.3)
                                stack(trunk, at(level), 1, 3)
                                reach(net, side, half, at(level))
                        if block == 0:
                            stack(x, centre, 1, 2, 2, 2)
                        else:
                            strap = STRAP_OFFSET if (collector, base) == left else -STRAP_OFFSET
                            cut_array(top, "v2", x, at(strap), 2, 1, 0.19, 0.41)

                # emitters, the input pair's to its tail column on the right, and each latch
                # transistor's on a strap of its own to its resistor column on the left
                if block == 0:
                    hwire("m3", -plan.outer, INNER_COLUMN, centre, 0.5)
                    cut_array(top, "v3", INNER_COLUMN, centre, 1, 1, 0.19, 0.41)
                else:
                    for strap, column in ((STRAP_OFFSET, EMITTER_COLUMNS[0]), (-STRAP_OFFSET, EMITTER_COLUMNS[1])):
                        hwire("m3", plan.outer + 0.5, -column, at(strap), STRAP_WIDTH)
                        cut_array(top, "v3", -column, at(strap), 1, 1, 0.19, 0.41)

    # outputs, each side's trunk joined to its partner's over the outer rows
    for net in ("i_p", "i_n", "q_p", "q_n"):
        half = stage_of(net)
        y = half * (plan.top_row + STRAPS[net])
        left, right = trunk_x(net, -1, half), trunk_x(net, 1, half)
        hwire("m5", left, right, y, 0.4)
        for side, x in ((-1, left), (1, right)):
            stack(x, y, 3, 4)
            reach(net, side, half, y)
        reach(net, -1 if net.endswith("p") else 1, half, half * plan.drop)

    # trunks, each pair of neighbours crossing at the axis; where both cross, one net of the
    # pair steps over on Metal5, chosen so that no output takes more than one such step
    for (net, side, half), (x, low, high) in extent.items():
        if half < 0:
            continue
        lower = extent.get((net, side, -1))
        if lower is None:
            vwire("m4", x, low, high, TRUNK_WIDTH)
            continue
        other = lower[0]
        neighbour = other_stage(net)
        hop = (neighbour, side, 1) in extent and (neighbour, side, -1) in extent \
            and (net in ("i_p", "q_n")) == (side < 0)
        if hop:
            vwire("m4", x, CROSSING, high, TRUNK_WIDTH)
            stack(x, CROSSING, 3, 4)
            hwire("m5", x, other, CROSSING, 0.3)
            vwire("m5", other, CROSSING, -CROSSING, 0.3)
            stack(other, -CROSSING, 3, 4)
            vwire("m4", other, lower[1], -CROSSING, TRUNK_WIDTH)
        else:
            vwire("m4", x, 0.0, high, TRUNK_WIDTH)
            hwire("m4", x, other, 0.0, TRUNK_WIDTH)
            vwire("m4", other, lower[1], 0.0, TRUNK_WIDTH)
    for (net, side, half), (x, low, high) in extent.items():
        if half < 0 and (net, side, 1) not in extent:
            vwire("m4", x, low, high, TRUNK_WIDTH)

    # substrate ties, kept out of the channel to spare the outputs
    boundaries = plan.boundaries()
    for side in (-1, 1):
        for y in boundaries:
            box(top, "m1", side * (HBT_X - 3.15), y - 0.38, side * (plan.outer + 3.15), y + 0.38)
        vwire("m1", side * plan.ground, min(boundaries), max(boundaries), 0.3)


def draw_loads(plan):
    width, length = plan.ring["load"]
    for net in ("i_p", "i_n", "q_p", "q_n"):
        x = drop_x(net)
        sign = 1 if net.startswith("i") else -1
        resistor = pcell("rppd", w=microns(width), l=microns(length), b=0)
        # wide loads are set outwards from their drop, so that neighbours keep the implant space
        outwards = max(0.0, (width + 1.0 - 2 * abs(x)) / 2) * (1 if x > 0 else -1)
        place_cell(resistor, x - width / 2 + outwards, sign * (plan.drop + 0.28), False, sign < 0)
        y = sign * plan.drop
        stack(x, y, 0, 3, 2, 1)
        stack(x, y, 3, 5)
    for sign in (1, -1):
        hwire("m1", -plan.supply, plan.supply, sign * plan.vddh, 0.6)
        for side in (-1, 1):
            stack(side * plan.supply, sign * plan.vddh, 0, 1, 2, 1)
    for side in (-1, 1):
        vwire("m2", side * plan.supply, -plan.vddh, plan.vddh, 0.6)


# tail section: devices in rows beside the core, each pin brought on Metal2 to a channel of
# Metal3 tracks above its row; a net that reaches several channels, the core, the band or the
# other side runs on a Metal4 column, and the two sides meet over the core on Metal5
STUB = 0.3
TRACK = 0.3
WIDE = 0.6
SPACE = 0.25
ROW_GAP = 0.8
FIRST_ROW_Y = 1.0
INNER_COLUMN = 19.6
COLUMN_STEP = 0.6
SLOT_X = 30.0
# Metal5 crossings over the core, clear of its own Metal5 near the axis and beyond 25 um
CROSSINGS = {"en": 10.0, "fixed_gate": 11.0, "steer_g": 12.0, "copy_d": 13.0, "level": 16.0,
             "latch_i": 17.0, "latch_q": -17.0}
# nets that carry a tail current get wide stubs and tracks
WIDE_NETS = ("tail_", "latch_", "ti_", "tq_", "li_", "lq_", "emitter_", "vss")

# rows of each quarter from the axis outwards; a device of the I half and the one in its place
# in the Q half are matched. The steering pairs are interleaved ABBA ABBA in their row, and the
# level diodes of tune_p and tune_n form one common-centroid group across both halves
ROWS = {
    "input": {"i": [["xmti", "xsti", "xmsi", "xqgtia", "xqglia", "xqglib", "xqgtib", "xqgtic", "xqglic", "xqglid",
                     "xqgtid"], ["xrti", "xrr", "xmr", "xsr", "xqdpa", "xqdna", "xqdnb", "xqdpb"]],
              "q": [["xmtq", "xstq", "xmsq", "xqgtqa", "xqglqa", "xqglqb", "xqgtqb", "xqgtqc", "xqglqc", "xqglqd",
                     "xqgtqd"], ["xrtq", "xrc", "xmc", "xsc", "xqdnc", "xqdpc", "xqdpd", "xqdnd"]]},
    "latch": {"i": [["xmli", "xsli", "xmcd", "xmsd"], ["xrli", "xre4", "xre3", "xrcd"], ["~xrla", "xrlb"]],
              "q": [["xmlq", "xslq", "xmco"], ["xrlq", "xre8", "xre7", "xrco"], ["~xrlc", "xrld"]]},
}
# a name marked ~ is a resistor drawn with its first node at the right end; the level resistors
# meet at their output ends, so that both outputs' tracks run beside the level track alike

# fingers no wider than this, so that the rows stay low
FINGER_MAX = 8.0


def wide(net):
    return net.startswith(WIDE_NETS)


class Frame:
    """Local coordinates of one quarter of the tail section: x outwards from the axis and y
    away from it, so the Q half is the I half's mirror image and the latch side the input's."""

    def __init__(self, sx, sy):
        self.sx, self.sy = sx, sy
        self.mirror = {(1, 1): pya.DTrans.R0, (-1, 1): pya.DTrans.M90,
                       (1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}[(sx, sy)]

    def box(self, name, x1, y1, x2, y2):
        return box(top, name, self.sx * x1, self.sy * y1, self.sx * x2, self.sy * y2)

    def hwire(self, name, x1, x2, y, width):
        self.box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def stack(self, x, y, low, high, nx=1, ny=1):
        stack(self.sx * x, self.sy * y, low, high, nx, ny)

    def cuts(self, name, x, y, count_x=1, count_y=1):
        cut_array(top, name, self.sx * x, self.sy * y, count_x, count_y, 0.19, 0.41)

    def insert(self, cell, trans):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(self.mirror) * trans))


def cut_count(width):
    return max(1, int((width - 0.1 - 0.19) / 0.41 + 1e-9) + 1)


class Router:
    """Tracks, stubs and columns of one side, in that side's frame with y up."""

    def __init__(self, frame):
        self.frame = frame
        self.tracks = {}
        self.spans = {}
        self.columns = {}
        self.ends = {}
        self.stubs = []
        self.pending = []

    def channel(self, name, base, nets, sy):
        """Tracks from base away from the axis, one a net; returns the channel's far edge."""
        y = base + SPACE
        for net in nets:
            width = WIDE if wide(net) else TRACK
            self.tracks[(name, net)] = (sy * (y + width / 2), width)
            y += width + SPACE
        return y

    def pin(self, net, channel, x, y, via=False, width=None):
        """Metal2 from a pin at (x, y) to the net's track, drawn once the channels are known; a
        Metal1 pin gets a via first."""
        self.pending.append((net, channel, x, y, via, width or (WIDE if wide(net) else STUB)))

    def draw_pin(self, net, channel, x, y, via, width):
        track_y, track_width = self.tracks[(channel, net)]
        direction = 1 if track_y > y else -1
        start = y
        if via:
            self.frame.box("m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.frame.cuts("v1", x, y)
            start = y - 0.2 * direction
        end = track_y + direction * track_width / 2
        self.frame.box("m2", x - width / 2, start, x + width / 2, end)
        self.frame.cuts("v2", x, track_y, cut_count(width), cut_count(track_width))
        self.spans.setdefault((channel, net), []).append(x)
        self.stubs.append((x, min(start, end), max(start, end), width, net))

    def column(self, net, x, *ends):
        if net in self.columns and abs(self.columns[net] - x) > 1e-9:
            raise RuntimeError(f"{net} has two columns")
        self.columns[net] = x
        self.ends.setdefault(net, []).extend(ends)

    def finish(self):
        for pending in self.pending:
            self.draw_pin(*pending)
        for (channel, net), xs in self.spans.items():
            track_y, width = self.tracks[(channel, net)]
            xs = xs + ([self.columns[net]] if net in self.columns else [])
            self.frame.hwire("m3", min(xs), max(xs), track_y, width)
        ranges = []
        for net, x in self.columns.items():
            ys = [self.tracks[key][0] for key in self.spans if key[1] == net]
            for y in ys:
                self.frame.cuts("v3", x, y)
            ys += self.ends.get(net, [])
            self.frame.vwire("m4", x, min(ys), max(ys), 0.3)
            ranges.append((x, min(ys), max(ys), net))
        self.check(ranges)

    def check(self, ranges):
        """Stubs and columns of different nets must keep their spacing where they overlap."""
        for found, gap in ((self.stubs, 0.21), ([(x, low, high, 0.3, net) for x, low, high, net in ranges], 0.21)):
            for index, (x, low, high, width, net) in enumerate(found):
                for other_x, other_low, other_high, other_width, other_net in found[index + 1:]:
                    if net == other_net or other_low > high + 0.5 or low > other_high + 0.5:
                        continue
                    if abs(x - other_x) < (width + other_width) / 2 + gap:
                        raise RuntimeError(f"{net} and {other_net} too close at x={x:g}")


def pins(device):
    """The nets that a device brings to its channel."""
    if device.model.startswith("sg13_hv"):
        drain, gate, source, bulk = device.nodes
        return [gate, drain, source] + ([bulk] if device.model.endswith("pmos") else [])
    if device.model == "npn13g2":
        return device.nodes[:4]
    return device.nodes[:2]


def place_mos(router, frame, channel, x, y, device):
    """A MOS with its gate taken out to the left, its source bar to the right and its drain bar
    on top; a PMOS gets its own well tap below, taken out to the left."""
    drain, gate, source, bulk = device.nodes
    pmos = device.model.endswith("pmos")
    width, length, fingers = device.size("w"), device.size("l"), device.fingers()
    while length < 2 and width / fingers > FINGER_MAX:
        fingers *= 2
    tie = not pmos and source == "vss"
    cell = mos_cell("pmosHV" if pmos else "nmosHV", width, length, fingers, tie=tie)
    tap = 2.2 if pmos else 0.0
    origin = pya.DVector(x + 1.2, y + tap - cell["bottom"])
    frame.insert(cell["cell"], pya.DTrans(origin))
    gate_bar, source_bar, drain_bar = (cell[key].moved(origin) for key in ("g", "s", "d"))
    sy = frame.sy

    gate_x = origin.x - 0.9
    frame.hwire("m1", gate_x, gate_bar.left, gate_bar.center().y, gate_bar.height())
    router.pin(gate, channel, gate_x, sy * gate_bar.center().y, via=True)

    source_x = origin.x + cell["width"] + 0.9
    frame.hwire("m1", source_bar.right, source_x, source_bar.center().y, source_bar.height())
    router.pin(source, channel, source_x, sy * source_bar.center().y, via=True)

    drain_width = WIDE if wide(drain) else STUB
    router.pin(drain, channel, drain_bar.center().x, sy * drain_bar.center().y, width=drain_width)

    if pmos:
        # well tap under the source bar, to the bulk
        tap_y = y + 1.2
        right = origin.x + cell["width"]
        frame.box("activ", origin.x, tap_y - 0.25, right, tap_y + 0.25)
        count = int((cell["width"] - 0.3) / 0.36) + 1
        start = origin.x + (cell["width"] - (count - 1) * 0.36) / 2
        for index in range(count):
            cx = start + index * 0.36
            frame.box("cont", cx - 0.08, tap_y - 0.08, cx + 0.08, tap_y + 0.08)
        frame.box("m1", origin.x - 0.5, tap_y - 0.2, right, tap_y + 0.2)
        frame.box("nwell", origin.x - 0.62, y + 0.2, right + 0.62, origin.y + cell["bottom"] + 0.1)
        frame.box("tgo", origin.x - 0.45, y + 0.45, right + 0.45, origin.y + cell["bottom"] + 0.3)
        router.pin(bulk, channel, origin.x - 0.3, sy * tap_y, via=True)
    return origin.x + cell["width"] + 1.2 + ROW_GAP, origin.y + cell["top"]


def place_resistor(router, frame, channel, x, y, device, reverse=False):
    """A resistor lying along x, its first node at the left end unless reversed."""
    first, second = device.nodes[:2]
    if reverse:
        first, second = second, first
    width, length = device.size("w"), device.size("l")
    cell = pcell(device.model, w=microns(width), l=microns(length), b=0)
    pads = sorted(shapes_of(cell, "m1"), key=lambda pad: pad.center().y)
    head = -pads[0].bottom
    trans = pya.DTrans(pya.DTrans.R270, pya.DVector(x + 0.61, y + width + 0.2))
    frame.insert(cell, trans)
    left, right = sorted((pad.transformed(trans) for pad in pads), key=lambda pad: pad.center().x)
    for pad, net in ((left, first), (right, second)):
        router.pin(net, channel, pad.center().x, frame.sy * pad.center().y, via=True)
    # a length such as 0.732 um would leave every later device of the row off the 5 nm grid
    return math.ceil((x + length + 1.22 + ROW_GAP + 0.4) * 100 - 1e-6) / 100, y + width + 0.4


def place_hbt(router, frame, channel, x, y, device, cell):
    """An npn13G2 with its collector taken out to the left, its base to the right, its emitter
    straight up and its substrate ring to vss."""
    collector, base, emitter, substrate = device.nodes[:4]
    cx, cy = x + 4.1, y + 3.33
    frame.insert(cell, pya.DTrans(pya.DVector(cx, cy)))
    sy = frame.sy
    frame.hwire("m1", cx - 3.8, cx, cy + COLLECTOR, HOOK)
    router.pin(collector, channel, cx - 3.8, sy * (cy + COLLECTOR), via=True)
    frame.hwire("m1", cx, cx + 3.8, cy + BASE, HOOK)
    router.pin(base, channel, cx + 3.8, sy * (cy + BASE), via=True)
    router.pin(emitter, channel, cx, sy * cy)
    router.pin(substrate, channel, cx + 2.4, sy * (cy + 3.33), via=True)
    return x + 8.2 + ROW_GAP, cy + 3.78


def place_serpentine(router, frame, channel, x, y, device, segments):
    """A long resistor as upright segments in series, both ends at the bottom."""
    first, second = device.nodes[:2]
    width, length = device.size("w"), device.size("l") / segments
    cell = pcell(device.model, w=microns(width), l=microns(length), b=0)
    pads = sorted(shapes_of(cell, "m1"), key=lambda pad: pad.center().y)
    pitch = width + 1.3
    ends = []
    for index in range(segments):
        origin = pya.DVector(x + 0.5 + index * pitch, y + 0.7)
        frame.insert(cell, pya.DTrans(origin))
        ends.append([pad.moved(origin) for pad in pads])
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        here, there = ends[index][end], ends[index + 1][end]
        frame.hwire("m1", here.center().x, there.center().x, here.center().y, here.height())
    for pad, net in ((ends[0][0], first), (ends[-1][0], second)):
        router.pin(net, channel, pad.center().x, frame.sy * pad.center().y, via=True)
    return x + segments * pitch + 0.5 + ROW_GAP, y + 0.7 + length + 0.7


def draw_quarter(router, frame, rows, devices, hbt, x0, y0=FIRST_ROW_Y, positions=None):
    """Rows of one quarter, each with its channel on the far side; returns the right end of the
    widest row and the far edge of the last channel."""
    y = y0
    right = x0
    for index, names in enumerate(rows):
        channel = (frame.sy, index)
        x, row_top, nets = x0, y, []
        for name in names:
            reverse = name.startswith("~")
            name = name.lstrip("~")
            if name.startswith("@"):
                x = positions[name[1:]][0]
                continue
            device = devices[name]
            start = x
            if device.model.startswith("sg13_hv"):
                x, top_y = place_mos(router, frame, channel, x, y, device)
            elif device.model == "npn13g2":
                x, top_y = place_hbt(router, frame, channel, x, y, device, hbt)
            elif device.size("l") > 40:
                x, top_y = place_serpentine(router, frame, channel, x, y, device,
                                            int(device.size("l") // 25) + 1)
            else:
                x, top_y = place_resistor(router, frame, channel, x, y, device, reverse)
            if positions is not None:
                positions[name] = (start, y, x, top_y)
            row_top = max(row_top, top_y)
            nets += [net for net in pins(device) if net not in nets]
        y = router.channel(channel, row_top, nets, frame.sy)
        right = max(right, x)
    return right, y


# nets of the I half and their places in the Q half, which share a column's position
MIRRORED = {"tail_i": "tail_q", "ti_s": "tq_s", "ti_b": "tq_b", "steer_i": "steer_q", "ref_s": "copy_s",
            "ref_b": "copy_b", "li_s": "lq_s", "li_b": "lq_b", "copy_p": "copy_o", "i_p": "q_p",
            "i_n": "q_n"}
BAND_NETS = ("fixed_gate", "level", "ib_tail")


def draw_tails(plan):
    devices = plan.ring["devices"]
    ends_of_slots = {}
    plan.routers = {}
    for side, sx in (("input", 1), ("latch", -1)):
        router = Router(Frame(sx, 1))
        end = SLOT_X
        for half, sy in (("i", 1), ("q", -1)):
            right, far = draw_quarter(router, Frame(sx, sy), ROWS[side][half], devices, plan.hbt, SLOT_X)
            end = max(end, right)
            plan.slot_top = max(getattr(plan, "slot_top", 0.0), far)
        ends_of_slots[side] = end
        plan.routers[side] = router
    plan.slot_end = max(ends_of_slots.values())
    if plan.slot_top > plan.bank - 1.0:
        raise RuntimeError(f"the tail rows reach {plan.slot_top:.2f} um, under the banks")

    for side, sx in (("input", 1), ("latch", -1)):
        router = plan.routers[side]
        channels = {}
        for channel, net in router.tracks:
            channels.setdefault(net, set()).add(channel)
        other = plan.routers["latch" if side == "input" else "input"]
        other_nets = {net for _, net in other.tracks}

        # core and supply connections
        if side == "input":
            for half, net in ((1, "tail_i"), (-1, "tail_q")):
                rows = [plan.row_y(half, 0, row) for row in range(plan.rows)]
                router.column(net, INNER_COLUMN, *rows)
        else:
            for tail, members in plan.ring["latches"].items():
                half = 1 if tail.endswith("_i") else -1
                for (emitter, _), offset, column in zip(members, (STRAP_OFFSET, -STRAP_OFFSET), EMITTER_COLUMNS):
                    rows = [plan.row_y(half, 1, row) + half * offset for row in range(plan.rows)]
                    router.column(emitter, column, *rows)
            for net in ("i_p", "i_n", "q_p", "q_n"):
                half = stage_of(net)
                plan.level_taps[net] = half * (plan.top_row + STRAPS[net])
        router.column("vss", plan.spine, 0.0, plan.bank - 0.5, -(plan.bank - 0.5))

        # every other net that leaves its channel gets a column, inner ones first
        inner = INNER_COLUMN + COLUMN_STEP
        placed = {}
        names = sorted(channels, key=lambda net: (net not in MIRRORED, net))
        for net in names:
            if net in router.columns:
                continue
            crossing = net in CROSSINGS and net in other_nets
            band = side == "input" and net in BAND_NETS
            tap = net in plan.level_taps and side == "latch"
            supply = net == "vddh"
            if len(channels[net]) < 2 and not (crossing or band or tap or supply):
                continue
            ends = []
            if crossing:
                ends.append(CROSSINGS[net])
            if tap:
                ends.append(plan.level_taps[net])
            if supply:
                ends += [plan.vddh, -plan.vddh]
            if band:
                plan.band_columns.append((net, ends))
                continue
            partner_net = {value: key for key, value in MIRRORED.items()}.get(net)
            if partner_net in placed:
                router.column(net, placed[partner_net], *ends)
                continue
            router.column(net, inner, *ends)
            placed[net] = inner
            inner += COLUMN_STEP
        plan.inner_end = max(getattr(plan, "inner_end", 0.0), inner)

    if plan.inner_end > SLOT_X - 0.5:
        raise RuntimeError(f"columns reach {plan.inner_end:.2f} um, into the rows")


def draw_crossings(plan):
    # crossings over the core on Metal5
    right, left = plan.routers["input"], plan.routers["latch"]
    for net, y in CROSSINGS.items():
        if net in right.columns and net in left.columns:
            x_right, x_left = right.columns[net], -left.columns[net]
            hwire("m5", x_left, x_right, y, 0.3)
            stack(x_left, y, 3, 4)
            stack(x_right, y, 3, 4)

    # level taps on the output straps, carried out on Metal5
    for net, y in plan.level_taps.items():
        half = stage_of(net)
        start = trunk_x(net, -1, half)
        column = -left.columns[net]
        hwire("m5", start, column, y, 0.4)
        stack(column, y, 3, 4)


def draw_supplies(plan):
    # the core's ground along the axis, its supply rails and the banks' spines
    for sx in (1, -1):
        hwire("m1", sx * plan.outer, sx * plan.spine, 0.0, 0.4)
        stack(sx * plan.spine, 0.0, 0, 3)
        x = plan.routers["input" if sx > 0 else "latch"].columns["vddh"] * sx
        for sy in (1, -1):
            hwire("m1", sx * plan.supply, x, sy * plan.vddh, 0.6)
            stack(x, sy * plan.vddh, 0, 3)
            stack(sx * plan.spine, sy * (plan.bank - 0.5), 1, 3)



# band below the lower bank: band inverters, the tail filter and its capacitors
# a name marked @ starts its row under that device
BAND_ROWS = [["xmbn4", "xmbp4", "xmbn3", "xmbp3", "xmbn2", "xmbp2", "xmbn1", "xmbp1", "xmbn0", "xmbp0", "xrf",
              "xcga", "xcgb", "xcgc"], ["@xcga", "xcgd", "xcge", "xcgf"]]
FILTER_MIMS = ("xcfa", "xcfb", "xcfc")
BAND_GAP = 3.0


def draw_band(plan):
    devices = plan.ring["devices"]
    start = plan.bank + plan.bank_height + BAND_GAP
    x0 = -plan.slot_end
    frame = Frame(1, -1)
    router = Router(Frame(1, 1))
    plan.positions = {}
    _, far = draw_quarter(router, frame, BAND_ROWS, devices, plan.hbt, x0, start, plan.positions)

    # substrate tie beyond the last channel: the gate capacitors' 20 um fingers put their far
    # ends 20.7 um from their own source-side ties, past LU.b's 20 um, so the row is tied on
    # both sides; a Metal2 stub at each capacitor's source pin joins it to the channel's vss track
    last = [name for name in BAND_ROWS[-1] if not name.startswith("@")]
    tie_left = plan.positions[last[0]][0] + 1.2
    tie_right = plan.positions[last[-1]][2] - 1.2 - ROW_GAP
    tie_y = far + 0.5
    frame.box("activ", tie_left, tie_y, tie_right, tie_y + 0.4)
    frame.box("psd", tie_left - 0.03, tie_y - 0.03, tie_right + 0.03, tie_y + 0.43)
    sources = [plan.positions[name][2] - ROW_GAP - 0.3 for name in last]
    frame.box("m1", tie_left, tie_y, max(tie_right, sources[-1] + 0.2), tie_y + 0.4)
    count = int((tie_right - tie_left - 0.14 - 0.16) / 0.36) + 1
    first = tie_left + (tie_right - tie_left - (count - 1) * 0.36 - 0.16) / 2
    for index in range(count):
        x = first + index * 0.36
        frame.box("cont", x, tie_y + 0.12, x + 0.16, tie_y + 0.28)
    for source_x in sources:
        router.pin("vss", (frame.sy, len(BAND_ROWS) - 1), source_x, -(tie_y + 0.2), via=True)
    plan.band_bottom = far
    right = plan.routers["input"]

    # level filter capacitor beside the last gate capacitor, its plate joined to theirs; the
    # band's columns pass outside it
    device = devices["xcl"]
    side = device.size("w")
    last = plan.positions[BAND_ROWS[0][-1]]
    level_cap_x = last[0] + 1.2 + devices[FILTER_MIMS[-1]].size("w") + 2.2
    outer = max(plan.slot_end + 1.0, level_cap_x + side + 2.5)
    for net, ends in plan.band_columns:
        right.column(net, outer, *ends)
        outer += COLUMN_STEP

    # selects up to both banks, supply from the lower rail
    for bit in range(5):
        net = plan.ring["inverters"][f"band{bit}"][0]
        y = plan.select_y(bit)
        router.column(net, plan.select_x[bit], -y, y)
        for sign in (1, -1):
            stack(plan.select_x[bit], sign * y, 2, 3)
    supply_x = x0 - 1.0
    router.column("vddh", supply_x, -plan.vddh)
    hwire("m1", -plan.supply, supply_x, -plan.vddh, 0.6)
    stack(supply_x, -plan.vddh, 0, 3)
    router.column("vss", plan.spine, -start)
    for net in ("fixed_gate", "ib_tail"):
        router.column(net, right.columns[net], -start)
        right.column(net, right.columns[net], -far)
    right.column("vss", plan.spine, -far)

    # filter capacitors over the gate capacitors, bottom plates to vss, top plates to the gate
    top_y = plan.positions["xcga"][1]
    bus_y = top_y + 44.0 + 3.0
    plates = []
    for name, above in zip(FILTER_MIMS, ("xcga", "xcgb", "xcgc")):
        device = devices[name]
        width, length = device.size("w"), device.size("l")
        cap = pcell("cmim", w=microns(width), l=microns(length))
        x = plan.positions[above][0] + 1.2
        frame.insert(cap, pya.DTrans(pya.DVector(x, top_y)))
        plates.append((x, width, length))
        frame.box("tm1", x + width / 2 - 1.0, top_y + length - 0.5, x + width / 2 + 1.0, bus_y + 0.82)
    column = right.columns["fixed_gate"]
    frame.box("tm1", plates[0][0] + plates[0][1] / 2 - 1.0, bus_y - 0.82, column + 0.82, bus_y + 0.82)
    frame.stack(column, bus_y, 3, 5)
    router.column("fixed_gate", column, -bus_y)
    frame.box("m5", plates[0][0] - 0.6, top_y - 0.6, plan.spine + 0.2, top_y)
    frame.stack(plan.spine, top_y - 0.3, 3, 4)
    router.column("vss", plan.spine, -(top_y - 0.3))

    x, y = level_cap_x, start
    cap = pcell("cmim", w=microns(side), l=microns(side))
    frame.insert(cap, pya.DTrans(pya.DVector(x, y)))
    frame.box("m5", x - 2.0, y + side / 2 - 0.3, x, y + side / 2 + 0.3)
    level_x = right.columns["level"]
    frame.box("tm1", x + side - 1.0, y + side / 2 - 0.82, level_x + 0.82, y + side / 2 + 0.82)
    frame.stack(level_x, y + side / 2, 3, 5)
    right.column("level", level_x, -(y + side / 2))
    plan.band_router = router


# band capacitors with their switches, drawn once and mirrored onto each output
CAP_GAP = 0.6


def bank_layout(plan):
    """Capacitor origins and centres and switch origins along one bank, drawn from its left end."""
    bits = plan.ring["bits"]
    order = [("fixed", plan.ring["fixed"])] + [(bit, bits[bit][0]) for bit in (4, 3, 2, 1, 0)]
    length = plan.ring["switch_length"]
    left = 5.1
    caps, switches = {}, {}
    for bit, side in order:
        caps[bit] = {"side": side, "origin": left + 0.6, "centre": left + 0.6 + side / 2, "plate_top": side + 1.2}
        left += side + 1.2 + CAP_GAP
    right = left - CAP_GAP
    for bit in (4, 3, 2, 1, 0):
        _, width, fingers = bits[bit]
        device = mos_cell("nmosHV", width, length, fingers, stacked=True)
        centre = caps[bit]["centre"]

        # a drain strip under the capacitor centre, the switch centred on it and clear of the strap
        pitch = 2 * (length + 0.38)
        first_drain = length + 0.38 + 0.15
        shift = 0
        while centre - first_drain - pitch * (shift + 1) >= 4.5 and shift + 1 <= (fingers - 2) // 4:
            shift += 1
        origin = centre - first_drain - pitch * shift
        switches[bit] = {"device": device, "origin": origin}
        right = max(right, origin + device["width"])
    return caps, switches, right


def bank_cell(plan, strap_x, name):
    cell = layout.create_cell(name)
    caps, switches, _ = bank_layout(plan)
    centres = {}
    plates = []
    for bit, place_at in caps.items():
        side = place_at["side"]
        cap = pcell("cmim", w=microns(side), l=microns(side))
        offset = pya.DVector(place_at["origin"], 0.6)
        cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(offset)))
        plates += [plate.moved(offset) for plate in shapes_of(cap, "tm1")]
        centres[bit] = (place_at["centre"], place_at["plate_top"])

    # top plates to the output
    bus_bottom = min(1.13, min(plate.top for plate in plates) - 1.64)
    box(cell, "tm1", strap_x - 0.82, bus_bottom, max(plate.right for plate in plates), 2.77)
    box(cell, "tm1", strap_x - 0.82, plan.drop - plan.bank - 0.82, strap_x + 0.82, 2.77)

    # the strap and the first plate are closer than the TopMetal1 space, so the gap is filled
    first = plates[0]
    box(cell, "tm1", strap_x - 0.82, first.bottom, first.left, 2.77)

    # switches
    for row, bit in enumerate((4, 3, 2, 1, 0)):
        device, origin_x = switches[bit]["device"], switches[bit]["origin"]
        centre, plate_top = centres[bit]
        origin_y = plan.bank_rows[row]
        trans = pya.DTrans(pya.DVector(origin_x, origin_y))
        cell.insert(pya.DCellInstArray(device["cell"].cell_index(), trans))
        gate = device["g"].transformed(trans)

        drain_y = device["d"].transformed(trans).center().y
        stack(centre, drain_y, 2, 3, cell=cell)
        vwire("m4", centre, drain_y, plate_top - 0.5, 0.3, cell=cell)
        stack(centre, plate_top - 0.5, 3, 4, cell=cell)

        jumper = origin_x - 0.45
        hwire("m1", jumper, gate.center().x, gate.center().y, gate.height(), cell=cell)
        stack(jumper, gate.center().y, 0, 1, cell=cell)
        vwire("m2", jumper, gate.center().y, origin_y - 1.75, 0.3, cell=cell)
        stack(jumper, origin_y - 1.75, 1, 2, cell=cell)
        hwire("m3", 0.0, -plan.select_x[-1] + 0.6, origin_y - 1.75, 0.3, cell=cell)

        hwire("m1", 0.0, plan.spine, origin_y - 0.9, 0.4, cell=cell)
        stack(plan.spine, origin_y - 0.9, 0, 1, cell=cell)
    vwire("m2", plan.spine, plan.bank_rows[0] - 0.9, plan.bank_rows[-1] - 0.9, 0.4, cell=cell)

    # fixed capacitor bottom plate to ground
    centre, plate_top = centres["fixed"]
    stack(centre, plate_top - 0.5, 3, 4, cell=cell)
    vwire("m4", centre, plate_top - 0.5, plan.bank_rows[0] - 0.9, 0.3, cell=cell)
    stack(centre, plan.bank_rows[0] - 0.9, 0, 3, cell=cell)
    return cell


def draw_banks(plan):
    bank = bank_cell(plan, drop_x("i_n"), "bank")
    plan.bank_height = bank.dbbox().top
    place_cell(bank, 0, plan.bank)
    place_cell(bank, 0, plan.bank, True)
    place_cell(bank, 0, -plan.bank, False, True)
    place_cell(bank, 0, -plan.bank, True, True)

    # each bank's spine meets the tail section's ground column at the bank's edge
    span = plan.bank + plan.bank_rows[0] - 0.9
    for side in (-1, 1):
        for sign in (-1, 1):
            vwire("m2", side * plan.spine, sign * (plan.bank - 0.5), sign * span, 0.4)


def draw_labels(plan):
    for net in ("i_p", "i_n", "q_p", "q_n"):
        label(net, "m4", drop_x(net), 5.0 if net.startswith("i") else -5.0)
    label("vddh", "m1", 0.0, plan.vddh)
    label("vss", "m1", plan.spine, 0.0)
    right = plan.routers["input"]
    for net in ("tune_p", "tune_n", "en", "ib_tail"):
        label(net, "m4", right.columns[net], 0.5 if net != "ib_tail" else -plan.band_bottom + 0.5)
    band = plan.band_router
    for bit in range(5):
        name = f"band{bit}"
        channel = next(key[0] for key in band.tracks if key[1] == name)
        label(name, "m3", band.spans[(channel, name)][0], band.tracks[(channel, name)][0])


def build(path, schematic_path=SCHEMATIC):
    plan = Plan(schematic.ring(schematic_path))
    bits = plan.ring["bits"]
    sides = [plan.ring["fixed"]] + [bits[bit][0] for bit in bits]
    bank_right = bank_layout(plan)[2]
    plan.spine = bank_right + 4.6
    plan.select_x = [-plan.spine - 0.8 - 0.8 * bit for bit in range(5)]
    plan.bank_rows = [max(sides) + 2.81 + 5.0 * row for row in range(5)]
    plan.select_y = lambda bit: plan.bank + plan.bank_rows[4 - bit] - 1.75
    plan.level_taps = {}
    plan.band_columns = []

    draw_core(plan)
    draw_loads(plan)
    draw_tails(plan)
    draw_banks(plan)
    draw_band(plan)
    draw_crossings(plan)
    draw_supplies(plan)
    for router in (plan.routers["input"], plan.routers["latch"], plan.band_router):
        router.finish()
    draw_labels(plan)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python3 layout/ring_vco.py OUT.gds [SCHEMATIC]")
    build(*sys.argv[1:])
