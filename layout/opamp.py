import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401 (registers SG13_dev)

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "opamp.gds")

# unit devices (finger width and length, um)
BIAS_W, BIAS_L = 5.0, 1.0
PAIR_W, PAIR_L = 4.0, 1.0
MIRROR_W, MIRROR_L = 2.0, 0.5
CASCODE_W, CASCODE_L = 4.0, 0.5
FOOT_W, FOOT_L = 2.4, 1.0
PAIR_CASCODE_W, PAIR_CASCODE_L = 4.0, 0.3
STAGE_W, STAGE_L = 4.0, 1.0
RC_W, RC_L = 3.25, 2.0
CC_SIDE = 12.9

# mos pcell: strip centre and gate start from the Activ edge, strip space beyond l, last strip
STRIP = 0.15
GATE = 0.34
SD = 0.38
END = 0.30

GAP = 0.4
WIRE = 0.3
PAD1 = 0.29
PAD = 0.38
CUT = 0.19

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=WIRE):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, upper, x, y):
    for level in range(lower, upper):
        square(f"Via{level}", x, y, CUT)
    for level in range(lower, upper + 1):
        square(f"Metal{level}", x, y, PAD1 if level == 1 else PAD)


def label(text, x, y):
    top.shapes(layer["Metal1.text"]).insert(db.DText(text, db.DTrans(x, y)))


def span(l, ng=1):
    return ng * (l + SD) + END


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


class Device:
    def __init__(self, kind, w, l, ng, x, y):
        self.w, self.l, self.ng, self.x, self.y = w, l, ng, x, y
        self.pitch = l + SD
        self.right = x + span(l, ng)
        self.top = y + w
        pcell(kind, {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": str(ng)}, db.DTrans(x, y))

    def strip(self, i):
        return self.x + STRIP + i * self.pitch

    def gate(self, i):
        left = self.x + GATE + i * self.pitch
        return left, left + self.l

    def edge(self, side):
        return self.top if side > 0 else self.y

    def contact(self, finger, side, count=1):
        """poly run out past the Activ edge on one side, with a row of contacts"""
        edge = self.edge(side)
        left, right = self.gate(finger)
        box("GatPoly", left, edge, right, edge + side * 0.48)
        start = (left + right - count * 0.34 + 0.18) / 2
        for k in range(count):
            box("Cont", start + k * 0.34, edge + side * 0.25, start + k * 0.34 + 0.16, edge + side * 0.41)

    def gates(self, fingers, side):
        """contacts on the gates and a Metal1 bar across them; returns the bar centre"""
        edge = self.edge(side)
        for i in fingers:
            self.contact(i, side, int((self.l + 0.04) / 0.34 + 1e-6))
        box("Metal1", self.gate(min(fingers))[0], edge + side * 0.20, self.gate(max(fingers))[1], edge + side * 0.46)
        return edge + side * 0.33

    def extend(self, i, y):
        x = self.strip(i)
        box("Metal1", x - 0.08, self.edge(1 if y > self.top else -1), x + 0.08, y)

    def tap(self, i, y):
        via(1, 2, self.strip(i), y)

    def bus(self, strips, y, reach=()):
        """Metal2 line over the row joining strips, and out to the x values in reach"""
        for i in strips:
            self.tap(i, y)
        xs = [self.strip(i) for i in strips] + list(reach)
        hwire("Metal2", min(xs), max(xs), y)


def dummy(kind, w, l, x, y, side, rail):
    """gate, source and drain under one Metal1 plate that runs to the rail"""
    device = Device(kind, w, l, 1, x, y)
    device.contact(0, side)

    # the plate stops 0.05 inside the far Activ edge, so a gate bar beyond that edge clears the wide-line space (M1.e)
    box("Metal1", x + 0.07, device.edge(-side) + side * 0.05, device.right - 0.07, rail)
    return device


def ties(kind, x1, x2, y):
    """horizontal tap strip, 1 um tall, under its Metal1 rail"""
    pcell(kind, {"w": "1u", "l": f"{x2 - x1:.2f}u"}, db.DTrans(db.DTrans.R90, x2, y))
    box("Metal1", x1, y, x2, y + 1.0)


# floorplan (um)
LEFT = -5.06
VSS_LOW = 0.0
STAGE_Y = 1.6
MIRROR_Y = 1.6
CASCODE_Y = 6.26
RC_Y = 7.2
# the upper rows follow the height of the rc units
VSS_HIGH = round(RC_Y + RC_W + 0.6, 3)
VDD_LOW = round(VSS_HIGH + 1.9, 3)
PAIR_LOW_Y = round(VSS_HIGH + 3.8, 3)
PAIR_HIGH_Y = round(VSS_HIGH + 9.02, 3)
BIAS_Y = round(VSS_HIGH + 14.8, 3)
VDD_HIGH = round(VSS_HIGH + 20.6, 3)
CC_X, CC_Y = 12.5, round(VSS_HIGH + 0.5, 3)

BIAS_X = -2.76
PAIR_X = 2.76
PAIR_CASCODE_X = -4.0
MIRROR_X = -2.62
CASCODE_X = -3.9
STAGE_X = 16.54
RC_X = 9.84

# vertical Metal3 runs; pd1 and pn1 sit at the two ends of the pair to keep them apart
PD1_X = PAIR_X + GATE + PAIR_L / 2
TAIL_X = PAIR_X + STRIP + (PAIR_L + SD)
INP_X = PAIR_X + GATE + (PAIR_L + SD) + PAIR_L / 2
PN1_X = PAIR_X + GATE + 3 * (PAIR_L + SD) + PAIR_L / 2
VCAS_X = BIAS_X + STRIP + 2 * (BIAS_L + SD)
VRC_X = BIAS_X + STRIP + 10 * (BIAS_L + SD)
OUT_X = CC_X + CC_SIDE + 0.6 + 0.6 + 0.31
D1_X = PAIR_CASCODE_X + STRIP
N1_X = PAIR_CASCODE_X + 1.5 + STRIP
X3_X = -1.3
X4_X = 1.35
N1_Y = RC_Y + 0.9


def bias_row():
    """m12, mb, m5a/b, m11 and m7a-e as 10u/1u units of two fingers, a dummy finger at each end"""
    units = ["m12", "m5a", "mb", "m5b", "m11", "m7a", "m7b", "m7c", "m7d", "m7e"]
    fingers = 2 * len(units) + 2
    row = Device("pmos", BIAS_W, BIAS_L, fingers, BIAS_X, BIAS_Y)
    drain = {name: 2 * (k + 1) for k, name in enumerate(units)}

    # ibias gates and the diode
    bar = row.gates(range(1, fingers - 1), -1)
    row.extend(drain["mb"], bar)
    label("ibias", row.strip(drain["mb"]), bar)

    # sources and end dummies to vdd
    for i in range(1, fingers, 2):
        row.extend(i, VDD_HIGH)
    for finger in (0, fingers - 1):
        row.contact(finger, 1)
        box("Metal1", row.strip(finger) - 0.08, row.top, row.strip(finger + 1) + 0.08, VDD_HIGH)

    # drains
    out_y, tail_y = row.y + 1.0, row.y + 1.6
    row.bus([drain[name] for name in units[5:]], out_y, [OUT_X])
    row.bus([drain["m5a"], drain["m5b"]], tail_y)
    via(2, 3, TAIL_X, tail_y)
    vwire("Metal3", TAIL_X, tail_y, PAIR_LOW_Y + 3.2)
    row.tap(drain["m11"], out_y)
    via(2, 3, VRC_X, out_y)
    vwire("Metal3", VRC_X, out_y, RC_Y - 0.33)
    row.tap(drain["m12"], out_y)
    via(2, 3, VCAS_X, out_y)
    vwire("Metal3", VCAS_X, out_y, CASCODE_Y - 0.33)
    via(2, 3, OUT_X, out_y)
    return row


def input_pair():
    """m1 (a: gate inn, drain pd1) and m2 (b: gate inp, drain pn1) as abba over baab, m1c and m2c beside"""
    upper = Device("pmos", PAIR_W, PAIR_L, 4, PAIR_X, PAIR_HIGH_Y)
    lower = Device("pmos", PAIR_W, PAIR_L, 4, PAIR_X, PAIR_LOW_Y)

    # inn bars face each other across the middle channel
    upper_inn = upper.gates([0, 3], -1)
    lower_inn = lower.gates([1, 2], 1)
    for finger in (1, 2):
        centre = sum(lower.gate(finger)) / 2
        box("Metal1", centre - 0.13, lower_inn - 0.13, centre + 0.13, upper_inn + 0.13)
    label("inn", sum(upper.gate(0)) / 2, upper_inn)

    # inp bars on the outer edges
    upper_inp = upper.gates([1, 2], 1)
    lower_inp = lower.gates([0, 3], -1)
    via(1, 3, INP_X, upper_inp)
    via(1, 3, INP_X, lower_inp)
    vwire("Metal3", INP_X, lower_inp, upper_inp)
    label("inp", sum(upper.gate(1)) / 2, upper_inp)

    # drain strips: a units on pd1, b units on pn1
    for row, pd1, pn1 in ((upper, [0, 4], [2]), (lower, [2], [0, 4])):
        row.bus(pn1, row.y + 0.8, [PN1_X])
        row.bus(pd1, row.y + 2.0, [PD1_X])
        row.bus([1, 3], row.y + 3.2)
        via(2, 3, PN1_X, row.y + 0.8)
        via(2, 3, PD1_X, row.y + 2.0)
        via(2, 3, TAIL_X, row.y + 3.2)
    vwire("Metal3", PN1_X, lower.y + 0.8, upper.y + 0.8)
    vwire("Metal3", PD1_X, lower.y + 2.0, upper.y + 2.0)

    # cascodes left of the lower row, on its pd1 and pn1 lines
    cascode_d1 = Device("pmos", PAIR_CASCODE_W, PAIR_CASCODE_L, 1, PAIR_CASCODE_X, PAIR_LOW_Y)
    cascode_n1 = Device("pmos", PAIR_CASCODE_W, PAIR_CASCODE_L, 1, PAIR_CASCODE_X + 1.5, PAIR_LOW_Y)
    cascode_d1.tap(1, lower.y + 2.0)
    cascode_n1.tap(1, lower.y + 0.8)
    hwire("Metal2", cascode_d1.strip(1), lower.strip(2), lower.y + 2.0)
    hwire("Metal2", cascode_n1.strip(1), lower.strip(0), lower.y + 0.8)

    # cascode gates down to the upper vss rail
    for device in (cascode_d1, cascode_n1):
        device.contact(0, -1)
    gate_y = lower.y - 0.33
    box("Metal1", cascode_d1.gate(0)[0], gate_y - 0.13, cascode_n1.gate(0)[1], gate_y + 0.13)
    gate_x = (cascode_d1.right + cascode_n1.x) / 2
    via(1, 2, gate_x, gate_y)
    vwire("Metal2", gate_x, VSS_HIGH + 0.5, gate_y)
    via(1, 2, gate_x, VSS_HIGH + 0.5)

    # d1 and n1 down to the mirror
    for x in (D1_X, N1_X):
        via(1, 3, x, lower.y + 3.2)
    vwire("Metal3", D1_X, MIRROR_Y + MIRROR_W + 0.33, lower.y + 3.2)
    vwire("Metal3", N1_X, N1_Y, lower.y + 3.2)

    # dummies at the row ends share one plate down to the vdd rail
    left, right = PAIR_X - GAP - span(PAIR_L), upper.right + GAP
    for x in (left, right):
        dummy("pmos", PAIR_W, PAIR_L, x, PAIR_HIGH_Y, -1, VDD_LOW + 1.0)
        dummy("pmos", PAIR_W, PAIR_L, x, PAIR_LOW_Y, -1, VDD_LOW + 1.0)

    # one implant across each row, since the gaps to the dummies are narrower than pSD.b
    for row, start in ((upper, left), (lower, PAIR_CASCODE_X)):
        box("pSD", start - 0.18, row.y - 0.3, right + span(PAIR_L) + 0.18, row.top + 0.3)
    return right + span(PAIR_L)


def mirror():
    """m3 (a: drain x3) and m4 (b: drain x4) as abba with 2u/0.5u units, gates on d1"""
    row = Device("nmos", MIRROR_W, MIRROR_L, 4, MIRROR_X, MIRROR_Y)
    bar = row.gates(range(4), 1)
    box("Metal1", D1_X - 0.15, bar - 0.13, row.gate(3)[1], bar + 0.13)
    via(1, 3, D1_X, bar)
    for i in (1, 3):
        row.extend(i, VSS_LOW + 1.0)

    # x3 and x4 up to the cascodes
    row.bus([0, 4], row.y + 0.5, [X3_X])
    row.bus([2], row.y + 1.3, [X4_X])
    via(2, 3, X3_X, row.y + 0.5)
    via(2, 3, X4_X, row.y + 1.3)
    vwire("Metal3", X3_X, row.y + 0.5, CASCODE_Y + 0.5)
    vwire("Metal3", X4_X, row.y + 1.3, CASCODE_Y + 0.5)

    dummy("nmos", MIRROR_W, MIRROR_L, row.x - GAP - span(MIRROR_L), row.y, -1, VSS_LOW + 1.0)
    right = dummy("nmos", MIRROR_W, MIRROR_L, row.right + GAP, row.y, -1, VSS_LOW + 1.0)
    return right.right


def cascodes(mirror_right):
    """m3c (d1 over x3) and m4c (n1 over x4) as 4u/0.5u units, m13 over m14 beside the mirror, gates on vcas"""
    cascode_d1 = Device("nmos", CASCODE_W, CASCODE_L, 4, CASCODE_X, CASCODE_Y)
    cascode_n1 = Device("nmos", CASCODE_W, CASCODE_L, 4, cascode_d1.right + GAP, CASCODE_Y)
    foot = Device("nmos", FOOT_W, FOOT_L, 1, mirror_right + GAP, MIRROR_Y)
    replica = Device("nmos", CASCODE_W, CASCODE_L, 4, foot.right + GAP, MIRROR_Y)

    # one vcas bar under the cascodes and over the replica, m13 diode-connected
    bar = cascode_d1.gates(range(4), -1)
    cascode_n1.gates(range(4), -1)
    replica.gates(range(4), 1)
    box("Metal1", cascode_d1.gate(0)[0], bar - 0.13, replica.gate(3)[1], bar + 0.13)
    for i in (1, 3):
        replica.extend(i, bar)
    via(1, 3, VCAS_X, bar)

    # m14 gate up to the bar, its source to vss
    foot_bar = foot.gates([0], 1)
    centre = sum(foot.gate(0)) / 2
    box("Metal1", centre - 0.13, foot_bar, centre + 0.13, bar + 0.13)
    foot.extend(0, VSS_LOW + 1.0)

    # ny, m13 sources to the m14 drain
    replica.bus([0, 2, 4], MIRROR_Y + 0.4, [foot.strip(1)])
    foot.tap(1, MIRROR_Y + 0.4)

    # x3, x4 and d1 over the cascodes; n1 runs on to the lead resistor
    cascode_d1.bus([0, 2, 4], CASCODE_Y + 0.5, [X3_X])
    cascode_n1.bus([0, 2, 4], CASCODE_Y + 0.5, [X4_X])
    via(2, 3, X3_X, CASCODE_Y + 0.5)
    via(2, 3, X4_X, CASCODE_Y + 0.5)
    cascode_d1.bus([1, 3], CASCODE_Y + 3.0, [D1_X])
    via(2, 3, D1_X, CASCODE_Y + 3.0)
    for i in (1, 3):
        cascode_n1.tap(i, N1_Y)
    via(2, 3, N1_X, N1_Y)


def second_stage():
    """m6 as five 4u/1u fingers, m10 as a sixth finger on the last vss strip"""
    row = Device("nmos", STAGE_W, STAGE_L, 6, STAGE_X, STAGE_Y)
    bar = row.gates(range(5), 1)
    n1_x = sum(row.gate(0)) / 2
    via(1, 2, n1_x, bar)
    vwire("Metal2", n1_x, bar, N1_Y)

    # m10 diode on nr
    row.gates([5], 1)
    row.extend(6, bar + 0.13)
    box("Metal1", row.gate(5)[0], bar - 0.13, row.strip(6) + 0.08, bar + 0.13)
    nr_x = sum(row.gate(5)) / 2
    via(1, 2, nr_x, bar)

    # sources and out
    for i in (1, 3, 5):
        row.extend(i, VSS_LOW + 1.0)
    out_y = row.y + 1.4
    row.bus([0, 2, 4], out_y, [OUT_X])
    via(2, 3, OUT_X, out_y)
    label("out", row.strip(0), row.y + 2.5)

    dummy("nmos", STAGE_W, STAGE_L, row.x - GAP - span(STAGE_L), row.y, -1, VSS_LOW + 1.0)
    right = dummy("nmos", STAGE_W, STAGE_L, row.right + GAP, row.y, -1, VSS_LOW + 1.0)
    return nr_x, bar, right


def lead_resistor(nr_x, stage_bar, stage_dummy):
    """rc (a: nc to n1) and m9 (b: vrc to nr) as a bb a, every gate on vrc"""
    left = dummy("nmos", RC_W, RC_L, RC_X, RC_Y, 1, VSS_HIGH)
    rc_left = Device("nmos", RC_W, RC_L, 1, left.right + GAP, RC_Y)
    replica = Device("nmos", RC_W, RC_L, 2, rc_left.right + GAP, RC_Y)
    rc_right = Device("nmos", RC_W, RC_L, 1, replica.right + GAP, RC_Y)
    dummy("nmos", RC_W, RC_L, rc_right.right + GAP, RC_Y, -1, RC_Y + 0.05)

    # vrc gates, m9 diode-connected
    bar = [device.gates(range(device.ng), -1) for device in (rc_left, replica, rc_right)][0]
    box("Metal1", VRC_X - 0.15, bar - 0.13, rc_right.gate(0)[1], bar + 0.13)
    for i in (0, 2):
        replica.extend(i, bar)
    via(1, 3, VRC_X, bar)

    # nr, n1 and nc lines
    nr_y, n1_y, nc_y = RC_Y + 0.3, N1_Y, RC_Y + 1.5
    replica.bus([1], nr_y, [nr_x])
    vwire("Metal2", nr_x, nr_y, stage_bar)
    rc_left.tap(1, n1_y)
    rc_right.tap(0, n1_y)
    hwire("Metal2", N1_X, rc_right.strip(0), n1_y)
    rc_left.tap(0, nc_y)
    rc_right.tap(1, nc_y)
    hwire("Metal2", rc_left.strip(0), rc_right.strip(1), nc_y)

    # the right dummy reaches vss through the second-stage dummy below
    box("Metal1", stage_dummy.x + 0.07, stage_dummy.top - 0.05, stage_dummy.right - 0.07, RC_Y + 0.05)
    return (rc_left.strip(0) + rc_right.strip(1)) / 2, nc_y, left.right


def compensation_cap(nc_x, nc_y):
    """cc with its bottom plate (Metal5) on nc and its top plate (TopMetal1) on out"""
    pcell("cmim", {"w": f"{CC_SIDE}u", "l": f"{CC_SIDE}u"}, db.DTrans(CC_X, CC_Y))
    plate_y = CC_Y - 0.3
    via(2, 3, nc_x, nc_y)
    vwire("Metal3", nc_x, nc_y, plate_y)
    via(3, 5, nc_x, plate_y)

    # top plate out over the right edge to a via stack on the out run
    middle = CC_Y + CC_SIDE / 2
    via(3, 5, OUT_X, middle)
    square("Metal5", OUT_X, middle, 0.62)
    square("TopVia1", OUT_X, middle, 0.42)
    box("TopMetal1", CC_X + CC_SIDE - 1.0, middle - 0.82, OUT_X + 0.82, middle + 0.82)
    vwire("Metal3", OUT_X, STAGE_Y + 1.4, BIAS_Y + 1.0)


def rails(right, pair_right, vss_high_right):
    ties("ntap1", LEFT, right, VDD_HIGH)
    ties("ntap1", LEFT, pair_right - 0.24, VDD_LOW)
    ties("ptap1", LEFT, vss_high_right, VSS_HIGH)
    ties("ptap1", LEFT, right, VSS_LOW)
    box("Metal1", LEFT, VDD_LOW, LEFT + 0.6, VDD_HIGH + 1.0)
    box("Metal1", LEFT, VSS_LOW, LEFT + 0.6, VSS_HIGH + 1.0)
    label("vdd", LEFT + 0.5, VDD_HIGH + 0.5)
    label("vss", LEFT + 0.5, VSS_LOW + 0.5)

    # one well over the bias row and the input pair
    box("NWell", LEFT - 0.3, BIAS_Y - 0.31, right + 0.31, VDD_HIGH + 1.3)
    box("NWell", LEFT - 0.3, VDD_LOW - 0.5, pair_right + 0.31, BIAS_Y)


bias = bias_row()
pair_right = input_pair()
cascodes(mirror())
nr_x, stage_bar, stage_dummy = second_stage()
nc_x, nc_y, vss_high_right = lead_resistor(nr_x, stage_bar, stage_dummy)
compensation_cap(nc_x, nc_y)
rails(bias.right, pair_right, vss_high_right)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
