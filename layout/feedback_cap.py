import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401 (registers SG13_dev)

OUTPUT = os.path.join(HERE, "..", "build", "gds", "feedback_cap.gds")

# unit and array (um)
SIDE = 3.6
SKIRT = 0.6
PLATE_INSET = 0.54
COLUMNS, ROWS = 4, 5

# 0.5 um between the top and vss Metal5, about twice Mn.e, halves their sidewall coupling
PITCH = 5.3

# dummy ties, vias and straps
TIE_GAP = 0.6
TIE_CUT = 0.42
TIE_REACH = TIE_GAP + TIE_CUT + 0.1
TIE_WIDTH = 1.64
SUM_WIDTH = 2.0
SUM_CUT = 0.9
DROP_CUT = 0.19
BRIDGE = 0.5

LAYERS = {
    "Metal4": (50, 0), "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
}

layout = db.Layout()
layout.dbu = 0.001
block = layout.create_cell("feedback_cap")
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE:g}u", "l": f"{SIDE:g}u"})


def rect(name, x1, y1, x2, y2):
    block.shapes(layers[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def text(name, label, x, y):
    block.shapes(layers[name]).insert(db.DText(label, db.DTrans(x, y)))


def corner(column, row):
    return column * PITCH, row * PITCH


def centre(column, row):
    x, y = corner(column, row)
    return x + SIDE / 2, y + SIDE / 2


# grid of units: the active array in the middle, one ring of dummies around it
LAST_COLUMN, LAST_ROW = COLUMNS + 1, ROWS + 1
ACTIVE = [(c, r) for r in range(1, ROWS + 1) for c in range(1, COLUMNS + 1)]
DUMMY = [(c, r) for r in range(LAST_ROW + 1) for c in range(LAST_COLUMN + 1) if (c, r) not in ACTIVE]
for column, row in ACTIVE + DUMMY:
    block.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*corner(column, row))))

# outer edge of the dummy ring, past the tie vias
LEFT = BOTTOM = -TIE_REACH
RIGHT = LAST_COLUMN * PITCH + SIDE + TIE_REACH
TOP = LAST_ROW * PITCH + SIDE + TIE_REACH


# Metal5 of net top inside the array sits under the fringe of every sum plate and adds to Cf,
# so the units are bridged only at the outer edges of each column (a full fill cost about 0.4 fF).
def active_bottom_plate():
    for column, row in ACTIVE:
        if row < ROWS:
            x, y = corner(column, row)
            for edge in (x - SKIRT, x + SIDE + SKIRT - BRIDGE):
                rect("Metal5", edge, y + SIDE + SKIRT, edge + BRIDGE, y + PITCH - SKIRT)

    # columns linked along the bottom row
    y = centre(1, 1)[1]
    for column in range(1, COLUMNS):
        x = corner(column, 1)[0] + SIDE + SKIRT
        rect("Metal5", x, y - 1.0, corner(column + 1, 1)[0] - SKIRT, y + 1.0)


# top leaves on Metal4 under the bottom dummies
def top_exit():
    middle = COLUMNS // 2
    left = corner(middle, 1)[0] + SIDE + SKIRT
    right = corner(middle + 1, 1)[0] - SKIRT
    x = (left + right) / 2
    y = corner(middle, 1)[1] - SKIRT + 0.25
    for via_x in (left - 0.25, right + 0.25):
        cut("Via4", via_x, y, DROP_CUT)
    rect("Metal4", left - 0.4, y + DROP_CUT / 2 + 0.05, right + 0.4, BOTTOM - 1.0)
    text("Metal4.text", "top", x, BOTTOM - 0.5)


def dummy_ring():
    inner_low, inner_high = SIDE + SKIRT, LAST_ROW * PITCH - SKIRT
    inner_left, inner_right = SIDE + SKIRT, LAST_COLUMN * PITCH - SKIRT
    rect("Metal5", LEFT, BOTTOM, RIGHT, inner_low)
    rect("Metal5", LEFT, inner_high, RIGHT, TOP)
    rect("Metal5", LEFT, BOTTOM, inner_left, TOP)
    rect("Metal5", inner_right, BOTTOM, RIGHT, TOP)
    text("Metal5.text", "vss", LEFT + 0.3, centre(0, LAST_ROW // 2)[1])


# dummy top plate to its own Metal5, on the outer side
def tie(column, row):
    x, y = centre(column, row)
    half = SIDE / 2
    if column in (0, LAST_COLUMN):
        side = -1 if column == 0 else 1
        via_x = x + side * (half + TIE_GAP + TIE_CUT / 2)
        cut("TopVia1", via_x, y, TIE_CUT)
        rect("TopMetal1", x + side * (half - PLATE_INSET - 0.1), y - TIE_WIDTH / 2,
             via_x + side * (TIE_CUT / 2 + 0.42), y + TIE_WIDTH / 2)
    else:
        side = -1 if row == 0 else 1
        via_y = y + side * (half + TIE_GAP + TIE_CUT / 2)
        cut("TopVia1", x, via_y, TIE_CUT)
        rect("TopMetal1", x - TIE_WIDTH / 2, y + side * (half - PLATE_INSET - 0.1),
             x + TIE_WIDTH / 2, via_y + side * (TIE_CUT / 2 + 0.42))


# The plates are joined on TopMetal2 because any sum to top coupling adds straight to Cf, and
# a TopMetal2 line couples less to the bottom plates than TopMetal1 straps (5.1 against 7.5 fF over the array).
def summing_node():
    bar = TOP + 1.0 + SUM_WIDTH / 2
    low = centre(1, 1)[1] - SUM_CUT / 2 - 0.5
    for column, row in ACTIVE:
        cut("TopVia2", *centre(column, row), SUM_CUT)

    # one line up each column, joined beyond the top dummies
    for column in range(1, COLUMNS + 1):
        x = centre(column, 1)[0]
        rect("TopMetal2", x - SUM_WIDTH / 2, low, x + SUM_WIDTH / 2, bar)
    left, right = centre(1, 1)[0] - SUM_WIDTH / 2, centre(COLUMNS, 1)[0] + SUM_WIDTH / 2
    rect("TopMetal2", left, bar - SUM_WIDTH / 2, right, bar + SUM_WIDTH / 2)
    text("TopMetal2.text", "sum", (left + right) / 2, bar)


active_bottom_plate()
top_exit()
dummy_ring()
for column, row in DUMMY:
    tie(column, row)
summing_node()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
