import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

ROWS = 16

# Tap rows sit on the bitline axes below rows 6 and 12, so that no diffusion is more than 15 um
# from a tap (Magic's LU.2 and LU.3).
STRAP = 1.2
STRAP_ROWS = (6, 12)

# Cell height. Contacts on the mirror axes are shared with the neighbour: bl, blb and the read
# stack's vss at y = 0, vss, vdd and rbl at y = HEIGHT.
HEIGHT = 2.24

# diffusion strips, left to right: header, pull-up pair, q side, qb side, read stack
HEADER = (0.60, 1.44)
PULLUP = (1.92, 2.34)
Q_SIDE = (2.935, 3.355)
QB_SIDE = (3.905, 4.325)
READ = (4.875, 6.555)
WIDTH = READ[1] + 0.2

# two header gates in series, at poly spacing, between the vvdd contact and the vdd contact on the
# axis, which leaves exactly the licon-to-gate spacing at both ends
HEADER_GATES = 2
HEADER_LENGTH = 0.25
HEADER_GAP = 0.21

NWELL_X = (0.42, 2.52)
NSDM_X = (Q_SIDE[0] - 0.125, READ[1] + 0.125)
PSDM_X = (HEADER[0] - 0.125, PULLUP[1] + 0.125)
LVTN_X = (READ[0] - 0.18, READ[1] + 0.18)

# vertical met2 rails
VDD_X = 1.02
BL_X = 3.145
BLB_X = 4.115
VSS_X = 4.705
RAIL = 0.26

# rbl narrow and clear of the vss rail, for its capacitance
RBL_X = 6.35
RBL_RAIL = 0.14

# word lines on met1
WWL_Y = (0.31, 0.54)
JUMPER_Y = 0.84
RWL_Y = (1.40, 1.63)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, x, y))

    # contact from diffusion to li, li pad stretched along y
    def diff_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.085, y - 0.17, x + 0.085, y + 0.17)

    # same, li pad stretched along x, for the shared rows on the mirror axes
    def axis_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    # poly pad, npc and li over one licon
    def poly_contact(self, x, y, poly_along_x=True, li_along_x=False):
        self.square(LICON, x, y, 0.17)
        if poly_along_x:
            self.box(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        else:
            self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        if li_along_x:
            self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        else:
            self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)

    # li up to met2: mcon, met1 pad and via
    def via_stack(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.square(VIA, x, y, 0.15)

    # horizontal gate across a vertical strip, with its end caps
    def gate(self, strip, y1, y2):
        self.box(POLY, strip[0] - 0.13, y1, strip[1] + 0.13, y2)


def middle(strip):
    return (strip[0] + strip[1]) / 2


def draw_cell(layout):
    cell = layout.create_cell("qsram_cell")
    d = Drawing(layout, cell)
    h = HEIGHT

    # rows along y: word-line gates, inner contacts, pull-down gates, vvdd, pu_qb, qb
    g2 = 0.61
    vvdd_y = g2 + 0.64
    q_y = vvdd_y + 0.225
    qb_y = vvdd_y + 0.63

    # diffusion, strips on the axes reach across into the mirrored neighbour
    for strip in (Q_SIDE, QB_SIDE, READ):
        d.box(DIFF, strip[0], -0.125, strip[1], h + 0.125)
    d.box(DIFF, HEADER[0], vvdd_y - 0.125, HEADER[1], h + 0.125)
    d.box(DIFF, PULLUP[0], 0.305, PULLUP[1], qb_y + 0.125)

    # wells and implants
    d.box(NWELL, NWELL_X[0], 0, NWELL_X[1], h)
    d.box(PSDM, PSDM_X[0], 0, PSDM_X[1], h + 0.25)
    d.box(NSDM, NSDM_X[0], -0.25, NSDM_X[1], h + 0.25)
    d.box(LVTN, LVTN_X[0], -0.2, LVTN_X[1], h + 0.2)

    # wwl across both access devices, rwl at the far end of the read stack
    d.box(POLY, Q_SIDE[0] - 0.13, 0.14, QB_SIDE[1] + 0.13, 0.29)
    d.gate(READ, h - 0.29, h - 0.14)

    # qb: pd_q, pu_q and the header, joined round the left edge
    d.gate(Q_SIDE, g2, g2 + 0.5)
    d.gate(PULLUP, g2 + 0.15, g2 + 0.5)
    d.box(POLY, PULLUP[1], g2 + 0.15, Q_SIDE[0], g2 + 0.5)
    d.box(POLY, 0.145, g2 + 0.15, PULLUP[0], g2 + 0.30)
    d.box(POLY, 0.145, g2 + 0.15, 0.415, qb_y + 0.165)
    for gate in range(HEADER_GATES):
        bottom = vvdd_y + 0.14 + gate * (HEADER_LENGTH + HEADER_GAP)
        d.box(POLY, 0.145, bottom, HEADER[1] + 0.13, bottom + HEADER_LENGTH)

    # q: pu_qb, pd_qb and the read device
    d.gate(PULLUP, vvdd_y + 0.14, vvdd_y + 0.49)
    d.box(POLY, PULLUP[1], vvdd_y + 0.14, 2.66, vvdd_y + 0.49)
    d.gate(QB_SIDE, g2, g2 + 0.5)
    d.box(POLY, QB_SIDE[1], g2, 4.765, g2 + 0.5)
    d.box(POLY, 4.435, g2, 4.765, 1.60)
    d.gate(READ, 1.45, 1.60)

    # poly contacts
    d.poly_contact(0.28, qb_y, poly_along_x=False, li_along_x=True)
    d.poly_contact(2.66, q_y, li_along_x=True)
    d.poly_contact(3.63, 0.26, li_along_x=True)
    d.poly_contact(4.6, h - 0.26, li_along_x=True)
    d.poly_contact(4.6, JUMPER_Y)
    d.box(NPC, 3.445, 0, 3.815, 0.43)
    d.box(NPC, 4.415, h - 0.43, 4.785, h)

    # diffusion contacts on the axes, shared with the neighbour
    header_x = (0.805, 1.235)
    read_x = (5.08, 5.505, 5.93, 6.35)
    q_x = middle(Q_SIDE)
    qb_x = middle(QB_SIDE)
    pu_x = middle(PULLUP)
    for y in (0, h):
        d.axis_contact(q_x, y)
        d.axis_contact(qb_x, y)
        for x in read_x:
            d.square(LICON, x, y, 0.17)
        d.box(LI, read_x[0] - 0.165, y - 0.085, read_x[-1] + 0.165, y + 0.085)
    for x in header_x:
        d.square(LICON, x, h, 0.17)
    d.box(LI, header_x[0] - 0.165, h - 0.085, header_x[1] + 0.165, h + 0.085)

    # inner diffusion contacts
    d.diff_contact(q_x, 0.43)
    d.diff_contact(qb_x, 0.43)
    d.diff_contact(pu_x, 0.43)
    d.diff_contact(pu_x, vvdd_y)
    d.diff_contact(pu_x, qb_y)
    for x in header_x:
        d.square(LICON, x, vvdd_y, 0.17)

    # q in li: access drain, pull-up drain, pu_qb gate
    d.box(LI, pu_x - 0.085, 0.345, q_x + 0.085, 0.515)
    d.box(LI, 2.575, 0.345, 2.745, q_y + 0.085)
    # qb in li: access drain, pull-up drain, the gate contact at the left edge
    d.box(LI, qb_x - 0.085, 0.26, qb_x + 0.085, qb_y + 0.085)
    d.box(LI, 0.115, qb_y - 0.085, qb_x + 0.085, qb_y + 0.085)
    # vvdd
    d.box(LI, header_x[0] - 0.165, vvdd_y - 0.085, pu_x + 0.085, vvdd_y + 0.085)
    # word-line contacts up to met1
    d.box(LI, 3.545, 0.175, 3.715, 0.51)
    d.mcon(3.63, 0.425)
    d.box(LI, 4.515, middle(RWL_Y) - 0.085, 4.685, h - 0.175)
    d.mcon(4.6, middle(RWL_Y))

    # q over the qb column in met1
    d.mcon(2.66, JUMPER_Y)
    d.mcon(4.6, JUMPER_Y)
    d.box(MET1, 2.515, JUMPER_Y - 0.115, 4.745, JUMPER_Y + 0.115)

    # bitlines, read bitline and supplies down to met2
    d.via_stack(BL_X, 0)
    d.via_stack(BLB_X, 0)
    d.via_stack(RBL_X, h)
    d.box(MET2, RBL_X - RAIL / 2, h - 0.16, RBL_X + RAIL / 2, h + 0.16)
    d.via_stack(VDD_X, h)
    d.box(MET1, VSS_X - 0.145, -0.16, read_x[0] + 0.145, 0.16)
    d.mcon(read_x[0], 0)
    d.box(MET1, q_x - 0.145, h - 0.16, VSS_X + 0.14, h + 0.16)
    d.mcon(q_x, h)
    d.mcon(qb_x, h)
    for y in (0, h):
        d.square(VIA, VSS_X, y, 0.15)
    return cell


def draw_foot(layout):
    cell = layout.create_cell("column_foot")
    d = Drawing(layout, cell)

    precharge = (4.745, 5.745)
    park = (5.325, 5.745)
    y_vss, y_rbl, y_vdd = -1.295, -1.805, -2.235

    # park above, precharge below, sharing the rbl contacts
    d.box(DIFF, precharge[0], y_vdd - 0.125, precharge[1], y_rbl + 0.125)
    d.box(DIFF, park[0], y_rbl, park[1], y_vss + 0.125)
    d.box(NSDM, precharge[0] - 0.125, y_vdd - 0.25, precharge[1] + 0.125, y_vss + 0.25)
    d.gate(park, -1.585, -1.435)
    d.box(POLY, 3.905, -1.585, park[0], -1.435)
    d.gate(precharge, -2.095, -1.945)
    d.box(POLY, 4.315, -2.095, precharge[0], -1.945)
    rbl_x = (4.905, 5.245, 5.585)
    for x in rbl_x:
        d.square(LICON, x, y_rbl, 0.17)
        d.square(LICON, x, y_vdd, 0.17)
    d.box(LI, rbl_x[0] - 0.165, y_rbl - 0.085, rbl_x[-1] + 0.165, y_rbl + 0.085)
    d.box(LI, rbl_x[0] - 0.165, y_vdd - 0.085, rbl_x[-1] + 0.165, y_vdd + 0.085)
    d.diff_contact(middle(park), y_vss)

    # gate contacts, li up to the met1 lines
    d.poly_contact(3.995, -1.51)
    d.box(LI, 3.91, -1.51, 4.08, -0.35)
    d.mcon(3.995, -0.435)
    d.poly_contact(4.47, -2.02)
    d.box(LI, 4.385, -2.02, 4.555, -0.72)
    d.mcon(4.47, -0.805)
    d.box(NPC, 3.81, -2.205, 4.655, -1.325)
    d.box(MET1, 0, -0.55, WIDTH, -0.32)           # park
    d.box(MET1, 0, -0.92, WIDTH, -0.69)           # pre

    # rbl to its rail
    d.mcon(rbl_x[-1], y_rbl)
    d.box(MET1, rbl_x[-1] - 0.145, y_rbl - 0.13, RBL_X + 0.17, y_rbl + 0.13)
    d.square(VIA, RBL_X, y_rbl, 0.15)
    d.box(MET2, RBL_X - 0.17, y_rbl - 0.13, RBL_X + 0.17, y_rbl + 0.13)

    # vdd bar with the well tap
    tap_x = (1.26, 2.04)
    d.box(TAP, tap_x[0], y_vdd - 0.145, tap_x[1], y_vdd + 0.145)
    d.box(NSDM, tap_x[0] - 0.125, y_vdd - 0.27, tap_x[1] + 0.125, y_vdd + 0.27)
    d.box(NWELL, NWELL_X[0], y_vdd - 0.5, NWELL_X[1], 0)
    for x in (1.465, 1.835):
        d.square(LICON, x, y_vdd, 0.17)
        d.mcon(x, y_vdd)
    d.box(LI, 1.30, y_vdd - 0.085, 2.00, y_vdd + 0.085)
    d.box(MET1, VDD_X - 0.17, y_vdd - 0.14, 1.98, y_vdd + 0.14)
    d.square(VIA, VDD_X, y_vdd, 0.15)

    # The precharge has a supply of its own, the periphery's switched vdd, so that it is cut off
    # in deep sleep. Its bar runs to the column's edge, where the level above meets it.
    for x in (rbl_x[0], rbl_x[-1]):
        d.mcon(x, y_vdd)
    d.box(MET1, rbl_x[0] - 0.145, y_vdd - 0.14, WIDTH, y_vdd + 0.14)

    # vss bar with the substrate tap
    tap_x = (3.09, 3.5)
    d.box(TAP, tap_x[0], y_vss - 0.145, tap_x[1], y_vss + 0.145)
    d.box(PSDM, tap_x[0] - 0.125, y_vss - 0.27, tap_x[1] + 0.125, y_vss + 0.27)
    d.diff_contact(3.295, y_vss)
    d.mcon(3.295, y_vss)
    d.mcon(middle(park), y_vss)
    d.box(MET1, 3.15, y_vss - 0.16, middle(park) + 0.145, y_vss + 0.16)
    d.square(VIA, VSS_X, y_vss, 0.15)
    return cell


def draw_strap(layout):
    cell = layout.create_cell("column_strap")
    d = Drawing(layout, cell)
    y = STRAP / 2

    # well tap under the vdd rail
    d.box(NWELL, NWELL_X[0], 0, NWELL_X[1], STRAP)
    d.box(TAP, 0.62, y - 0.145, 2.27, y + 0.145)
    d.box(NSDM, 0.495, y - 0.27, 2.395, y + 0.27)
    for x in (0.825, 1.235, 1.645, 2.03):
        d.square(LICON, x, y, 0.17)
    d.box(LI, 0.66, y - 0.085, 2.195, y + 0.085)
    d.via_stack(VDD_X, y)

    # substrate tap under the vss rail
    d.box(TAP, Q_SIDE[0], y - 0.145, READ[1], y + 0.145)
    d.box(PSDM, Q_SIDE[0] - 0.125, y - 0.27, READ[1] + 0.125, y + 0.27)
    licons = [Q_SIDE[0] + 0.205 + 0.39 * i for i in range(9)]
    for x in licons:
        d.square(LICON, x, y, 0.17)
    d.box(LI, licons[0] - 0.165, y - 0.085, licons[-1] + 0.165, y + 0.085)
    d.via_stack(VSS_X, y)
    return cell


def row_origin(row):
    base = row * HEIGHT + STRAP * sum(1 for strap in STRAP_ROWS if row >= strap)
    if row % 2 == 0:
        return base, 1
    return base + HEIGHT, -1


def draw_column(layout):
    top = layout.create_cell("column")
    qsram = draw_cell(layout)
    foot = draw_foot(layout)
    strap = draw_strap(layout)
    top.insert(db.DCellInstArray(foot.cell_index(), db.DTrans()))

    # mirrored in pairs: even rows upright, odd rows flipped onto the shared axis above
    for row in range(ROWS):
        base, sign = row_origin(row)
        mirror = db.DTrans.R0 if sign > 0 else db.DTrans.M0
        top.insert(db.DCellInstArray(qsram.cell_index(), db.DTrans(mirror, db.DVector(0, base))))
    for row in STRAP_ROWS:
        base, _ = row_origin(row)
        top.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(db.DVector(0, base - STRAP))))

    d = Drawing(layout, top)
    bottom = -2.6
    height = ROWS * HEIGHT + STRAP * len(STRAP_ROWS)

    # vertical rails
    for name, x, width in (("vdd", VDD_X, RAIL), ("bl", BL_X, RAIL), ("blb", BLB_X, RAIL),
                           ("vss", VSS_X, RAIL), ("rbl", RBL_X, RBL_RAIL)):
        d.box(MET2, x - width / 2, bottom, x + width / 2, height + 0.2)
        d.label(MET2_LABEL, name, x, bottom + 0.2)

    # word lines, one pair a row
    for row in range(ROWS):
        base, sign = row_origin(row)
        for name, span in (("wwl", WWL_Y), ("rwl", RWL_Y)):
            y1, y2 = base + sign * span[0], base + sign * span[1]
            d.box(MET1, 0, y1, WIDTH, y2)
            d.label(MET1_LABEL, f"{name}{row}", 0.1, (y1 + y2) / 2)

    d.label(MET1_LABEL, "park", 0.1, -0.435)
    d.label(MET1_LABEL, "pre", 0.1, -0.805)
    d.label(MET1_LABEL, "vpre", WIDTH - 0.1, -2.235)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_column(layout)
    layout.write(sys.argv[1])
    box = top.dbbox()
    print(f"column {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
