# Draws latch from the kit's SG13_dev PCells into build/gds/latch.gds, its two sides mirror images.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402
from wiring import GAP, PITCH, ROW_GAP, TRUNK_PITCH, Device, Tap, WellDevice, WellTie, dummy, label, rect, start, via, write  # noqa: E402

# device sizes (um), as in the schematic
PAIR = dict(w=4, l=1, ng=1)         # XM1, XM2, each as two halves
CROSS_P = dict(w=4, l=1, ng=1)      # XM3, XM4
CROSS_N = dict(w=3, l=3, ng=1)      # XM5, XM6
TAIL = dict(w=0.5, l=0.5, ng=1)     # XMT, as two halves, one on each side
RESET = dict(w=0.3, l=0.13, ng=1)   # XMR1 to XMR4
FIRST_P = dict(w=0.5, l=0.13, ng=1) # XB1P, XB2P
FIRST_N = dict(w=0.3, l=0.13, ng=1) # XB1N, XB2N
GATE_P = dict(w=1, l=0.13, ng=1)    # XB3P, XB4P, the NORs, the output stage, XMCP
GATE_N = dict(w=0.5, l=0.13, ng=1)  # XB3N, XB4N, the NORs, the output stage, XMCN

# the right side is the left side mirrored with each net for its twin
TWIN = {"xa": "xb", "inp": "inn", "om": "op", "omb": "opb", "rs": "ss", "qi": "qbi", "qd": "q", "n1": "n2"}
TWIN.update({b: a for a, b in list(TWIN.items())})
LOCAL = {"n1", "n2"}   # one row, one side: no trunk
PORTS = ["vdd", "vss", "clk", "inp", "inn", "q"]
# track levels upwards; a pair whose wires change sides in a row takes three, crossing on the middle one
LEVELS = ["vss", "vdd", "tail", "clkb", "clk", "xa", "inp", "om", "omb", "rs", "qi", "qd", "n1"]
# trunks outwards from the rows, on the left those of the left side and the shared nets, mirrored on the right
TRUNKS = ["vss", "vdd", "tail", "clkb", "clk", "xa", "om", "omb", "rs", "qi", "qd", "inp"]
AXIS = 1.0   # from the axis to the first device on each side
EDGE = 0.9   # where a side's tracks end at the axis


def key(net):
    return net if net in LEVELS else TWIN[net]


def placed(item, x, y, mirrored):
    """Draws an item with its own left edge at x, or its mirror image with that edge at -x."""
    wiring.frame = pya.DCplxTrans(1, 180, True, -x, y) if mirrored else pya.DCplxTrans(1, 0, False, x, y)
    terms = item.drawn(0.0, 0.0, False) if isinstance(item, Device) else item.draw(0.0, 0.0)
    moved = []
    for net, tx, ty in terms:
        point = wiring.frame * pya.DPoint(tx, ty)
        moved.append((TWIN.get(net, net) if mirrored else net, point.x, point.y))
    wiring.frame = pya.DCplxTrans()
    return moved


def crossing(y1, y2, flipped):
    """Two twins change sides between levels y1 and y2 about the axis: one from the left at y1 to
    the right at y2 on Metal4 by the middle level, the other from the right at y1 to the left at y2
    on Metal3 under it. Flipped, the two swap ways."""
    s = -1 if flipped else 1
    yc = (y1 + y2) / 2

    def box(layer, x0, y0, x1, y1_):
        rect(layer, s * x0, y0, s * x1, y1_)

    # on Metal4 by the middle level
    box("Metal4", -EDGE, y1 - 0.145, -0.455, y1 + 0.145)
    box("Metal4", -0.745, y1 - 0.145, -0.455, yc + 0.145)
    box("Metal4", -0.745, yc - 0.145, 0.745, yc + 0.145)
    box("Metal4", 0.455, yc - 0.145, 0.745, y2 + 0.145)
    box("Metal4", 0.455, y2 - 0.145, EDGE, y2 + 0.145)
    # on Metal3 under it
    box("Metal4", -0.2, y1 - 0.145, EDGE, y1 + 0.145)
    via(3, 0, y1)
    box("Metal3", -0.145, y1 - 0.145, 0.145, y2 + 0.145)
    via(3, 0, y2)
    box("Metal4", -EDGE, y2 - 0.145, 0.2, y2 + 0.145)


class MirrorPlan:
    """Rows drawn as a left side and its mirror image about x = 0, each terminal stubbed on Metal3
    up to a Metal4 track over its row. A shared net's track runs across between its two trunks; a
    twin's runs from its trunk to its farthest terminal, or to the axis where it crosses to its
    terminals on the other side. Trunks on Metal5 outside the rows, the left side's and the shared
    nets' on the left, mirrored on the right; the ports labelled at their tops."""

    def __init__(self):
        self.tracks = []    # the left side's: (net, y, from (None: its trunk), to)
        self.left = 0.0     # the outermost device edge on the left
        self.twists = {}    # crossings drawn for each pair, which alternate their ways

    def row(self, y, kind, items, centre=(), twist=()):
        """Items of the left side, outermost first, mirrored right; centre items astride the axis."""
        terms, top_y = [], y
        width = sum(item.extent for item in centre) + GAP * (len(centre) - 1)
        x = -(width / 2 + GAP) if centre else -AXIS
        for item in reversed(items):
            x -= item.extent
            terms += placed(item, x, y, False) + placed(item, x, y, True)
            top_y = max(top_y, y + item.height)
            x -= GAP
        self.left = min(self.left, x + GAP)
        if centre:
            cx = -width / 2
            for item in centre:
                terms += item.draw(cx, y)
                top_y = max(top_y, y + item.height)
                cx += item.extent + GAP
        if kind == "p":
            rect("NWell", x + GAP - 0.6, y - 0.4, -x - GAP + 0.6, top_y - 0.2)

        # levels in LEVELS order, three for a pair that crosses
        left = [(net, tx) for net, tx, _ in terms if tx < 0]
        present = {key(net) for net, _, _ in terms}
        crosses = {k for k in present if k in TWIN and any(net == TWIN[k] for net, _ in left)} | set(twist)
        level, n = {}, 0
        for k in LEVELS:
            if k in present:
                level[k] = n
                n += 3 if k in crosses else 1
        base = top_y + 1.0

        def at(k, step=0):
            return base + (level[k] + step) * PITCH

        for net, tx, ty in terms:
            k = key(net)
            yl = at(k, 2 if k in crosses and (net == k) != (tx < 0) else 0)
            via(2, tx, ty)
            rect("Metal3", tx - 0.145, ty - 0.145, tx + 0.145, yl + 0.145)
            via(3, tx, yl)

        for k in level:
            own = [tx for net, tx in left if net == k]
            if k not in TWIN:
                self.tracks.append((k, at(k), None, 0.0))
            elif k in crosses:
                self.tracks.append((k, at(k), None, -EDGE))
                other = [tx for net, tx in left if net == TWIN[k]]
                if other:
                    self.tracks.append((TWIN[k], at(k, 2), min(other) - 0.2, -EDGE))
                crossing(at(k), at(k, 2), self.twists.get(k, 0) % 2 == 1)
                self.twists[k] = self.twists.get(k, 0) + 1
            elif k in LOCAL:
                self.tracks.append((k, at(k), min(own) - 0.2, max(own) + 0.2))
            else:
                self.tracks.append((k, at(k), None, max(own) + 0.2))
        return base + n * PITCH + ROW_GAP

    def trunk_x(self, net):
        return self.left - 2.0 - TRUNKS.index(key(net)) * TRUNK_PITCH

    def finish(self):
        """The tracks, both sides, and the trunks."""
        spans = {}
        for net, yl, x0, x1 in self.tracks:
            for s, name in ((1, net), (-1, TWIN.get(net, net))):
                start_x = self.trunk_x(net) - 0.145 if x0 is None else x0
                a, b = sorted((s * start_x, s * x1))
                rect("Metal4", a, yl - 0.145, b, yl + 0.145)
                if x0 is None:
                    via(4, s * self.trunk_x(net), yl)
                    spans.setdefault((name, s), []).append(yl)
        for (name, s), ys in spans.items():
            tx = s * self.trunk_x(name)
            rect("Metal5", tx - 0.145, min(ys) - 0.3, tx + 0.145, max(ys) + 0.3)
            if name in PORTS and (name in TWIN or s == 1):
                label("label5", name, tx, max(ys))


start("latch")
plan = MirrorPlan()
row = plan.row
N, P, T = Tap("n"), Tap("p"), WellTie("tail")

# clock inverter astride the axis
y = row(0.0, "n", [N], centre=[Device("XMCN", "n", GATE_N, "clkb", "clk", "vss"),
                               WellDevice(Device("XMCP", "p", GATE_P, "clkb", "clk", "vdd"), "vdd")])

# set-reset latch, NOR1 and the output's dummy on the left, NOR2 and the output on the right
y = row(y, "n", [N, Device("XDN", "n", GATE_N, "qd", "qi", "vss"), Device("XN1N2", "n", GATE_N, "qi", "qbi", "vss"),
                 Device("XN1N1", "n", GATE_N, "qi", "rs", "vss")])
y = row(y, "p", [P, Device("XDP", "p", GATE_P, "qd", "qi", "vdd"), Device("XN1P2", "p", GATE_P, "qi", "qbi", "n1"),
                 Device("XN1P1", "p", GATE_P, "n1", "rs", "vdd")])

# NMOS cross pair at the axis, resets and buffers outside it
y = row(y, "n", [N, Device("XB3N", "n", GATE_N, "rs", "omb", "vss"), Device("XB1N", "n", FIRST_N, "omb", "om", "vss"),
                 Device("XMR1", "n", RESET, "xa", "clkb", "vss"), Device("XMR3", "n", RESET, "om", "clkb", "vss"), N,
                 dummy("n", CROSS_N), Device("XM5", "n", CROSS_N, "om", "op", "vss")])

# PMOS cross pair, the tail's halves at the axis
y = row(y, "p", [P, Device("XB3P", "p", GATE_P, "rs", "omb", "vdd"), Device("XB1P", "p", FIRST_P, "omb", "om", "vdd"), P,
                 dummy("p", CROSS_P), Device("XM3", "p", CROSS_P, "om", "op", "xa"), Device("XMT", "p", TAIL, "tail", "clkb", "vdd")])

# input pair: 2 x 2 common centroid of halves in a well of its own on tail, a dummy at each end;
# xa and xb, inp and inn change sides in both rows, each taking each way of the crossing once
end = Device("dummy", "p", PAIR, "tail", "tail", "tail")  # off, and no junction forward on the tail well
y = row(y, "p", [T, end, Device("XM1a", "p", PAIR, "xa", "inp", "tail")], twist=("xa", "inp"))
y = row(y, "p", [T, end, Device("XM2b", "p", PAIR, "xb", "inn", "tail")])

plan.finish()
write("latch")
