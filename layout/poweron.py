# Draws poweron from the kit's SG13_dev PCells into build/gds/poweron.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wiring import PITCH, Device, Narrow, Plan, Tap, Tied, pcell, rect, start, via, write  # noqa: E402

# device sizes (um), as in the schematic
TIMER = dict(w=0.15, l=40, ng=1)   # XPC
LONG = dict(w=0.15, l=1, ng=1)     # XIP1, XIP3
SHORT = dict(w=0.3, l=0.13, ng=1)   # XIP2, XIN1, XIN2, XIN3
CAP_SIDE = 6                       # XCT, square cap_cmim

PORTS = ["vdd", "vss", "clear"]
# trunk order, leftwards from the rows
TRUNKS = ["vdd", "vss", "clear", "tb", "ta", "tm"]


start("poweron")
plan = Plan(TRUNKS, (), PORTS)
row = plan.row
N, P = Tap("n"), Tap("p")

# first row, NMOS: the three inverters
y = row(0.0, "n", [N, Device("XIN1", "n", SHORT, "ta", "tm", "vss"), Device("XIN2", "n", SHORT, "tb", "ta", "vss"),
                   Device("XIN3", "n", SHORT, "clear", "tb", "vss"), N])

# second row, PMOS: the three inverters
y = row(y, "p", [P, Narrow("XIP1", "p", LONG, "ta", "tm", "vdd"), Device("XIP2", "p", SHORT, "tb", "ta", "vdd"),
                 Narrow("XIP3", "p", LONG, "clear", "tb", "vdd"), P])

# timer capacitor right of the inverter rows; vss reaches its bottom plate (Metal5) from the NMOS
# row, tm its top plate through a TopMetal1 tab from the PMOS row, each on its own track drawn on
nmos, pmos = plan.rows
cx = max(r for *_, r in plan.rows) + 6.0
cy = nmos[0] - 1.0
for (base, levels, terms, _), net, xe in ((nmos, "vss", cx + 3.5), (pmos, "tm", cx - 3.5)):
    yl = base + levels[net] * PITCH
    x0 = max(x for n, x, _ in terms if n == net)
    rect("Metal4", x0, yl - 0.145, xe + 0.145, yl + 0.145)
    via(4, xe, yl)
    ye = cy if net == "vss" else cy + 3.5
    rect("Metal5", xe - 0.145, min(yl, ye) - 0.145, xe + 0.145, max(yl, ye) + 0.145)
pcell("cmim", cx, cy, w=CAP_SIDE, l=CAP_SIDE)
rect("Metal5", cx - 4.0, cy + 3.0, cx - 3.0, cy + 4.0)
rect("TopVia1", cx - 3.71, cy + 3.29, cx - 3.29, cy + 3.71)
rect("TopMetal1", cx - 4.5, cy + 2.68, cx + 0.5, cy + 4.32)

# third row, PMOS: the timer's long device above the capacitor, with a well tie under it clear of
# its gate's stub
y = row(max(y + 1.8, cy + CAP_SIDE + 4.0), "p", [P, Tied(Narrow("XPC", "p", TIMER, "tm", "vss", "vdd"), "p", [15.0]), P])

plan.finish()
write("poweron")
