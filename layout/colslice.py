import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import IDENTITY, Device, Periphery, Sheet  # noqa: E402

# DEVICE SIZES
# Cell devices as in cells/bitcell.sp: model, w, l (um)
CELL = {
    "pull_up": ("pmos", 0.4, 0.3),
    "pull_down": ("nmos", 0.35, 0.13),
    "access": ("nmos", 0.2, 0.13),
}

# Periphery as in cells/dbl_load.sp, write_driver.sp, sense_amp.sp and the dummies of
# colslice.sp: left strip, gate, right strip, model, w, l and fingers where more than one. The
# strips are the drain and source, in whichever order suits the row.
PERIPHERY = {
    "xq1": ("BL", "PRE_N", "VDD", "pmos", 1.2, 0.13),
    "xq2": ("BLB", "PRE_N", "VDD", "pmos", 1.2, 0.13),
    "xq3": ("BL", "PRE_N", "BLB", "pmos", 0.6, 0.13),
    "xq4": ("BL", "OFQ", "VDD", "pmos", 0.15, 3.0),
    "xq5": ("BLB", "OFQ", "VDD", "pmos", 0.15, 3.0),

    "xmp1": ("dn", "D", "VDD", "pmos", 0.3, 0.15),
    "xmn1": ("dn", "D", "VSS", "nmos", 0.15, 0.13),
    "xmn2": ("BL", "WEN", "low_bl", "nmos", 1.0, 0.13),
    "xmn3": ("low_bl", "dn", "VSS", "nmos", 1.0, 0.13),
    "xmn4": ("BLB", "WEN", "low_blb", "nmos", 1.0, 0.13),
    "xmn5": ("low_blb", "D", "VSS", "nmos", 1.0, 0.13),

    "xe1p": ("seqn", "SEQ", "VDD", "pmos", 1.2, 0.2),
    "xe1n": ("seqn", "SEQ", "VSS", "nmos", 0.6, 0.13),
    "xe2": ("da", "seqn", "VDD", "pmos", 0.3, 0.13),
    "xe3": ("oa", "seqn", "VDD", "pmos", 0.3, 0.13),
    "xe4": ("VDD", "seqn", "db", "pmos", 0.3, 0.13),
    "xe5": ("VDD", "seqn", "ob", "pmos", 0.3, 0.13),
    "xa1": ("da", "BL", "ta", "nmos", 1.2, 0.38),
    "xa2": ("ta", "BLB", "oa", "nmos", 1.2, 0.38),
    "xa3": ("da", "da", "VDD", "pmos", 1.5, 0.13),
    "xa4": ("oa", "da", "VDD", "pmos", 1.5, 0.13),
    "xb1": ("ta", "BLB", "db", "nmos", 1.2, 0.38),
    "xb2": ("ob", "BL", "ta", "nmos", 1.2, 0.38),
    "xb3": ("VDD", "db", "db", "pmos", 1.5, 0.13),
    "xb4": ("VDD", "db", "ob", "pmos", 1.5, 0.13),
    "xt1": ("ta", "SAE", "tm", "nmos", 1.0, 0.13),
    "xt2": ("tm", "VB", "VSS", "nmos", 1.5, 0.26),
    "xd1p": ("enn", "SAE", "VDD", "pmos", 0.8, 0.13),
    "xd1n": ("enn", "SAE", "VSS", "nmos", 0.5, 0.13),
    "xd2p": ("en", "enn", "VDD", "pmos", 2.0, 0.2),
    "xd2n": ("en", "enn", "VSS", "nmos", 0.5, 0.13),
    "xk1": ("oa", "ob", "kn", "nmos", 1.5, 0.5),
    "xk2": ("ob", "oa", "kn", "nmos", 1.5, 0.5),
    "xk3": ("kn", "en", "kfoot", "nmos", 2.0, 0.13),
    "xk4": ("oa", "ob", "kp", "pmos", 1.5, 0.26),
    "xk5": ("ob", "oa", "kp", "pmos", 1.5, 0.26),
    "xk6": ("kp", "enn", "VDD", "pmos", 2.0, 0.15),
    "xk7": ("kfoot", "seqn", "VSS", "nmos", 4.0, 0.13, 2),
    "xi1p": ("sdec", "ob", "VDD", "pmos", 2.4, 0.2),
    "xi1n": ("sdec", "ob", "VSS", "nmos", 0.2, 0.13),
    "xi2p": ("rdec", "oa", "VDD", "pmos", 2.4, 0.2),
    "xi2n": ("rdec", "oa", "VSS", "nmos", 0.2, 0.13),
    "xl1p": ("lm1", "rdec", "VDD", "pmos", 0.5, 0.15),
    "xl2p": ("bit", "bitn", "lm1", "pmos", 0.5, 0.2),
    "xl1n": ("bit", "rdec", "VSS", "nmos", 0.5, 0.13),
    "xl2n": ("bit", "bitn", "VSS", "nmos", 0.15, 0.13),
    "xl3p": ("lm2", "sdec", "VDD", "pmos", 0.5, 0.15),
    "xl4p": ("bitn", "bit", "lm2", "pmos", 0.5, 0.2),
    "xl3n": ("bitn", "sdec", "VSS", "nmos", 0.8, 0.13),
    "xl4n": ("bitn", "bit", "VSS", "nmos", 0.2, 0.13),
    "xo1p": ("qm", "rdec", "VDD", "pmos", 3.2, 0.15),
    "xo2p": ("Q", "bitn", "qm", "pmos", 3.2, 0.2),
    "xo1n": ("Q", "bitn", "VSS", "nmos", 0.3, 0.13),
    "xo2n": ("Q", "rdec", "VSS", "nmos", 1.0, 0.13),

    "xdummy1": ("VSS", "VSS", "VSS", "nmos", 1.2, 0.38),
    "xdummy2": ("VSS", "VSS", "VSS", "nmos", 1.2, 0.38),
    "xdummy3": ("VSS", "VSS", "VSS", "nmos", 1.2, 0.38),
    "xdummy4": ("VSS", "VSS", "VSS", "nmos", 1.2, 0.38),
    "xdummy5": ("VSS", "VSS", "VSS", "nmos", 1.5, 0.5),
    "xdummy6": ("VSS", "VSS", "VSS", "nmos", 1.5, 0.5),
    "xdummy7": ("VDD", "VDD", "VDD", "pmos", 1.5, 0.26),
    "xdummy8": ("VDD", "VDD", "VDD", "pmos", 1.5, 0.26),
}

# Line feedback capacitors as in sense_amp.sp: top plate, bottom plate, w, l
CAPS = {
    "xf1": ("oa", "BL", 1.4, 1.14),
    "xf2": ("ob", "BLB", 1.4, 1.14),
}

# ROWS
# From the array down. "ntap" and "ptap" are well and substrate ties on VDD and VSS.
ROWS = [
    ("pmos", ["xq4", "xq1", "xq2", "xmp1"]),
    ("pmos", ["xq5", "xq3", "ntap"]),
    ("nmos", ["xmn2", "xmn3", "xmn4", "xmn5", "xmn1", "ptap"]),
    ("nmos", ["xdummy1", "xa1", "xa2", "xdummy2"]),
    ("nmos", ["xdummy3", "xb2", "xb1", "xdummy4", "xk7"]),
    ("nmos", ["xt1", "xt2", "xk3", "xd1n", "xd2n", "ptap"]),
    ("nmos", ["xdummy5", "xk1", "xk2", "xdummy6", "xe1n"]),
    ("pmos", ["xdummy7", "xk4", "xk5", "xdummy8", "xk6", "xd1p"]),
    ("pmos", ["xa3", "xa4", "xe1p", "ntap", "xb4", "xb3"]),
    ("pmos", ["xe2", "xe3", "xd2p", "xe5", "xe4"]),
    ("pmos", ["xi1p", "xi2p", "xo1p", "xo2p", "ntap"]),
    ("pmos", ["xl1p", "xl2p", "xl3p", "xl4p"]),
    ("nmos", ["xi1n", "xi2n", "xl1n", "xl2n", "xl3n", "xl4n"]),
    ("nmos", ["xo1n", "xo2n", "ptap"]),
]

# Ports whose track crosses the whole slice, so that slices abut
SHARED = ["PRE_N", "OFQ", "SEQ", "SAE", "VB", "WEN", "VDD", "VSS"]
LABELLED = SHARED + ["D", "Q"]

# PITCHES AND CLEARANCES (um)
WIDTH = 7.4          # slice pitch
ROWS_IN_ARRAY = 16
RAIL = 0.28          # Metal1 rails in the array

# Bitcell, local to one row (y = 0 on the VSS rail)
ACCESS_X = 1.05      # left access device
Y_NMOS = 0.35
Y_TRACK_A = Y_NMOS + 0.63        # qb to the left gates, word line
Y_TRACK_B = Y_TRACK_A + 0.36     # q to the right gates
Y_PMOS = Y_TRACK_B + 0.28
CELL_HEIGHT = Y_PMOS + CELL["pull_up"][1] + 0.2 + RAIL / 2
LEFT_X = ACCESS_X + 0.87 + 0.21     # left inverter
RIGHT_X = LEFT_X + 1.19             # right inverter
ACCESS_RIGHT_X = RIGHT_X + 1.19
TIE_X = RIGHT_X + 1.95              # array well tie


# LAYOUT
sheet = Sheet("colslice")
rect, place, via, label, pcell = sheet.rect, sheet.place, sheet.via, sheet.label, sheet.pcell


# BITCELL
def bitcell(row):
    mirrored = row % 2 == 1
    trans = pya.DTrans(0, mirrored, 0, (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT)
    pu_model, pu_w, pu_l = CELL["pull_up"]
    pd_model, pd_w, pd_l = CELL["pull_down"]
    pg_model, pg_w, pg_l = CELL["access"]
    pu_width = 0.68 + pu_l
    pd_width = 0.68 + pd_l

    access_left = Device(sheet, pg_model, pg_w, pg_l, ACCESS_X, Y_NMOS, trans)
    down_left = Device(sheet, pd_model, pd_w, pd_l, LEFT_X, Y_NMOS, trans)
    up_left = Device(sheet, pu_model, pu_w, pu_l, LEFT_X, Y_PMOS, trans)
    down_right = Device(sheet, pd_model, pd_w, pd_l, RIGHT_X + pu_width - pd_width, Y_NMOS, trans)
    up_right = Device(sheet, pu_model, pu_w, pu_l, RIGHT_X, Y_PMOS, trans)
    access_right = Device(sheet, pg_model, pg_w, pg_l, ACCESS_RIGHT_X, Y_NMOS, trans)

    # inverter gates, joined across the well edge
    for down, up in ((down_left, up_left), (down_right, up_right)):
        rect("GatPoly", down.gate.left, down.gate.top - 0.05, down.gate.right, up.gate.bottom + 0.05, trans)

    # storage nodes
    q_strip = down_left.strips[0]
    qb_strip = down_right.strips[1]
    for strip in (q_strip, qb_strip):
        rect("Metal1", strip.left, strip.top - 0.05, strip.right, Y_PMOS + 0.05, trans)
    rect("Metal1", access_left.strips[1].left, access_left.strips[1].bottom,
         q_strip.right, access_left.strips[1].top, trans)
    rect("Metal1", qb_strip.left, access_right.strips[0].bottom,
         access_right.strips[0].right, access_right.strips[0].top, trans)

    # cross-coupling: qb to the left gates on track A, q to the right gates on track B
    left_pad = q_strip.right + 0.33
    right_pad = qb_strip.left - 0.33
    for x, y, gate in ((left_pad, Y_TRACK_A, down_left.gate), (right_pad, Y_TRACK_B, down_right.gate)):
        rect("GatPoly", min(x - 0.15, gate.left), y - 0.15, max(x + 0.15, gate.right), y + 0.15, trans)
        via("GatPoly", "Metal1", x, y, trans)
    rect("Metal1", left_pad - 0.13, Y_TRACK_A - 0.08, qb_strip.right, Y_TRACK_A + 0.08, trans)
    rect("Metal1", q_strip.left, Y_TRACK_B - 0.08, right_pad + 0.13, Y_TRACK_B + 0.08, trans)

    # rails
    for strip in (down_left.strips[1], down_right.strips[0]):
        rect("Metal1", strip.left, 0, strip.right, strip.bottom + 0.05, trans)
    for strip in (up_left.strips[1], up_right.strips[0]):
        rect("Metal1", strip.left, strip.top - 0.05, strip.right, CELL_HEIGHT, trans)

    # word line: access gates up to Metal3 beside the cell
    for device, x in ((access_left, access_left.gate.center().x + 0.3),
                      (access_right, access_right.gate.center().x - 0.3)):
        gate = device.gate
        rect("GatPoly", gate.left, gate.top - 0.05, gate.right, Y_TRACK_A, trans)
        rect("GatPoly", min(x - 0.15, gate.left), Y_TRACK_A - 0.15, max(x + 0.15, gate.right), Y_TRACK_A + 0.15, trans)
        via("GatPoly", "Metal1", x, Y_TRACK_A, trans)
        via("Metal1", "Metal3", x, Y_TRACK_A, trans)
        rect("Metal1", x - 0.145, Y_TRACK_A - 0.16, x + 0.145, Y_TRACK_A + 0.16, trans)
        rect("Metal2", x - 0.145, Y_TRACK_A - 0.25, x + 0.145, Y_TRACK_A + 0.25, trans)
    rect("Metal3", 0, Y_TRACK_A - 0.1, WIDTH, Y_TRACK_A + 0.1, trans)
    word_line = trans * pya.DPoint(0.3, Y_TRACK_A)
    label(f"WL{row}", "Metal3", word_line.x, word_line.y)

    # bit lines down to Metal2
    for strip in (access_left.strips[0], access_right.strips[1]):
        x = strip.center().x
        rect("Metal1", x - 0.105, strip.bottom, x + 0.105, strip.bottom + 0.45, trans)
        via("Metal1", "Metal2", x, strip.bottom + 0.15, trans, turn=True)
    return access_left.strips[0].center().x, access_right.strips[1].center().x


bit_lines = [bitcell(row) for row in range(ROWS_IN_ARRAY)]
BL_X, BLB_X = bit_lines[0]
ARRAY_TOP = ROWS_IN_ARRAY * CELL_HEIGHT

# ARRAY RAILS, TIES AND STRAPS
VSS_STRAP_X = 0.39
VDDA_STRAP_X = TIE_X + 0.5
for rail in range(ROWS_IN_ARRAY + 1):
    y = rail * CELL_HEIGHT
    rect("Metal1", 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    if rail % 2 == 0:
        place(pcell("ptap1", w="0.78u", l="0.78u"), 0, y - 0.39)
        via("Metal1", "Metal2", VSS_STRAP_X, y, turn=True)
    else:
        place(pcell("ntap1", w="1u", l="0.78u"), TIE_X, y - 0.39)
        via("Metal1", "Metal2", VDDA_STRAP_X, y, turn=True)
        reach = CELL_HEIGHT - Y_PMOS + 0.31
        rect("NWell", LEFT_X - 0.31, y - reach, TIE_X + 1.24, y + reach)
        rect("pSD", LEFT_X - 0.18, y - reach + 0.01, RIGHT_X + 1.16, y + reach - 0.01)
rect("Metal2", VSS_STRAP_X - 0.15, 0, VSS_STRAP_X + 0.15, ARRAY_TOP)
rect("Metal2", VDDA_STRAP_X - 0.15, CELL_HEIGHT, VDDA_STRAP_X + 0.15, ARRAY_TOP - CELL_HEIGHT)
for x in (BL_X, BLB_X):
    rect("Metal2", x - 0.1, 0, x + 0.1, ARRAY_TOP)
label("VDDA", "Metal1", 3.0, CELL_HEIGHT)
ARRAY_WELL_BOTTOM = Y_PMOS - 0.31


# PERIPHERY
# The first channel takes the array's bit lines and VSS strap from above.
periphery = Periphery(sheet, PERIPHERY, ROWS, WIDTH, shared=SHARED, labelled=LABELLED)
periphery.place(above=[("BL", BL_X, 0.0), ("BLB", BLB_X, 0.0), ("VSS", VSS_STRAP_X, 0.0)])
rows = periphery.rows
assert ARRAY_WELL_BOTTOM - periphery.well_boxes[0][1] >= 1.8, "periphery well too close to the array well"

# LINE FEEDBACK CAPACITORS
# Each capacitor lies on Metal5 over the input pairs. Its bottom plate is reached from its bit
# line's trunk and its top plate through TopMetal1 from its output's trunk, so both trunks run
# down to it. The second stands lower by the TopMetal1 spacing of 1.64 um.
anchor = next(row.base for row in rows if "xa1" in dict(row.slots)) + 0.5
sites = {}
points = {}      # net: [y] where a trunk meets a capacitor
for index, (name, (top_net, bottom_net, w, l)) in enumerate(CAPS.items()):
    x0 = 0.75 if index % 2 == 0 else WIDTH - 0.75 - w
    y0 = anchor - index * (l + 3.72)
    sites[name] = (x0, y0)
    points.setdefault(bottom_net, []).append(y0 + l / 2)
    points.setdefault(top_net, []).append(y0 - 1.2)

periphery.wire(points)

# capacitor plates
for name, (top_net, bottom_net, w, l) in CAPS.items():
    periphery.capacitor(top_net, bottom_net, w, l, *sites[name])

sheet.write(out)
