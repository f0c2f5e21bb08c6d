# Prints from the analog top's flat extraction its size, the stray across Rf0 and Rf1 and the couplings from the search's lines; exits 1 if a limit is not met.
#   $PYTHON_EXE layout/couplings.py [build/extracted/astartrim_analog.spice] [build/gds/astartrim_analog.gds]
# Each coupling is split into the part inside the blocks (from their own extractions in
# build/extracted, mapped through spice/astartrim_analog.spice) and the part the top's wiring adds.
import collections
import os
import re
import sys

TOP = "astartrim_analog"
SEARCH = ["cal", "fol", "rst", "lclk", "t5", "t4", "t3", "t2", "t1", "t0", "q", "rng", "clear"]
# the flat extraction names a block's inner net x1/n as x1_n
GUARDED = [("iin", 1), ("amp_n", 1), ("xota_x", 1), ("xota_d", 1), ("vbd", 4), ("vbp", 4)]
STRAY = 50  # fF across each feedback resistor
# each range's two sides of its resistor: the summing side (iin, amp_n through S1, the range's
# own f through its switch) and the out side (out, the other f through its capacitor)
RANGES = {"Rf0": (["iin", "amp_n", "xfb_f0"], ["out", "xfb_f1"]),
          "Rf1": (["iin", "amp_n", "xfb_f1"], ["out", "xfb_f0"])}

root = os.environ.get("ROOT", ".")
extraction = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "extracted", f"{TOP}.spice")
gds = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "build", "gds", f"{TOP}.gds")


def capacitors(path, rename=lambda net: net):
    """{(a, b): farads}, both orders, from the C lines of one extraction."""
    found = collections.Counter()
    for line in open(path):
        if line[:1].upper() != "C":
            continue
        _, a, b, value = line.split()[:4]
        a, b = rename(a), rename(b)
        found[a, b] += float(value)
        found[b, a] += float(value)
    return found


def ports(path, cell):
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    sys.exit(f"couplings: no .subckt {cell} in {path}")


flat = capacitors(extraction)
if not flat:
    sys.exit(f"couplings: no capacitor in {extraction}")
nets = {net for pair in flat for net in pair}
missing = [net for net in ["out"] + SEARCH + [n for n, _ in GUARDED] + RANGES["Rf0"][0] + RANGES["Rf0"][1] if net not in nets]
if missing:
    sys.exit(f"couplings: no capacitor on {', '.join(missing)} in {extraction}")

# the blocks' own couplings, on the top's net names
inside = collections.Counter()
schematic = os.path.join(root, "spice", f"{TOP}.spice")
for line in open(schematic):
    words = line.split()
    if not words or words[0][0].lower() != "x":
        continue
    instance, connected, cell = words[0], words[1:-1], words[-1]
    path = os.path.join(root, "build", "extracted", f"{cell}.spice")
    if not os.path.exists(path):
        sys.exit(f"couplings: no extraction {path} of {cell} (signoff extract signoff/{cell}.toml {cell})")
    mapping = dict(zip(ports(path, cell), connected))
    inside.update(capacitors(path, lambda net: mapping.get(net, f"{instance}_{net}")))


def fF(farads):
    return f"{farads * 1e15:7.2f} fF"


# SIZE
try:
    import klayout.db as db
except ImportError:
    import pya as db
layout = db.Layout()
layout.read(gds)
box = layout.cell(TOP).dbbox()
print(f"{TOP}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():,.0f} um2, "
      f"aspect ratio {max(box.width(), box.height()) / min(box.width(), box.height()):.2f} (bounding box of {gds})")

# STRAY ACROSS RF
held = True
for resistor, (summing, driven) in RANGES.items():
    print(f"\nstray across {resistor}: summing side {', '.join(summing)}; out side {', '.join(driven)}")
    total = 0.0
    for a in driven:
        for b in summing:
            total += flat[a, b]
            print(f"  {a:8} to {b:8} {fF(flat[a, b])}  (inside the blocks {fF(inside[a, b])})")
    met = total <= STRAY * 1e-15
    held &= met
    print(f"  {'all':20} {fF(total)}  (at most {STRAY} fF: {'met' if met else 'NOT MET'})")

# SEARCH LINES
# the figure each limit reads: the whole top's coupling for the first four, the part the top's wiring
# adds for vbd and vbp
figure = {(net, line): flat[net, line] - (inside[net, line] if limit == 4 else 0.0)
          for net, limit in GUARDED for line in SEARCH}
print("\ncoupling from each search line (fF): into iin, amp_n, x and d the whole top's (at most 1 fF in all),"
      "\ninto vbd and vbp the top's wiring's (at most 4 fF)")
print("  " + f"{'line':6}" + "".join(f"{net:>9}" for net, _ in GUARDED))
for line in SEARCH:
    print("  " + f"{line:6}" + "".join(f"{figure[net, line] * 1e15:9.2f}" for net, _ in GUARDED))
print(f"  {'limit':6}" + "".join(f"{limit:9.2f}" for _, limit in GUARDED))

print("\nlargest coupling from a search line: whole top | inside the blocks | the top's wiring (limit)")
for net, limit in GUARDED:
    line = max(SEARCH, key=lambda s: flat[net, s])
    added = max(SEARCH, key=lambda s: flat[net, s] - inside[net, s])
    extra = flat[net, added] - inside[net, added]
    met = all(figure[net, s] <= limit * 1e-15 for s in SEARCH)
    held &= met
    print(f"  {net:7} from {line:5} {fF(flat[net, line])} | {fF(inside[net, line])} | "
          f"largest added {fF(extra)} from {added:5} (at most {limit} fF {'of wiring' if limit == 4 else 'in all'}: "
          f"{'met' if met else 'NOT MET'})")
print(f"\ncouplings: {'every limit met' if held else 'a limit is not met'}")
sys.exit(0 if held else 1)
