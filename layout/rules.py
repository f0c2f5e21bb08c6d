# Measures LU.b and the wide-line spacing rules of SG13G2 on one GDS cell; exits non-zero on a violation.
#   $PYTHON_EXE layout/rules.py FILE.gds [CELL]
# Exit 0: every rule met. 1: a violation. 2: the check could not run (no file, no cell, a layer
# missing from the kit's deck or from the layout).
import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

# layers the measures need: every one must be in the kit's deck, the first three in the layout
NEEDED = ["activ_drw", "psd_drw", "metal1_drw"]
OPTIONAL = ["nwell_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw"]

TIE_REACH = 20.0  # LU.b
# wide-line spacing: (rule, layers, wider than, run above, least space), all in um
WIDE = [("M1.e", ["metal1_drw"], 0.3, 1.0, 0.22),
        ("M1.f", ["metal1_drw"], 10.0, 10.0, 0.6),
        ("Mn.e", ["metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"], 0.39, 1.0, 0.24),
        ("Mn.f", ["metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"], 10.0, 10.0, 0.6),
        ("TM2.bR", ["topmetal2_drw"], 5.0, 50.0, 5.0)]


def fail(text):
    print(f"rules: cannot run: {text}")
    sys.exit(2)


def kit_layers():
    """{name: (layer, datatype)} from the kit's DRC deck."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), DECK)
    if not os.path.isfile(path):
        fail(f"the kit's layer deck {path} is missing (PDK_ROOT)")
    text = open(path).read()
    found = {name: (int(a), int(b)) for name, a, b in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    for name in NEEDED + OPTIONAL:
        if name not in found:
            fail(f"the kit's deck defines no layer {name}")
    return found


def where(shapes, dbu, limit=3):
    boxes = [one.bbox() for one in shapes.each()][:limit]
    return ", ".join(f"({b.center().x * dbu:.2f}, {b.center().y * dbu:.2f})" for b in boxes)


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py FILE.gds [CELL]")
    path = sys.argv[1]
    if not os.path.isfile(path):
        fail(f"no file {path}")
    numbers = kit_layers()
    layout = db.Layout()
    layout.read(path)
    if len(sys.argv) == 3:
        if not layout.has_cell(sys.argv[2]):
            fail(f"{path} has no cell {sys.argv[2]}")
        cell = layout.cell(sys.argv[2])
    elif len(layout.top_cells()) == 1:
        cell = layout.top_cells()[0]
    else:
        fail(f"{path} has several top cells: name one")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*numbers[name])
        found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found.merge()
        return found

    shapes = {name: region(name) for name in NEEDED + OPTIONAL}
    for name in NEEDED:
        if shapes[name].is_empty():
            fail(f"layer {name} {numbers[name][0]}/{numbers[name][1]} is missing from {cell.name}")
    for name in OPTIONAL:
        if shapes[name].is_empty():
            print(f"note: {name} {numbers[name][0]}/{numbers[name][1]} has no shapes here")

    um = lambda value: int(round(value / dbu))
    bad = 0

    # LU.b: every part of an N+ active outside NWell within reach of a substrate tie
    outside = shapes["activ_drw"] - shapes["nwell_drw"]
    nplus, ties = outside - shapes["psd_drw"], outside & shapes["psd_drw"]
    reach = ties.dup()
    for _ in range(int(TIE_REACH / 0.5)):
        reach = reach.sized(um(0.5), 2)  # octagon steps that approach a circle
    beyond = nplus - reach
    if ties.is_empty() and not nplus.is_empty():
        beyond = nplus
    line = f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties"
    if beyond.is_empty():
        print(f"{line}: met")
    else:
        bad += beyond.count()
        print(f"{line}: {beyond.count()} parts beyond {TIE_REACH} um, at {where(beyond, dbu)}")

    # wide-line spacing: any line beside the part of a line wider than the limit
    for rule, names, wider, run, space in WIDE:
        for name in names:
            metal = shapes[name]
            if metal.is_empty():
                continue
            wide = metal.sized(-um(wider / 2)).sized(um(wider / 2))
            found = metal.separation_check(wide, um(space), False, db.Metrics.Euclidian, None, um(run) + 1, None)
            if found.is_empty():
                print(f"{rule} {name}: {space} um beside lines wider than {wider} um over runs above {run} um: met")
            else:
                bad += found.count()
                print(f"{rule} {name}: {found.count()} spaces under {space} um at {where(found, dbu)}")

    print(f"rules: {'PASS' if not bad else f'FAIL, {bad} violations'} on {cell.name} in {path}")
    sys.exit(1 if bad else 0)


main()
