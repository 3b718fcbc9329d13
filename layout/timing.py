import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import GAP, TAP_GAP, Device, Periphery, Sheet  # noqa: E402

# DEVICE SIZES
# As in cells/timing.sp: left strip, gate, right strip, model, w, l and fingers where more than
# one. The strips are the drain and source, in whichever order suits the row.
DEVICES = {
    # input inversions
    "xa1p": ("VDD", "ATR", "atrn", "pmos", 3.0, 0.15, 2),
    "xa1n": ("VSS", "ATR", "atrn", "nmos", 2.0, 0.13, 2),
    "xc1p": ("VDD", "CE", "cen", "pmos", 0.15, 1.0),
    "xc1n": ("cen", "CE", "VSS", "nmos", 0.3, 0.13),

    # precharge drive
    "xp1p": ("VDD", "atrn", "pre1", "pmos", 2.0, 0.15, 2),
    "xp1n": ("pre1", "atrn", "VSS", "nmos", 1.0, 0.13),
    "xp2p": ("VDD", "pre1", "PRE_N", "pmos", 7.0, 0.2, 5),
    "xp2n": ("VSS", "pre1", "PRE_N", "nmos", 2.5, 0.13, 2),

    # sense drivers
    "xx1p": ("VDD", "zn", "xm1", "pmos", 5.0, 0.15, 4),
    "xx2p": ("xm1", "WLEN", "sense", "pmos", 5.0, 0.15, 4),
    "xx1n": ("VSS", "zn", "sense", "nmos", 3.0, 0.13, 2),
    "xx2n": ("sense", "WLEN", "VSS", "nmos", 1.0, 0.13),
    "xq6p": ("VDD", "sense", "SEQ", "pmos", 8.0, 0.15, 5),
    "xq6n": ("VSS", "sense", "SEQ", "nmos", 5.0, 0.13, 4),
    "xq7p": ("VDD", "SEQ", "SAE", "pmos", 12.0, 0.2, 8),
    "xq7n": ("VSS", "SEQ", "SAE", "nmos", 5.0, 0.13, 4),

    # load cut
    "xf3p": ("VDD", "winn", "OFQ", "pmos", 3.8, 0.2, 4),
    "xf4p": ("OFQ", "wrn", "VDD", "pmos", 1.0, 0.2),
    "xf3n": ("OFQ", "winn", "fm2", "nmos", 2.0, 0.13, 2),
    "xf4n": ("VSS", "wrn", "fm2", "nmos", 2.0, 0.13, 2),

    # word-line enable
    "xl1p": ("VDD", "cen", "lm1", "pmos", 5.0, 0.15, 4),
    "xl2p": ("lm1", "DLY", "lm2", "pmos", 5.0, 0.15, 4),
    "xl3p": ("lm1", "wrn", "lm2", "pmos", 5.0, 0.15, 4),
    "xl4p": ("lm2", "ATR", "WLEN", "pmos", 5.0, 0.15, 4),
    "xl1n": ("VSS", "ATR", "WLEN", "nmos", 1.0, 0.13),
    "xl2n": ("WLEN", "cen", "VSS", "nmos", 1.0, 0.13),
    "xl3n": ("WLEN", "DLY", "lm3", "nmos", 4.0, 0.13, 4),
    "xl4n": ("VSS", "wrn", "lm3", "nmos", 4.0, 0.13, 4),

    # write enable
    "xn1p": ("VDD", "wrn", "nm1", "pmos", 1.2, 0.15),
    "xn2p": ("nm1", "ATR", "wen0", "pmos", 1.2, 0.15),
    "xn1n": ("wen0", "wrn", "VSS", "nmos", 0.3, 0.13),
    "xn2n": ("VSS", "ATR", "wen0", "nmos", 0.3, 0.13),
    "xn3p": ("VDD", "wen0", "wen1", "pmos", 1.2, 0.15),
    "xn3n": ("VSS", "wen0", "wen1", "nmos", 0.6, 0.13),
    "xn4p": ("VDD", "wen1", "WEN", "pmos", 4.0, 0.2, 2),
    "xn4n": ("WEN", "wen1", "VSS", "nmos", 1.5, 0.13),
}

# ROWS
# From the top down, under the gate rows. Every row has its own tie, kept off the row's ends: an
# ntap1 at the left end of a well's lowest row failed NBL.a, because its own nBuLay meets the
# corner of the one that the deck derives from the well. DLY's two devices stand in the first
# rows, next to the release latch, because DLY acts on WLEN in one stage. wrn's loads stand in
# the first NMOS row and in the PMOS row under it, right of centre below wrn's drop, because
# every femtofarad on wrn delays the write enable. The first PMOS row keeps the sense drivers,
# to keep WLEN short.
ROWS = [
    ("pmos", ["xl2p", "xl1p", "ntap", "xl4p", "xx2p", "xx1p"]),
    ("nmos", ["xl2n", "xl1n", "xl3n", "xl4n", "xf4n", "xn1n", "ptap", "xa1n", "xx2n", "xx1n"]),
    ("pmos", ["xf3p", "ntap", "xq6p", "xa1p", "xl3p", "xf4p", "xn1p"]),
    ("nmos", ["xf3n", "ptap", "xq6n", "xq7n", "xp1n", "xp2n"]),
    ("pmos", ["xn2p", "xq7p", "ntap", "xp1p", "xp2p"]),
    ("nmos", ["xn2n", "xn3n", "ptap", "xn4n", "xc1n"]),
    ("pmos", ["xn3p", "ntap", "xn4p", "xc1p"]),
]

PORTS = ["ATR", "DLY", "CE", "PRE_N", "WLEN", "OFQ", "SEQ", "SAE", "WEN", "VDD", "VSS"]
WIDTH = 16.0


# GATE ROWS
# The release latch, the sense window and the write qualifier were sized for nodes of a
# femtofarad or two, so they are drawn as three rows of columns joined in Metal1 and poly, each
# column an NMOS under a PMOS with their gate contact between them at the column's left. A
# column's left strips stay in their device or go to a rail, and only its right and middle
# strips cross the contact row. Longer joins go on Metal2, and nets for the rows below go down
# on Metal3. The window row is mirrored above the latch row about their shared VDD rail, and the
# qualifier row shares the window row's VSS rail.
# Columns: PMOS and NMOS as (model, w, l, fingers), the nets of their strips from the left, and
# the gate net.
CHAIN_PMOS_SHORT = ("pmos", 0.3, 0.15, 1)
CHAIN_PMOS_LONG = ("pmos", 0.15, 0.5, 1)
QUALIFIER_PMOS = ("pmos", 0.15, 0.45, 1)
CHAIN_NMOS_STACK = ("nmos", 0.3, 0.13, 2)     # two 0.15 um devices in series on one diffusion
CHAIN_NMOS = ("nmos", 0.3, 0.13, 1)

LATCH = [
    (("pmos", 0.6, 0.15, 1), ("VDD", "sm1"), ("nmos", 0.8, 0.13, 1), ("VSS", "sm2"), "atrn"),        # xs2p, xs2n
    (("pmos", 0.6, 0.15, 1), ("VDD", "sm1"), ("nmos", 0.8, 0.13, 1), ("sm2", "relb"), "DLY"),        # xs1p, xs1n
    (("pmos", 0.6, 0.15, 1), ("sm1", "relb"), ("nmos", 0.15, 0.13, 1), ("relb", "VSS"), "rel"),      # xs3p, xs3n
    (("pmos", 2.0, 0.15, 2), ("VDD", "rm1", "VDD"), ("nmos", 0.5, 0.13, 1), ("VSS", "rel"), "ATR"),   # xr1p, xr1n
    (("pmos", 2.0, 0.15, 2), ("rm2", "rm1", "rm2"), ("nmos", 0.15, 0.13, 1), ("VSS", "rel"), "cen"),   # xr2p, xr2n
    (("pmos", 2.0, 0.15, 2), ("rm2", "rel", "rm2"), ("nmos", 0.15, 0.13, 1), ("VSS", "rel"), "relb"),  # xr3p, xr3n
]
LATCH_GAPS = [GAP, GAP, 0.35, 0.35, GAP]

WINDOW = [
    (CHAIN_PMOS_SHORT, ("VDD", "rd1"), CHAIN_NMOS_STACK, ("VSS", "xd1nm", "rd1"), "rel"),
    (CHAIN_PMOS_LONG, ("VDD", "rd2"), CHAIN_NMOS, ("VSS", "rd2"), "rd1"),
    (CHAIN_PMOS_SHORT, ("VDD", "rd3"), CHAIN_NMOS_STACK, ("VSS", "xd3nm", "rd3"), "rd2"),
    (CHAIN_PMOS_LONG, ("VDD", "rd4"), CHAIN_NMOS, ("VSS", "rd4"), "rd3"),
    (CHAIN_PMOS_SHORT, ("VDD", "rd5"), CHAIN_NMOS_STACK, ("VSS", "xd5nm", "rd5"), "rd4"),
    (("pmos", 0.3, 0.15, 1), ("VDD", "winn"), ("nmos", 0.3, 0.13, 1), ("VSS", "fm1"), "rd5"),    # xf2p, xf2n
    (("pmos", 0.3, 0.15, 1), ("VDD", "winn"), ("nmos", 0.3, 0.13, 1), ("fm1", "winn"), "rel"),   # xf1p, xf1n
    (("pmos", 1.0, 0.15, 1), ("VDD", "zn"), ("nmos", 1.0, 0.13, 1), ("VSS", "zm2"), "wrn"),      # xz3p, xz3n
    (("pmos", 1.0, 0.15, 1), ("VDD", "zn"), ("nmos", 1.0, 0.13, 1), ("zm2", "zm1"), "rd5"),      # xz2p, xz2n
    (("pmos", 1.0, 0.15, 1), ("VDD", "zn"), ("nmos", 1.0, 0.13, 1), ("zm1", "zn"), "atrn"),      # xz1p, xz1n
]
WINDOW_GAPS = [0.35, 0.35, 0.35, 0.35, 0.35, GAP, 0.35, GAP, GAP]

QUALIFIER = [
    (QUALIFIER_PMOS, ("VDD", "wd1"), CHAIN_NMOS_STACK, ("VSS", "xw1nm", "wd1"), "WE"),
    (QUALIFIER_PMOS, ("VDD", "wd2"), CHAIN_NMOS_STACK, ("VSS", "xw2nm", "wd2"), "wd1"),
    (QUALIFIER_PMOS, ("VDD", "wd3"), CHAIN_NMOS_STACK, ("VSS", "xw3nm", "wd3"), "wd2"),
    (QUALIFIER_PMOS, ("VDD", "wed"), CHAIN_NMOS_STACK, ("VSS", "xw4nm", "wed"), "wd3"),
    (("pmos", 0.3, 0.15, 1), ("VDD", "wrn"), ("nmos", 0.3, 0.13, 1), ("VSS", "wm1"), "wed"),     # xw6p, xw6n
    (("pmos", 0.3, 0.15, 1), ("VDD", "wrn"), ("nmos", 0.3, 0.13, 1), ("wm1", "wrn"), "WE"),      # xw5p, xw5n
]
QUALIFIER_GAPS = [0.35, 0.35, 0.35, 0.35, GAP]

# Heights in each row's own frame, above its VSS rail (um): NMOS, the lane under the gate
# contacts, the gate contacts, the lane over them, PMOS and the VDD rail. The chain stages sit
# lower than the gates, with their NMOS and PMOS drains on one line, to keep their nodes short.
STAGE_LEVELS = {"nmos": 0.55, "jog": 1.2, "pmos": 1.5}
LATCH_LEVELS = {"nmos": 0.55, "low": 1.58, "jog": 1.97, "high": 2.34, "pmos": 2.62, "vdd": 3.95}
WINDOW_LEVELS = {"nmos": 0.55, "jog": 1.85, "high": 2.22, "pmos": 2.5, "vdd": 3.85}
QUALIFIER_LEVELS = {"nmos": 0.55, "jog": 1.2, "high": 1.58, "pmos": 1.86, "vdd": 2.65}
START = 0.5

LATCH_BASE = 0.6
WINDOW_TOP = LATCH_BASE + LATCH_LEVELS["vdd"] + WINDOW_LEVELS["vdd"]     # mirrored: its VSS rail
QUALIFIER_BASE = WINDOW_TOP - 0.3
HANDOVER_Y = 0.2          # Metal3 lines hand their nets to the periphery's drops here
VDD_X = 15.0              # supply straps down the gate rows
VSS_X = 15.5


# LAYOUT
sheet = Sheet("timing")


class Frame:
    """A gate row's own frame, placed in the block by trans."""

    def __init__(self, trans, levels):
        self.trans = trans
        self.levels = levels

    def rect(self, layer, x1, y1, x2, y2):
        sheet.rect(layer, x1, y1, x2, y2, self.trans)

    def via(self, bottom, upper, x, y, turn=False):
        sheet.via(bottom, upper, x, y, self.trans, turn)

    def point(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def lane(self, x1, x2, y):
        self.rect("Metal1", min(x1, x2) - 0.08, y - 0.08, max(x1, x2) + 0.08, y + 0.08)

    def reach(self, strip, y):
        """Metal1 from a strip to a lane at y."""
        if y < strip.bottom:
            self.rect("Metal1", strip.left, y - 0.08, strip.right, strip.bottom + 0.05)
        else:
            self.rect("Metal1", strip.left, strip.top - 0.05, strip.right, y + 0.08)

    def metal2(self, points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect("Metal2", min(x1, x2) - 0.1, min(y1, y2) - 0.1, max(x1, x2) + 0.1, max(y1, y2) + 0.1)


def width_of(spec):
    return sheet.width(*spec)


def gate_row(frame, columns, gaps, stages=0):
    """Columns from START, the first stages of them chain stages. Rails, stack nodes, neighbours,
    implant and well. Returns each column's PMOS, NMOS, contact x, levels and nets, and the
    right end."""
    placed = []
    x0 = START
    for index, (pmos, p_nets, nmos, n_nets, gate_net) in enumerate(columns):
        levels = dict(frame.levels, **(STAGE_LEVELS if index < stages else {}))
        width = max(width_of(pmos), width_of(nmos))
        shift = (lambda spec: width - width_of(spec)) if index < stages else (lambda spec: 0)
        up = Device(sheet, *pmos[:3], x0 + shift(pmos), levels["pmos"], frame.trans, fingers=pmos[3])
        down = Device(sheet, *nmos[:3], x0 + shift(nmos), levels["nmos"], frame.trans, fingers=nmos[3])

        # gates joined in poly, contacted left of the column
        jog = levels["jog"]
        pad = x0 + 0.1
        bars = []
        for device in (up, down):
            for gate in device.gates:
                if gate.top < jog:
                    frame.rect("GatPoly", gate.left, gate.top - 0.05, gate.right, jog)
                else:
                    frame.rect("GatPoly", gate.left, jog, gate.right, gate.bottom + 0.05)
                bars.append(gate.right)
        frame.rect("GatPoly", pad - 0.15, jog - 0.15, max(bars), jog + 0.15)
        frame.via("GatPoly", "Metal1", pad, jog)
        frame.rect("Metal1", pad - 0.23, jog - 0.1, pad + 0.23, jog + 0.1)

        for device, nets in ((up, p_nets), (down, n_nets)):
            for strip, net in zip(device.strips, nets):
                if net == "VSS":
                    frame.rect("Metal1", strip.left, 0.15, strip.right, strip.bottom + 0.05)
                elif net == "VDD":
                    frame.rect("Metal1", strip.left, strip.top - 0.05, strip.right, frame.levels["vdd"])
        for strip, net in zip(down.strips[1:-1], n_nets[1:-1]):
            if net.endswith("nm"):
                middle = strip.center().x
                frame.rect("Metal1", middle - 0.15, levels["nmos"] - 0.05, middle + 0.15, levels["nmos"] + 0.35)
        placed.append({"up": up, "down": down, "pad": pad, "levels": levels, "p": p_nets, "n": n_nets,
                       "gate": gate_net, "left": x0, "right": x0 + width})
        x0 += width + (gaps[index] if index < len(gaps) else 0)

    # neighbours of one net at strip height
    for left, right in zip(placed, placed[1:]):
        for side, device in (("p", "up"), ("n", "down")):
            a, b = left[device].strips[-1], right[device].strips[0]
            if left[side][-1] == right[side][0] and left[side][-1] not in ("VDD", "VSS"):
                frame.rect("Metal1", a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top))

    # rails, PMOS implant and each column's stretch of the well, which steps where the levels do
    vdd = frame.levels["vdd"]
    frame.rect("Metal1", 0, 0, WIDTH, 0.3)
    frame.rect("Metal1", 0, vdd - 0.15, WIDTH, vdd + 0.15)
    edges = [0.0]
    for a, b in zip(placed, placed[1:]):
        if a["levels"]["pmos"] < b["levels"]["pmos"]:
            edges.append(a["right"] + 0.31)
        elif a["levels"]["pmos"] > b["levels"]["pmos"]:
            edges.append(b["left"] - 0.31)
        else:
            edges.append((a["right"] + b["left"]) / 2)
    edges.append(WIDTH)
    for column, left, right in zip(placed, edges, edges[1:]):
        p_y = column["levels"]["pmos"]
        frame.rect("pSD", column["left"] - 0.18, p_y - 0.3, column["right"] + 0.18, vdd)
        column["well"] = (left, p_y - 0.31, right)
    return placed, placed[-1]["right"]


def well(frame, placed, top):
    for left, bottom, right in (column["well"] for column in placed):
        frame.rect("NWell", left, bottom, right, top)


def chain(frame, placed, outputs):
    """Inverter stages: each output's drains on one line, on to the next contact."""
    for index in outputs:
        column, following = placed[index], placed[index + 1]
        low, high = column["down"].strips[-1], column["up"].strips[-1]
        jog, next_jog = column["levels"]["jog"], following["levels"]["jog"]
        frame.rect("Metal1", min(low.left, high.left), low.top - 0.05, max(low.right, high.right), high.bottom + 0.05)
        frame.rect("Metal1", min(low.left, high.left), jog - 0.1, following["pad"] + 0.08, jog + 0.1)
        if next_jog != jog:
            frame.rect("Metal1", following["pad"] - 0.08, min(jog, next_jog), following["pad"] + 0.08,
                       max(jog, next_jog))


def nand(frame, placed, first, count, lane):
    """A NAND of count columns from first: PMOS drains on a lane over the contacts, down to the
    last NMOS. Returns the output's x."""
    columns = placed[first:first + count]
    for column in columns:
        frame.reach(column["up"].strips[-1], lane)
    frame.lane(columns[0]["up"].strips[-1].center().x, columns[-1]["up"].strips[-1].center().x, lane)
    low, high = columns[-1]["down"].strips[-1], columns[-1]["up"].strips[-1]
    frame.rect("Metal1", min(low.left, high.left), low.top - 0.05, max(low.right, high.right), high.bottom + 0.05)
    return high.center().x


def down_metal3(frame, x, y, net, taps):
    """A net from (x, y) in a row down to the periphery on Metal3."""
    frame.via("Metal1", "Metal3", x, y)
    frame.rect("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.4)
    bx, by = frame.point(x, y)
    sheet.rect("Metal3", bx - 0.1, HANDOVER_Y - 0.1, bx + 0.1, by + 0.1)
    sheet.via("Metal2", "Metal3", bx, HANDOVER_Y)
    taps.append((net, bx, HANDOVER_Y))
    return bx, by


taps = []

# RELEASE LATCH
latch = Frame(pya.DTrans(0, LATCH_BASE), LATCH_LEVELS)
columns, latch_end = gate_row(latch, LATCH, LATCH_GAPS)
xs2, xs1, xs3, xr1, xr2, xr3 = columns
low, jog, high = LATCH_LEVELS["low"], LATCH_LEVELS["jog"], LATCH_LEVELS["high"]
p_lower = LATCH_LEVELS["pmos"] + 0.33
p_upper = LATCH_LEVELS["pmos"] + 0.83

# sm1 over the contacts; relb under them, from xs1n and xs3p
for column in (xs2, xs1):
    latch.reach(column["up"].strips[-1], high)
latch.lane(xs2["up"].strips[-1].center().x, xs1["up"].strips[-1].center().x, high)
relb_x = xs3["up"].strips[-1].center().x
latch.reach(xs1["down"].strips[-1], low)
latch.reach(xs3["up"].strips[-1], low)
latch.lane(xs1["down"].strips[-1].center().x, relb_x, low)

# rm1 over the contacts, rm2 across the PMOS on Metal2
for column in (xr1, xr2):
    latch.reach(column["up"].strips[1], high)
latch.lane(xr1["up"].strips[1].center().x, xr2["up"].strips[1].center().x, high)
rm2 = [xr2["up"].strips[0].center().x, xr3["up"].strips[0].center().x, xr3["up"].strips[-1].center().x]
for x in rm2:
    latch.via("Metal1", "Metal2", x, p_lower, turn=True)
latch.metal2([(rm2[0], p_lower), (rm2[-1], p_lower)])

# rel: the NMOS drains under the contacts, up to the middle of xr3p
rel_x = [column["down"].strips[-1].center().x for column in (xr1, xr2, xr3)]
for column in (xr1, xr2):
    latch.reach(column["down"].strips[-1], low)
middle = xr3["up"].strips[1]
latch.rect("Metal1", min(middle.left, xr3["down"].strips[-1].left), xr3["down"].strips[-1].top - 0.05,
           max(middle.right, xr3["down"].strips[-1].right), middle.bottom + 0.05)
latch.lane(rel_x[0], rel_x[-1], low)

# relb on Metal2 to the gate of xr3p
relb_lane = jog + 0.47
latch.via("Metal1", "Metal2", relb_x, relb_lane, turn=True)
latch.via("Metal1", "Metal2", xr3["pad"], jog)
latch.metal2([(relb_x, relb_lane), (xr3["pad"], relb_lane), (xr3["pad"], jog)])

# rel up to a Metal3 line over the PMOS, which the gate of xs3p and the window row reach on Metal2
latch.via("Metal1", "Metal3", middle.center().x, p_upper)
latch.rect("Metal2", middle.center().x - 0.145, p_upper - 0.1, middle.center().x + 0.145, p_upper + 0.4)
latch.via("Metal1", "Metal2", xs3["pad"], jog)
latch.metal2([(xs3["pad"], jog), (xs3["pad"], p_upper)])
latch.via("Metal2", "Metal3", xs3["pad"], p_upper)
rel_line = [latch.point(xs3["pad"], p_upper), latch.point(middle.center().x, p_upper)]

# inputs from the periphery's drops
for column in (xs2, xs1, xr1, xr2):
    latch.via("Metal1", "Metal2", column["pad"], jog)
    taps.append((column["gate"], *latch.point(column["pad"], jog)))

# SENSE WINDOW
window = Frame(pya.DTrans(0, True, 0, WINDOW_TOP), WINDOW_LEVELS)
window_columns, window_end = gate_row(window, WINDOW, WINDOW_GAPS, stages=5)
chain(window, window_columns, range(5))
winn_x = nand(window, window_columns, 5, 2, WINDOW_LEVELS["high"])
zn_x = nand(window, window_columns, 7, 3, WINDOW_LEVELS["high"])
xf2, xf1, xz3, xz2, xz1 = window_columns[5:]
jog = WINDOW_LEVELS["jog"]

# rd5 under the gate contacts to xz2
rd5_lane = 1.3
window.via("Metal1", "Metal2", xf2["pad"], jog)
window.via("Metal1", "Metal2", xz2["pad"], jog)
window.metal2([(xf2["pad"], jog), (xf2["pad"], rd5_lane), (xz2["pad"], rd5_lane), (xz2["pad"], jog)])

# rel from the latch's Metal3 line, over the shared VDD rail
rel_y = rel_line[0][1]
for column in (window_columns[0], xf1):
    pad_jog = column["levels"]["jog"]
    window.via("Metal1", "Metal2", column["pad"], pad_jog)
    x, y = window.point(column["pad"], pad_jog)
    sheet.rect("Metal2", x - 0.1, rel_y - 0.1, x + 0.1, y + 0.1)
    sheet.via("Metal2", "Metal3", x, rel_y)
    rel_line.append((x, rel_y))
sheet.rect("Metal3", min(x for x, _ in rel_line) - 0.145, rel_y - 0.1, max(x for x, _ in rel_line) + 0.145, rel_y + 0.1)

# nets to and from the periphery
down_metal3(window, winn_x, 2.15, "winn", taps)
down_metal3(window, zn_x, 1.75, "zn", taps)
down_metal3(window, xz1["pad"], jog, "atrn", taps)
wrn_x, wrn_pad_y = down_metal3(window, xz3["pad"], jog, "wrn", taps)

# WRITE QUALIFIER
qualifier = Frame(pya.DTrans(0, QUALIFIER_BASE), QUALIFIER_LEVELS)
qualifier_columns, qualifier_end = gate_row(qualifier, QUALIFIER, QUALIFIER_GAPS, stages=4)
chain(qualifier, qualifier_columns, range(4))
jog = QUALIFIER_LEVELS["jog"]
wrn_out = nand(qualifier, qualifier_columns, 4, 2, QUALIFIER_LEVELS["high"])

# WE from the left edge to the first stage, and under the chain to xw5
qualifier.rect("Metal1", 0, jog - 0.1, START + 0.23, jog + 0.1)
sheet.label("WE", "Metal1", *qualifier.point(0.1, jog))
we_lane = 0.15
qualifier.via("Metal1", "Metal2", 0.2, jog)
xw5 = qualifier_columns[5]
qualifier.via("Metal1", "Metal2", xw5["pad"], jog)
qualifier.metal2([(0.2, jog), (0.2, we_lane), (xw5["pad"], we_lane), (xw5["pad"], jog)])

# wrn across on Metal3 to its line down past the window row
wrn_y = 0.95
qualifier.via("Metal1", "Metal3", wrn_out, wrn_y)
qualifier.rect("Metal2", wrn_out - 0.145, wrn_y - 0.1, wrn_out + 0.145, wrn_y + 0.4)
x, y = qualifier.point(wrn_out, wrn_y)
sheet.rect("Metal3", x - 0.145, y - 0.1, wrn_x + 0.1, y + 0.1)
sheet.rect("Metal3", wrn_x - 0.1, wrn_pad_y - 0.1, wrn_x + 0.1, y + 0.1)

# TIES, WELLS AND SUPPLY STRAPS
# The latch row ties its own VSS, the window row the VSS it shares with the qualifier row, and
# the qualifier row its own VDD. The shared VDD's tie stands right of the window row, clear of
# its PMOS implant.
tie_x = window_end + 0.18 + TAP_GAP
sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), latch_end + 0.18 + TAP_GAP, 0, latch.trans)
sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), tie_x, 0, window.trans)
sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), tie_x, LATCH_LEVELS["vdd"] + 0.15 - 0.78, latch.trans)
sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), qualifier_end + 0.18 + TAP_GAP,
            QUALIFIER_LEVELS["vdd"] + 0.15 - 0.78, qualifier.trans)
latch.rect("NWell", 0, LATCH_LEVELS["pmos"] - 0.31, WIDTH, LATCH_LEVELS["vdd"])
well(window, window_columns, WINDOW_LEVELS["vdd"])
well(qualifier, qualifier_columns, QUALIFIER_LEVELS["vdd"] + 0.15 + 0.31)

rails = {
    "VDD": [latch.point(0, LATCH_LEVELS["vdd"])[1], qualifier.point(0, QUALIFIER_LEVELS["vdd"])[1]],
    "VSS": [latch.point(0, 0.15)[1], qualifier.point(0, 0.15)[1]],
}
for net, x in (("VDD", VDD_X), ("VSS", VSS_X)):
    low, high = min(rails[net]), max(rails[net])
    sheet.rect("Metal2", x - 0.1, low, x + 0.1, high)
    for y in rails[net]:
        sheet.via("Metal1", "Metal2", x, y, turn=True)
    taps.append((net, x, low))


# PERIPHERY
# DLY keeps to its own pieces of track, because every femtofarad on it delays WLEN's fall.
periphery = Periphery(sheet, DEVICES, ROWS, WIDTH, shared=[net for net in PORTS if net != "DLY"], labelled=PORTS)
periphery.place(above=taps)
periphery.wire()
sheet.write(out)
