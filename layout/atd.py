import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import GAP, TAP_GAP, Device, Sheet  # noqa: E402

# PULSE ROWS
# Each address bit and WE is one row: the input buffer and its copy, joined in Metal1 and poly,
# five slow stages and the edge gate. Buffers: model, w, l and fingers of the PMOS and of the NMOS.
# The slow stages are drawn by hand below and are given by their PMOS lengths.
ADDRESS_BUFFERS = [
    (("pmos", 0.9, 0.15, 1), ("nmos", 0.3, 0.13, 1)),
    (("pmos", 0.9, 0.15, 1), ("nmos", 0.3, 0.13, 1)),
]
ADDRESS_CHAIN = [0.18] * 5
WRITE_BUFFERS = [
    (("pmos", 0.3, 0.15, 1), ("nmos", 0.15, 0.13, 1)),
    (("pmos", 0.3, 0.15, 1), ("nmos", 0.15, 0.13, 1)),
]
WRITE_CHAIN = [0.25] * 5

# Edge gates, four gate columns each: one slow stage's output, the buffer and its copy (in the
# order low_column and high_column say) and the other slow stage's output. near and far name the
# stages of the first and the last column. Each column: the nets of the PMOS's and the NMOS's
# left and right strips. The edge gate's outputs are "out" and "out2".
XOR_GATE = {
    "pmos": ("pmos", 0.6, 0.15), "nmos": ("nmos", 0.3, 0.13),
    "columns": [
        (("x0u", "VDD"), ("VSS", "x0a")),      # xx02, xx06: d4
        (("VDD", "x0u"), ("x0a", "out")),      # xx01, xx05: AT
        (("x0u", "out"), ("out", "x0b")),      # xx03, xx07: AF
        (("out", "x0u"), ("x0b", "VSS")),      # xx04, xx08: d5
    ],
    "low_column": 2, "high_column": 1,
    "near": 3, "far": 4,    # d4 feeds the last stage too, so the long line is d5's
}
WRITE_GATE = {
    "pmos": ("pmos", 0.6, 0.2), "nmos": ("nmos", 0.15, 0.13),
    "columns": [
        (("out2", "pwfm"), ("VSS", "out2")),   # xpwf2, xpwf4: dw_5
        (("pwfm", "VDD"), ("out2", "VSS")),    # xpwf1, xpwf3: web
        (("VDD", "pwrm"), ("VSS", "out")),     # xpwr1, xpwr3: wen
        (("pwrm", "out"), ("out", "VSS")),     # xpwr2, xpwr4: dw_4
    ],
    "low_column": 2, "high_column": 1,
    "near": 4, "far": 3,
}

# NOR legs beside the edge gates, so the pulses stay inside their rows. Each bit adds one PMOS of
# the series stack to sumx and one pull-down; the WE row holds the whole NOR of hold, p5 and p6.
LEG_PMOS = ("pmos", 1.2, 0.15)
LEG_NMOS = ("nmos", 0.4, 0.13)
BIT_LEGS = [("VDD", "xs0"), ("xs1", "xs0"), ("xs1", "xs2"), ("sumx", "xs2")]   # xs0p to xs3p
WRITE_LEGS = [
    (("sumy", "ys1"), ("VSS", "sumy")),        # xt2p, xtp6n: p6
    (("ys1", "ys0"), ("sumy", "VSS")),         # xt1p, xtp5n: p5
    (("ys0", "VDD"), ("VSS", "sumy")),         # xt0p, xtp4n: hold
]
WRITE_LEG_PMOS = ("pmos", 0.9, 0.15)

# Heights in a pulse row above its VSS rail (um)
NMOS_Y = 0.55
LOW_Y = 0.7          # NMOS strip joins, the buffer's Metal3 line
JOG_Y = 1.25         # gate contacts and stage outputs
LANE_Y = 1.65        # edge gate output in Metal1, the far stage's output in Metal2 just above
PMOS_Y = 2.05
HIGH_Y = 2.3         # the copy's Metal3 line, left strips of the legs
VDD_Y = 3.6
ROW_PITCH = 2 * VDD_Y - 0.3      # two rows, mirrored about their shared VDD rail

STAGE_GAP = 0.35
COLUMN_GAP = GAP
START_X = 1.75      # after the ties at the row's start
START_TIE_X = 0.2
VERTICAL_PITCH = 0.5

# SLOW STAGES
# A stage is a 0.15 um PMOS over two stacked 0.15 um NMOS, each on one diffusion with its source
# pad on the left. The PMOS sit lower than the rest of the row, at the well's limit, so each
# output is one short Metal1 column from drain to drain. A stage's gate reaches its contact beside
# the previous output on a poly tongue under its own source, so no output crosses its own input.
CHAIN_PMOS_Y = 1.49
CONTACT_Y = 1.17
DIFFUSION_PAD = 0.3
NECK = 0.07          # pad to gate (Gat.d)
GROUP_GAP = 0.29     # between stages, wide enough for the next gate contact
STACK_REACH = 0.81   # source pad, neck and both NMOS gates, 0.18 um apart
CHAIN_WELL_Y = 1.18


# ATR DRIVER
# Below the bottom row, mirrored about its VSS rail, under the sumx and sumy lines. Two fingers
# each, with the gate contacts higher than in the pulse rows: gate net, model, w, l, and the nets
# of the strips.
DRIVER = [
    ("sumy", ("pmos", 1.6, 0.15, ("VDD", "ATR", "VDD")), ("nmos", 1.6, 0.13, ("ATR", "atm", "ATR"))),   # xq2p, xq2n
    ("sumx", ("pmos", 1.6, 0.15, ("VDD", "ATR", "VDD")), ("nmos", 1.6, 0.13, ("VSS", "atm", "VSS"))),   # xq1p, xq1n
]
DRIVER_JOG_Y = 1.7
DRIVER_PMOS_Y = 2.15
ATM_Y = 0.72
ATR_LOW_Y = 1.17
ATR_HIGH_Y = 2.55

# CE ROW
# Above the WE row, mirrored about their shared VDD rail. Columns as in the gate rows of the
# timing block: an NMOS under a PMOS, right-aligned, with their gate contact at the column's left.
# Only right strips cross the contact line, so a chain output runs straight down its column and
# on to the next contact. The ring is cut at cen, which is the least sensitive of its nets: the
# delay stages dc_1 and donen, and runn and ceb, slow the CE pulse most per femtofarad.
# Columns: PMOS and NMOS as (model, w, l, fingers), the nets of their strips from the left, and
# the gate net. The latch's three PMOS and three NMOS are each one path through their columns.
CE_COLUMNS = [
    (("pmos", 0.6, 0.15, 1), ("VDD", "cen"), ("nmos", 0.3, 0.13, 1), ("VSS", "cen"), "CE"),        # xcenp, xcenn
    (("pmos", 0.3, 0.15, 1), ("VDD", "ceb"), ("nmos", 0.15, 0.13, 1), ("VSS", "ceb"), "cen"),      # xcebp, xcebn
    (("pmos", 0.3, 0.15, 1), ("VDD", "runn"), ("nmos", 0.3, 0.13, 1), ("VSS", "rm"), "ceb"),       # xr2p, xr2n
    (("pmos", 0.3, 0.15, 1), ("VDD", "runn"), ("nmos", 0.3, 0.13, 1), ("rm", "runn"), "hold"),     # xr1p, xr1n
    (("pmos", 0.15, 0.15, 1), ("VDD", "dc_1"), ("nmos", 0.3, 0.13, 1), ("VSS", "dc_1"), "runn"),   # xdc1p, xdc1n
    (("pmos", 0.3, 0.15, 1), ("VDD", "donen"), ("nmos", 0.3, 0.13, 2), ("VSS", "xdc2nm", "donen"), "dc_1"),   # xdc2p, xdc2n1, xdc2n2
    (("pmos", 1.2, 0.15, 1), ("hm", "holdn"), ("nmos", 0.3, 0.13, 1), ("VSS", "hn"), "donen"),     # xh3p, xh3n
    (("pmos", 1.2, 0.15, 1), ("holdn", "hm"), ("nmos", 0.3, 0.13, 1), ("hn", "holdn"), "hold"),    # xh2p, xh2n
    (("pmos", 1.2, 0.15, 1), ("hm", "VDD"), ("nmos", 0.6, 0.13, 1), ("holdn", "VSS"), "cen"),      # xh1p, xh1n
    (("pmos", 1.2, 0.15, 1), ("VDD", "hold"), ("nmos", 0.6, 0.13, 1), ("VSS", "hold"), "holdn"),   # xh4p, xh4n
]
CE_CHAIN = [0, 1, 3, 4, 5]     # columns whose right strips drive the next contact

# Heights in the CE row above its VSS rail (um). The lanes pass under and over the contacts.
CE_NMOS_Y = 0.55
CE_LOW_Y = 1.41      # holdn from the NMOS side, in Metal1
CE_CEN_Y = 1.2       # cen, in Metal2
CE_JOG_Y = 1.8
CE_HIGH_Y = 2.17     # holdn from the PMOS side and runn, in Metal1
CE_PMOS_Y = 2.45
CE_HOLD_Y = 2.6      # hold, in Metal2
CE_HM_Y = 3.35       # hm, in Metal2
CE_VDD_Y = 4.0


# LAYOUT
sheet = Sheet("atd")
sheet.layers["Cont"] = sheet.layout.layer(6, 0)


def snap(value):
    return round(value / 0.005) * 0.005


width_of = sheet.width


def gate_poly(rect, devices, jog, pad_x):
    """Gates of one column up or down to a contact at (pad_x, jog)."""
    reach = [pad_x - 0.15, pad_x + 0.15]
    for device in devices:
        for gate in device.gates:
            bar = gate.left + min(gate.width(), 0.3)
            if gate.top < jog:
                rect("GatPoly", gate.left, gate.top - 0.05, bar, jog)
            else:
                rect("GatPoly", gate.left, jog, bar, gate.bottom + 0.05)
            reach = [min(reach[0], gate.left), max(reach[1], bar)]
    rect("GatPoly", reach[0], jog - 0.15, reach[1], jog + 0.15)


def chain_plan(x, lengths):
    """The slow stages from x, each as its diffusion's left and right edges, PMOS gate, NMOS
    gates, gate contact and drain pad."""
    stages = []
    for length in lengths:
        reach = max(STACK_REACH, DIFFUSION_PAD + NECK + length)
        stages.append({"left": x, "right": x + reach + NECK + DIFFUSION_PAD,
                       "pmos": (x + reach - length, x + reach),
                       "nmos": [(x + reach - 0.44, x + reach - 0.31), (x + reach - 0.13, x + reach)],
                       "contact": x - GROUP_GAP + 0.03, "drain": x + reach + NECK})
        x = stages[-1]["right"] + GROUP_GAP
    return stages


def draw_chain(rect, via, x, lengths):
    """The slow stages from x, fed from a Metal1 column 0.44 um left of x. Returns each stage's
    output column and the right edge."""
    outputs = []
    stages = chain_plan(x, lengths)
    for stage in stages:
        for base in (NMOS_Y, CHAIN_PMOS_Y):
            rect("Activ", stage["left"], base + 0.075, stage["right"], base + 0.225)
            for pad in (stage["left"], stage["drain"]):
                rect("Activ", pad, base, pad + DIFFUSION_PAD, base + DIFFUSION_PAD)
                rect("Cont", pad + 0.07, base + 0.07, pad + 0.23, base + 0.23)
        source = stage["left"] + DIFFUSION_PAD / 2
        rect("Metal1", source - 0.08, 0.15, source + 0.08, NMOS_Y + 0.28)
        rect("Metal1", source - 0.08, CHAIN_PMOS_Y + 0.02, source + 0.08, VDD_Y)
        column = stage["drain"] + DIFFUSION_PAD / 2
        rect("Metal1", column - 0.08, NMOS_Y + 0.02, column + 0.08, CHAIN_PMOS_Y + 0.28)
        outputs.append(column)

        # gates, and a poly tongue under the source to the contact beside the previous output
        for gate_left, gate_right in stage["nmos"]:
            rect("GatPoly", gate_left, NMOS_Y + 0.075 - 0.18, gate_right, CONTACT_Y - 0.15)
        rect("GatPoly", stage["pmos"][0], CONTACT_Y + 0.15, stage["pmos"][1], CHAIN_PMOS_Y + 0.225 + 0.18)
        rect("GatPoly", stage["contact"] - 0.15, CONTACT_Y - 0.15, stage["pmos"][1], CONTACT_Y + 0.15)
        via("GatPoly", "Metal1", stage["contact"], CONTACT_Y)
        rect("Metal1", stage["contact"] - 0.26, CONTACT_Y - 0.08, stage["contact"], CONTACT_Y + 0.08)

    # well and implant down to the lowered PMOS
    end = stages[-1]["right"]
    rect("NWell", x - 0.31, CHAIN_WELL_Y, end + 0.31, PMOS_Y - 0.3)
    rect("pSD", x - 0.18, CHAIN_WELL_Y, end + 0.18, PMOS_Y - 0.29)
    return outputs, end


def chain_start(buffers):
    """x of the slow stages, 0.44 um right of the copy's output column."""
    x0 = START_X + max(width_of(*buffers[0][0]), width_of(*buffers[0][1])) + STAGE_GAP
    return x0 + sheet.outline(*buffers[1][1])[1][-1].center().x + GROUP_GAP + DIFFUSION_PAD / 2


def chain_width(buffers, lengths):
    return chain_plan(chain_start(buffers), lengths)[-1]["right"] + STAGE_GAP + 0.1


def gate_pitch(gate):
    return max(width_of(*gate["pmos"]), width_of(*gate["nmos"])) + COLUMN_GAP


LEG_PITCH = max(width_of(*LEG_PMOS), width_of(*LEG_NMOS)) + COLUMN_GAP
LEG_X = max(chain_width(ADDRESS_BUFFERS, ADDRESS_CHAIN) + 4 * gate_pitch(XOR_GATE),
            chain_width(WRITE_BUFFERS, WRITE_CHAIN) + 4 * gate_pitch(WRITE_GATE)) + 0.1


def pulse_row(trans, buffers, lengths, gate, legs, nets):
    """One pulse row in its own frame, placed by trans. nets: names of the input, the buffer,
    its copy and the edge gate's outputs. Returns the points where the row meets the vertical
    lines, as net -> [(x, y)] in the block's frame."""
    def rect(layer, x1, y1, x2, y2):
        sheet.rect(layer, x1, y1, x2, y2, trans)

    def via(bottom, upper, x, y, turn=False):
        sheet.via(bottom, upper, x, y, trans, turn)

    def label(text, layer, x, y):
        point = trans * pya.DPoint(x, y)
        sheet.label(text, layer, point.x, point.y)

    # INPUT
    rect("Metal1", 0, JOG_Y - 0.1, START_X + 0.1, JOG_Y + 0.1)
    label(nets["in"], "Metal1", 0.15, JOG_Y)

    # BUFFER AND ITS COPY
    x0 = START_X
    outputs = []
    for (p_model, p_w, p_l, p_fingers), (n_model, n_w, n_l, n_fingers) in buffers:
        up = Device(sheet, p_model, p_w, p_l, x0, PMOS_Y, trans, fingers=p_fingers)
        down = Device(sheet, n_model, n_w, n_l, x0, NMOS_Y, trans, fingers=n_fingers)
        rect("Metal1", down.strips[0].left, 0.15, down.strips[0].right, down.strips[0].bottom + 0.05)
        rect("Metal1", up.strips[0].left, up.strips[0].top - 0.05, up.strips[0].right, VDD_Y)
        for strip in down.strips[1:-1]:
            rect("Metal1", strip.center().x - 0.15, NMOS_Y - 0.05, strip.center().x + 0.15, NMOS_Y + 0.35)
        gate_poly(rect, [down, up], JOG_Y, x0 + 0.1)
        via("GatPoly", "Metal1", x0 + 0.1, JOG_Y)
        rect("Metal1", x0 - 0.03, JOG_Y - 0.1, x0 + 0.23, JOG_Y + 0.1)
        if outputs:
            rect("Metal1", outputs[-1][0], JOG_Y - 0.1, x0 + 0.23, JOG_Y + 0.1)
        low_out, high_out = down.strips[-1], up.strips[-1]
        rect("Metal1", low_out.left, low_out.top - 0.05, low_out.right, JOG_Y)
        rect("Metal1", high_out.left, JOG_Y, high_out.right, high_out.bottom + 0.05)
        outputs.append((min(low_out.left, high_out.left), low_out, high_out))
        x0 += max(width_of(p_model, p_w, p_l, p_fingers), width_of(n_model, n_w, n_l, n_fingers)) + STAGE_GAP

    # buffer and its copy leave on Metal3
    low = outputs[0][1]
    high = outputs[1][2]
    for strip, y in ((low, LOW_Y), (high, HIGH_Y)):
        via("Metal1", "Metal3", strip.center().x, y, turn=True)
        rect("Metal2", strip.center().x - 0.1, y - 0.37, strip.center().x + 0.1, y + 0.37)
    if "low" in nets:
        label(nets["low"], "Metal3", low.center().x, LOW_Y)
        label(nets["high"], "Metal3", high.center().x, HIGH_Y)

    # SLOW STAGES
    _, copy_low, copy_high = outputs[1]
    rect("Metal1", min(copy_low.left, copy_high.left), JOG_Y - 0.1, max(copy_low.right, copy_high.right), JOG_Y + 0.1)
    chain, chain_end = draw_chain(rect, via, chain_start(buffers), lengths)
    near, far = chain[gate["near"]], chain[gate["far"]]
    via("Metal1", "Metal2", far, LANE_Y + 0.05, turn=True)
    x0 = chain_end + STAGE_GAP

    # EDGE GATE AND LEGS
    specs = [(gate["pmos"], gate["nmos"], p_nets, n_nets) for p_nets, n_nets in gate["columns"]]
    xs = [x0 + 0.1 + index * gate_pitch(gate) for index in range(4)]
    for index, (p_nets, n_nets) in enumerate(legs):
        specs.append((WRITE_LEG_PMOS if len(legs) > 1 else LEG_PMOS, LEG_NMOS, p_nets, n_nets))
        xs.append(LEG_X + index * LEG_PITCH)
    columns = []
    for x, (p_spec, n_spec, p_nets, n_nets) in zip(xs, specs):
        up = Device(sheet, *p_spec, x, PMOS_Y, trans)
        down = Device(sheet, *n_spec, x, NMOS_Y, trans)
        pad_x = snap((up.gate.center().x + down.gate.center().x) / 2)
        gate_poly(rect, [down, up], JOG_Y, pad_x)
        via("GatPoly", "Metal1", pad_x, JOG_Y)
        rect("Metal1", pad_x - 0.23, JOG_Y - 0.1, pad_x + 0.23, JOG_Y + 0.1)
        columns.append((up, down, pad_x, {"pmos": p_nets, "nmos": n_nets}))
    row_end = xs[-1] + width_of(*specs[-1][0])

    # one implant over every PMOS of the row, since neighbours closer than the implant rule leave
    # notches; mirrored rows meet at the VDD rail
    rect("pSD", START_X - 0.18, PMOS_Y - 0.3, row_end + 0.18, VDD_Y)

    # near stage into the first column, over the last stage on Metal2 when it is not the last
    first_pad = columns[0][2]
    if near == chain[-1]:
        rect("Metal1", near - 0.08, JOG_Y - 0.1, first_pad, JOG_Y + 0.1)
    else:
        via("Metal1", "Metal2", near, CONTACT_Y)
        via("Metal1", "Metal2", first_pad, JOG_Y)
        rect("Metal2", near - 0.1, CONTACT_Y - 0.1, first_pad + 0.1, CONTACT_Y + 0.1)

    # buffer and copy down from Metal3, far stage across on Metal2
    for column, y, source_x in ((gate["low_column"], LOW_Y, low.center().x),
                                (gate["high_column"], HIGH_Y, high.center().x)):
        pad_x = columns[column][2]
        rect("Metal3", source_x - 0.145, y - 0.1, pad_x + 0.1, y + 0.1)
        rect("Metal3", pad_x - 0.1, min(y, JOG_Y), pad_x + 0.1, max(y, JOG_Y))
        via("Metal1", "Metal3", pad_x, JOG_Y)
        rect("Metal2", pad_x - 0.37, JOG_Y - 0.1, pad_x + 0.37, JOG_Y + 0.1)
    last_pad = columns[3][2]
    rect("Metal2", far - 0.1, LANE_Y - 0.05, last_pad + 0.1, LANE_Y + 0.15)
    rect("Metal2", last_pad - 0.1, JOG_Y, last_pad + 0.1, LANE_Y + 0.15)
    via("Metal1", "Metal2", last_pad, JOG_Y)

    # strips: rails, and joins between neighbours
    points = {}
    for up, down, _, strip_nets in columns:
        for device, side in ((up, "pmos"), (down, "nmos")):
            for strip, net in zip(device.strips, strip_nets[side]):
                points.setdefault((net, side), []).append(strip)
                if net == "VSS":
                    rect("Metal1", strip.left, 0.15, strip.right, strip.bottom + 0.05)
                if net == "VDD":
                    rect("Metal1", strip.left, strip.top - 0.05, strip.right, VDD_Y)
    for (net, side), strips in points.items():
        for left, right in zip(strips, strips[1:]):
            if right.left - left.right < 0.6 and net not in ("VDD", "VSS"):
                rect("Metal1", left.left, max(left.bottom, right.bottom), right.right, min(left.top, right.top))

    # edge gate outputs: PMOS strips down to the lane, the lane down to the NMOS pair
    middles = {}
    for net in ("out", "out2"):
        if (net, "pmos") not in points:
            continue
        joined = points[(net, "pmos")]
        pmos_strips = [s for s in joined if not any(0 < t.left - s.right < 0.6 for t in joined)]
        nmos_strips = points[(net, "nmos")]
        pairs = [(a, b) for a, b in zip(nmos_strips, nmos_strips[1:]) if b.left - a.right < 0.6]
        middle = snap((pairs[0][0].right + pairs[0][1].left) / 2)
        lane = [middle] + [strip.center().x for strip in pmos_strips]
        for strip in pmos_strips:
            rect("Metal1", strip.left, LANE_Y - 0.08, strip.right, strip.bottom + 0.05)
        rect("Metal1", middle - 0.08, LOW_Y, middle + 0.08, LANE_Y)
        rect("Metal1", min(lane) - 0.08, LANE_Y - 0.08, max(lane) + 0.08, LANE_Y + 0.08)
        middles[net] = middle

    # x0u of the XOR: both ends and the middle join on Metal2
    if ("x0u", "pmos") in points:
        strips = points[("x0u", "pmos")]
        for strip in strips:
            via("Metal1", "Metal2", strip.center().x, HIGH_Y, turn=True)
        rect("Metal2", strips[0].center().x - 0.1, HIGH_Y - 0.1, strips[-1].center().x + 0.1, HIGH_Y + 0.1)

    # pulses into the legs: "out" on the Metal1 lane, "out2" on Metal2 under the NMOS joins
    legs_at = columns[4:]
    out_pad = legs_at[1 if len(legs) > 1 else 0][2]
    rect("Metal1", middles["out"], LANE_Y - 0.08, out_pad + 0.08, LANE_Y + 0.08)
    rect("Metal1", out_pad - 0.08, JOG_Y, out_pad + 0.08, LANE_Y)
    if "out2" in middles:
        pad = legs_at[0][2]
        via("Metal1", "Metal2", middles["out2"], LOW_Y)
        rect("Metal2", middles["out2"] - 0.145, LOW_Y - 0.1, pad + 0.1, LOW_Y + 0.1)
        rect("Metal2", pad - 0.1, LOW_Y, pad + 0.1, JOG_Y)
        via("Metal1", "Metal2", pad, JOG_Y)

    # leg strips out to the vertical lines on Metal2: left PMOS strips low, right ones high
    reach = {}
    for up, down, _, strip_nets in legs_at:
        for strip, net, y, side in ((up.strips[0], strip_nets["pmos"][0], HIGH_Y, "pmos"),
                                    (up.strips[1], strip_nets["pmos"][1], up.strips[1].top - 0.2, "pmos"),
                                    (down.strips[0], strip_nets["nmos"][0], LOW_Y + 0.05, "nmos"),
                                    (down.strips[1], strip_nets["nmos"][1], LOW_Y + 0.05, "nmos")):
            joined = any(0 < other.left - strip.right < 0.6 for other in points.get((net, side), []))
            if net in VERTICALS and not joined:
                via("Metal1", "Metal2", strip.center().x, y, turn=True)
                if y < JOG_Y:
                    rect("Metal1", strip.center().x - 0.15, strip.bottom, strip.center().x + 0.15, strip.top)
                reach.setdefault((net, y), []).append(strip.center().x)
    crossings = {}
    for (net, y), strip_xs in reach.items():
        x = VERTICALS[net]
        rect("Metal2", min(strip_xs) - 0.1, y - 0.1, x + 0.145, y + 0.1)
        via("Metal2", "Metal3", x, y)
        point = trans * pya.DPoint(x, y)
        crossings.setdefault(net, []).append((point.x, point.y))
    if len(legs) > 1:
        pad = legs_at[2][2]
        via("Metal1", "Metal3", pad, JOG_Y)
        rect("Metal2", pad - 0.37, JOG_Y - 0.1, pad + 0.37, JOG_Y + 0.1)
        point = trans * pya.DPoint(pad, JOG_Y)
        crossings["hold"] = [(point.x, point.y)]
    return crossings


# VERTICAL LINES
# Metal3 from the legs: hold up to the CE row over its own leg, then the stack nodes and the NOR
# outputs down to the driver
HOLD_X = LEG_X + 2 * LEG_PITCH + snap(sheet.outline(*WRITE_LEG_PMOS)[2][0].center().x)
VERTICALS = {"hold": HOLD_X}
for index, net in enumerate(["sumy", "xs0", "xs1", "xs2", "sumx"]):
    VERTICALS[net] = LEG_X + 3 * LEG_PITCH + 0.2 + index * VERTICAL_PITCH
DRIVER_X = [VERTICALS[gate] - 0.435 for gate, _, _ in DRIVER]
ATR_X = DRIVER_X[-1] + width_of("nmos", 1.6, 0.13, 2) + 0.45
TIE_X = ATR_X + 0.3 + TAP_GAP
DRIVER_TRANS = pya.DTrans(0, True, 0, 0.3)
CE_TRANS = pya.DTrans(0, True, 0, 2 * ROW_PITCH + VDD_Y + CE_VDD_Y)
VDD_X = TIE_X + 1.0 + 0.5
VSS_X = VDD_X + 0.6
WIDTH = VSS_X + 0.5


# ROWS OF PULSES
# Bits 0 to 3 from the bottom, WE on top. Odd rows are mirrored, so rows share their rails.
BITS = [{"in": f"A{bit}", "low": f"AF{bit}", "high": f"AT{bit}"} for bit in range(4)]

lines = {}
rails = {"VDD": [], "VSS": []}
for row in range(5):
    mirrored = row % 2 == 1
    pair_base = (row // 2) * ROW_PITCH
    trans = pya.DTrans(0, mirrored, 0, pair_base + 2 * VDD_Y if mirrored else pair_base)
    if row < 4:
        crossings = pulse_row(trans, ADDRESS_BUFFERS, ADDRESS_CHAIN, XOR_GATE, [(BIT_LEGS[row], ("VSS", "sumx"))], BITS[row])
    else:
        crossings = pulse_row(trans, WRITE_BUFFERS, WRITE_CHAIN, WRITE_GATE, WRITE_LEGS, {"in": "WE"})
    for net, points in crossings.items():
        lines.setdefault(net, []).extend(points)

    # rails, ties and well; ties on the unmirrored rows reach every rail once
    sheet.rect("Metal1", 0, 0, WIDTH, 0.3, trans)
    sheet.rect("Metal1", 0, VDD_Y - 0.15, WIDTH, VDD_Y + 0.15, trans)
    sheet.rect("NWell", 0, PMOS_Y - 0.31, WIDTH, VDD_Y + 0.15 + 0.31, trans)
    if not mirrored:
        for x in (START_TIE_X, TIE_X):
            sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), x, 0, trans)
            sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), x, VDD_Y + 0.15 - 0.78, trans)
    rails["VSS"].append((trans * pya.DPoint(0, 0.15)).y)
    rails["VDD"].append((trans * pya.DPoint(0, VDD_Y)).y)



# ATR DRIVER
def rect(layer, x1, y1, x2, y2):
    sheet.rect(layer, x1, y1, x2, y2, DRIVER_TRANS)


def via(bottom, upper, x, y):
    sheet.via(bottom, upper, x, y, DRIVER_TRANS)


reach = {"atm": [], "ATR_LOW": [], "ATR_HIGH": [ATR_X]}
for x, (gate, p_spec, n_spec) in zip(DRIVER_X, DRIVER):
    up = Device(sheet, *p_spec[:3], x, DRIVER_PMOS_Y, DRIVER_TRANS, fingers=2)
    down = Device(sheet, *n_spec[:3], x, NMOS_Y, DRIVER_TRANS, fingers=2)
    pad_x = VERTICALS[gate]
    gate_poly(rect, [down, up], DRIVER_JOG_Y, pad_x)
    via("GatPoly", "Metal1", pad_x, DRIVER_JOG_Y)
    rect("Metal1", pad_x - 0.23, DRIVER_JOG_Y - 0.1, pad_x + 0.23, DRIVER_JOG_Y + 0.1)
    via("Metal1", "Metal3", pad_x, DRIVER_JOG_Y)
    rect("Metal2", pad_x - 0.37, DRIVER_JOG_Y - 0.1, pad_x + 0.37, DRIVER_JOG_Y + 0.1)
    pad = DRIVER_TRANS * pya.DPoint(pad_x, DRIVER_JOG_Y)
    lines[gate].append((pad.x, pad.y))
    for strip, net in zip(up.strips, p_spec[3]):
        if net == "VDD":
            rect("Metal1", strip.left, strip.top - 0.05, strip.right, VDD_Y)
        else:
            via("Metal1", "Metal2", strip.center().x, ATR_HIGH_Y)
            reach["ATR_HIGH"].append(strip.center().x)
    for strip, net in zip(down.strips, n_spec[3]):
        if net == "VSS":
            rect("Metal1", strip.left, 0.15, strip.right, strip.bottom + 0.05)
        else:
            y = ATM_Y if net == "atm" else ATR_LOW_Y
            via("Metal1", "Metal2", strip.center().x, y)
            reach["atm" if net == "atm" else "ATR_LOW"].append(strip.center().x)
for key, y in (("atm", ATM_Y), ("ATR_LOW", ATR_LOW_Y), ("ATR_HIGH", ATR_HIGH_Y)):
    xs = reach[key] + ([ATR_X] if key == "ATR_LOW" else [])
    rect("Metal2", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
rect("Metal2", ATR_X - 0.1, ATR_LOW_Y, ATR_X + 0.1, ATR_HIGH_Y)
point = DRIVER_TRANS * pya.DPoint(ATR_X, (ATR_LOW_Y + ATR_HIGH_Y) / 2)
sheet.label("ATR", "Metal2", point.x, point.y)

# rail, tie, well and implant; the VSS rail and its tie are the bottom row's
rect("Metal1", 0, VDD_Y - 0.15, WIDTH, VDD_Y + 0.15)
rect("NWell", 0, DRIVER_PMOS_Y - 0.31, WIDTH, VDD_Y + 0.15 + 0.31)
rect("pSD", DRIVER_X[0] - 0.18, DRIVER_PMOS_Y - 0.3, DRIVER_X[-1] + width_of("pmos", 1.6, 0.15, 2) + 0.18,
     DRIVER_PMOS_Y + 0.8 + 0.3)
sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), TIE_X, VDD_Y + 0.15 - 0.78, DRIVER_TRANS)
rails["VDD"].append((DRIVER_TRANS * pya.DPoint(0, VDD_Y)).y)

# CE ROW
def ce_rect(layer, x1, y1, x2, y2):
    sheet.rect(layer, x1, y1, x2, y2, CE_TRANS)


def ce_via(bottom, upper, x, y, turn=False):
    sheet.via(bottom, upper, x, y, CE_TRANS, turn)


def ce_point(x, y):
    point = CE_TRANS * pya.DPoint(x, y)
    return point.x, point.y


# placed so that hold leaves the last column straight over its leg
widths = [max(width_of(*pmos), width_of(*nmos)) for pmos, _, nmos, _, _ in CE_COLUMNS]
x0 = snap(HOLD_X + 0.15 - sum(widths) - GAP * (len(CE_COLUMNS) - 1))
columns = []
for width, (pmos, p_nets, nmos, n_nets, gate_net) in zip(widths, CE_COLUMNS):
    up = Device(sheet, *pmos[:3], x0 + width - width_of(*pmos), CE_PMOS_Y, CE_TRANS, fingers=pmos[3])
    down = Device(sheet, *nmos[:3], x0 + width - width_of(*nmos), CE_NMOS_Y, CE_TRANS, fingers=nmos[3])
    pad = x0 + 0.1
    bars = []
    for device in (up, down):
        for gate in device.gates:
            if gate.top < CE_JOG_Y:
                ce_rect("GatPoly", gate.left, gate.top - 0.05, gate.right, CE_JOG_Y)
            else:
                ce_rect("GatPoly", gate.left, CE_JOG_Y, gate.right, gate.bottom + 0.05)
            bars.append(gate.right)
    ce_rect("GatPoly", pad - 0.15, CE_JOG_Y - 0.15, max(bars), CE_JOG_Y + 0.15)
    ce_via("GatPoly", "Metal1", pad, CE_JOG_Y)
    ce_rect("Metal1", pad - 0.23, CE_JOG_Y - 0.1, pad + 0.23, CE_JOG_Y + 0.1)
    for device, nets in ((up, p_nets), (down, n_nets)):
        for strip, net in zip(device.strips, nets):
            if net == "VSS":
                ce_rect("Metal1", strip.left, 0.15, strip.right, strip.bottom + 0.05)
            elif net == "VDD":
                ce_rect("Metal1", strip.left, strip.top - 0.05, strip.right, CE_VDD_Y)
            elif net.endswith("nm"):
                middle = strip.center().x
                ce_rect("Metal1", middle - 0.15, CE_NMOS_Y - 0.05, middle + 0.15, CE_NMOS_Y + 0.35)
    columns.append({"up": up, "down": down, "pad": pad, "p": p_nets, "n": n_nets, "right": x0 + width})
    x0 += width + GAP
xcen, xceb, xr2, xr1, xdc1, xdc2, xh3, xh2, xh1, xh4 = columns

# neighbours of one net at strip height
for left, right in zip(columns, columns[1:]):
    for side, device in (("p", "up"), ("n", "down")):
        a, b = left[device].strips[-1], right[device].strips[0]
        if left[side][-1] == right[side][0] and left[side][-1] not in ("VDD", "VSS"):
            ce_rect("Metal1", a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top))

# chain outputs down their columns to the next contact, and hold's column
for index in CE_CHAIN + [len(columns) - 1]:
    column = columns[index]
    low, high = column["down"].strips[-1], column["up"].strips[-1]
    ce_rect("Metal1", low.left, low.top - 0.05, high.right, high.bottom + 0.05)
    if index in CE_CHAIN:
        ce_rect("Metal1", low.left, CE_JOG_Y - 0.1, columns[index + 1]["pad"] + 0.08, CE_JOG_Y + 0.1)


def lane(x1, x2, y):
    ce_rect("Metal1", min(x1, x2) - 0.08, y - 0.08, max(x1, x2) + 0.08, y + 0.08)


def metal2(points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        ce_rect("Metal2", min(x1, x2) - 0.1, min(y1, y2) - 0.1, max(x1, x2) + 0.1, max(y1, y2) + 0.1)


# runn: the first PMOS drain over the contacts to the NAND's output column
strip = xr2["up"].strips[-1]
ce_rect("Metal1", strip.left, CE_HIGH_Y - 0.08, strip.right, strip.bottom + 0.05)
lane(strip.center().x, xr1["up"].strips[-1].center().x, CE_HIGH_Y)

# holdn: over the contacts from the PMOS, under them from the NMOS, into the inverter's contact
strip = xh3["up"].strips[-1]
ce_rect("Metal1", strip.left, CE_HIGH_Y - 0.08, strip.right, strip.bottom + 0.05)
lane(strip.center().x, xh4["pad"], CE_HIGH_Y)
strip = xh2["down"].strips[-1]
ce_rect("Metal1", strip.left, strip.top - 0.05, strip.right, CE_LOW_Y + 0.08)
lane(strip.center().x, xh4["pad"], CE_LOW_Y)
ce_rect("Metal1", xh4["pad"] - 0.08, CE_LOW_Y, xh4["pad"] + 0.08, CE_HIGH_Y)

# hm across the latch's PMOS
ends = [xh3["up"].strips[0].center().x, xh2["up"].strips[-1].center().x]
for x in ends:
    ce_via("Metal1", "Metal2", x, CE_HM_Y, turn=True)
metal2([(ends[0], CE_HM_Y), (ends[1], CE_HM_Y)])

# cen from the input stage's column to the latch
cen_x = xcen["up"].strips[-1].center().x
ce_via("Metal1", "Metal2", cen_x, CE_CEN_Y)
ce_via("Metal1", "Metal2", xh1["pad"], CE_JOG_Y)
metal2([(cen_x, CE_CEN_Y), (xh1["pad"], CE_CEN_Y), (xh1["pad"], CE_JOG_Y)])

# hold from its column to its two gates, and down to its leg on Metal3
hold_x = xh4["up"].strips[-1].center().x
for column in (xr1, xh2):
    ce_via("Metal1", "Metal2", column["pad"], CE_JOG_Y)
    metal2([(column["pad"], CE_JOG_Y), (column["pad"], CE_HOLD_Y)])
ce_via("Metal1", "Metal2", hold_x, CE_HOLD_Y, turn=True)
metal2([(xr1["pad"], CE_HOLD_Y), (max(hold_x, HOLD_X), CE_HOLD_Y)])
ce_via("Metal2", "Metal3", HOLD_X, CE_HOLD_Y)
lines["hold"].append(ce_point(HOLD_X, CE_HOLD_Y))

# CE in from the left edge
ce_rect("Metal1", 0, CE_JOG_Y - 0.1, xcen["pad"] + 0.23, CE_JOG_Y + 0.1)
sheet.label("CE", "Metal1", *ce_point(0.15, CE_JOG_Y))

# rails, ties, well and implant; the VDD rail is the WE row's
ce_rect("Metal1", 0, 0, WIDTH, 0.3)
ce_rect("Metal1", 0, CE_VDD_Y - 0.15, WIDTH, CE_VDD_Y + 0.15)
ce_rect("NWell", 0, CE_PMOS_Y - 0.31, WIDTH, CE_VDD_Y + 0.15 + 0.31)
ce_rect("pSD", columns[0]["right"] - widths[0] - 0.18, CE_PMOS_Y - 0.3, columns[-1]["right"] + 0.18, CE_VDD_Y)
for x in (START_TIE_X, TIE_X):
    sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), x, 0, CE_TRANS)
rails["VSS"].append(ce_point(0, 0.15)[1])
sheet.label("VSS", "Metal1", *ce_point(0.15, 0.15))
sheet.label("VDD", "Metal1", *ce_point(0.15, CE_VDD_Y))

# vertical lines
for net, points in lines.items():
    x = VERTICALS[net]
    ys = [y for _, y in points]
    sheet.rect("Metal3", x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)

# supply straps down the rows
for net, x in (("VDD", VDD_X), ("VSS", VSS_X)):
    ys = sorted(set(round(y, 3) for y in rails[net]))
    sheet.rect("Metal2", x - 0.1, ys[0], x + 0.1, ys[-1])
    for y in ys:
        sheet.via("Metal1", "Metal2", x, y, turn=True)

sheet.write(out)
