# Draws ota_core from the kit's SG13_dev PCells into build/gds/ota_core.gds.
import os
import pya

# device sizes (um), as in the schematic
TAIL = dict(w=32, l=2, ng=8)        # XMT
PAIR = dict(w=120, l=3, ng=12)      # XM1, XM2, each as two halves
MIRROR = dict(w=8, l=5, ng=1)       # XM3B, XM4B, each as two halves
CASCODE_D = dict(w=64, l=1, ng=8)   # XM4T
CASCODE_X = dict(w=32, l=2, ng=4)   # XM3T
CASCODE_P = dict(w=1, l=2, ng=1)    # XMCP
CASCODE_N = dict(w=0.5, l=18, ng=1) # XMCN
SECOND = dict(w=0.7, l=0.3, ng=1)   # XM6
LOAD = dict(w=94, l=2, ng=10)       # XM7
ZERO = dict(w=1, l=36)              # XRZ, rhigh
ZERO_P = dict(w=1, l=1, ng=1)       # XRZP, in its own n-well on x
CC_SIDE = 44                        # XCC, square cap_cmim
UNIT = dict(w=0.5, l=40, ng=1)      # XU*, XUC
SWITCH = dict(w=1, l=0.13, ng=1)    # XSX*, XSD*, XSC
INVERTER_P = dict(w=0.6, l=0.13, ng=1)
INVERTER_N = dict(w=0.3, l=0.13, ng=1)

# track plan (um); stubs, tracks and trunks are 0.29 wide, a via with 0.05 of metal around it
GAP = 1.5          # between devices in a row
PITCH = 0.6        # Metal4 tracks above each row
TRUNK_PITCH = 0.8  # Metal5 trunks left of the rows
ROW_GAP = 1.2      # from a row's last track to the next row
DAC_PITCH = 9.3    # one unit and its two switches

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "label5": (67, 25)}
PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp", "vbd", "cal", "t5", "t4", "t3", "t2", "t1", "t0"]
# nets kept a blank track and trunk away from their neighbours: the high-impedance first-stage
# outputs and the cascode sources, which collect the DAC's 64 switch drains
QUIET = {"x", "d", "mx", "md"}
# trunk order, leftwards from the rows
# vbd runs between vdd and vss, away from the switch gate lines: 63 fF from t4 kicked it by 7 mV
# at each bit-4 trial, and the DAC's current recovered over the 7 us integration.
TRUNKS = ["vdd", "vbd", "vss", "x", "d", "mx", "md", "s", "out", "cz", "vcn", "vbp", "inp", "inn",
          "cal", "calb", "t0", "t0b", "t1", "t1b", "t2", "t2b", "t3", "t3b", "t4", "t4b", "t5", "t5b"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

frame = pya.DCplxTrans()  # where a device's own coordinates land


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(frame * pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(level, x, y):
    """The cut from Metal{level} to Metal{level+1}; the caller draws the metal around it."""
    cut = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[level]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: (f"{v}u" if k in ("w", "l") else v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), frame * pya.DCplxTrans(x, y)))
    return cell


class Device:
    """One PCell MOS with its gate bar and source and drain bars; terminals as (net, x, y)."""

    def __init__(self, name, kind, size, d, g, s):
        self.name, self.kind, self.d, self.g, self.s = name, kind, d, g, s
        self.w, self.l, self.ng = size["w"], size["l"], size["ng"]
        self.finger = self.w / self.ng
        # the pads need room: one across a single finger, two apart on a multi-finger device
        assert self.finger >= (0.3 if self.ng == 1 else 1.15), f"{name}: finger {self.finger} um too narrow for the pads"
        self.pitch = self.l + 0.38
        self.width = 0.3 + self.ng * self.pitch
        self.side_gate = self.ng == 1 and self.l < 1.2
        self.extent = self.width + (0.8 if self.side_gate else 0)
        self.height = self.finger + 0.62

    def draw(self, x, y, turned=False):
        """Drawn at (x, y), or turned a quarter left about that point."""
        global frame
        frame = pya.DCplxTrans(1, 90 if turned else 0, False, x, y)
        terms = self.drawn(0.0, 0.0, turned)
        frame, moved = pya.DCplxTrans(), []
        for net, tx, ty in terms:
            point = pya.DCplxTrans(1, 90 if turned else 0, False, x, y) * pya.DPoint(tx, ty)
            moved.append((net, point.x, point.y))
        return moved

    def drawn(self, x, y, turned):
        f, terms = self.finger, []
        pcell("nmos" if self.kind == "n" else "pmos", x, y, w=self.w, l=self.l, ng=self.ng)
        strips = [x + 0.15 + i * self.pitch for i in range(self.ng + 1)]
        gates = [x + 0.34 + i * self.pitch + self.l / 2 for i in range(self.ng)]

        # gate bar
        half = max(self.l / 2, 0.15)
        rect("GatPoly", gates[0] - half, y + f + 0.1, gates[-1] + half, y + f + 0.54)
        for gx in gates:
            rect("Cont", gx - 0.08, y + f + 0.28, gx + 0.08, y + f + 0.44)
        xg = x + self.width + 0.45 if self.side_gate else (gates[0] if self.ng == 1 else x + self.width / 2)
        rect("Metal1", min(gates[0] - 0.13, xg - 0.25), y + f + 0.215, max(gates[-1] + 0.13, xg + 0.25), y + f + 0.505)
        via(1, xg, y + f + 0.36)
        rect("Metal2", xg - 0.145, y + f + 0.1, xg + 0.145, y + f + 0.62)
        terms.append((self.g, xg, y + f + 0.36))

        # source and drain
        if turned:  # source and drain strips run out past the active to pads a track apart
            for sx, net, ym in ((strips[0], self.s, y - 2.0), (strips[1], self.d, y - 2.9)):
                rect("Metal1", sx - 0.08, ym, sx + 0.08, y + f)
                rect("Metal1", sx - 0.145, ym - 0.18, sx + 0.145, ym + 0.18)
                via(1, sx, ym)
                rect("Metal2", sx - 0.145, ym - 0.26, sx + 0.145, ym + 0.26)
                terms.append((net, sx, ym))
        elif self.ng == 1:
            for sx, net in ((strips[0], self.s), (strips[1], self.d)):
                ym = y + f / 2
                rect("Metal1", sx - 0.145, ym - 0.18, sx + 0.145, ym + 0.18)  # 0.09 um2 on a narrow finger
                via(1, sx, ym)
                rect("Metal2", sx - 0.145, ym - 0.26, sx + 0.145, ym + 0.26)
                terms.append((net, sx, ym))
        else:
            for parity, net, ym in ((0, self.s, y + 0.25), (1, self.d, y + f - 0.4)):
                for sx in strips[parity::2]:
                    rect("Metal1", sx - 0.145, ym - 0.105, sx + 0.145, ym + 0.105)
                    via(1, sx, ym)
                rect("Metal2", strips[0] - 0.145, ym - 0.145, strips[-1] + 0.145, ym + 0.145)
                terms.append((net, strips[0] if parity == 0 else strips[-1], ym))
        return terms


class Resistor:
    """An rhigh lying along the row, a pad on each head."""

    def __init__(self, name, size, a, b):
        self.name, self.w, self.l, self.a, self.b = name, size["w"], size["l"], a, b
        self.extent, self.height = self.l + 1.22, self.w + 0.4

    def draw(self, x, y):
        global frame
        frame = pya.DCplxTrans(1, 270, False, x + 0.61, y + self.w + 0.2)
        pcell("rhigh", 0, 0, w=self.w, l=self.l, b=0)
        terms = []
        for net, head in ((self.a, -0.28), (self.b, self.l + 0.28)):
            via(1, self.w / 2, head)
            rect("Metal2", self.w / 2 - 0.26, head - 0.145, self.w / 2 + 0.26, head + 0.145)
            point = frame * pya.DPoint(self.w / 2, head)
            terms.append((net, point.x, point.y))
        frame = pya.DCplxTrans()
        return terms


class Tap:
    """A substrate tie (ptap1, net vss) or a well tie (ntap1, net vdd)."""

    def __init__(self, kind):
        self.kind, self.extent, self.height = kind, 1.0, 1.0

    def draw(self, x, y):
        pcell("ptap1" if self.kind == "n" else "ntap1", x, y, w=1, l=1)
        via(1, x + 0.5, y + 0.5)
        rect("Metal2", x + 0.355, y + 0.24, x + 0.645, y + 0.76)
        return [("vss" if self.kind == "n" else "vdd", x + 0.5, y + 0.5)]

class WellDevice:
    """A PMOS in an n-well of its own, tied to net bulk by a well tie beside it."""

    def __init__(self, device, bulk):
        self.device, self.bulk = device, bulk
        self.extent, self.height = 1.0 + 1.0 + device.extent, max(1.0, device.height)

    def draw(self, x, y):
        terms = self.device.draw(x + 2.0, y)
        pcell("ntap1", x, y, w=1, l=1)
        via(1, x + 0.5, y + 0.5)
        rect("Metal2", x + 0.355, y + 0.24, x + 0.645, y + 0.76)
        rect("NWell", x - 0.6, y - 0.4, x + self.extent + 0.6, y + self.height - 0.2)
        return terms + [(self.bulk, x + 0.5, y + 0.5)]

rows = []  # (y of the first track, {net: level}, [(net, x, y)])


def row(y, kind, items):
    """Place items left to right from x = 0 at height y, stub every terminal up to its track."""
    x, terms, top_y = 0.0, [], y
    for item in items:
        terms += item.draw(x, y)
        top_y = max(top_y, y + item.height)
        x += item.extent + GAP
    if kind == "p":
        rect("NWell", -0.6, y - 0.4, x - GAP + 0.6, top_y - 0.2)

    # levels: trunk nets in the fixed order, then local nets sharing levels where they do not overlap
    nets = {}
    for net, tx, ty in terms:
        nets.setdefault(net, []).append(tx)
    level, used = {}, []
    for net in TRUNKS:
        if net in nets:
            used += [None] * (net in QUIET and len(used) > 0)
            level[net] = len(used)
            used += [None, None] if net in QUIET else [None]
    ends = []  # last x on each local level
    for net in sorted((n for n in nets if n not in level), key=lambda n: min(nets[n])):
        lo, hi = min(nets[net]), max(nets[net])
        for k, end in enumerate(ends):
            if end + 1.0 < lo:
                ends[k] = hi
                level[net] = len(used) + k
                break
        else:
            ends.append(hi)
            level[net] = len(used) + len(ends) - 1
    base = top_y + 1.0
    for net, tx, ty in terms:
        yl = base + level[net] * PITCH
        via(2, tx, ty)
        rect("Metal3", tx - 0.145, ty - 0.145, tx + 0.145, yl + 0.145)
        via(3, tx, yl)
    for net, xs in nets.items():
        yl = base + level[net] * PITCH
        x0 = trunk_x(net) if net in TRUNKS else min(xs)
        rect("Metal4", x0 - 0.145, yl - 0.145, max(xs) + 0.2, yl + 0.145)
        if net in TRUNKS:
            via(4, x0, yl)
            trunks.setdefault(net, []).append(yl)
    rows.append((base, level, terms, x - GAP))
    return base + (len(used) + len(ends)) * PITCH + ROW_GAP


def trunk_x(net):
    before = TRUNKS[:TRUNKS.index(net)]
    return -3.0 - (len(before) + sum(2 for n in before if n in QUIET) + (net in QUIET)) * TRUNK_PITCH

trunks = {}


def dummy(kind, size):
    rail = "vdd" if kind == "p" else "vss"
    return Device("dummy", kind, size, rail, rail, rail)


def half(size):
    return dict(w=size["w"] / 2, l=size["l"], ng=max(1, size["ng"] // 2))


def single_finger(size):
    return dict(w=size["w"] / size["ng"], l=size["l"], ng=1)

# first row, NMOS: cascode bias, mirror bottoms ABBA between dummies (a tie at the centre keeps
# every part of them within 20 um of one), cascodes, second stage and its nulling resistor,
# switch drivers
N, P = Tap("n"), Tap("p")
mirror = half(MIRROR)
items = [N, Device("XMCN", "n", CASCODE_N, "vcn", "vcn", "vss"), N,
         dummy("n", mirror), Device("XM3Ba", "n", mirror, "mx", "d", "vss"), Device("XM4Ba", "n", mirror, "md", "d", "vss"), N,
         Device("XM4Bb", "n", mirror, "md", "d", "vss"), Device("XM3Bb", "n", mirror, "mx", "d", "vss"), dummy("n", mirror), N,
         Device("XM3T", "n", CASCODE_X, "x", "vcn", "mx"), N, Device("XM4T", "n", CASCODE_D, "d", "vcn", "md"), N,
         Device("XM6", "n", SECOND, "out", "x", "vss"), Resistor("XRZ", ZERO, "x", "cz"), N,
         WellDevice(Device("XRZP", "p", ZERO_P, "cz", "vss", "x"), "x"), N]
for bit in ["0", "1", "2", "3", "4", "5"]:
    items += [Device(f"XIN{bit}", "n", INVERTER_N, f"t{bit}b", f"t{bit}", "vss")]
items += [Device("XINC", "n", INVERTER_N, "calb", "cal", "vss"), N]
y = row(0.0, "n", items)

# second row, PMOS: tail, second-stage load, cascode bias, switch drivers
items = [P, Device("XMT", "p", TAIL, "s", "vbp", "vdd"), P, Device("XM7", "p", LOAD, "out", "vbp", "vdd"), P,
         Device("XMCP", "p", CASCODE_P, "vcn", "vbp", "vdd"), P]
for bit in ["0", "1", "2", "3", "4", "5"]:
    items += [Device(f"XIP{bit}", "p", INVERTER_P, f"t{bit}b", f"t{bit}", "vdd")]
items += [Device("XIPC", "p", INVERTER_P, "calb", "cal", "vdd"), P]
y = row(y, "p", items)

# input pair: 2 x 2 common centroid of halves, a dummy finger at each end
pair, end = half(PAIR), single_finger(PAIR)
y = row(y, "p", [P, dummy("p", end), P, Device("XM1a", "p", pair, "x", "inp", "s"), P,
                 Device("XM2a", "p", pair, "d", "inn", "s"), P, dummy("p", end), P])
y = row(y, "p", [P, dummy("p", end), P, Device("XM2b", "p", pair, "d", "inn", "s"), P,
                 Device("XM1b", "p", pair, "x", "inp", "s"), P, dummy("p", end), P])

# Miller capacitor above the first row's tracks, right of the rows above it and of the DAC; out
# reaches its bottom plate (Metal5) and cz its top plate through a TopMetal1 tab
base, levels, terms, _ = rows[0]
ends = {net: max(t[1] for t in terms if t[0] == net) for net in ("out", "cz")}
cx = max([right for *_, right in rows[1:]] + [10 * DAC_PITCH]) + 5.0
cy = base + (max(levels.values()) + 1) * PITCH + 2.0
pcell("cmim", cx, cy, w=CC_SIDE, l=CC_SIDE)
y_out, y_cz = base + levels["out"] * PITCH, base + levels["cz"] * PITCH
rect("Metal4", ends["out"], y_out - 0.145, cx + 5.145, y_out + 0.145)
via(4, cx + 5.0, y_out)
rect("Metal5", cx + 4.855, y_out - 0.145, cx + 5.145, cy)
rect("Metal4", ends["cz"], y_cz - 0.145, cx - 3.355, y_cz + 0.145)
via(4, cx - 3.5, y_cz)
rect("Metal5", cx - 3.645, y_cz - 0.145, cx - 3.355, cy + 5.5)
rect("Metal5", cx - 4.0, cy + 4.5, cx - 3.0, cy + 5.5)
rect("TopVia1", cx - 3.71, cy + 4.79, cx - 3.29, cy + 5.21)
rect("TopMetal1", cx - 4.5, cy + 4.18, cx + 0.5, cy + 5.82)

# trim DAC: bit of the unit on each of the 8 x 8 places, top row first; c is the cal unit. Every bit
# is point-symmetric about the centre, bit 0 and the cal unit share the pair next to it.
DAC_MAP = """
4 5 4 5 4 5 4 5
5 1 5 3 5 2 5 3
4 5 4 5 4 5 4 5
5 2 5 3 5 c 5 3
3 5 0 5 3 5 2 5
5 4 5 4 5 4 5 4
3 5 2 5 3 5 1 5
5 4 5 4 5 4 5 4
"""
place = {(7 - r, c): ("cal" if v == "c" else int(v)) for r, line in enumerate(DAC_MAP.strip().splitlines())
         for c, v in enumerate(line.split())}
counts = {k: sum(1 for v in place.values() if v == k) for k in range(6)}
assert counts == {k: 2 ** k for k in range(6)} and list(place.values()).count("cal") == 1, counts
assert all(v == place[7 - r, 7 - c] or {v, place[7 - r, 7 - c]} == {0, "cal"} for (r, c), v in place.items())


class DacCell:
    """A unit turned upright, its switches beside its drain end, two well ties at its side."""

    def __init__(self, unit, switches=()):
        self.unit, self.switches = unit, switches
        self.extent, self.height = DAC_PITCH - GAP, UNIT["l"] + 1.4

    def draw(self, x, y):
        terms = self.unit.draw(x + 1.2, y, turned=True)
        for ty in (12.0, 28.0):
            terms += Tap("p").draw(x + 1.8, y + ty)
        sx = x + 4.7
        for switch in self.switches:
            terms += switch.draw(sx, y + UNIT["l"] - 0.3)
            sx += switch.extent + 0.8
        assert sx - x <= DAC_PITCH + 0.6, f"switches reach {sx - x:.2f} um into a {DAC_PITCH} um cell"
        return terms

units = {k: iter(range(2 ** k - 1, 2 ** (k + 1) - 1)) for k in range(6)}
for r in range(-1, 9):
    items = []
    for c in range(-1, 9):
        bit = place.get((r, c))
        if bit is None:
            items.append(DacCell(dummy("p", UNIT)))
        elif bit == "cal":
            items.append(DacCell(Device("XUC", "p", UNIT, "uc", "vbd", "vdd"),
                                 [dummy("p", SWITCH), Device("XSC", "p", SWITCH, "md", "calb", "uc")]))
        else:
            n = next(units[bit])
            items.append(DacCell(Device(f"XU{n}", "p", UNIT, f"u{n}", "vbd", "vdd"),
                                 [Device(f"XSX{n}", "p", SWITCH, "mx", f"t{bit}b", f"u{n}"),
                                  Device(f"XSD{n}", "p", SWITCH, "md", f"t{bit}", f"u{n}")]))
    y = row(y, "p", items)

# trunks, with the ports labelled at their tops
for net, ys in trunks.items():
    tx = trunk_x(net)
    rect("Metal5", tx - 0.145, min(ys) - 0.3, tx + 0.145, max(ys) + 0.3)
    if net in PORTS:
        top.shapes(index["label5"]).insert(pya.DText(net, pya.DTrans(tx, max(ys))))

out = os.path.join(os.environ.get("ROOT", "."), "build", "gds", "ota_core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"ota_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {out}")
