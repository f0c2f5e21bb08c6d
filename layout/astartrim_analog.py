# Draws the analog top astartrim_analog into build/gds/astartrim_analog.gds, its six blocks placed from their drawn sizes.
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402
from wiring import label, rect, start, via, write  # noqa: E402

ROOT = os.environ.get("ROOT", ".")
HALF = 0.145          # half a wire
SPACE = 0.3           # kept between a top wire and a block's metal of another net (the kit asks 0.21)
GAP = 4.0             # between neighbouring blocks, at least
EDGE = 1.0            # from a block's edge to the first track of a gap
PITCH = 0.6           # between the tracks of a gap
LANE_PITCH = 1.0      # between the channel's analog lanes
BUNDLE_PITCH = 0.8    # between the search's lanes
MARGIN = 3.0          # from the outermost block or track to the vdd ring
RING = 2.0            # each ring's width; vdd inside vss, 1 um apart

# FLOORPLAN
# The core is the spine, its port trunks on its west side. The other blocks stand in one column west
# of it, from the analog edge (south) up. Between column and core runs a channel of upright Metal5
# lanes, then the search's lines beside the core's own trim lines. A port leaves its block upright
# and crosses on Metal4 to its lane or to the core in the gap over or under its block.
MIRRORED = pya.DTrans(2, True, 0.0, 0.0)     # x to -x: trunks on the east, facing the channel
TURNED = pya.DTrans(3, True, 0.0, 0.0)       # (x, y) to (-y, -x): on its side, switches at the south east corner
HALF_ROUND = pya.DTrans(2, False, 0.0, 0.0)  # inputs downwards, clk and q upwards
COLUMN = [("calsw", MIRRORED), ("feedback", TURNED), ("bias", MIRRORED), ("poweron", MIRRORED), ("latch", HALF_ROUND)]

# how each port leaves its block: up from its trunk's top, down from its bottom, or east along a turned
# trunk; calsw's and the feedback's iin are one straight lane, drawn apart. A new port needs a line here.
EXITS = {
    "calsw": {"amp_n": "up", "vref": "up", "out": "up", "cal": "up", "fol": "up", "rst": "up", "vdd": "down", "vss": "down"},
    "feedback": {"out": "up", "vdd": "east", "vss": "east", "rng": "east"},
    "bias": {"vdd": "down", "vss": "down", "iref": "down", "vbd": "up", "vbp": "up"},
    "poweron": {"vdd": "up", "vss": "up", "clear": "up"},
    "latch": {"inp": "down", "inn": "down", "clk": "up", "q": "up", "vdd": "up", "vss": "up"},
}
# channel lanes, west to east: a supply beside the column's trunks, vbp between vdd and vref, vss
# between the analog lanes and the search's
LANES = ["vdd", "vbp", "vref", "iref", "out", "vss"]
BUNDLE = ["cal", "fol", "rst", "rng", "clear"]
CORE_TAPS = {"amp_n": "inn", "vref": "inp", "vbd": "vbd"}  # the core's trunks that a track from the column ends on
# lanes that reach the core's trunks: out and cal from below, under the core's lowest track, the
# easternmost trunk first; vbp on the highest free track under its pad, so that it runs beside no
# trunk of cal's
CORE_FROM_LANES = [("out", "out", "below"), ("cal", "cal", "below"), ("vbp", "vbp", "high")]
SOUTH_PINS = ["iin", "iref", "vref", "out"]


def stop(rule, text):
    # under klayout -zz -r a sys.exit with a message ends with status 0 and prints nothing
    print(f"astartrim_analog: rule '{rule}' does not hold: {text}", file=sys.stderr)
    sys.exit(1)


def subckt_ports(path, cell):
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    stop("schematic", f"no .subckt {cell} in {path}")


# NETS
# each block's ports on the top's nets, from the top's schematic
TOP_SCHEMATIC = os.path.join(ROOT, "spice", "astartrim_analog.spice")
PINS = subckt_ports(TOP_SCHEMATIC, "astartrim_analog")
NETS = {}
for line in open(TOP_SCHEMATIC):
    words = line.split()
    if words and words[0][0].lower() == "x":
        cell = words[-1]
        ports = subckt_ports(os.path.join(ROOT, "spice", f"{cell}.spice"), cell)
        NETS[cell] = dict(zip(ports, words[1:-1]))


class Port:
    def __init__(self, net, box, region):
        self.net, self.box, self.region = net, box, region
        self.x, self.y = box.center().x, box.center().y
        self.low, self.high = box.bottom, box.top


class Block:
    """A drawn block's GDS cell, turned as the floorplan asks; its box, ports and metal follow its place."""

    def __init__(self, name, turn=pya.DTrans()):
        self.name, self.turn = name, turn
        self.source = pya.Layout()
        self.source.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
        self.cell = self.source.cell(name)
        self.dbu = self.source.dbu
        self.move(0.0, 0.0)

    def move(self, dx, dy):
        self.trans = pya.DTrans(0, False, dx, dy) * self.turn
        self.box = self.trans * self.cell.dbbox()
        shift = self.trans.to_itype(self.dbu)
        self.metal = {}
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
            found = pya.Region(self.cell.begin_shapes_rec(self.source.layer(*wiring.LAYERS[layer])))
            self.metal[layer] = found.merged().transformed(shift)
        self.ports = {}
        for text in self.cell.shapes(self.source.layer(*wiring.LAYERS["label5"])).each():
            point = shift * text.text.position()
            pieces = [p for p in self.metal["Metal5"].each() if p.bbox().contains(point)]
            if not pieces:
                stop("ports", f"{self.name}: port {text.text.string} has no Metal5 under its label")
            piece = min(pieces, key=lambda p: p.bbox().area())
            net = NETS[self.name].get(text.text.string)
            self.ports[text.text.string] = Port(net, piece.bbox().to_dtype(self.dbu), pya.Region(piece))

    def __getitem__(self, port):
        return self.ports[port]

    def insert(self):
        cell = wiring.layout.create_cell(self.name)
        cell.copy_tree(self.cell)
        wiring.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))


# WIRES
# every wire is kept with its net, and checked against the blocks' metal at the end
WIRES = []


def up(net, x, y0, y1):
    WIRES.append((net, "Metal5", pya.DBox(x - HALF, min(y0, y1) - HALF, x + HALF, max(y0, y1) + HALF)))
    rect("Metal5", x - HALF, min(y0, y1) - HALF, x + HALF, max(y0, y1) + HALF)


def across(net, y, x0, x1):
    WIRES.append((net, "Metal4", pya.DBox(min(x0, x1) - HALF, y - HALF, max(x0, x1) + HALF, y + HALF)))
    rect("Metal4", min(x0, x1) - HALF, y - HALF, max(x0, x1) + HALF, y + HALF)


def stub(net, y, x0, x1):
    """A turned block's trunk carried on across on Metal5, to just past the block's edge."""
    WIRES.append((net, "Metal5", pya.DBox(min(x0, x1), y - HALF, max(x0, x1) + HALF, y + HALF)))
    rect("Metal5", min(x0, x1), y - HALF, max(x0, x1) + HALF, y + HALF)


def corner(x, y):
    """Metal4 to Metal5 where a wire turns or meets its lane."""
    via(4, x, y)


# BLOCKS
core = Block("ota_core")
column = [Block(name, turn) for name, turn in COLUMN]
blocks = {b.name: b for b in [core] + column}
for b in blocks.values():
    for port in b.ports:
        if port not in NETS[b.name]:
            stop("ports", f"{b.name}: port {port} is not in its schematic's port list")
for name, exits in EXITS.items():
    for port in blocks[name].ports:
        if port not in exits and port != "iin":
            stop("exits", f"{name}: port {port} ({NETS[name][port]}) has no line in EXITS")

# CHANNEL
# the column's east edge at x = 0; the core's west edge beyond the search's lanes
LANE_X = {net: EDGE + k * LANE_PITCH for k, net in enumerate(LANES)}
first = LANE_X[LANES[-1]] + 1.5
LANE_X.update({net: first + k * BUNDLE_PITCH for k, net in enumerate(BUNDLE)})
core.move(LANE_X[BUNDLE[-1]] + HALF + 0.65 - core.box.left, -core.box.bottom)

# PLACES ACROSS
# each column block's east edge on the column's east line; the feedback so that its range switches'
# iin pad lies straight over calsw's iin trunk: iin is one upright wire from its pin to S1, S5 and the
# range switches
calsw, feedback = blocks["calsw"], blocks["feedback"]
for b in column:
    b.move(-b.box.right, 0.0)
feedback.move(feedback.trans.disp.x + calsw["iin"].x - feedback["iin"].x, 0.0)
if feedback.box.right + 0.6 + HALF + SPACE > LANE_X[LANES[0]] - HALF:
    stop("channel", f"the feedback's east edge ({feedback.box.right:.2f}) leaves no room for its trunks before the vdd lane")


def exit_x(b, port):
    """Where a port leaves its block: its trunk, or for the feedback's out plate the place on its
    north edge farthest east with no other metal of the block within 3 um above the plate."""
    p = b[port]
    if not (b is feedback and port == "out"):
        return p.x
    others = pya.Region()
    for layer, found in b.metal.items():
        others += found - p.region if layer == "Metal5" else found
    dbu = b.dbu
    x = p.box.right - 3.0
    while x > p.box.left + 3.0:
        plate = p.region & pya.Region(pya.DBox(x - 0.1, p.box.bottom, x + 0.1, p.box.top + 1).to_itype(dbu))
        top = max((q.bbox().top for q in plate.each()), default=None)
        if top is not None and round(top * dbu, 3) >= round(p.box.top, 3) - 0.01:
            room = pya.DBox(x - 3.0, p.box.top, x + 3.0, b.box.top + EDGE)
            if (others & pya.Region(room.to_itype(dbu))).is_empty():
                return x
        x -= 0.5
    stop("exits", "the feedback's out plate has no clear place on its north edge")


def exit_y(b, port, side):
    """Where a port's riser starts: its trunk's top or bottom, or just inside the feedback's out plate."""
    p = b[port]
    if b is feedback and port == "out":
        return p.box.top - 0.5
    return p.high if side == "up" else p.low


# PLACES UP
# blocks stacked from calsw's bottom, level with the core's. Each gap holds the upper exits of the
# block under it, the westmost highest, and over them the lower exits of the block above, the
# westmost lowest, so no track crosses another's riser. A gap whose track must land on a core trunk
# between the core's own tracks grows until it does.
LEVEL = {}   # (block, port): y of its track


def core_free(y, x_to):
    """No metal of the core's on Metal4 from its west edge to x_to at height y."""
    box = pya.DBox(core.box.left - 1.0, y - HALF - SPACE, x_to + HALF + SPACE, y + HALF + SPACE)
    return (core.metal["Metal4"] & pya.Region(box.to_itype(core.dbu))).is_empty()


def reaches(net, y):
    trunk = core[CORE_TAPS[net]]
    return trunk.low + HALF <= y <= trunk.high - HALF


def to_core(net, y):
    """Whether the track of net at y ends on the core's trunk: within the trunk and clear of its tracks."""
    return net in CORE_TAPS and reaches(net, y) and core_free(y, core[CORE_TAPS[net]].x)


def held(net, y):
    """A track that must end on the core (a net with no lane), or that could (within the trunk), does."""
    if net not in CORE_TAPS or (net in LANE_X and not reaches(net, y)):
        return True
    return to_core(net, y)


y = 0.0
for k, b in enumerate(column):
    b.move(b.trans.disp.x, y - (b.box.bottom - b.trans.disp.y))
    if k + 1 == len(column):
        break
    above = column[k + 1]
    lower = sorted((exit_x(b, p), p) for p, side in EXITS[b.name].items() if side == "up")
    upper = sorted((above[p].x, p) for p, side in EXITS[above.name].items() if side == "down")
    base = b.box.top + EDGE
    for attempt in range(60):
        levels = {(b.name, p): base + (len(lower) - 1 - i) * PITCH for i, (_, p) in enumerate(lower)}
        top = base + (len(lower) - 1) * PITCH if lower else base - PITCH
        levels.update({(above.name, p): top + (i + 1) * PITCH for i, (_, p) in enumerate(upper)})
        if all(held(NETS[name][p], y_) for (name, p), y_ in levels.items()):
            break
        base += PITCH
    else:
        stop("core taps", f"no tracks over {b.name} reach the core's trunks clear of its own tracks")
    LEVEL.update(levels)
    y = max(b.box.top + GAP, max(levels.values(), default=base) + EDGE)
for a, b in zip(column, column[1:]):
    if b.box.bottom < a.box.top + GAP - 1e-6:
        stop("gap", f"{a.name} and {b.name} are {b.box.bottom - a.box.top:.2f} um apart")

# RINGS
# vdd inside vss, 2 um wide, Metal4 across and Metal5 upright, the substrate ties under vss
# on a 50 nm grid, so that the ties' contacts fall on the kit's 5 nm grid
WEST = math.floor((min(b.box.left for b in blocks.values()) - MARGIN) * 20) / 20
EAST = math.ceil((max(b.box.right for b in blocks.values()) + MARGIN) * 20) / 20
SOUTH = math.floor((min(b.box.bottom for b in blocks.values()) - MARGIN) * 20) / 20
NORTH = math.ceil((max(b.box.top for b in blocks.values()) + MARGIN) * 20) / 20
Y_VDD_S, Y_VSS_S = SOUTH - RING / 2, SOUTH - 1.5 * RING - 1.0
Y_VDD_N, Y_VSS_N = NORTH + RING / 2, NORTH + 1.5 * RING + 1.0
Y_SOUTH, Y_NORTH = SOUTH - 2 * RING - 1.0, NORTH + 2 * RING + 1.0  # the cell's edges, where the pins end
RING_Y = {("south", "vdd"): Y_VDD_S, ("south", "vss"): Y_VSS_S, ("north", "vdd"): Y_VDD_N, ("north", "vss"): Y_VSS_N}

# BAND UNDER THE CORE
# each on the lowest free track over the one before, so no track crosses another's riser
BAND = {}
y = SOUTH + EDGE
for net, port, way in CORE_FROM_LANES:
    trunk = core[port]
    y_try, step = (y, PITCH) if way == "below" else (trunk.high - HALF, -0.1)
    for attempt in range(200):
        track = pya.DBox(LANE_X[net] - HALF, y_try - HALF, trunk.x + HALF, y_try + HALF).enlarged(SPACE)
        riser = pya.DBox(trunk.x - HALF, y_try - HALF, trunk.x + HALF, max(y_try, trunk.low)).enlarged(SPACE)
        clear4 = (core.metal["Metal4"] & pya.Region(track.to_itype(core.dbu))).is_empty()
        clear5 = ((core.metal["Metal5"] - trunk.region) & pya.Region(riser.to_itype(core.dbu))).is_empty()
        if clear4 and clear5 and y_try <= trunk.high - HALF:
            break
        y_try = round(y_try + step, 3)
    else:
        stop("band", f"no free track to the core's {port} trunk")
    BAND[net] = y_try
    if way == "below":
        y = y_try + 2 * PITCH  # a blank track between, out and cal being side by side for 15 um

start("astartrim_analog")
for b in blocks.values():
    b.insert()
TAPS = {net: [] for net in LANE_X}   # where tracks meet each lane


def pin(net, x, edge):
    """A port at the cell's edge: the net's wire runs there and is labelled; returns the edge."""
    y = Y_SOUTH if edge == "south" else Y_NORTH
    if net not in PINS:
        stop("pins", f"{net} is no port of the top")
    y += HALF if edge == "south" else -HALF  # the wire ends flush with the edge
    label("label5", net, x, y)
    return y


def edge_end(net, x, edge):
    """Where a wire that leaves the blocks at an edge ends: a supply on its ring, a port at the cell's edge."""
    if net in ("vdd", "vss"):
        y = RING_Y[edge, net]
        corner(x, y)
        return y - RING / 2 + HALF if edge == "south" else y + RING / 2 - HALF
    return pin(net, x, edge)


def track(net, x, y):
    """A track at y from a riser at x east to the net's lane, or on to the core's trunk when it lands on it."""
    ends = ([LANE_X[net]] if net in LANE_X else []) + ([core[CORE_TAPS[net]].x] if to_core(net, y) else [])
    if not ends:
        stop("tracks", f"the track of {net} at y = {y:.2f} finds neither a lane nor a core trunk")
    if max(ends) < x:
        stop("tracks", f"{net}'s end lies west of its riser at x = {x:.2f}")
    across(net, y, x, max(ends))
    for x_end in [x] + ends:
        corner(x_end, y)
    if net in LANE_X:
        TAPS[net].append(y)


# COLUMN
# each port up or down to its track, or across on a turned trunk, then east
for b in column:
    for port, side in EXITS[b.name].items():
        p, net = b[port], NETS[b.name][port]
        if side == "east":
            x = b.box.right + 0.6
            stub(net, p.y, p.box.right - HALF, x)
            track(net, x, p.y)
        elif (b.name, port) in LEVEL:
            y = LEVEL[b.name, port]
            x = exit_x(b, port)
            up(net, x, exit_y(b, port, side), y)
            track(net, x, y)
        else:
            edge = "south" if side == "down" else "north"
            up(net, p.x, p.low if side == "down" else p.high, edge_end(net, p.x, edge))

# IIN
# one upright wire from its pin through calsw's iin trunk (S1, S5) to the range switches' pad
x = calsw["iin"].x
up("iin", x, pin("iin", x, "south"), feedback["iin"].y)

# CORE
for net, port, _ in CORE_FROM_LANES:
    trunk, y = core[port], BAND[net]
    across(net, y, LANE_X[net], trunk.x)
    corner(LANE_X[net], y)
    corner(trunk.x, y)
    if y < trunk.low:
        up(net, trunk.x, y, trunk.low)
    TAPS[net].append(y)
for net, port in CORE_TAPS.items():
    if not any(NETS[name][p] == net and to_core(net, y_) for (name, p), y_ in LEVEL.items()):
        stop("core taps", f"no track reaches the core's {port} trunk")
for port in ("t5", "t4", "t3", "t2", "t1", "t0"):
    up(port, core[port].x, core[port].high, pin(port, core[port].x, "north"))
up("vdd", core["vdd"].x, core["vdd"].high, edge_end("vdd", core["vdd"].x, "north"))
up("vdd", core["vdd"].x, core["vdd"].low, edge_end("vdd", core["vdd"].x, "south"))
up("vss", core["vss"].x, core["vss"].low, edge_end("vss", core["vss"].x, "south"))

# LANES
# each from its lowest to its highest track, the supplies on down to their ring, the analog pins to
# the south edge and the search's lines to the north edge
for net, x in LANE_X.items():
    if not TAPS[net]:
        stop("lanes", f"nothing meets the {net} lane")
    low, high = min(TAPS[net]), max(TAPS[net])
    if net in ("vdd", "vss"):
        low = edge_end(net, x, "south")
    elif net in SOUTH_PINS:
        low = pin(net, x, "south")
    if net in BUNDLE:
        high = pin(net, x, "north")
    up(net, x, low, high)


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


ring((WEST, EAST, SOUTH, NORTH), RING)
vss_ring = (WEST - RING - 1.0, EAST + RING + 1.0, SOUTH - RING - 1.0, NORTH + RING + 1.0)
ring(vss_ring, RING)
ties(vss_ring)
for y_vdd, y_vss in ((Y_VDD_S, Y_VSS_S), (Y_VDD_N, Y_VSS_N)):
    label("label4", "vdd", WEST + 5.0, y_vdd)
    label("label4", "vss", WEST + 5.0, y_vss)

# CHECKS
# every wire clear of the blocks' metal, but for the port it continues
for net, layer, box in WIRES:
    zone = pya.Region(box.enlarged(SPACE).to_itype(wiring.layout.dbu))
    for b in blocks.values():
        hit = b.metal[layer] & zone
        if layer == "Metal5":
            for p in b.ports.values():
                if p.net == net:
                    hit -= p.region
        if not hit.is_empty():
            where = hit.bbox().to_dtype(wiring.layout.dbu)
            stop("clear of blocks", f"a {net} wire on {layer} runs into {b.name}'s metal at {where}")

box = pya.DBox(WEST - 2 * RING - 1.0, Y_SOUTH, EAST + 2 * RING + 1.0, Y_NORTH)
print(f"astartrim_analog: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():,.0f} um2, "
      f"aspect {max(box.width(), box.height()) / min(box.width(), box.height()):.2f}")
write("astartrim_analog")
