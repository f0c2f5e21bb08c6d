# Draws calsw from the kit's SG13_dev PCells into build/gds/calsw.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wiring import GAP, Device, Narrow, Plan, Tap, start, write  # noqa: E402

# device sizes (um), as in the schematic
S1_N = dict(w=2, l=0.13, ng=1)      # XS1N, XS5N
S1_P = dict(w=1, l=0.13, ng=1)      # XS1P, XS5P
S2 = dict(w=0.5, l=0.13, ng=1)      # XS2N, XS2P
S3_N = dict(w=10, l=0.13, ng=2)     # XS3N, two fingers
S3_P = dict(w=2, l=0.13, ng=1)      # XS3P
S4 = dict(w=1, l=0.13, ng=1)        # XS4N, XS4P
INV_P = dict(w=0.6, l=0.13, ng=1)   # inverters
INV_N = dict(w=0.3, l=0.13, ng=1)
RST_P = dict(w=1.2, l=0.13, ng=1)   # XIRP, XISP, XN4P1, XN4P2
RST_N = dict(w=0.6, l=0.13, ng=1)   # XIRN, XISN
NOR3_P = dict(w=1.8, l=0.13, ng=1)  # XN2P1, XN2P2, XN2P3
DELAY_P = dict(w=0.3, l=2, ng=1)    # XD..P
DELAY_N = dict(w=0.15, l=2, ng=1)   # XD..N

PORTS = ["vdd", "vss", "iin", "amp_n", "vref", "out", "cal", "fol", "rst"]
# the summing node and the inverting input kept a blank track and trunk away from their neighbours
QUIET = {"iin", "amp_n"}
# trunk order, leftwards from the rows: the switched nets first, then the gate lines and the logic's
# inputs
TRUNKS = ["vdd", "vss", "iin", "amp_n", "vref", "out", "calb", "calp", "e2", "e2b", "e4", "e4b", "rstp", "rstb",
          "cal", "fol", "rst"]
# the logic's own nets between its two rows, each on a short trunk of its own just left of its
# leftmost terminal: through the trunks on the left they carried 50 fF, and the delay lines
# slowed tenfold
LOCAL = ["folb", "e2d", "e4d", "d41", "d42", "d21", "d22"]


class LocalPlan(Plan):
    """A plan whose nets in local run on short trunks at given places among the rows, their tracks
    drawn on to them; they come last in the order, so they move no trunk on the left."""

    def __init__(self, trunks, quiet, ports, local):
        super().__init__(list(trunks) + list(local), quiet, ports)
        self.local = {net: None for net in local}

    def trunk_x(self, net):
        return self.local[net] if net in self.local else super().trunk_x(net)

    def place(self, rows):
        """Each local trunk 0.6 um left of its net's leftmost terminal in the given rows (each a
        list of items from x = 0), drawn first into a scratch layout; 0.7 um apart at least."""
        lefts = {}
        start("scratch")
        for items in rows:
            x = 0.0
            for item in items:
                for net, tx, _ in item.draw(x, 0.0):
                    if net in self.local:
                        lefts[net] = min(lefts.get(net, tx), tx)
                x += item.extent + GAP
        last = None
        for net in sorted(lefts, key=lefts.get, reverse=True):
            self.local[net] = lefts[net] - 0.6 if last is None else min(lefts[net] - 0.6, last - 0.7)
            last = self.local[net]
        assert set(lefts) == set(self.local) and last > -2.4, f"local trunks {self.local}"


N, P = Tap("n"), Tap("p")

# gate logic, NMOS and PMOS rows in the same order: the cal and rst inverters, the e2 delay line,
# the fol inverter with the S4 enable, the e4 delay line, the S2 enable; each delay line ends
# beside the enable that takes its output
logic_n = [N, Device("XICN", "n", INV_N, "calb", "cal", "vss"), Device("XIDN", "n", INV_N, "calp", "calb", "vss"),
           Device("XIRN", "n", RST_N, "rstb", "rst", "vss"), Device("XISN", "n", RST_N, "rstp", "rstb", "vss"), N,
           Narrow("XD21N", "n", DELAY_N, "d21", "e2b", "vss"), Narrow("XD22N", "n", DELAY_N, "d22", "d21", "vss"),
           Narrow("XD23N", "n", DELAY_N, "e2d", "d22", "vss"), N,
           Device("XIFN", "n", INV_N, "folb", "fol", "vss"), Device("XN4N1", "n", INV_N, "e4", "folb", "vss"),
           Device("XN4N2", "n", INV_N, "e4", "e2d", "vss"), Device("XE4N", "n", INV_N, "e4b", "e4", "vss"), N,
           Narrow("XD41N", "n", DELAY_N, "d41", "e4b", "vss"), Narrow("XD42N", "n", DELAY_N, "d42", "d41", "vss"),
           Narrow("XD43N", "n", DELAY_N, "e4d", "d42", "vss"), N,
           Device("XN2N1", "n", INV_N, "e2", "fol", "vss"), Device("XN2N2", "n", INV_N, "e2", "calb", "vss"),
           Device("XN2N3", "n", INV_N, "e2", "e4d", "vss"), Device("XE2N", "n", INV_N, "e2b", "e2", "vss"), N]
logic_p = [P, Device("XICP", "p", INV_P, "calb", "cal", "vdd"), Device("XIDP", "p", INV_P, "calp", "calb", "vdd"),
           Device("XIRP", "p", RST_P, "rstb", "rst", "vdd"), Device("XISP", "p", RST_P, "rstp", "rstb", "vdd"), P,
           Device("XD21P", "p", DELAY_P, "d21", "e2b", "vdd"), Device("XD22P", "p", DELAY_P, "d22", "d21", "vdd"),
           Device("XD23P", "p", DELAY_P, "e2d", "d22", "vdd"), P,
           Device("XIFP", "p", INV_P, "folb", "fol", "vdd"), Device("XN4P1", "p", RST_P, "n4", "folb", "vdd"),
           Device("XN4P2", "p", RST_P, "e4", "e2d", "n4"), Device("XE4P", "p", INV_P, "e4b", "e4", "vdd"), P,
           Device("XD41P", "p", DELAY_P, "d41", "e4b", "vdd"), Device("XD42P", "p", DELAY_P, "d42", "d41", "vdd"),
           Device("XD43P", "p", DELAY_P, "e4d", "d42", "vdd"), P,
           Device("XN2P1", "p", NOR3_P, "n2a", "fol", "vdd"), Device("XN2P2", "p", NOR3_P, "n2b", "calb", "n2a"),
           Device("XN2P3", "p", NOR3_P, "e2", "e4d", "n2b"), Device("XE2P", "p", INV_P, "e2b", "e2", "vdd"), P]

plan = LocalPlan(TRUNKS, QUIET, PORTS, LOCAL)
plan.place([logic_n, logic_p])
start("calsw")
row = plan.row

# first two rows: S1 and S5 nearest the iin trunk, then S2
y = row(0.0, "n", [N, Device("XS1N", "n", S1_N, "iin", "calb", "amp_n"), Device("XS5N", "n", S1_N, "iin", "calp", "vref"), N,
                   Device("XS2N", "n", S2, "amp_n", "e2", "vref"), N])
y = row(y, "p", [P, Device("XS1P", "p", S1_P, "iin", "calp", "amp_n"), Device("XS5P", "p", S1_P, "iin", "calb", "vref"), P,
                 Device("XS2P", "p", S2, "amp_n", "e2b", "vref"), P])

# next two rows: S4 and S3 nearest the out trunk
y = row(y, "n", [N, Device("XS4N", "n", S4, "out", "e4", "amp_n"), Device("XS3N", "n", S3_N, "out", "rstp", "vref"), N])
y = row(y, "p", [P, Device("XS4P", "p", S4, "out", "e4b", "amp_n"), Device("XS3P", "p", S3_P, "out", "rstb", "vref"), P])

# gate logic above, away from iin and amp_n
y = row(y + 1.0, "n", logic_n)
y = row(y, "p", logic_p)

plan.finish()
write("calsw")
