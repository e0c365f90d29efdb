import os
import sys

import klayout.db as db

PCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(PCELLS)
sys.path.append(os.path.join(PCELLS, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401 (registers SG13_dev)

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "column_row.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal2.text": (10, 25), "Metal3.text": (30, 25), "TopMetal1.text": (126, 25),
}

# row pitch and tiers (um)
# The pitch is the unit's 4.8 um Metal5 plate plus the 0.24 um space between wide Metal5 lines, rounded up.
PITCH = 5.1
WIDTH = 26.4
VSS_RAIL = (0.05, 0.35)
NMOS_Y = 0.68
PMOS_Y = 3.3
TOP_RAIL = (4.5, 4.8)
UNIT_X, UNIT_Y = 21.9, 0.75
UNIT_SIDE = 3.6

# horizontal Metal3 tracks
X_TRACK = 1.6
DRIVE_TRACK = 2.2
QB_TRACK = 2.2
WL_TRACK = 2.7
RX_TRACK = 3.45
VDD_TRACK = 4.65

# Metal1 tracks in the channel between the tiers
Q_TRACK = 1.65
BIT_TRACK = 2.44

# vertical through lines (Metal2 centres)
TEST_X = 1.75

# end of the drive_b run under the unit's bottom plate, set from the extraction so that
# drive_b couples to the plate about half as much as rx does
NEUTRALISER_END = 22.8

CUT = 0.19
LINE = 0.2
PAD = 0.38

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("column_row")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def across(name, x1, x2, y, width=LINE):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def along(name, x, y1, y2, width=LINE):
    rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, lower, upper):
    """via stack between two metals, with full-area pads on the levels between"""
    for level in range(lower, upper):
        square(f"Via{level}", x, y, CUT)
    for level in range(lower, upper + 1):
        size = 0.29 if level in (lower, upper) else PAD
        square(f"Metal{level}", x, y, 0.31 if level == 1 else size)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.3)
    square("Cont", x, y, 0.16)
    square("Metal1", x, y, 0.31)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def rows(cell, name, turn):
    """y of every distinct row of a layer in a turned cell"""
    shapes = db.Region(cell.begin_shapes_rec(layer[name]))
    boxes = [polygon.bbox().to_dtype(layout.dbu).transformed(turn) for polygon in shapes.each()]
    return sorted({round(box.center().y, 3) for box in boxes})


def centres(cell, name, x):
    """x of every distinct column of a layer in a placed cell"""
    shapes = db.Region(cell.begin_shapes_rec(layer[name]))
    return sorted({round(x + polygon.bbox().center().x * layout.dbu, 3) for polygon in shapes.each()})


class Placed:
    """strip and gate centres of a drawn transistor, read back from its cell"""

    def strip(self, i):
        return self.strips[i]

    def gate(self, i):
        return self.gates[i]


class Mos(Placed):
    """an SG13_dev transistor whose strip and gate positions are read back from the drawn cell"""

    def __init__(self, kind, w, l, ng, x, y):
        cell = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        activ = db.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu)
        self.l, self.x = l, x
        self.strips, self.gates = centres(cell, "Cont", x), centres(cell, "GatPoly", x)
        self.bottom, self.top = y + activ.bottom, y + activ.top
        self.right = x + activ.right

    def poly_to(self, i, y):
        """gate poly run out from the Activ edge to y"""
        edge = self.top if y > self.top else self.bottom
        rect("GatPoly", self.gates[i] - self.l / 2, edge, self.gates[i] + self.l / 2, y)

    def pad(self, i, y):
        self.poly_to(i, y)
        poly_contact(self.gates[i], y)

    def to_rail(self, i, rail):
        """source strip run straight into a rail"""
        x = self.strips[i]
        if rail[0] > self.top:
            rect("Metal1", x - 0.08, self.top - 0.1, x + 0.08, rail[1])
        else:
            rect("Metal1", x - 0.08, self.bottom + 0.1, x + 0.08, rail[0])

    def tap(self, i, y, upper=2):
        stack(self.strips[i], y, 1, upper)


class Turned(Placed):
    """an SG13_dev transistor turned so that its width runs along the row, strips and gates read back as y"""

    def __init__(self, kind, w, l, ng, right, y):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        turn = db.DTrans(db.DTrans.R90, db.DVector(right, y))
        top.insert(db.DCellInstArray(cell.cell_index(), turn))
        activ = db.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu).transformed(turn)
        self.l = l
        self.left, self.right, self.bottom, self.top = activ.left, activ.right, activ.bottom, activ.top
        self.strips, self.gates = rows(cell, "Cont", turn), rows(cell, "GatPoly", turn)

    def pad(self, i, x):
        """gate poly run out from the Activ end to a contact at x"""
        edge = self.right if x > self.right else self.left
        y = self.gates[i]
        rect("GatPoly", edge, y - self.l / 2, x, y + self.l / 2)
        poly_contact(x, y)

    def to_rail(self, i, rail):
        """the whole strip joined to a rail"""
        y = self.strips[i]
        rect("Metal1", self.left, y, self.right, rail[0] if rail[0] > y else rail[1])

    def tap(self, i, x, upper=2):
        stack(x, self.strips[i], 1, upper)


def ntap(x):
    pcell("ntap1", {"w": "1u", "l": "1u"}, x, PMOS_Y)
    rect("Metal1", x + 0.08, PMOS_Y + 0.18, x + 0.92, TOP_RAIL[1])
    return x + 0.5


# rails and substrate tie
N_CENTRE = NMOS_Y + 0.25
pcell("ptap1", {"w": f"{WIDTH - 0.6:.2f}u", "l": "0.3u"}, 0.3, VSS_RAIL[0])
rect("Metal1", 0.3, VSS_RAIL[0], WIDTH - 0.3, VSS_RAIL[1])


def input_select():
    """test inverter and the two transmission gates that pick x or pattern_bit onto bit"""
    test_p = Mos("pmos", 1.0, 0.13, 1, 1.9, PMOS_Y)
    test_n = Mos("nmos", 0.5, 0.13, 1, 1.9, NMOS_Y)
    pick_p = Mos("pmos", 2.0, 0.13, 2, 3.0, PMOS_Y)
    pick_n = Mos("nmos", 1.0, 0.13, 2, 3.0, NMOS_Y)
    high, low, bridge = PMOS_Y - 0.35, NMOS_Y + 1.22, 2.475

    # test: inverter gate, pick_x_p and pick_pattern_n on one poly net
    rect("GatPoly", test_p.gate(0) - 0.065, test_n.top, test_p.gate(0) + 0.065, test_p.bottom)
    pick_p.poly_to(0, bridge)
    pick_n.poly_to(1, bridge)
    rect("GatPoly", TEST_X, bridge - 0.075, pick_n.gate(1) + 0.065, bridge + 0.075)
    poly_contact(TEST_X, bridge)
    stack(TEST_X, bridge, 1, 2)

    # test_b: inverter output to pick_x_n and pick_pattern_p
    along("Metal1", test_p.strip(1), test_n.bottom + 0.2, test_p.top - 0.2, 0.16)
    pick_n.pad(0, low)
    pick_p.pad(1, high)
    across("Metal1", test_p.strip(1), pick_n.gate(0), low, 0.16)
    across("Metal1", test_p.strip(1), pick_p.gate(1), high, 0.16)
    test_p.to_rail(0, TOP_RAIL)
    test_n.to_rail(0, VSS_RAIL)

    # x on the first strips, pattern_bit on the last, bit in the middle
    along("Metal2", pick_p.strip(0), N_CENTRE, PMOS_Y + 0.5)
    pick_n.tap(0, N_CENTRE)
    pick_p.tap(0, PMOS_Y + 0.5)
    stack(pick_p.strip(0), X_TRACK, 2, 3)
    rect("Metal3", 0.0, X_TRACK - LINE / 2, pick_p.strip(0), X_TRACK + LINE / 2)
    pick_n.tap(2, N_CENTRE)
    pick_p.tap(2, PMOS_Y + 0.5)
    bit_x = pick_p.strip(1)
    along("Metal2", bit_x, N_CENTRE, PMOS_Y + 0.5)
    pick_n.tap(1, N_CENTRE)
    pick_p.tap(1, PMOS_Y + 0.5)
    stack(bit_x, BIT_TRACK, 1, 2)
    return pick_p.strip(2), bit_x, BIT_TRACK


def row_gate(bit_x, bit_y):
    """nand2 of bit and row, each device one 2u finger on its side"""
    # A 2u finger stands taller than a tier, so both pairs lie along the row. The pmos pair shares its
    # drive_b strip, and the nmos pair is the series stack with mid between its gates.
    # left end clear of the pick devices' pSD, tops level with the upright pmos
    left = 5.2
    nand_p = Turned("pmos", 4.0, 0.13, 2, left + 2.0, PMOS_Y - 0.32)
    nand_n = Turned("nmos", 4.0, 0.13, 2, left + 2.0, NMOS_Y)

    # bit pads at the left end, row pads on the row line at the right end
    bit_pad = left - 0.4
    nand_p.pad(0, bit_pad)
    nand_n.pad(1, bit_pad)
    along("Metal1", bit_pad, nand_n.gate(1), nand_p.gate(0), 0.16)
    across("Metal1", bit_x, bit_pad, bit_y, 0.16)
    row_x = nand_p.right + 0.75
    for device, i in ((nand_p, 1), (nand_n, 0)):
        device.pad(i, row_x)
        stack(row_x, device.gate(i), 1, 2)

    # drive_b from the middle pmos strip and the top nmos strip
    drive_x = left + 1.0
    nand_p.tap(1, drive_x)
    nand_n.tap(2, drive_x)
    # Drawn at pad width, because the via pads on the nmos strip and on the track leave a notch between them.
    along("Metal2", drive_x, nand_n.strip(2), nand_p.strip(1), 0.29)
    stack(drive_x, DRIVE_TRACK, 2, 3)

    # vdd strips into the rail, the lower one round the right end
    nand_p.to_rail(2, TOP_RAIL)
    strap = nand_p.right + 0.3
    across("Metal1", nand_p.right - 0.1, strap, nand_p.strip(0), 0.16)
    along("Metal1", strap, nand_p.strip(0) - 0.08, TOP_RAIL[1], 0.16)
    rect("Metal1", nand_p.right - 0.1, TOP_RAIL[0], strap + 0.08, TOP_RAIL[1])
    nand_n.to_rail(0, VSS_RAIL)
    return drive_x, row_x, nand_p.right


def output_stage(drive_left):
    """xout_p as two 4u/0.2u fingers either side of rx in the vref well, xout_n as one 2u finger below"""
    # 1.8 um of pwell from the vdd well (NW.b1), and the shared strip on the rx track
    left = 9.7
    out_p = Turned("pmos", 8.0, 0.2, 2, left + 4.0, RX_TRACK - 0.73)
    out_n = Turned("nmos", 2.0, 0.13, 1, left + 2.0, NMOS_Y)

    # drive_b pads at the left ends, joined on Metal1
    drive_x = left - 0.4
    for device, i in ((out_p, 0), (out_p, 1), (out_n, 0)):
        device.pad(i, drive_x)
    along("Metal1", drive_x, out_n.gate(0), out_p.gate(1), 0.16)
    stack(drive_x, DRIVE_TRACK, 1, 3)
    across("Metal3", drive_left, drive_x, DRIVE_TRACK)

    # rx: the shared pmos strip lies on the rx track, the nmos strip comes up to it
    rx_x = left + 1.0
    out_n.tap(1, rx_x)
    along("Metal2", rx_x, out_n.strip(1), RX_TRACK)
    out_p.tap(1, rx_x, 3)

    # vref rail over the well, the lower pmos strip round the right end into the tie
    out_p.to_rail(2, TOP_RAIL)
    out_n.to_rail(0, VSS_RAIL)
    tie = ntap(out_p.right + 0.4)
    across("Metal1", out_p.right - 0.1, tie, out_p.strip(0), 0.16)
    rect("Metal1", tie - 0.42, out_p.strip(0) - 0.08, tie + 0.42, PMOS_Y + 0.2)
    rect("Metal1", out_p.left, TOP_RAIL[0], tie + 0.42, TOP_RAIL[1])
    along("Metal2", tie, 0.0, PITCH)
    stack(tie, sum(TOP_RAIL) / 2, 1, 2)
    rect("NWell", out_p.left - 0.31, out_p.bottom - 0.31, tie + 0.74, PMOS_Y + 1.31)
    return rx_x, drive_x, tie


def plate_gate(rx_left):
    """xgate_p on its side with xgate_n below"""
    # Turned, the pmos has one rx strip under one plate strip. Upright fingers interleave rx and plate,
    # and the wires that join them added 0.17 fF between the two nets.
    gate_p = Turned("pmos", 3.0, 0.2, 1, 21.0, PMOS_Y)
    gate_n = Mos("nmos", 0.3, 0.13, 1, 18.0, NMOS_Y)
    left, right = gate_p.left, gate_p.right
    rx_y, gate_y, plate_y = gate_p.strip(0), gate_p.gate(0), gate_p.strip(1)

    # rx from the output stage, and down to the nmos
    rx_x = left + 0.25
    rect("Metal3", rx_left, RX_TRACK - LINE / 2, rx_x, RX_TRACK + LINE / 2)
    stack(rx_x, rx_y, 1, 3)
    along("Metal2", (rx_x + gate_n.strip(0)) / 2, gate_n.bottom + 0.15, rx_y)
    gate_n.tap(0, gate_n.bottom + 0.15)

    # plate from both devices up to the unit's Metal5 at the right
    plate_x = 21.45
    rect("Metal1", right - 0.1, plate_y - 0.08, plate_x, plate_y + 0.08)
    stack(plate_x, plate_y, 1, 5)
    plate_low = gate_n.bottom + 0.15
    across("Metal1", gate_n.strip(1), plate_x, plate_low, 0.29)
    stack(plate_x, plate_low, 1, 5)

    # qb at the left end of the pmos gate, q over the nmos
    qb_x = left - 0.335
    gate_p.pad(0, qb_x)
    stack(qb_x, gate_y, 1, 2)
    along("Metal2", qb_x, QB_TRACK, gate_y)
    stack(qb_x, QB_TRACK, 2, 3)
    gate_n.pad(0, Q_TRACK)
    return qb_x, gate_n.gate(0)


def neutraliser(drive_x):
    """drive_b on Metal4 out under the unit's bottom plate"""
    # drive_b falls from vdd as rx rises to vref, so this overlap returns the charge that rx pushes
    # onto the floating plate of a zero weight.
    stack(drive_x, DRIVE_TRACK, 3, 4)
    across("Metal4", drive_x, NEUTRALISER_END, DRIVE_TRACK)


def cell(qb_left, q_left):
    """6T latch as two inverters with access devices outside them, all under the unit"""
    access_q = Mos("nmos", 0.5, 0.13, 1, 21.9, NMOS_Y)
    down_q = Mos("nmos", 0.6, 0.13, 1, 23.01, NMOS_Y)
    down_qb = Mos("nmos", 0.6, 0.13, 1, 24.12, NMOS_Y)
    access_qb = Mos("nmos", 0.5, 0.13, 1, 25.23, NMOS_Y)
    up_q = Mos("pmos", 0.15, 0.13, 1, 22.98, PMOS_Y)
    up_qb = Mos("pmos", 0.15, 0.13, 1, 24.09, PMOS_Y)

    # gates straight through the channel, cross-coupled by stubs to pads over the supply strips
    q_y, qb_y = Q_TRACK, 2.1
    for up, down in ((up_q, down_q), (up_qb, down_qb)):
        rect("GatPoly", down.gate(0) - 0.065, down.top, down.gate(0) + 0.065, up.bottom)
    qb_pad = down_q.gate(0) + 0.25
    q_pad = down_qb.gate(0) - 0.25
    rect("GatPoly", down_q.gate(0), qb_y - 0.15, qb_pad, qb_y + 0.15)
    poly_contact(qb_pad, qb_y)
    rect("GatPoly", q_pad, q_y - 0.15, down_qb.gate(0), q_y + 0.15)
    poly_contact(q_pad, q_y)

    # q on the left, qb on the right
    q_x = (down_q.strip(0) + up_q.strip(0)) / 2
    qb_x = (down_qb.strip(1) + up_qb.strip(1)) / 2
    rect("Metal1", q_x - 0.095, down_q.bottom + 0.1, q_x + 0.095, up_q.top)
    rect("Metal1", qb_x - 0.095, down_qb.bottom + 0.1, qb_x + 0.095, up_qb.top)
    across("Metal1", q_left, q_pad, q_y, 0.16)
    across("Metal1", qb_pad, qb_x, qb_y, 0.16)
    across("Metal1", access_q.strip(1), q_x, N_CENTRE, 0.16)
    across("Metal1", qb_x, access_qb.strip(0), N_CENTRE, 0.16)
    stack(qb_x, QB_TRACK, 1, 3)
    across("Metal3", qb_left, qb_x, QB_TRACK)

    # supplies
    down_q.to_rail(1, VSS_RAIL)
    down_qb.to_rail(0, VSS_RAIL)
    up_q.to_rail(1, TOP_RAIL)
    up_qb.to_rail(0, TOP_RAIL)

    # word line pads moved clear of the bit lines
    wl_pads = []
    for device, shift in ((access_q, 0.35), (access_qb, -0.25)):
        x = device.gate(0) + shift
        device.poly_to(0, WL_TRACK + 0.075)
        rect("GatPoly", min(x, device.gate(0)), WL_TRACK - 0.15, max(x, device.gate(0)), WL_TRACK + 0.15)
        poly_contact(x, WL_TRACK)
        stack(x, WL_TRACK, 1, 3)
        wl_pads.append(x)
    rect("Metal3", 0.0, WL_TRACK - LINE / 2, max(wl_pads), WL_TRACK + LINE / 2)

    # bit lines
    access_q.tap(0, N_CENTRE)
    access_qb.tap(1, N_CENTRE)
    return access_q.strip(0), access_qb.strip(1), up_q.strip(1), down_qb.strip(0), up_qb.right


# driver and cell
pattern_x, bit_x, bit_y = input_select()
drive_left, row_x, well_a_right = row_gate(bit_x, bit_y)
rx_left, drive_x, vref_x = output_stage(drive_left)
qb_left, q_left = plate_gate(rx_left)
neutraliser(drive_x)
bl_x, blb_x, vdd_x, vss_x, well_c_right = cell(qb_left, q_left)

# vdd wells and their ties, rails joined over the vref well on Metal3
tie_a = ntap(0.5)
ntap(21.71)
rect("NWell", 0.19, PMOS_Y - 0.31, well_a_right + 0.31, PMOS_Y + 1.31)
rect("NWell", 17.69, PMOS_Y - 0.31, well_c_right + 0.31, PMOS_Y + 1.31)
rect("Metal1", 0.3, TOP_RAIL[0], well_a_right, TOP_RAIL[1])
rect("Metal1", 17.8, TOP_RAIL[0], WIDTH - 0.3, TOP_RAIL[1])
stack(tie_a, VDD_TRACK, 1, 3)
stack(20.0, VDD_TRACK, 1, 3)
across("Metal3", tie_a, 20.0, VDD_TRACK)

# through lines
for x in (TEST_X, pattern_x, row_x, bl_x, blb_x, vdd_x, vss_x):
    along("Metal2", x, 0.0, PITCH)
stack(vdd_x, sum(TOP_RAIL) / 2, 1, 2)
stack(vss_x, sum(VSS_RAIL) / 2, 1, 2)

# unit capacitor, top plate on the sum line
pcell("cmim", {"w": f"{UNIT_SIDE:g}u", "l": f"{UNIT_SIDE:g}u"}, UNIT_X, UNIT_Y)
sum_x = UNIT_X + UNIT_SIDE / 2
along("TopMetal1", sum_x, 0.0, PITCH, 1.64)

# ports
label("TopMetal1.text", "sum", sum_x, UNIT_Y + UNIT_SIDE / 2)
label("Metal3.text", "x", 0.1, X_TRACK)
label("Metal3.text", "wl", 0.1, WL_TRACK)
for text, x in (("test", TEST_X), ("pattern_bit", pattern_x), ("row", row_x), ("vref", vref_x),
                ("bl", bl_x), ("blb", blb_x), ("vdd", vdd_x), ("vss", vss_x)):
    label("Metal2.text", text, x, 0.2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
