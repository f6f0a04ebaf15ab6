import json
import os
import sys

import pya

# WIDE-LINE SPACING
# The kit's rules for the space beside a wide metal line: M1.e and M1.f, Mn.e and Mn.f on
# Metal2 to Metal5, and TM2.bR. The kit's KLayout deck measures each as a separation between a
# metal and its own wide part, and with KLayout's default shielding that finds nothing between
# two separate lines. This check measures the same separation unshielded, with the values that
# the kit's technology file gives. It fails on any violation, and when the GDS, the cell, the
# technology file or one of its values is missing. The kit leaves the TopMetal2 of inductors
# out of TM2.bR; no block here draws one, so this check takes all TopMetal2.
#
# klayout -b -r layout/widespace.py -rd gds=FILE -rd cell=NAME [-rd tech=FILE]
# Prints one line a violation, 'widespace: CELL: RULE space S um at (X, Y)', and a last line
# 'widespace: CELL: N violations of R rules'.

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
# rule, metal, key of the space in the technology file (its width and run are KEY_w, KEY_cr)
RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
RULES += [(f"M{n}.{kind}", f"Metal{n}", f"Mn_{kind}") for n in range(2, 6) for kind in "ef"]
RULES += [("TM2.bR", "TopMetal2", "TM2_bR")]
# at most this many places printed a rule
SHOWN = 5


def fail(message):
    print(f"widespace: {message}")
    sys.exit(1)


def setting(name):
    value = globals().get(name)
    if not value:
        fail(f"no {name}: give it with -rd {name}=...")
    return value


def rule_values(path):
    try:
        with open(path) as stream:
            values = json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"cannot read the rule values of {path}: {error}")
    found = {}
    for _, _, key in RULES:
        for name in (key, key + "_w", key + "_cr"):
            value = values.get(name)
            if not isinstance(value, (int, float)) or value <= 0:
                fail(f"{path} gives no positive {name}")
            found[name] = float(value)
    return found


def main():
    gds, cell = setting("gds"), setting("cell")
    kit_klayout = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    tech_file = globals().get("tech") or os.path.join(kit_klayout, "python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
    values = rule_values(tech_file)
    if not os.path.isfile(gds):
        fail(f"no GDS {gds}")
    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    if not layout.has_cell(cell):
        fail(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    dbu = layout.dbu

    def units(microns):
        return int(round(microns / dbu))

    metals = {}
    for name, (number, datatype) in METALS.items():
        metals[name] = pya.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
    if all(region.is_empty() for region in metals.values()):
        fail(f"{cell} in {gds} has no metal")

    total = 0
    for rule, metal, key in RULES:
        space, width, run = values[key], values[key + "_w"], values[key + "_cr"]
        lines = metals[metal]
        half = units(width / 2.0)
        wide = lines.sized(-half).sized(half)
        # as in the kit's deck: a parallel run of more than the rule's, beside a line wider than its width
        pairs = lines.separation_check(wide, units(space), False, pya.Region.Euclidian, None,
                                       units(run + 0.001), None, False)
        # A place is found from both sides when both lines are wide: the pairs' areas are merged,
        # and each area keeps the least space of its pairs.
        places = []
        for area in pairs.polygons().merged().each():
            inside = [pair.distance() for pair in pairs.each() if area.touches(pair.polygon(0))]
            centre = area.bbox().to_dtype(dbu).center()
            places.append((round(centre.x, 4), round(centre.y, 4), round(min(inside) * dbu, 3)))
        places.sort()
        for x, y, distance in places[:SHOWN]:
            print(f"widespace: {cell}: {rule} space {distance:g} um at ({x:g}, {y:g}), needs {space:g} um")
        if len(places) > SHOWN:
            print(f"widespace: {cell}: {rule} and {len(places) - SHOWN} more")
        total += len(places)
    print(f"widespace: {cell}: {total} violations of {len(RULES)} rules")
    sys.exit(1 if total else 0)


main()
