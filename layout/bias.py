# Draws bias from the kit's SG13_dev PCells into build/gds/bias.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wiring import PITCH, Device, Plan, Tap, Tied, dummy, half, pcell, rect, single_finger, start, via, write  # noqa: E402

# device sizes (um), as in the schematic
BOTTOM = dict(w=1, l=8, ng=1)       # XNB0A, XNB0B, XNB1A, XNB1B
BOTTOM_D = dict(w=1, l=17.1, ng=1)  # XNB2
TOP = dict(w=64, l=1, ng=4)         # XNT0, XNT1, each as two halves
TOP_D = dict(w=48, l=1, ng=6)       # XNT2, as two halves
KICK = dict(w=4.1, l=8, ng=1)       # XSK
DIODE_P = dict(w=4, l=2, ng=1)      # XPVP
DIODE_D = dict(w=6.3, l=40, ng=1)   # XPVD
BOOST = dict(w=7.9, l=5, ng=1)      # XSD
SWITCH_N = dict(w=2, l=0.13, ng=1)  # XSN
SWITCH_P = dict(w=4, l=0.13, ng=1)  # XSP
HOLD = dict(w=0.3, l=0.13, ng=1)    # XSRP, XSRN
TIMER = dict(w=1, l=8, ng=1)        # XST
SLOW = dict(w=0.5, l=2, ng=1)       # XSIP1, XSIN1
GATE = dict(w=0.5, l=0.13, ng=1)    # XSIP2, XSIN2, XSIP3, XSIN3
TIMER_SIDE = 15                     # XSC, square cap_cmim

PORTS = ["vdd", "vss", "iref", "vbp", "vbd"]
# trunk order, leftwards from the rows; vbd between vdd and vss, as in the core
TRUNKS = ["vdd", "vbd", "vss", "iref", "n0", "n1", "n2", "vbp", "sb", "sp", "tn", "tp", "ta", "tm"]


start("bias")
plan = Plan(TRUNKS, (), PORTS)
row = plan.row
N, P = Tap("n"), Tap("p")

# first row, NMOS: mirror bottoms ABCBA between dummies, the boost's copy at the left end
y = row(0.0, "n", [N, Device("XSK", "n", KICK, "vbd", "iref", "sb"), N, dummy("n", BOTTOM),
                   Device("XNB0A", "n", BOTTOM, "n0", "iref", "vss"), Device("XNB1A", "n", BOTTOM, "n1", "iref", "vss"), N,
                   Device("XNB2", "n", BOTTOM_D, "n2", "iref", "vss"), N,
                   Device("XNB1B", "n", BOTTOM, "n1", "iref", "vss"), Device("XNB0B", "n", BOTTOM, "n0", "iref", "vss"),
                   dummy("n", BOTTOM), N])

# second row, NMOS: mirror tops ABCCBA between dummies
top, top_d, end = half(TOP), half(TOP_D), single_finger(TOP)
y = row(y, "n", [N, dummy("n", end), Device("XNT0a", "n", top, "iref", "iref", "n0"),
                 Device("XNT1a", "n", top, "vbp", "iref", "n1"), Device("XNT2a", "n", top_d, "vbd", "iref", "n2"), N,
                 Device("XNT2b", "n", top_d, "vbd", "iref", "n2"), Device("XNT1b", "n", top, "vbp", "iref", "n1"),
                 Device("XNT0b", "n", top, "iref", "iref", "n0"), dummy("n", end), N])

# third row, NMOS: timer inverters and the boost's switches
y = row(y, "n", [N, Device("XSIN1", "n", SLOW, "ta", "tm", "vss"), Device("XSIN2", "n", GATE, "tp", "ta", "vss"),
                 Device("XSIN3", "n", GATE, "tn", "tp", "vss"), N, Device("XSN", "n", SWITCH_N, "sb", "tn", "vss"),
                 Device("XSRP", "n", HOLD, "sp", "tp", "vss"), N])

# fourth row, PMOS: timer source and inverters, the boost's switches
y = row(y, "p", [P, Device("XST", "p", TIMER, "tm", "vbp", "vdd"), Device("XSIP1", "p", SLOW, "ta", "tm", "vdd"), P,
                 Device("XSIP2", "p", GATE, "tp", "ta", "vdd"), Device("XSIP3", "p", GATE, "tn", "tp", "vdd"), P,
                 Device("XSP", "p", SWITCH_P, "sp", "tp", "vdd"), Device("XSRN", "p", HOLD, "sb", "tn", "vdd"), P])

# timer capacitor right of the timer rows, clear of every vbd track by 10 um; vss reaches its
# bottom plate (Metal5) from the tops' row, tm its top plate through a TopMetal1 tab from the
# timer row, each on its own track drawn on to the capacitor
tops, timer = plan.rows[1], plan.rows[3]
vbd_end = max(x for base, levels, terms, _ in plan.rows for net, x, _ in terms if net == "vbd")
cx = max(vbd_end + 10.0, max(r for *_, r in plan.rows[2:]) + 6.0)
cy = plan.rows[2][0] - 1.0
for (base, levels, terms, _), net, xe in ((tops, "vss", cx + 5.0), (timer, "tm", cx - 3.5)):
    yl = base + levels[net] * PITCH
    x0 = max(x for n, x, _ in terms if n == net)
    rect("Metal4", x0, yl - 0.145, xe + 0.145, yl + 0.145)
    via(4, xe, yl)
    ye = cy if net == "vss" else cy + 5.5
    rect("Metal5", xe - 0.145, min(yl, ye) - 0.145, xe + 0.145, max(yl, ye) + 0.145)
pcell("cmim", cx, cy, w=TIMER_SIDE, l=TIMER_SIDE)
rect("Metal5", cx - 4.0, cy + 4.5, cx - 3.0, cy + 5.5)
rect("TopVia1", cx - 3.71, cy + 4.79, cx - 3.29, cy + 5.21)
rect("TopMetal1", cx - 4.5, cy + 4.18, cx + 0.5, cy + 5.82)

# fifth row, PMOS: the vbd diode beside its boost copy, the vbp diode; the long diode gets a
# well tie under its middle
y = row(max(y + 1.8, cy + TIMER_SIDE + 2.0), "p", [P, Tied(Device("XPVD", "p", DIODE_D, "vbd", "vbd", "vdd"), "p", [17.0]),
                                                  Device("XSD", "p", BOOST, "vbd", "vbd", "sp"), P,
                                                  Device("XPVP", "p", DIODE_P, "vbp", "vbp", "vdd"), P])

plan.finish()
write("bias")
