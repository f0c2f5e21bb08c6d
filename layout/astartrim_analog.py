# Draws the analog top astartrim_analog from the drawn blocks in build/gds into build/gds/astartrim_analog.gds.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402
from wiring import label, rect, start, via, write  # noqa: E402

ROOT = os.environ.get("ROOT", ".")
HALF = 0.145  # half a wire; the wires between blocks are Metal5 upright and Metal4 across

# PLACES
# Each block's ports are the tops of its Metal5 trunks, which the top's wires continue. The
# calibration switches and the feedback sit side by side on the analog edge (south) with their
# iin trunks 46 um apart; the bias stands under the core
# with its vdd, vbd and vss trunks on the core's, so vbd is one straight wire between vdd and vss.
# The latch and the power-on clear sit over the feedback, away from iin, amp_n, vbd and vbp. The
# latch is turned half round: its inputs then leave downwards to the out and vref tracks under it
# and q upwards, where a vref wire down past q's trunk took 2.6 fF from q.
CALSW = (0.0, 0.0)
FEEDBACK = (-48.75, 6.02)      # bottoms level with calsw's, 3 um between the two
BIAS = (113.65, 0.0)
CORE = (113.65, 82.5)          # the bias's trunks under the core's, a 14 um gap for vbp's jog
LATCH = (-62.0, 156.5)         # turned; over the feedback, its inputs just above the out track
POWERON = (-150.0, 600.0)      # its bottom left corner, near the search's edge

# track plan (um)
Y_IIN = -3.0        # iin's strap under feedback and calsw; rng leaves westwards on the same level
# vref, out and cal cross under the latch and over calsw to the core's trunks, below its lowest
# track, with out between: cal 2.5 um beside vref over 110 um took 4.4 fF.
Y_VREF = 86.3       # vref from the latch and calsw to the core's inp trunk, 1 um over the feedback
Y_OUT = 88.6        # out from feedback, calsw and latch to the core's out trunk
Y_CAL = 90.9        # cal from calsw's cal riser to the core's cal trunk
Y_VBP = 75.0        # vbp's jog between bias and core
Y_AMP = 160.5       # amp_n from calsw over to the core's inn trunk, inside the core's trunk span
X_RNG = -176.0      # rng's riser, west of the feedback

# rings: vdd inside vss, 2 um wide, Metal4 across and Metal5 upright; the substrate ties under vss
RING = 2.0
WEST, EAST, SOUTH, NORTH = -179.0, 296.0, -5.5, 684.0   # inner edge of the vdd ring on each side
Y_SOUTH, Y_NORTH = SOUTH - 2 * RING - 1.0, NORTH + 2 * RING + 1.0  # the cell's edges, where the pins end


METAL = {}  # each block's Metal5, in the top's coordinates (database units)
BOXES = {}  # each block's bounding box, in the top's coordinates


def metal_top(name, x, y):
    """The top of the block's Metal5 upright through (x, y)."""
    dbu = wiring.layout.dbu
    column = pya.Region(pya.DBox(x - 0.1, y, x + 0.1, y + 1000).to_itype(dbu)) & METAL[name]
    pieces = [p.bbox() for p in column.each_merged() if p.bbox().bottom <= round(y / dbu)]
    assert pieces, f"{name}: no Metal5 at ({x}, {y})"
    return pieces[0].top * dbu


def block(name, at, turned=False):
    """The block's GDS cell placed at at, or turned half round about its origin; returns
    {port: (x, low, high)}, its ports' Metal5 trunks in the top's coordinates."""
    source = pya.Layout()
    source.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
    cell = wiring.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    place = pya.DTrans(2 if turned else 0, False, *at)
    wiring.top.insert(pya.DCellInstArray(cell.cell_index(), place))
    metal = pya.Region(source.cell(name).begin_shapes_rec(source.layer(67, 0)))
    metal.merge()
    METAL[name] = metal.transformed(place.to_itype(source.dbu))
    BOXES[name] = place * source.cell(name).dbbox()
    ports = {}
    for text in source.cell(name).shapes(source.layer(67, 25)).each():
        point = text.text.position()
        trunk = [p.bbox() for p in metal.each() if p.bbox().contains(point)]
        assert trunk, f"{name}: port {text.text.string} has no Metal5 under its label"
        box = place * min(trunk, key=lambda b: b.area()).to_dtype(source.dbu)
        ports[text.text.string] = (box.center().x, box.bottom, box.top)
    return ports


def up(x, y0, y1):
    rect("Metal5", x - HALF, min(y0, y1) - HALF, x + HALF, max(y0, y1) + HALF)


def across(y, x0, x1):
    rect("Metal4", min(x0, x1) - HALF, y - HALF, max(x0, x1) + HALF, y + HALF)


def corner(x, y):
    """Metal4 to Metal5 where a wire turns."""
    via(4, x, y)


def run(points):
    """A wire through the given corners, upright on Metal5 and across on Metal4."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        assert x0 == x1 or y0 == y1, (x0, y0, x1, y1)
        if x0 == x1:
            up(x0, y0, y1)
        else:
            across(y0, x0, x1)
    for point in points[1:-1]:
        corner(*point)


def pin(net, x, edge):
    """A port: the net's riser taken on to the cell's edge and labelled there; returns the edge."""
    y = Y_SOUTH if edge == "south" else Y_NORTH
    label("label5", net, x, y + (0.2 if edge == "south" else -0.2))
    return y


def vias(level, x0, y0, x1, y1):
    """An array of cuts filling a box."""
    n, m = (min(3, int((side - 0.29) / 0.6) + 1) for side in (x1 - x0, y1 - y0))  # V4.b1 widens larger arrays
    for i in range(n):
        for j in range(m):
            via(level, x0 + (x1 - x0) / 2 + (i - (n - 1) / 2) * 0.6, y0 + (y1 - y0) / 2 + (j - (m - 1) / 2) * 0.6)


def ring(inner, width):
    """A ring whose inner edges are inner (west, east, south, north)."""
    w, e, s, n = inner
    rect("Metal4", w - width, s - width, e + width, s)
    rect("Metal4", w - width, n, e + width, n + width)
    rect("Metal5", w - width, s - width, w, n + width)
    rect("Metal5", e, s - width, e + width, n + width)
    for x, y in ((w - width, s - width), (e, s - width), (w - width, n), (e, n)):
        vias(4, x, y, x + width, y + width)


def ties(inner):
    """The substrate-tie ring, 1 um of P+ active under the middle of the vss ring, its Metal1
    taken up to the ring every 20 um."""
    w, e, s, n = inner
    half = RING / 2
    sides = [(w - half, s - half, e + half, s - half), (w - half, n + half, e + half, n + half),
             (w - half, s - half, w - half, n + half), (e + half, s - half, e + half, n + half)]
    for x0, y0, x1, y1 in sides:
        box = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
        rect("Activ", *box)
        rect("pSD", box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
        rect("Metal1", *box)
        length = max(x1 - x0, y1 - y0)
        count = int((length - 2.0) / 0.5)  # none in the corners, where the sides meet
        for k in range(count + 1):
            t = -count * 0.25 + k * 0.5
            for d in (-0.25, 0.25):
                cx, cy = ((x0 + x1) / 2 + t, y0 + d) if y0 == y1 else (x0 + d, (y0 + y1) / 2 + t)
                rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        steps = int(length / 20.0)
        for k in range(steps + 1):
            t = -length / 2 + 1.5 + k * (length - 3.0) / steps
            cx, cy = ((x0 + x1) / 2 + t, y0) if y0 == y1 else (x0, (y0 + y1) / 2 + t)
            cx, cy = round(cx, 2), round(cy, 2)  # on the 5 nm grid
            top_level = 4 if y0 == y1 else 5
            for level in range(1, top_level):
                via(level, cx, cy)
            for layer in ("Metal2", "Metal3", "Metal4")[:top_level - 2]:
                rect(layer, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)


start("astartrim_analog")
core = block("ota_core", CORE)
bias = block("bias", BIAS)
calsw = block("calsw", CALSW)
feedback = block("feedback", FEEDBACK)
latch = block("latch", LATCH, turned=True)
poweron = block("poweron", POWERON)
for name, box in BOXES.items():
    assert WEST + 3.0 < box.left and box.right < EAST - 3.0 and SOUTH + 3.0 < box.bottom and box.top < NORTH - 3.0, name

vdd_ring = (WEST, EAST, SOUTH, NORTH)
vss_ring = (WEST - RING - 1.0, EAST + RING + 1.0, SOUTH - RING - 1.0, NORTH + RING + 1.0)
ring(vdd_ring, RING)
ring(vss_ring, RING)
ties(vss_ring)
y_vdd_s, y_vss_s = SOUTH - RING / 2, SOUTH - 1.5 * RING - 1.0
y_vdd_n, y_vss_n = NORTH + RING / 2, NORTH + 1.5 * RING + 1.0
x_vdd_w, x_vss_w = WEST - RING / 2, WEST - 1.5 * RING - 1.0
for y_vdd, y_vss in ((y_vdd_s, y_vss_s), (y_vdd_n, y_vss_n)):
    label("label4", "vdd", WEST + 5.0, y_vdd)
    label("label4", "vss", WEST + 5.0, y_vss)

# IIN
# From its pin straight up calsw's iin trunk to S1 and S5, and along its strap to the range switches.
x, low, _ = calsw["iin"]
run([(x, pin("iin", x, "south")), (x, low)])
corner(x, Y_IIN)
run([(x, Y_IIN), (feedback["iin"][0], Y_IIN), (feedback["iin"][0], feedback["iin"][1])])

# AMP_N, VREF, OUT
x, _, high = calsw["amp_n"]
run([(x, high), (x, Y_AMP), (core["inn"][0], Y_AMP)])
corner(core["inn"][0], Y_AMP)

x, low, _ = core["inp"]
run([(x, pin("vref", x, "south")), (x, low)])
corner(x, Y_VREF)
run([(calsw["vref"][0], calsw["vref"][2]), (calsw["vref"][0], Y_VREF), (x, Y_VREF)])
run([(latch["inn"][0], latch["inn"][1]), (latch["inn"][0], Y_VREF), (calsw["vref"][0], Y_VREF)])

x, low, _ = core["out"]
run([(x, pin("out", x, "south")), (x, low)])
corner(x, Y_OUT)
x_feedback_out = FEEDBACK[0] + 20.0  # above Cf1's bottom plate, which is out
y_feedback_out = metal_top("feedback", x_feedback_out, feedback["out"][1] + 5.0)  # that plate's top edge
run([(latch["inp"][0], latch["inp"][1]), (latch["inp"][0], Y_OUT)])
corner(latch["inp"][0], Y_OUT)
across(Y_OUT, min(latch["inp"][0], x_feedback_out), x)
run([(x_feedback_out, y_feedback_out - 0.5), (x_feedback_out, Y_OUT)])
corner(x_feedback_out, Y_OUT)
run([(calsw["out"][0], calsw["out"][2]), (calsw["out"][0], Y_OUT)])
corner(calsw["out"][0], Y_OUT)

# BIAS LINES
# vbd in one straight wire between vdd and vss, vbp jogging under the core.
assert bias["vbd"][0] == core["vbd"][0] and bias["vdd"][0] == core["vdd"][0] and bias["vss"][0] == core["vss"][0]
up(bias["vbd"][0], bias["vbd"][2], core["vbd"][1])
run([(bias["vbp"][0], bias["vbp"][2]), (bias["vbp"][0], Y_VBP), (core["vbp"][0], Y_VBP), (core["vbp"][0], core["vbp"][1])])
x, low, _ = bias["iref"]
run([(x, pin("iref", x, "south")), (x, low)])

# SEARCH LINES
for net in ("t0", "t1", "t2", "t3", "t4", "t5"):
    x, _, high = core[net]
    up(x, high, Y_NORTH)
    pin(net, x, "north")
for net in ("cal", "fol", "rst"):
    x, _, high = calsw[net]
    up(x, high, Y_NORTH)
    pin(net, x, "north")
x_cal = calsw["cal"][0]
corner(x_cal, Y_CAL)
run([(x_cal, Y_CAL), (core["cal"][0], Y_CAL), (core["cal"][0], core["cal"][1])])

x, _, high = latch["q"]
up(x, high, Y_NORTH)
pin("q", x, "north")
x, _, high = latch["clk"]
up(x, high, Y_NORTH)
pin("lclk", x, "north")
x, low, _ = feedback["rng"]
run([(x, low), (x, Y_IIN), (X_RNG, Y_IIN), (X_RNG, Y_NORTH)])
pin("rng", X_RNG, "north")
x, _, high = poweron["clear"]
up(x, high, Y_NORTH)
pin("clear", x, "north")

# SUPPLIES
# Trunks run on to the south ring; the core's vdd also on to the north ring. The latch and the
# power-on clear take straps to the west ring.
for ports in (bias, calsw, feedback):
    for net, y_ring in (("vdd", y_vdd_s), ("vss", y_vss_s)):
        x, low, _ = ports[net]
        up(x, y_ring - RING / 2 + HALF, low)
        corner(x, y_ring)
up(core["vdd"][0], bias["vdd"][2], core["vdd"][1])
up(core["vss"][0], bias["vss"][2], core["vss"][1])
up(core["vdd"][0], core["vdd"][2], y_vdd_n + RING / 2 - HALF)
corner(core["vdd"][0], y_vdd_n)
for name, ports in (("latch", latch), ("poweron", poweron)):
    top_y = BOXES[name].top
    for net, x_ring, dy in (("vdd", x_vdd_w, 2.0), ("vss", x_vss_w, 3.5)):
        x, _, high = ports[net]
        run([(x, high), (x, top_y + dy), (x_ring, top_y + dy)])
        corner(x_ring, top_y + dy)

write("astartrim_analog")
