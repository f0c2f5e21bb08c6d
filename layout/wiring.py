# Shared drawing helpers for the block scripts: the kit's PCells one at a time and straight wires on a fixed track plan.
import os
import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "pSD": (14, 0), "nSD": (7, 0), "EXTBlock": (111, 0), "RES": (24, 0),
          "label1": (8, 25), "label2": (10, 25), "label3": (30, 25), "label4": (50, 25), "label5": (67, 25)}

# track plan (um); stubs, tracks and trunks are 0.29 wide, a via with 0.05 of metal around it
GAP = 1.5          # between devices in a row
PITCH = 0.6        # Metal4 tracks above each row
TRUNK_PITCH = 0.8  # Metal5 trunks left of the rows
ROW_GAP = 1.2      # from a row's last track to the next row

layout = top = index = None
frame = pya.DCplxTrans()  # where a device's own coordinates land


def start(name):
    """A new layout with one top cell; every helper below draws into it."""
    global layout, top, index
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {layer: layout.layer(*pair) for layer, pair in LAYERS.items()}
    return top


def write(name):
    out = os.path.join(os.environ.get("ROOT", "."), "build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print(f"{name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {out}")


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(frame * pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(level, x, y):
    """The cut from Metal{level} to Metal{level+1}; the caller draws the metal around it."""
    cut = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[level]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(layer, net, x, y):
    top.shapes(index[layer]).insert(pya.DText(net, pya.DTrans(x, y)))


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


class Tied:
    """An item with extra ties drawn under it at the given offsets, for a device too long for the
    ties at its sides."""

    def __init__(self, item, kind, offsets):
        self.item, self.kind, self.offsets = item, kind, offsets
        self.extent, self.height = item.extent, item.height

    def draw(self, x, y):
        terms = self.item.draw(x, y)
        for dx in self.offsets:
            terms += Tap(self.kind).draw(x + dx, y - 2.4)
            if self.kind == "p":
                rect("NWell", x + dx - 0.6, y - 3.0, x + dx + 1.6, y)
        return terms


class Narrow(Device):
    """A single-finger MOS under 0.3 um wide. The PCell widens the active to 0.3 um at the contacts
    and sets the gate 0.03 um further right, so the pads and the gate bar sit as for a 0.3 um
    finger, the bar joined to the gate by a strip of poly. Under l 0.56 the gate's Metal2 pad lands
    on the source pad."""

    def __init__(self, name, kind, size, d, g, s):
        assert size["l"] >= 0.56, f"{name}: l {size['l']} um puts the gate pad on the source pad"
        super().__init__(name, kind, dict(size, w=0.3), d, g, s)
        self.w = size["w"]
        self.pitch = self.l + 0.44
        self.width = self.extent = 0.3 + self.pitch

    def drawn(self, x, y, turned):
        f, terms = 0.3, []
        pcell("nmos" if self.kind == "n" else "pmos", x, y, w=self.w, l=self.l, ng=1)
        gx = x + 0.37 + self.l / 2
        rect("GatPoly", gx - self.l / 2, y + f, gx + self.l / 2, y + f + 0.54)
        rect("Cont", gx - 0.08, y + f + 0.28, gx + 0.08, y + f + 0.44)
        rect("Metal1", gx - 0.25, y + f + 0.215, gx + 0.25, y + f + 0.505)
        via(1, gx, y + f + 0.36)
        rect("Metal2", gx - 0.145, y + f + 0.1, gx + 0.145, y + f + 0.62)
        terms.append((self.g, gx, y + f + 0.36))
        for sx, net in ((x + 0.15, self.s), (x + 0.15 + self.pitch, self.d)):
            ym = y + f / 2
            rect("Metal1", sx - 0.145, ym - 0.18, sx + 0.145, ym + 0.18)
            via(1, sx, ym)
            rect("Metal2", sx - 0.145, ym - 0.26, sx + 0.145, ym + 0.26)
            terms.append((net, sx, ym))
        return terms


class WellTie:
    """An n-well tie (ntap1) on a net other than vdd."""

    def __init__(self, net):
        self.net, self.extent, self.height = net, 1.0, 1.0

    def draw(self, x, y):
        _, tx, ty = Tap("p").draw(x, y)[0]
        return [(self.net, tx, ty)]


def stack(x, y, low, high, half=0.2):
    """Vias from Metal{low} up to Metal{high} at one point, each metal a pad of min area."""
    names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
    for level in range(low, high + 1):
        rect(names[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        via(level, x, y)


def top_via(x, y):
    """Metal5 up to TopMetal1 at one point."""
    rect("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def dummy(kind, size):
    rail = "vdd" if kind == "p" else "vss"
    return Device("dummy", kind, size, rail, rail, rail)


def half(size):
    return dict(w=size["w"] / 2, l=size["l"], ng=max(1, size["ng"] // 2))


def single_finger(size):
    return dict(w=size["w"] / size["ng"], l=size["l"], ng=1)


class Plan:
    """Rows of devices, each terminal stubbed on Metal3 up to a Metal4 track over its row; the nets
    in trunks run on Metal5 trunks left of the rows in that order, the quiet ones a blank track and
    trunk away from their neighbours, and the ports are labelled at their trunks' tops."""

    def __init__(self, trunks, quiet=(), ports=()):
        self.order, self.quiet, self.ports = list(trunks), set(quiet), list(ports)
        self.rows = []    # (y of the first track, {net: level}, [(net, x, y)], right end)
        self.trunks = {}  # net: [y of each track on it]

    def trunk_x(self, net):
        before = self.order[:self.order.index(net)]
        return -3.0 - (len(before) + sum(2 for n in before if n in self.quiet) + (net in self.quiet)) * TRUNK_PITCH

    def row(self, y, kind, items):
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
        for net in self.order:
            if net in nets:
                used += [None] * (net in self.quiet and len(used) > 0)
                level[net] = len(used)
                used += [None, None] if net in self.quiet else [None]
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
            x0 = self.trunk_x(net) if net in self.order else min(xs)
            rect("Metal4", x0 - 0.145, yl - 0.145, max(xs) + 0.2, yl + 0.145)
            if net in self.order:
                via(4, x0, yl)
                self.trunks.setdefault(net, []).append(yl)
        self.rows.append((base, level, terms, x - GAP))
        return base + (len(used) + len(ends)) * PITCH + ROW_GAP

    def finish(self):
        """The trunks, with the ports labelled at their tops."""
        for net, ys in self.trunks.items():
            tx = self.trunk_x(net)
            rect("Metal5", tx - 0.145, min(ys) - 0.3, tx + 0.145, max(ys) + 0.3)
            if net in self.ports:
                label("label5", net, tx, max(ys))
