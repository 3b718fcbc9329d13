import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import Device, Periphery, Sheet  # noqa: E402

# DEVICES
# Read from the schematic: name -> (drain, gate, source, model, w, l)
SCHEMATIC = os.path.join(os.path.dirname(__file__), "..", "cells", "rowdec.sp")
DEVICES = {}
with open(SCHEMATIC) as netlist:
    for line in netlist:
        found = re.match(r"(x\w+) (\S+) (\S+) (\S+) \S+ sg13_lv_(nmos|pmos) w=([\d.]+)u l=([\d.]+)u", line)
        if found:
            name, drain, gate, source, model, w, l = found.groups()
            DEVICES[name] = (drain, gate, source, model, float(w), float(l))
FINGERS = {"xen1p": 4, "xen1n": 4, "xop1": 2}

# PITCHES OF THE ARRAY (um), as the column slice draws them
ROWS_IN_ARRAY = 16
CELL_HEIGHT = 2.36
WL_Y = 0.98          # word-line track above the row's VSS rail
RAIL = 0.28

# COLUMN, ACROSS ONE ROW (um)
# Vertical Metal2 lines on the left, then the row select, the word-line PMOS stack drawn on its
# side, the off line on Metal4, the word-line NMOS, and the substrate ties at the right edge.
LINES = ["VSS", "VDD", "p0_0", "p0_1", "p0_2", "p0_3", "p1_0", "p1_1", "p1_2", "p1_3"]
LINE_X = dict(zip(LINES, [0.45, 1.05] + [1.6 + 0.5 * index for index in range(8)]))
NTAP_X = 5.5
SELECT_X = (7.4, 8.5)          # gate columns of the two select inputs
STACK_X = 12.8                 # right end of the PMOS stack
STACK_Y = 0.79                 # its bottom strip, the word line
OFF_X = 13.2
PULL_DOWN_X = 13.75
PTAP_X = 15.9
WIDTH = 17.25

# Heights in a row, from its VSS rail
N_Y = 0.32           # NMOS Activ
P_TOP = 2.04         # select PMOS Activ, top
PAD_Y = 1.33         # select gate contacts
WELL_Y = 1.43
P_LANE = 1.33        # Metal3, first select input
Q_LANE = 0.55        # Metal3, second select input
OFF_LANE = 1.80      # Metal3
OFF_JOG = 1.48
S_LANE = 1.89        # Metal2, row select to both driver gates


# LAYOUT
sheet = Sheet("rowdec")
rect, place, via, label, pcell = sheet.rect, sheet.place, sheet.via, sheet.label, sheet.pcell


def stack(x, y, trans, below=0.25, above=0.25):
    """Metal1 to Metal3 at (x, y), its Metal2 grown to the minimum area."""
    via("Metal1", "Metal2", x, y, trans)
    via("Metal2", "Metal3", x, y, trans)
    rect("Metal2", x - 0.145, y - below, x + 0.145, y + above, trans)


def pad(x, y, trans):
    """A gate contact's Metal1, grown to the minimum area."""
    via("GatPoly", "Metal1", x, y, trans)
    rect("Metal1", x - 0.2, y - 0.115, x + 0.2, y + 0.115, trans)


def device(name, x, y, trans):
    model, w, l = DEVICES[name][3:]
    return Device(sheet, model, w, l, x, y, trans)


# ROW SELECT AND DRIVER
def word_line(row):
    mirrored = row % 2 == 1
    trans = pya.DTrans(0, mirrored, 0, (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT)
    index = row
    first, second = f"p0_{row % 4}", f"p1_{row // 4}"

    # select: NMOS in series below, PMOS in parallel above, a poly column per input
    select = []
    for column, (nmos, pmos) in zip(SELECT_X, ((f"xr{index}3", f"xr{index}1"), (f"xr{index}4", f"xr{index}2"))):
        down = device(nmos, column - 0.405, N_Y, trans)
        up = device(pmos, column - 0.44, P_TOP - 0.3, trans)
        rect("GatPoly", column - 0.065, down.gate.top - 0.05, column + 0.065, PAD_Y, trans)
        rect("GatPoly", column - 0.1, PAD_Y - 0.15, column + 0.1, up.gate.bottom + 0.05, trans)
        rect("GatPoly", column - 0.1, PAD_Y - 0.15, column + 0.45, PAD_Y + 0.15, trans)
        pad(column + 0.3, PAD_Y, trans)
        select.append((down, up))
    (n1, p1), (n2, p2) = select
    x0, x1 = SELECT_X

    # output on the left strips, the series node across, the rails
    rect("Metal1", x0 - 0.37, N_Y, x0 - 0.175, P_TOP, trans)
    rect("Metal1", n1.strips[1].left, N_Y + 0.22, n2.strips[0].right, N_Y + 0.38, trans)
    rect("Metal1", n2.strips[1].left, 0, n2.strips[1].right, N_Y + 0.05, trans)
    for strip in (p1.strips[1], p2.strips[0]):
        rect("Metal1", strip.left, P_TOP - 0.05, strip.right, CELL_HEIGHT, trans)
    for strip in (p1.strips[0], p2.strips[1]):
        via("Metal1", "Metal2", strip.center().x, P_TOP - 0.15, trans, turn=True)
    rect("Metal1", p2.strips[1].left - 0.025, P_TOP - 0.295, x1 + 0.55, P_TOP - 0.005, trans)

    # select inputs: the first straight along its lane, the second up from a lower lane
    stack(x0 + 0.3, PAD_Y, trans, below=0.15, above=0.15)
    rect("Metal2", x0 + 0.05, PAD_Y - 0.15, x0 + 0.55, PAD_Y + 0.15, trans)
    rect("Metal3", LINE_X[first] - 0.145, P_LANE - 0.1, x0 + 0.3, P_LANE + 0.1, trans)
    via("Metal2", "Metal3", LINE_X[first], P_LANE, trans)
    via("Metal1", "Metal2", x1 + 0.3, PAD_Y, trans)
    via("Metal2", "Metal3", x1 + 0.3, Q_LANE, trans)
    rect("Metal2", x1 + 0.2, Q_LANE - 0.1, x1 + 0.4, PAD_Y + 0.15, trans)
    rect("Metal3", LINE_X[second] - 0.145, Q_LANE - 0.1, x1 + 0.3, Q_LANE + 0.1, trans)
    via("Metal2", "Metal3", LINE_X[second], Q_LANE, trans)

    # PMOS STACK
    # Drawn on its side as one device of two fingers, because a 3 um finger does not fit the row
    # pitch upright. Its strips from the bottom are the word line, wm and VDD, and wm needs no wire.
    model, w, l = DEVICES[f"xw{index}1"][3:]
    place(pcell(model, w=f"{2 * w:g}u", l=f"{l:g}u", ng="2"), 0, 0, trans * pya.DTrans(1, False, STACK_X, STACK_Y))
    left = STACK_X - w
    off_y, s_y = STACK_Y + 0.34 + l / 2, STACK_Y + 0.92 + l / 2
    rect("Metal1", left, STACK_Y + 1.23, STACK_X, CELL_HEIGHT, trans)
    pad_x = left - 0.36
    rect("GatPoly", pad_x - 0.15, s_y - 0.15, left - 0.1, s_y + 0.15, trans)
    pad(pad_x, s_y, trans)
    via("Metal1", "Metal2", pad_x, s_y, trans, turn=True)

    # off from its line, at the stack's right end, clear of the word line below
    rect("GatPoly", STACK_X + 0.1, off_y - 0.15, OFF_X + 0.15, off_y + 0.15, trans)
    pad(OFF_X, off_y, trans)
    via("Metal1", "Metal2", OFF_X, off_y, trans)
    rect("Metal2", OFF_X - 0.165, off_y - 0.1, OFF_X + 0.165, OFF_JOG + 0.1, trans)
    via("Metal2", "Metal3", OFF_X, OFF_JOG, trans)
    via("Metal3", "Metal4", OFF_X, OFF_JOG, trans)
    rect("Metal3", OFF_X - 0.145, OFF_JOG - 0.1, OFF_X + 0.145, OFF_LANE + 0.1, trans)

    # word-line NMOS, drains joined, and the word line up to Metal3
    by_select = device(f"xw{index}3", PULL_DOWN_X, N_Y, trans)
    by_off = device(f"xw{index}4", PULL_DOWN_X + 1.02, N_Y, trans)
    rect("Metal1", by_select.strips[1].left, N_Y + 0.13, by_off.strips[0].right, N_Y + 0.29, trans)
    for strip in (by_select.strips[0], by_off.strips[1]):
        rect("Metal1", strip.left, 0, strip.right, N_Y + 0.05, trans)
    stack(by_off.strips[0].center().x, 0.91, trans)
    word_x = STACK_X - 0.8
    via("Metal1", "Metal2", word_x, 0.96, trans)
    via("Metal2", "Metal3", word_x, 0.96, trans)
    rect("Metal1", word_x - 0.145, STACK_Y + 0.07, word_x + 0.145, STACK_Y + 0.23, trans)
    rect("Metal2", word_x - 0.4, 0.86, word_x + 0.4, 1.06, trans)
    rect("Metal3", word_x - 0.145, WL_Y - 0.1, WIDTH, WL_Y + 0.1, trans)
    point = trans * pya.DPoint(WIDTH - 0.15, WL_Y)
    label(f"WL{row}", "Metal3", point.x, point.y)

    # driver gates: select on Metal2, off on Metal3
    x = by_select.gate.center().x
    pad_y = N_Y + 0.4 + 0.34
    rect("GatPoly", x - 0.065, by_select.gate.top - 0.05, x + 0.065, pad_y, trans)
    rect("GatPoly", x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15, trans)
    pad(x, pad_y, trans)
    via("Metal1", "Metal2", x, pad_y, trans, turn=True)
    rect("Metal2", x0 - 0.39, S_LANE - 0.1, x + 0.1, S_LANE + 0.1, trans)
    rect("Metal2", x - 0.1, pad_y, x + 0.1, S_LANE + 0.1, trans)
    rect("Metal2", pad_x - 0.1, s_y, pad_x + 0.1, S_LANE, trans)
    x = by_off.gate.center().x
    pad_y = N_Y + 1.0 + 0.34
    rect("GatPoly", x - 0.065, by_off.gate.top - 0.05, x + 0.065, pad_y, trans)
    rect("GatPoly", x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15, trans)
    pad(x, pad_y, trans)
    stack(x, pad_y, trans)
    rect("Metal3", OFF_X - 0.1, OFF_LANE - 0.1, x + 0.145, OFF_LANE + 0.1, trans)

    # wells and implant, joined with the next row's across the VDD rail
    rect("NWell", NTAP_X - 0.3, WELL_Y, left - 0.3, CELL_HEIGHT, trans)
    rect("NWell", left - 0.31, STACK_Y - 0.31, STACK_X + 0.31, CELL_HEIGHT, trans)
    rect("pSD", x0 - 0.62, P_TOP - 0.6, x1 + 0.62, CELL_HEIGHT, trans)


for row in range(ROWS_IN_ARRAY):
    word_line(row)

# RAILS, TIES AND LINES
TOP = ROWS_IN_ARRAY * CELL_HEIGHT
for rail in range(ROWS_IN_ARRAY + 1):
    y = rail * CELL_HEIGHT
    rect("Metal1", 0.25, y - RAIL / 2, WIDTH - 0.4, y + RAIL / 2)
    if rail % 2 == 0:
        place(pcell("ptap1", w="0.78u", l="0.78u"), PTAP_X, y - 0.39)
        via("Metal1", "Metal2", LINE_X["VSS"], y, turn=True)
    else:
        place(pcell("ntap1", w="1u", l="0.78u"), NTAP_X, y - 0.39)
        via("Metal1", "Metal2", LINE_X["VDD"], y, turn=True)
LINE_BOTTOM = -0.3
rect("Metal4", OFF_X - 0.1, -0.2, OFF_X + 0.1, TOP - 0.2)
for lower, upper in (("Metal2", "Metal3"), ("Metal3", "Metal4")):
    via(lower, upper, OFF_X, -0.1)
rect("Metal3", OFF_X - 0.145, -0.28, OFF_X + 0.145, 0.22)
for net, x in LINE_X.items():
    rect("Metal2", x - 0.1, LINE_BOTTOM, x + 0.1, TOP + 0.15)
    if net in ("VDD", "VSS"):
        rect("Metal2", x - 0.15, -0.05, x + 0.15, TOP + 0.15)


# ENABLE, LATCHES AND PREDECODERS
# Below the column, in rows: the enable buffers, then each predecoder with the latches of its two
# bits right under it, to keep t, f and the predecoded lines short.
# Devices: left strip, gate, right strip, model, w, l[, fingers]
periphery_devices = {}
for name, (drain, gate, source, model, w, l) in DEVICES.items():
    if not name.startswith(("xr", "xw")):
        periphery_devices[name] = (drain, gate, source, model, w, l, FINGERS.get(name, 1))


ROWS = [
    ("pmos", ["xen1p", "xop1", "xop2", "ntap"]),
    ("nmos", ["xen1n", "xon1", "xon2", "ptap"]),
]


def latch_rows(bit):
    """One bit's latch in a PMOS row and an NMOS row, the stacks of each output side by side."""
    up = [f"x{kind}{bit}{side}{device}" for side, order in (("t", "lk"), ("f", "kl")) for kind in order
          for device in ((2, 1) if (kind == "l") == (side == "t") else (1, 2))]
    return [("pmos", up + ["ntap"]), ("nmos", [name[:-1] + str(int(name[-1]) + 2) for name in up] + ["ptap"])]


for decoder in ("0", "1"):
    ROWS.append(("pmos", [f"xp{decoder}{output}{device}" for output in range(4) for device in (1, 2, 5)] + ["ntap"]))
    ROWS.append(("nmos", [f"xp{decoder}{output}{device}" for output in range(4) for device in (3, 4, 6)] + ["ptap"]))
    for bit in (2 * int(decoder), 2 * int(decoder) + 1):
        ROWS.extend(latch_rows(bit))

# Each device turned so that it shares a net with its left neighbour where it can, which keeps
# the stacks' tracks short
for _, names in ROWS:
    right = None
    for name in names:
        if name.endswith("tap"):
            continue
        left_net, gate, right_net, *rest = periphery_devices[name]
        if right_net == right or (left_net != right and right_net in ("VDD", "VSS")):
            periphery_devices[name] = (right_net, gate, left_net, *rest)
        right = periphery_devices[name][2]

PORTS = ["VDD", "VSS", "WLEN"] + [f"A{side}{bit}" for side in "TF" for bit in range(4)]
# The slices' own periphery abuts on the right, with its wells and tracks from its edge, so these
# rows keep a well spacing from it.
periphery = Periphery(sheet, periphery_devices, ROWS, WIDTH - 1.0, shared=["VDD", "VSS"], labelled=PORTS)
periphery.place(above=[(net, x, LINE_BOTTOM) for net, x in LINE_X.items()] + [("off", OFF_X, -0.1)], top_track=-0.6)
periphery.wire()

sheet.write(out)
