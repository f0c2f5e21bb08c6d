# Draws poweron from the kit's SG13_dev PCells into build/gds/poweron.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wiring import GAP, PITCH, Device, Narrow, Plan, Tap, WellTie, pcell, rect, start, via, write  # noqa: E402

# device sizes (um), as in the schematic
UNIT = dict(w=0.72, l=8, ng=1)         # XMD1 to XMD16, XMO1 to XMO24
SINK = dict(w=0.15, l=10, ng=1)        # XSD1 to XSD8
SINK_COPY = dict(w=0.15, l=9.4, ng=1)  # XSO1 to XSO8
HYST = dict(w=0.15, l=15, ng=1)        # XHF1 to XHF8
SWITCH = dict(w=2.4, l=0.13, ng=2)     # XSW, XHS
COPY = dict(w=0.15, l=2.5, ng=1)       # XR0
TIMER = dict(w=0.15, l=8, ng=1)        # XT3
KEEP = dict(w=0.15, l=10, ng=1)        # XKH
DEEP = dict(w=0.15, l=3.3, ng=1)       # XPD
DEEP_KEEP = dict(w=0.9, l=0.13, ng=1)  # XDK
WEAK = dict(w=0.15, l=2, ng=1)         # XRP
LONG = dict(w=0.15, l=1, ng=1)         # XOKP, XFP, XGP1, XGP2, XGIP, XPR
FOLLOW = dict(w=0.15, l=4, ng=1)       # XPK
SLOW = dict(w=0.3, l=1, ng=1)          # XR2, XAP, XDRP
SENSOR = dict(w=1, l=1, ng=1)          # XPS
NAND = dict(w=0.3, l=0.3, ng=1)        # XEP1, XEP2
WIDE_LONG = dict(w=1, l=1, ng=1)       # XR3, XOP
WIDE = dict(w=1, l=0.13, ng=1)         # XR4, XRN1, XRN2, XON
SHORT = dict(w=0.3, l=0.13, ng=1)      # the other switches and gates

PORTS = ["vdd", "vss", "clear"]
N, P = Tap("n"), Tap("p")


def n(name, d, g, s, size=SHORT):
    return (Narrow if size["w"] < 0.3 else Device)(name, "n", size, d, g, s)


def p(name, d, g, s, size=SHORT):
    return (Narrow if size["w"] < 0.3 else Device)(name, "p", size, d, g, s)


class Well:
    """PMOS items side by side in an n-well of their own, within an NMOS row."""

    def __init__(self, items):
        self.items = items
        self.extent = sum(item.extent for item in items) + GAP * (len(items) - 1) + 1.8
        self.height = max(item.height for item in items)

    def draw(self, x, y):
        terms, at = [], x + 0.9
        for item in self.items:
            terms += item.draw(at, y)
            at += item.extent + GAP
        rect("NWell", x + 0.3, y - 0.4, x + self.extent - 0.3, y + self.height - 0.2)
        return terms


class LocalPlan(Plan):
    """A plan whose nets in local run on short trunks among the rows, each just left of its net's
    leftmost terminal; the ports run on trunks left of the rows. Tracks stack in the order given,
    so that each quiet net lies beside a supply or a net that moves with it."""

    def __init__(self, order, ports, local):
        super().__init__(order, (), ports)
        self.local = dict(local)

    def trunk_x(self, net):
        return self.local[net] if net in self.local else -3.0 - self.ports.index(net) * 0.8


# track order: low nets at power-up beside vss, high ones beside vdd
ORDER = ["peak", "vss", "sink", "drive", "released", "ok", "disable", "mirror", "sense", "hyst", "fallb", "refresh",
         "enable", "state", "vdd", "clear", "deepb"]

# square cap_cmim: top plate, bottom plate, side
CAPS = [("XCS", "state", "vdd", 12), ("XCC", "clear", "vdd", 20), ("XCP", "peak", "vss", 16), ("XCD", "drive", "vss", 5), ("XCR", "released", "vss", 8)]

# each row of units: output, diode, output, diode, output, output, diode, output, diode, output
PATTERN = "ODODOODODO"


def unit(row, i):
    """The i-th unit of a row of the mirror: XMO1 to XMO24 and XMD1 to XMD16 in turn."""
    outputs = PATTERN[:i].count("O") + 6 * row
    diodes = PATTERN[:i].count("D") + 4 * row
    if PATTERN[i] == "O":
        return p(f"XMO{outputs + 1}", "sense", "mirror", "vdd", UNIT)
    return p(f"XMD{diodes + 1}", "mirror", "mirror", "vdd", UNIT)


def tapped(devices, tap, every):
    """A row's devices with a tap at each end and after every few devices: no active lies more
    than 20 um from a tie."""
    items = [tap]
    for k, device in enumerate(devices, 1):
        items += [device] + ([tap] if k % every == 0 or k == len(devices) else [])
    return items


ROWS = [
    # the release timer, the low keeper, released, the deep reset and the high keeper, the output chain
    ("n", [N, n("XT3", "t2", "enable", "vss", TIMER), n("XT2", "t1", "enable", "t2"), n("XT1", "t0", "ok", "t1"),
           n("XT0", "state", "ok", "t0"), n("XKL2", "k1", "disable", "vss"), n("XKL1", "state", "released", "k1"), N,
           n("XRN2", "r2", "state", "vss", WIDE), n("XRN1", "released", "state", "r2", WIDE),
           Well([P, p("XR3", "r3", "deepb", "vdd", WIDE_LONG), p("XR4", "state", "ok", "r3", WIDE),
                 p("XKH", "state", "released", "vdd", KEEP), p("XRP", "released", "state", "vdd", WEAK),
                 p("XAP", "sharp", "released", "vdd", SLOW), p("XDRP", "drive", "sharp", "vdd", SLOW),
                 p("XOP", "clear", "drive", "vdd", WIDE_LONG), P]),
           N, n("XAN", "sharp", "released", "vss"), n("XDRN", "drive", "sharp", "vss"),
           n("XON", "clear", "drive", "vss", WIDE), N]),
    # the fall trigger: fall's keeper and reset, fallb; peak's follower, its sensors, peakgate and the
    # refresh switch in a well on peak; deep's keeper, reset and deepb
    ("n", [N, n("XFK4", "k4", "vss", "vss"), n("XFK3", "k3", "vss", "k4"), n("XFK2", "k2", "vss", "k3"),
           n("XFK1", "fall", "vss", "k2"), n("XFR1", "fall", "refresh", "f2"), n("XFR2", "f2", "refresh", "vss"),
           n("XFN2", "f1", "fall", "vss"), n("XFN1", "fallb", "fall", "f1"), N,
           Well([P, p("XFP", "fallb", "fall", "vdd", LONG), p("XPK", "peak", "peak", "vdd", FOLLOW), P]),
           Well([WellTie("peak"), p("XPS", "fall", "vdd", "peak", SENSOR), p("XPR", "vdd", "peakgate", "peak", LONG),
                 p("XPP", "peakgate", "refresh", "peak"), p("XPD", "deep", "vdd", "peak", DEEP), WellTie("peak")]),
           N, n("XPN1", "peakgate", "refresh", "p1"), n("XPN2", "p1", "refresh", "p2"), n("XPN3", "p2", "refresh", "p3"),
           n("XPN4", "p3", "refresh", "vss"), n("XDR1", "deep", "refresh", "dr1"), n("XDR2", "dr1", "refresh", "vss"),
           n("XDK", "deep", "vss", "vss", DEEP_KEEP), n("XDBN1", "deepb", "deep", "db1"), n("XDBN2", "db1", "deep", "vss"), N,
           Well([P, p("XDBP", "deepb", "deep", "vdd"), P])]),
    # enable, disable, refresh
    ("n", [N, n("XEN1", "enable", "released", "e1"), n("XEN2", "e1", "released", "e2"), n("XEN3", "e2", "fallb", "vss"),
           n("XDN1", "disable", "enable", "d1"), n("XDN2", "d1", "enable", "vss"), n("XGN1", "refreshb", "enable", "g1"),
           n("XGN2", "g1", "ok", "vss"), n("XGIN", "refresh", "refreshb", "vss"), N,
           Well([P, p("XEP1", "enable", "released", "vdd", NAND), p("XEP2", "enable", "fallb", "vdd", NAND),
                 p("XDP", "disable", "enable", "vdd"), p("XGP1", "refreshb", "enable", "vdd", LONG),
                 p("XGP2", "refreshb", "ok", "vdd", LONG), p("XGIP", "refresh", "refreshb", "vdd", LONG), P])]),
    # the reset path's copy, the sinks' switch, sense's clamp, the sense buffer
    ("n", [Well([P, p("XR2", "state", "disable", "r1", SLOW), p("XR1", "r1", "ok", "r0"), p("XR0", "r0", "mirror", "vdd", COPY), P]),
           N, n("XSW", "sink", "enable", "vss", SWITCH), n("XCL", "sense", "disable", "vss"), N,
           n("XBN2", "b1", "sense", "vss"), n("XBN1", "senseb", "sense", "b1"), n("XOKN", "ok", "senseb", "vss"), N,
           Well([P, p("XBP", "senseb", "sense", "vdd"), p("XOKP", "ok", "senseb", "vdd", LONG), P])]),
    # the detector's eight sinks, then their eight copies
    ("n", tapped([n(f"XSD{i}", "mirror", "enable", "sink", SINK) for i in range(1, 9)], N, 2)),
    ("n", tapped([n(f"XSO{i}", "sense", "enable", "vss", SINK_COPY) for i in range(1, 9)], N, 2)),
    # PMOS: the mirror's 24 output and 16 diode units, interleaved over four rows
] + [("p", tapped([unit(k, i) for i in range(10)], P, 2)) for k in range(4)] + [
    # PMOS: the mirror's clamp, the hysteresis switch and its eight sources
    ("p", [P, p("XCH", "mirror", "enable", "vdd"), p("XHS", "sense", "state", "hyst", SWITCH)]
     + tapped([p(f"XHF{i}", "hyst", "mirror", "vdd", HYST) for i in range(1, 5)], P, 1)),
    ("p", tapped([p(f"XHF{i}", "hyst", "mirror", "vdd", HYST) for i in range(5, 9)], P, 1)),
]


# nets in more than one row run on short trunks among the rows, each 0.6 um left of its leftmost
# terminal and 0.7 um from the next; found from the rows drawn into a scratch layout
start("scratch")
rows_of, lefts = {}, {}
for k, (_, items) in enumerate(ROWS):
    x = 0.0
    for item in items:
        for net, tx, _ in item.draw(x, 0.0):
            rows_of.setdefault(net, set()).add(k)
            lefts[net] = min(lefts.get(net, tx), tx)
        x += item.extent + GAP
local, last = {}, None
for net in sorted((net for net in rows_of if len(rows_of[net]) > 1 and net not in PORTS), key=lefts.get, reverse=True):
    assert net in ORDER, net
    local[net] = lefts[net] - 0.6 if last is None else min(lefts[net] - 0.6, last - 0.7)
    last = local[net]
assert last is None or last > -2.4, f"local trunks {local}"

start("poweron")
plan = LocalPlan([net for net in ORDER if net in PORTS or net in local], PORTS, local)
y = 0.0
for kind, items in ROWS:
    y = plan.row(y, kind, items)

# CAPACITORS
# Over the rows right of the local trunks, where no Metal5 runs. Each bottom plate takes a Via4
# down to every supply track under its margin on the left; each top plate a TopMetal1 tab right
# to a Metal5 pad over a track of its net, with a Via4 down to it. Placed in the order listed, each
# as low and as far left as it fits.
tracks = []  # (net, y, x from, x to), as drawn
metal5, top_metal = [], []  # drawn so far
for base, levels, terms, _ in plan.rows:
    for net, level in levels.items():
        xs = [tx for nt, tx, _ in terms if nt == net]
        x0 = plan.trunk_x(net) if net in plan.order else min(xs)
        tracks.append((net, base + level * PITCH, x0 - 0.145, max(xs) + 0.2))
for net, ys in plan.trunks.items():
    x = plan.trunk_x(net)
    metal5.append((x - 0.145, min(ys) - 0.3, x + 0.145, max(ys) + 0.3))
right = max(r for *_, r in plan.rows)


def apart(box, drawn, space):
    return all(box[2] + space <= b[0] or b[2] + space <= box[0] or box[3] + space <= b[1] or b[3] + space <= box[1]
               for b in drawn)


def fit(net, plate, s, mx, my):
    """Where the pad lands and the supply tracks under the margin, if the cap fits at (mx, my)."""
    px = mx + s + 1.8
    if not (apart((mx - 0.6, my - 0.6, px + 0.5, my + s + 0.6), metal5, 0.6)
            and apart((mx - 0.05, my - 0.05, px + 1.0, my + s + 0.05), top_metal, 1.64)):
        return None
    pads = [yl for nt, yl, x0, x1 in tracks if nt == net and x0 < px - 0.5 and x1 > px + 0.5
            and my + 0.67 <= yl <= my + s - 2.17]
    under = [yl for nt, yl, x0, x1 in tracks if nt == plate and x0 < mx - 0.6 and x1 > mx
             and my - 0.35 <= yl <= my + s + 0.35]
    return (px, pads[0], under) if pads and under else None


for name, net, plate, s in CAPS:
    spots = ((mx / 4, my / 4) for my in range(0, int(y * 4)) for mx in range(0, int((right - s) * 4)))
    mx, my = next(((mx, my) for mx, my in spots if fit(net, plate, s, mx, my)), (None, None))
    assert mx is not None, f"{name} fits nowhere"
    px, yl, under = fit(net, plate, s, mx, my)
    pcell("cmim", mx, my, w=s, l=s)
    for yu in under:
        via(4, mx - 0.3, yu)
    via(4, px, yl)
    rect("Metal5", px - 0.5, yl - 0.25, px + 0.5, yl + 1.25)
    rect("TopVia1", px - 0.21, yl + 0.54, px + 0.21, yl + 0.96)
    rect("TopMetal1", mx + s - 1.0, yl - 0.07, px + 1.0, yl + 1.57)
    metal5.append((mx - 0.6, my - 0.6, px + 0.5, my + s + 0.6))
    top_metal.append((mx - 0.05, my - 0.05, px + 1.0, my + s + 0.05))

plan.finish()
write("poweron")
