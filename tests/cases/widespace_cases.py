import pya

# Cases for layout/widespace.py, one cell each, written to the GDS that -rd out names.
# Sizes in um against the kit's values: M1.e 0.22 um beside Metal1 wider than 0.3 um, Mn.e
# 0.24 um beside Metaln wider than 0.39 um, both over a run of more than 1 um; Mn.f 0.6 um
# beside Metaln wider than 10 um over more than 10 um; TM2.bR 5 um beside TopMetal2 wider than
# 5 um over more than 50 um.

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal4": (50, 0), "TopMetal2": (134, 0)}

CASES = {
    # two 0.4 um Metal2 lines 4 um long, 0.235 um apart: one M2.e at (2, 0.5175)
    "m2_near": [("Metal2", 0, 0, 4, 0.4), ("Metal2", 0, 0.635, 4, 1.035)],
    # the same lines at 0.24 um
    "m2_at_rule": [("Metal2", 0, 0, 4, 0.4), ("Metal2", 0, 0.64, 4, 1.04)],
    # 0.38 um lines, neither wide, 0.22 um apart
    "m2_narrow": [("Metal2", 0, 0, 4, 0.38), ("Metal2", 0, 0.6, 4, 0.98)],
    # one wide line beside a 0.2 um line, 0.23 um apart: one M2.e
    "m2_one_wide": [("Metal2", 0, 0, 4, 0.4), ("Metal2", 0, 0.63, 4, 0.83)],
    # wide lines 0.235 um apart over a run of 1 um only
    "m2_short_run": [("Metal2", 0, 0, 4, 0.4), ("Metal2", 3, 0.635, 7, 1.035)],
    # a wide line with a line above that steps from 0.235 um (left) to 0.23 um (right) away,
    # and the mirror of it: both report 0.23 um
    "m2_step_right": [("Metal2", 0, 0, 6, 0.4), ("Metal2", 0, 0.635, 3, 1.035), ("Metal2", 3, 0.63, 6, 1.035)],
    "m2_step_left": [("Metal2", 0, 0, 6, 0.4), ("Metal2", 0, 0.63, 3, 1.035), ("Metal2", 3, 0.635, 6, 1.035)],
    # 0.32 um Metal1 lines 0.215 um apart: one M1.e
    "m1_near": [("Metal1", 0, 0, 4, 0.32), ("Metal1", 0, 0.535, 4, 0.855)],
    # a 12 um Metal4 plate 20 um long and a 0.5 um line 0.5 um beside it: one M4.f
    "m4_plate": [("Metal4", 0, 0, 20, 12), ("Metal4", 0, 12.5, 20, 13)],
    # two 8 um TopMetal2 tracks 60 um long, 4 um apart: one TM2.bR at (30, 10)
    "tm2_tracks": [("TopMetal2", 0, 0, 60, 8), ("TopMetal2", 0, 12, 60, 20)],
    # the same tracks side by side over 50 um only
    "tm2_short_run": [("TopMetal2", 0, 0, 60, 8), ("TopMetal2", 10, 12, 70, 20)],
    # no metal at all
    "empty": [],
}

layout = pya.Layout()
layout.dbu = 0.001
for name, boxes in CASES.items():
    cell = layout.create_cell(name)
    if not boxes:
        cell.shapes(layout.layer(1, 0)).insert(pya.DBox(0, 0, 1, 1))
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))
layout.write(out)
