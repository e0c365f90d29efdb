import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# a 2 um substrate tie whose corner sits at the origin
TIE = [(ACTIV, (-2, -2, 0, 0)), (PSD, (-2.5, -2.5, 0.5, 0.5))]


def nplus_corner(x, y):
    return [(ACTIV, (x - 1, y - 1, x, y))]


def pair(layer, width, space, run, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, width, run)),
            (layer, (width + space, 0, width + space + other_width, run))]


def shifted(shapes, dx):
    return [(layer, (left + dx, bottom, right + dx, top)) for layer, (left, bottom, right, top) in shapes]


def ring(outer, inner):
    polygon = db.DPolygon(db.DBox(-outer, -outer, outer, outer))
    polygon.insert_hole(db.DBox(-inner, -inner, inner, inner))
    return polygon


def ring_tie(inner):
    return [(ACTIV, ring(inner + 2, inner)), (PSD, ring(inner + 2.5, inner - 0.5)),
            (ACTIV, (-1, -1, 1, 1))]


CASES = {
    # latch-up, far N+ corners on the diagonal so that only a Euclidean distance reads right
    "latchup_far": TIE + nplus_corner(15, 20),
    "latchup_near": TIE + nplus_corner(11.4, 15.2),
    "latchup_nwell_nplus": TIE + nplus_corner(11.4, 15.2)
        + [(ACTIV, (29, 0, 30, 1)), (NWELL, (28, -1, 31, 2))],
    "latchup_nwell_pplus": TIE + nplus_corner(15, 20)
        + [(ACTIV, (16, 19, 17, 20)), (PSD, (15.7, 18.7, 17.3, 20.3)), (NWELL, (15.5, 18.5, 17.5, 20.5))],
    "latchup_worst_first": TIE + nplus_corner(10.8, 14.4) + nplus_corner(7.2, 9.6),
    "latchup_worst_last": TIE + nplus_corner(7.2, 9.6) + nplus_corner(10.8, 14.4),
    "latchup_near_tie_first": nplus_corner(0, 0)
        + [(ACTIV, (-19, -10, -18, 10)), (PSD, (-19.5, -10.5, -17.5, 10.5)),
           (ACTIV, (24, -10, 25, 10)), (PSD, (23.5, -10.5, 25.5, 10.5))],
    "latchup_near_tie_last": nplus_corner(0, 0)
        + [(ACTIV, (24, -10, 25, 10)), (PSD, (23.5, -10.5, 25.5, 10.5)),
           (ACTIV, (-19, -10, -18, 10)), (PSD, (-19.5, -10.5, -17.5, 10.5))],
    "latchup_ring_far": ring_tie(20.5),
    "latchup_ring_near": ring_tie(19),
    "latchup_no_tie": nplus_corner(5, 5),

    # wide-line spacing on Metal1
    "metal1_wide_close": pair(METAL1, 0.5, 0.2, 2, other_width=0.2),
    "metal1_wide_apart": pair(METAL1, 0.5, 0.22, 2, other_width=0.2),
    "metal1_narrow": pair(METAL1, 0.3, 0.2, 5),
    "metal1_short_run": pair(METAL1, 0.5, 0.2, 1.0, other_width=0.2),
    "metal1_medium": pair(METAL1, 0.35, 0.21, 2),
    "metal1_stub": [(METAL1, (0, 0, 0.5, 3)), (METAL1, (0.5, 1.0, 3.0, 1.2))],
    "metal1_jog_closer_last": [(METAL1, (0, 0, 0.5, 4)), (METAL1, (0.7, 0, 0.9, 2)), (METAL1, (0.65, 2, 0.9, 4))],
    "metal1_jog_closer_first": [(METAL1, (0, 0, 0.5, 4)), (METAL1, (0.65, 0, 0.9, 2)), (METAL1, (0.7, 2, 0.9, 4))],

    # Metal2 to Metal5
    "metal2_medium": pair(METAL2, 0.35, 0.21, 2),
    "metal2_to_5_close": shifted(pair(METAL2, 0.4, 0.23, 2, other_width=0.2), 0)
        + shifted(pair(METAL3, 0.4, 0.23, 2, other_width=0.2), 10)
        + shifted(pair(METAL4, 0.4, 0.23, 2, other_width=0.2), 20)
        + shifted(pair(METAL5, 0.4, 0.23, 2, other_width=0.2), 30),
    "metal3_huge_close": pair(METAL3, 10.5, 0.5, 12),
    "metal3_huge_apart": pair(METAL3, 10.5, 0.6, 12),
    "metal3_huge_short": [(METAL3, (0, 0, 10.5, 20)), (METAL3, (11, 0, 11.5, 6))],
    "metal3_medium_long": pair(METAL3, 6, 0.5, 20),

    # TopMetal2
    "topmetal2_close": pair(TOPMETAL2, 6, 4, 60),
    "topmetal2_apart": pair(TOPMETAL2, 6, 5, 60),
    "topmetal2_short": pair(TOPMETAL2, 6, 4, 40),
    "topmetal2_narrow": pair(TOPMETAL2, 4.5, 4, 60),
    "topmetal2_inductor": pair(TOPMETAL2, 6, 4, 60) + [(IND, (-5, -5, 21, 65))],

    # both rules in one cell, all kept
    "both_kept": TIE + nplus_corner(11.4, 15.2) + [(METAL1, (40, 0, 40.5, 2)), (METAL1, (40.72, 0, 40.92, 2))],

    # nothing either rule can judge
    "poly_only": [(GATPOLY, (0, 0, 1, 1))],
}


def draw(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, shape in shapes:
        index = layout.layer(*layer)
        if isinstance(shape, tuple):
            shape = db.DBox(*shape)
        top.shapes(index).insert(shape)
    return layout


def main(folder):
    os.makedirs(folder, exist_ok=True)

    for name, shapes in CASES.items():
        draw(shapes).write(os.path.join(folder, name + ".gds"))

    # a layout split over two top cells
    layout = draw(CASES["metal1_wide_apart"])
    layout.create_cell("stray")
    layout.write(os.path.join(folder, "two_tops.gds"))

    # a stream with no cell at all
    layout = db.Layout()
    layout.write(os.path.join(folder, "no_cell.gds"))

    # a stream cut short, and a text file under a GDS name
    with open(os.path.join(folder, "latchup_far.gds"), "rb") as stream:
        data = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(data[:len(data) // 2])
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is no layout\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rule_layouts.py FOLDER", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
