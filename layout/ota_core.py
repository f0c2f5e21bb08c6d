# Draws ota_core from the kit's SG13_dev PCells into build/gds/ota_core.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wiring import GAP, PITCH, Device, Plan, Resistor, Tap, WellDevice, dummy, half, pcell, rect, single_finger, start, via, write  # noqa: E402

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

DAC_PITCH = 9.3    # one unit and its two switches

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp", "vbd", "cal", "t5", "t4", "t3", "t2", "t1", "t0"]
# nets kept a blank track and trunk away from their neighbours: the high-impedance first-stage
# outputs and the cascode sources, which collect the DAC's 64 switch drains
QUIET = {"x", "d", "mx", "md"}
# trunk order, leftwards from the rows
# vbd runs between vdd and vss, away from the switch gate lines: 63 fF from t4 kicked it by 7 mV
# at each bit-4 trial, and the DAC's current recovered over the 7 us integration.
TRUNKS = ["vdd", "vbd", "vss", "x", "d", "mx", "md", "s", "out", "cz", "vcn", "vbp", "inp", "inn",
          "cal", "calb", "t0", "t0b", "t1", "t1b", "t2", "t2b", "t3", "t3b", "t4", "t4b", "t5", "t5b"]

start("ota_core")
plan = Plan(TRUNKS, QUIET, PORTS)
row = plan.row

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
base, levels, terms, _ = plan.rows[0]
ends = {net: max(t[1] for t in terms if t[0] == net) for net in ("out", "cz")}
cx = max([right for *_, right in plan.rows[1:]] + [10 * DAC_PITCH]) + 5.0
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

plan.finish()
write("ota_core")
