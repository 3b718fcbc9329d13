import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import PAD, Device, Periphery, Sheet  # noqa: E402

# DEVICE SIZES
# Replica read path as the array's cell draws it: model, w, l (um)
REPLICA = {
    "access": ("nmos", 0.2, 0.13),
    "pull_down": ("nmos", 0.35, 0.13),
}

# Ramp core as in cells/trim_delay.sp: left strip, gate, right strip, model, w, l, fingers
CORE = {
    "xpre": ("ramp", "en", "VDD", "pmos", 6.0, 0.13, 4),
    "xh0": ("c0", "T0", "VDD", "pmos", 0.15, 0.15, 1),
    "xh1": ("c1", "T1", "VDD", "pmos", 0.15, 0.15, 1),
    "xh2": ("c2", "T2", "VDD", "pmos", 0.15, 0.15, 1),
    "xs0p": ("c0", "t0n", "ramp", "pmos", 1.6, 0.15, 1),
    "xs1p": ("c1", "t1n", "ramp", "pmos", 3.2, 0.15, 2),
    "xs2p": ("c2", "t2n", "ramp", "pmos", 6.4, 0.15, 4),
    "xs0n": ("c0", "T0", "ramp", "nmos", 1.6, 0.13, 1),
    "xs1n": ("c1", "T1", "ramp", "nmos", 3.2, 0.13, 2),
    "xs2n": ("c2", "T2", "ramp", "nmos", 6.4, 0.13, 4),
}

# Output inverters, drawn as stacked pairs on one gate each: NMOS, PMOS, w (um)
OUTPUT = [("xo1n", "xo1p", 0.15, 0.4), ("xo2n", "xo2p", 0.15, 0.3), ("xo3n", "xo3p", 0.3, 0.6)]
CLEAR = 0.6               # xo1r, the clearing device beside the first inverter

# Enable and trim inverters, drawn as periphery rows
PERIPHERY = {
    "xcenp": ("cen", "CE", "VDD", "pmos", 0.3, 0.15),
    "xcenn": ("cen", "CE", "VSS", "nmos", 0.15, 0.13),
    "xen1": ("enm", "IN", "VDD", "pmos", 3.2, 0.15, 2),
    "xen2": ("enm", "cen", "en", "pmos", 3.2, 0.15, 2),
    "xen3": ("en", "IN", "VSS", "nmos", 2.4, 0.13, 2),
    "xen4": ("en", "cen", "VSS", "nmos", 0.6, 0.13),

    "xt0p": ("t0n", "T0", "VDD", "pmos", 0.3, 0.15),
    "xt0n": ("t0n", "T0", "VSS", "nmos", 0.15, 0.13),
    "xt1p": ("t1n", "T1", "VDD", "pmos", 0.3, 0.15),
    "xt1n": ("t1n", "T1", "VSS", "nmos", 0.15, 0.13),
    "xt2p": ("t2n", "T2", "VDD", "pmos", 0.3, 0.15),
    "xt2n": ("t2n", "T2", "VSS", "nmos", 0.15, 0.13),

}
ROWS = [
    ("pmos", ["xt0p", "xt1p", "xt2p", "xcenp", "xen1", "xen2", "ntap"]),
    ("nmos", ["xt0n", "xt1n", "xt2n", "xcenn", "xen3", "xen4", "ptap"]),
]
SHARED = ["VDD", "VSS"]
LABELLED = SHARED + ["IN", "T0", "T1", "T2", "CE"]

# Capacitor units as xu0 to xu6, left to right, c0 in the middle
UNITS = ["c2", "c2", "c1", "c0", "c1", "c2", "c2"]
UNIT = 1.8

# PLACES IN THE CORE (um)
# The switches of each pair are stacked with their strips in line, so a strip's column meets
# its partner's on the same line. The gap after each pair takes the drop from its capacitors.
REPLICA_PITCH = 2.2
REPLICA_X = [1.55 + index * REPLICA_PITCH for index in range(4)]
PULL_DOWN_X = 0.87 + 0.21          # from the access device, as in the cell
PAIRS_X = {"0": 10.5, "1": 12.2, "2": 14.35}
DROP_X = {"c0": 11.8, "c1": 13.95, "c2": 17.15}
PMOS_X = {"xpre": 1.75, "xh0": 4.34, "xh1": 5.48, "xh2": 6.62}
NTAP_X = 0.3
PTAP_X = 0.3
CHAIN_X = 19.0

# Fixed lines, bottom to top, one a net. The capacitor lines are kept apart, because a
# coupling between two of them makes a code's step depend on the other bits.
LOW_NETS = ["VSS", "VDD", "en", "IN", "T0", "T1", "T2"]                # gates under the NMOS row
MIDDLE_NETS = ["ramp", None, "c0", None, "c1", None, "c2", "VDD"]   # strips of both rows
HIGH_NETS = ["t0n", "t1n", "t2n", "en", "T0", "T1", "T2", "c0", "VSS", "c1", None, "c2"]   # PMOS gates, bank

LINE = 0.52               # pitch of the core's lines, wide enough for via pads facing each other
LOW_Y = 0.0
NMOS_Y = LOW_Y + (len(LOW_NETS) - 1) * LINE + PAD + 0.5
RAIL_Y = NMOS_Y + 0.6              # replicas are drawn as the array's odd rows, rail up
MIDDLE_Y = NMOS_Y + 1.6 - 0.145 + 0.75
PMOS_Y = MIDDLE_Y + (len(MIDDLE_NETS) - 1) * LINE + 0.6
GATE_Y = PMOS_Y + 1.6 + PAD
HIGH_Y = GATE_Y + 0.5

# Bank
UNIT_PITCH = 3.3                   # TopMetal1 straps 1.64 wide and 1.66 apart
BANK_X = 1.9
TAP_Y = HIGH_Y + (len(HIGH_NETS) - 1) * LINE + 0.9
CAP_Y = TAP_Y + 1.2
PLATE = 0.6
WIDTH = BANK_X + (len(UNITS) - 1) * UNIT_PITCH + UNIT / 2 + PLATE + 0.4


# LAYOUT
sheet = Sheet("trim_delay")
rect, place, via, label, pcell = sheet.rect, sheet.place, sheet.via, sheet.label, sheet.pcell


class Lines:
    """Metal3 lines at fixed heights, each reached by straight Metal2 columns. A line is as
    tall as a turned via's pad, so vias side by side leave no notch."""

    def __init__(self, nets, bottom):
        self.y = {net: bottom + index * LINE for index, net in enumerate(nets) if net}
        self.span = {}
        self.vias = {}

    def join(self, net, x, y):
        """A column from (x, y) to the net's line. A column beside one already landed on the
        line is bridged to it on Metal2, since two vias that close would merge."""
        line = self.y[net]
        bottom, top = sorted((y, line))
        assert top - bottom >= 0.5, (net, x, y)
        rect("Metal2", x - 0.1, bottom, x + 0.1, top)
        landed = self.vias.setdefault(net, [])
        near = [other for other in landed if abs(other - x) < 0.45]
        if near:
            rect("Metal2", min(x, near[0]) - 0.1, line - 0.1, max(x, near[0]) + 0.1, line + 0.1)
        else:
            via("Metal2", "Metal3", x, line, turn=True)
            landed.append(x)
        left, right = self.span.get(net, (x, x))
        self.span[net] = (min(left, x), max(right, x))

    def reach(self, net, x):
        left, right = self.span[net]
        self.span[net] = (min(left, x), max(right, x))

    def draw(self):
        for net, (left, right) in self.span.items():
            y = self.y[net]
            rect("Metal3", left - 0.145, y - 0.145, max(right + 0.145, left + 0.655), y + 0.145)


low, middle, high = Lines(LOW_NETS, LOW_Y), Lines(MIDDLE_NETS, MIDDLE_Y), Lines(HIGH_NETS, HIGH_Y)


def transistor(name, x, base):
    """A core device. NMOS strips rise to the middle lines and gates drop to the low ones;
    PMOS strips drop to the middle lines and gates rise to the high ones."""
    left, gate_net, right, model, w, l, fingers = CORE[name]
    device = Device(sheet, model, w, l, x, base, fingers=fingers)
    for index, strip in enumerate(device.strips):
        net = left if index % 2 == 0 else right
        centre = strip.center().x
        if model == "nmos":
            bottom = max(strip.bottom, strip.top - 0.45)
            rect("Metal1", centre - 0.105, bottom, centre + 0.105, bottom + 0.45)
            contact = bottom + 0.305
        else:
            rect("Metal1", centre - 0.105, strip.bottom, centre + 0.105, strip.bottom + 0.45)
            contact = strip.bottom + 0.145
        via("Metal1", "Metal2", centre, contact, turn=True)
        middle.join(net, centre, contact)
    for gate in device.gates:
        centre = gate.center().x
        half = min(gate.width(), 0.3) / 2
        if model == "nmos":
            pad = base - PAD
            rect("GatPoly", centre - half, pad, centre + half, gate.bottom + 0.05)
        else:
            pad = GATE_Y
            rect("GatPoly", centre - half, gate.top - 0.05, centre + half, pad)
        via("GatPoly", "Metal1", centre, pad)
        rect("Metal1", centre - 0.13, pad - 0.18, centre + 0.13, pad + 0.18)
        via("Metal1", "Metal2", centre, pad, turn=True)
        (low if model == "nmos" else high).join(gate_net, centre, pad)
    return device


# REPLICA READ PATH
# Each copy is the cell's access and pull-down, mirrored as in the array's odd rows: the
# access gate and the pull-down's shared node as drawn there, the pull-down's gate on the
# pad of the cell's cross-coupling and held at VDD.
def replica(x):
    trans = pya.DTrans(0, True, x, RAIL_Y)
    access_model, access_w, access_l = REPLICA["access"]
    down_model, down_w, down_l = REPLICA["pull_down"]
    access = Device(sheet, access_model, access_w, access_l, 0, 0.35, trans)
    down = Device(sheet, down_model, down_w, down_l, PULL_DOWN_X, 0.35, trans)

    # shared node
    shared = down.strips[0]
    rect("Metal1", access.strips[1].left, access.strips[1].bottom, shared.right, access.strips[1].top, trans)

    # pull-down source to the rail
    source = down.strips[1]
    rect("Metal1", source.left, 0, source.right, source.bottom + 0.05, trans)

    # gate pads, on the cell's word-line track
    pad_y = 0.98
    for gate, pad_x in ((access.gate, access.gate.center().x + 0.3), (down.gate, shared.right + 0.33)):
        rect("GatPoly", gate.left, gate.top - 0.05, gate.right, pad_y, trans)
        rect("GatPoly", min(pad_x - 0.15, gate.left), pad_y - 0.15, max(pad_x + 0.15, gate.right), pad_y + 0.15, trans)
        via("GatPoly", "Metal1", pad_x, pad_y, trans)
    pad_x = access.gate.center().x + 0.3
    rect("Metal1", pad_x - 0.145, pad_y - 0.16, pad_x + 0.145, pad_y + 0.16, trans)
    via("Metal1", "Metal2", pad_x, pad_y, trans)
    point = trans * pya.DPoint(pad_x, pad_y)
    low.join("en", point.x, point.y)

    # The pull-down's pad takes its via further out, clear of the source strip.
    pad_x = shared.right + 0.33
    rect("Metal1", pad_x - 0.13, pad_y - 0.08, pad_x + 0.13, pad_y + 0.52, trans)
    via("Metal1", "Metal2", pad_x, pad_y + 0.37, trans, turn=True)
    point = trans * pya.DPoint(pad_x, pad_y + 0.37)
    low.join("VDD", point.x, point.y)

    # bit line, which is the ramp
    strip = access.strips[0]
    centre = strip.center().x
    rect("Metal1", centre - 0.105, strip.bottom, centre + 0.105, strip.bottom + 0.45, trans)
    via("Metal1", "Metal2", centre, strip.bottom + 0.15, trans, turn=True)
    point = trans * pya.DPoint(centre, strip.bottom + 0.15)
    middle.join("ramp", point.x, point.y)
    return x + PULL_DOWN_X + down_l + 0.68


for x in REPLICA_X:
    replica_end = replica(x)
rect("Metal1", PTAP_X, RAIL_Y - 0.14, replica_end, RAIL_Y + 0.14)
place(pcell("ptap1", w="0.78u", l="0.78u"), PTAP_X, RAIL_Y - 0.39)
via("Metal1", "Metal2", PTAP_X + 0.39, RAIL_Y, turn=True)
low.join("VSS", PTAP_X + 0.39, RAIL_Y)


# SWITCHES, PRECHARGE AND HOLDERS
for bit, x in PAIRS_X.items():
    transistor(f"xs{bit}n", x, NMOS_Y)
    transistor(f"xs{bit}p", x, PMOS_Y)
for name, x in PMOS_X.items():
    transistor(name, x, PMOS_Y)
place(sheet.pcell("ntap1", w="1u", l="0.78u"), NTAP_X, PMOS_Y)
via("Metal1", "Metal2", NTAP_X + 0.5, PMOS_Y + 0.39, turn=True)
middle.join("VDD", NTAP_X + 0.5, PMOS_Y + 0.39)
rect("NWell", 0, PMOS_Y - 0.31, WIDTH - 0.1, PMOS_Y + 1.6 + 0.31)

# capacitor drops through the gaps between the pairs
for net, x in DROP_X.items():
    high.join(net, x, middle.y[net])
    middle.join(net, x, high.y[net])


# OUTPUT CHAIN
# The first inverter's gate sits on the ramp's own line. The three stages and the clearing
# device stand next to each other, so r1 and r2 stay on Metal1.
def output_chain():
    pad_y = middle.y["ramp"]
    nmos_y = pad_y - 0.87
    pmos_y = pad_y + 0.62
    vss_y = nmos_y - 0.45
    vdd_y = pmos_y + 0.6 + 0.45
    xs = [CHAIN_X, CHAIN_X + 2.25, CHAIN_X + 3.4]
    clear_x = CHAIN_X + 1.12
    outputs = []
    for (_, _, n_w, p_w), x in zip(OUTPUT, xs):
        down = Device(sheet, "nmos", n_w, 0.13, x, nmos_y)
        up = Device(sheet, "pmos", p_w, 0.15, x, pmos_y)
        rect("GatPoly", down.gate.left, down.gate.top - 0.05, down.gate.right, up.gate.bottom + 0.05)
        rect("GatPoly", x + 0.065, pad_y - 0.15, up.gate.right, pad_y + 0.15)
        via("GatPoly", "Metal1", x + 0.215, pad_y)
        source, drain = down.strips
        rect("Metal1", source.left, vss_y, source.right, source.bottom + 0.05)
        source, top_drain = up.strips
        rect("Metal1", source.left, source.top - 0.05, source.right, vdd_y)
        rect("Metal1", drain.left, drain.bottom, max(drain.right, top_drain.right), top_drain.top)
        outputs.append(drain.left)

    # ramp in, each output to the next pad
    via("Metal1", "Metal3", xs[0] + 0.215, pad_y)
    rect("Metal1", xs[0] + 0.055, pad_y - 0.16, xs[0] + 0.375, pad_y + 0.16)     # minimum areas
    rect("Metal2", xs[0] + 0.015, pad_y - 0.2, xs[0] + 0.415, pad_y + 0.2)
    middle.reach("ramp", xs[0] + 0.215)
    for drain_x, x in zip(outputs, xs[1:]):
        rect("Metal1", drain_x, pad_y - 0.08, x + 0.345, pad_y + 0.08)

    # clearing device, on r1 beside the first stage
    clear = Device(sheet, "nmos", CLEAR, 0.13, clear_x, nmos_y)
    drain, source = clear.strips
    rect("Metal1", drain.left, drain.top - 0.05, drain.right, pad_y + 0.08)
    rect("Metal1", source.left, vss_y, source.right, source.bottom + 0.05)
    gate = clear.gate
    pad = vss_y - 0.6
    rect("GatPoly", gate.left, pad, gate.right, gate.bottom + 0.05)
    rect("GatPoly", gate.center().x - 0.15, pad - 0.15, gate.center().x + 0.15, pad + 0.15)
    via("GatPoly", "Metal1", gate.center().x, pad)
    rect("Metal1", gate.center().x - 0.13, pad - 0.18, gate.center().x + 0.13, pad + 0.18)
    via("Metal1", "Metal2", gate.center().x, pad, turn=True)
    low.join("IN", gate.center().x, pad)

    # rails, ties and well
    end = xs[-1] + 0.95
    tap_x = CHAIN_X - 1.3
    rect("Metal1", tap_x, vss_y - 0.14, end, vss_y + 0.14)
    rect("Metal1", tap_x, vdd_y - 0.14, end, vdd_y + 0.14)
    place(pcell("ptap1", w="0.78u", l="0.78u"), tap_x, vss_y - 0.39)
    place(pcell("ntap1", w="1u", l="0.78u"), tap_x, vdd_y - 0.39)
    rect("NWell", tap_x - 0.31, pmos_y - 0.31, end + 0.2, PMOS_Y - 0.31)
    via("Metal1", "Metal2", tap_x + 0.39, vss_y, turn=True)
    low.join("VSS", tap_x + 0.39, vss_y)
    via("Metal1", "Metal2", tap_x + 0.5, vdd_y, turn=True)
    middle.join("VDD", tap_x + 0.5, vdd_y)

    # the port
    drain_x = outputs[-1] + 0.09
    via("Metal1", "Metal2", drain_x, pmos_y - 0.31)
    rect("Metal2", drain_x - 0.2, pmos_y - 0.51, drain_x + 0.2, pmos_y - 0.11)
    label("OUT", "Metal1", drain_x, pmos_y - 0.31)


output_chain()


# CAPACITOR BANK
# Every unit has the same strap and tap, and drops straight to its own net's line. The bottom
# plates join into one VSS plate, tied at both ends.
top_via = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                vt1_columns=1, vt1_rows=1)
plate_via = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=1, vn_rows=1)


def stack(cell, x, y):
    place(cell, x, y)
    for layer in ("Metal3", "Metal4"):
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)      # minimum area


centres = [BANK_X + index * UNIT_PITCH for index in range(len(UNITS))]
for net, centre in zip(UNITS, centres):
    place(pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u"), centre - UNIT / 2, CAP_Y)
    stack(top_via, centre, TAP_Y)
    rect("TopMetal1", centre - 0.82, TAP_Y - 0.82, centre + 0.82, CAP_Y + UNIT + 0.06)
    high.join(net, centre, TAP_Y)
rect("Metal5", centres[0] - UNIT / 2 - PLATE, CAP_Y - PLATE, centres[-1] + UNIT / 2 + PLATE, CAP_Y + UNIT + PLATE)
for x in (centres[0] - 1.2, centres[-1] + 1.2):
    stack(plate_via, x, CAP_Y + UNIT / 2)
    high.join("VSS", x, CAP_Y + UNIT / 2)


# PERIPHERY AND TRUNKS
# Trunks rise from the periphery to every core line of their net.
periphery = Periphery(sheet, PERIPHERY, ROWS, WIDTH, shared=SHARED, labelled=LABELLED)
periphery.place(top_track=LOW_Y - 0.6)
points = {}
for lines in (low, middle, high):
    for net in lines.span:
        if net in periphery.pieces:
            points.setdefault(net, []).append(lines.y[net])
trunks = periphery.wire(points)
for lines in (low, middle, high):
    for net in lines.span:
        if net in trunks:
            lines.reach(net, trunks[net])
            via("Metal3", "Metal4", trunks[net], lines.y[net], turn=True)
for lines in (low, middle, high):
    lines.draw()

sheet.write(out)
