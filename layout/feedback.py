# Draws feedback from the kit's SG13_dev PCells into build/gds/feedback.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wiring import Device, Plan, Tap, label, pcell, rect, stack, start, top_via, via, write  # noqa: E402

# device sizes (um), as in the schematic
SEGMENT = dict(w=2, l=22.44)             # XRF0A to XRF0E, XRF1A to XRF1Y, rhigh
RANGE0, RANGE1 = 5, 25                   # segments in series: 80 and 400 kohm
CF0_SIDE = 51.6                          # XCF0A, XCF0B, square cap_cmim
CF1_SIDE = 32.6                          # XCF1
SWITCH0 = dict(w=10, l=0.13, ng=4)       # XSR0
SWITCH1 = dict(w=4, l=0.13, ng=2)        # XSR1
INVERTER_P = dict(w=0.6, l=0.13, ng=1)   # XIRP, XIBP
INVERTER_N = dict(w=0.3, l=0.13, ng=1)   # XIRN, XIBN

SEGMENT_PITCH = 3.0  # 0.6 between the segments' salicide blocks
CAP_GAP = 4.0        # between MIM plates

PORTS = ["vdd", "vss", "iin", "rng"]
# trunk order, leftwards from the switch rows: the summing side first
TRUNKS = ["iin", "f0", "f1", "vss", "rngb", "rngp", "vdd", "rng"]


start("feedback")
plan = Plan(TRUNKS, (), PORTS)

# RANGE SWITCHES AND DRIVER
# the switches first, beside the summing-node trunks
N, P = Tap("n"), Tap("p")
y = plan.row(0.0, "n", [N, Device("XSR0", "n", SWITCH0, "f0", "rngb", "iin"), N,
                        Device("XSR1", "n", SWITCH1, "f1", "rngp", "iin"), N,
                        Device("XIRN", "n", INVERTER_N, "rngb", "rng", "vss"),
                        Device("XIBN", "n", INVERTER_N, "rngp", "rngb", "vss"), N])
y_switches = plan.row(y, "p", [P, Device("XIRP", "p", INVERTER_P, "rngb", "rng", "vdd"),
                               Device("XIBP", "p", INVERTER_P, "rngp", "rngb", "vdd"), P])
plan.finish()
x_iin, x_f0, x_f1, x_vss = (plan.trunk_x(net) for net in ("iin", "f0", "f1", "vss"))
low = {net: min(ys) for net, ys in plan.trunks.items()}
high = {net: max(ys) for net, ys in plan.trunks.items()}

# RESISTOR ARRAY
# One row of equal segments: a dummy, range 0, a dummy, a dummy, range 1, a dummy. Out enters
# each serpentine at the top of its first segment and the summing side leaves at the bottom of
# its last, so out stays above the array and f0 and f1 below it. The dummies' heads sit on a
# vss ring around the array, which LVS drops as shorted devices.
L = SEGMENT["l"]
count = RANGE0 + RANGE1 + 4
x_right = plan.trunk_x(TRUNKS[-1]) - 4.4
x0 = x_right - (count - 1) * SEGMENT_PITCH - SEGMENT["w"]
xs = [x0 + k * SEGMENT_PITCH for k in range(count)]
for x in xs:
    pcell("rhigh", x, 0.0, w=SEGMENT["w"], l=L, b=0)
dummies = [0, RANGE0 + 1, RANGE0 + 2, count - 1]
paths = {"f0": list(range(1, RANGE0 + 1)), "f1": list(range(RANGE0 + 3, count - 1))}

# vss ring, with a substrate tie at each side
ring = (x0 - 2.0, -1.9, x_right + 2.0, L + 1.9)
rect("Metal1", ring[0], ring[1], ring[2], ring[1] + 0.5)
rect("Metal1", ring[0], ring[3] - 0.5, ring[2], ring[3])
rect("Metal1", ring[0], ring[1], ring[0] + 1.0, ring[3])
rect("Metal1", ring[2] - 1.0, ring[1], ring[2], ring[3])
for tx in (ring[0], ring[2] - 1.0):
    pcell("ptap1", tx, L / 2 - 0.5, w=1, l=1)
for k in dummies:
    rect("Metal1", xs[k] + 0.4, ring[1], xs[k] + 1.6, -0.15)
    rect("Metal1", xs[k] + 0.4, L + 0.15, xs[k] + 1.6, ring[3])

# ring to the vss trunk, under the switch rows' trunks
rect("Metal1", ring[2], ring[1], x_vss + 0.2, ring[1] + 0.5)
stack(x_vss, ring[1] + 0.25, 1, 5)
rect("Metal5", x_vss - 0.145, ring[1] + 0.25, x_vss + 0.145, low["vss"])

# serpentines: joints alternate bottom and top, the first at the bottom
for net, segments in paths.items():
    for n, (a, b) in enumerate(zip(segments, segments[1:])):
        if n % 2 == 0:
            rect("Metal1", xs[a] + 0.02, -0.9, xs[b] + 1.98, -0.15)
        else:
            rect("Metal1", xs[a] + 0.02, L + 0.15, xs[b] + 1.98, L + 0.9)

# heads: out at the top of each first segment, the summing side at the bottom of each last
for k, sign, y_head in [(paths["f0"][0], 1, L), (paths["f1"][0], 1, L),
                        (paths["f0"][-1], -1, 0.0), (paths["f1"][-1], -1, 0.0)]:
    xc, yv = xs[k] + 1.0, y_head + sign * 0.7
    rect("Metal1", xc - 0.6, y_head + sign * 0.15, xc + 0.6, y_head + sign * 1.0)
    for dx in (-0.3, 0.3):
        via(1, xc + dx, yv)
    rect("Metal2", xc - 0.6, yv - 0.25, xc + 0.6, yv + 0.25)

# SUMMING SIDE, BELOW THE ARRAY
# f1 on Metal3 at y = -4 to its trunk, f0 on Metal3 at y = -6 to its trunk and to the left edge
y_f1, y_f0 = -4.0, -6.0
# the capacitor row's places, which f0's route must pass on the left
y_cap = max(L + 4.5, y_switches + 3.0)
x_cf1 = x_f1 - 2.0
x_cf0b = x_cf1 - CAP_GAP - CF0_SIDE
x_cf0a = x_cf0b - CAP_GAP - CF0_SIDE
x_f0_left = min(x0 - 8.0, x_cf0a - 4.2)
for net, y_line, x_from, x_trunk in (("f1", y_f1, xs[paths["f1"][-1]] + 1.0, x_f1),
                                     ("f0", y_f0, x_f0_left, x_f0)):
    xc = xs[paths[net][-1]] + 1.0
    rect("Metal2", xc - 0.25, y_line, xc + 0.25, -0.45)
    stack(xc, y_line, 2, 3)
    rect("Metal3", x_from - 0.2, y_line - 0.2, x_trunk + 0.2, y_line + 0.2)
    stack(x_trunk, y_line, 3, 5)
    rect("Metal5", x_trunk - 0.145, y_line, x_trunk + 0.145, low[net])

# CAPACITORS
# One row above the array and the switches: Cf0A, Cf0B, Cf1. Bottom plates (Metal5, out) are
# joined in the gaps near their lower edge; the top plates (TopMetal1) take f0 from the left
# edge and f1 from its trunk below Cf1.
for x, side in ((x_cf0a, CF0_SIDE), (x_cf0b, CF0_SIDE), (x_cf1, CF1_SIDE)):
    pcell("cmim", x, y_cap, w=side, l=side)
for x in (x_cf0b, x_cf1):
    rect("Metal5", x - CAP_GAP - 0.1, y_cap + 1.0, x + 0.1, y_cap + 6.0)

# f0 to the top plates: up the left edge, into Cf0A, bridged to Cf0B
y_tab = y_cap + CF0_SIDE / 2
rect("Metal3", x_f0_left - 0.2, y_f0 - 0.2, x_f0_left + 0.2, y_tab)
stack(x_f0_left, y_tab, 3, 5)
top_via(x_f0_left, y_tab)
rect("TopMetal1", x_f0_left, y_tab - 0.82, x_cf0a + 3.0, y_tab + 0.82)
rect("TopMetal1", x_cf0b - CAP_GAP - 2.0, y_tab - 1.5, x_cf0b + 2.0, y_tab + 1.5)

# f1 to its top plate: its trunk up past the switch rows
y_via = y_cap - 2.5
rect("Metal5", x_f1 - 0.145, high["f1"], x_f1 + 0.145, y_via)
top_via(x_f1, y_via)
rect("TopMetal1", x_f1 - 0.82, y_via, x_f1 + 0.82, y_cap + 2.0)

# OUT, ABOVE THE ARRAY
# Metal2 over the ring, then a Metal5 band up into Cf0A's bottom plate.
y_band = L + 2.9
for k in (paths["f0"][0], paths["f1"][0]):
    xc = xs[k] + 1.0
    rect("Metal2", xc - 0.25, L + 0.45, xc + 0.25, y_band)
    stack(xc, y_band, 2, 5)
x_band = (xs[paths["f0"][0]] + 0.5, xs[paths["f1"][0]] + 1.5)
rect("Metal5", x_band[0], y_band - 0.3, x_band[1], y_cap)

# ports
label("label5", "out", (x_band[0] + x_band[1]) / 2, y_band)
write("feedback")
