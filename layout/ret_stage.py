import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import GAP, TAP_GAP, Device, Sheet  # noqa: E402

# DEVICES
# As in cells/ret_stage.sp: left strip, gate, right strip, PCell, w, l and fingers where more than
# one. Two wide PMOS are split into fingers to keep both rows one height; the MAIN_N driver is
# turned on its side instead, with its lower strip first.
DEVICES = {
    "xi1p": ("VDD", "RET", "retn", "pmos", 0.6, 0.5),
    "xi1n": ("VSS", "RET", "retn", "nmos", 0.3, 0.13),
    "xi2p": ("VDD", "retn", "retd", "pmos", 1.2, 0.2, 2),
    "xi2n": ("VSS", "retn", "retd", "nmos", 0.3, 0.13),
    "xw1p": ("VDD", "retn", "WEAK_N", "pmos", 1.0, 0.2),
    "xw1n": ("VSS", "retn", "WEAK_N", "nmos", 0.3, 0.13),
    "xq1p": ("VDD", "retn", "QCLAMP", "pmos", 1.0, 0.2),
    "xq1n": ("VSS", "retn", "QCLAMP", "nmos", 0.3, 0.13),

    "xd1p": ("VDD", "retd", "d1", "pmos", 0.15, 1.0),
    "xd1n": ("VSS", "retd", "d1", "nmos", 0.3, 0.13),
    "xd2p": ("VDD", "d1", "d2", "pmos", 0.3, 0.2),
    "xd2n": ("VSS", "d1", "d2", "nmos", 0.15, 1.0),
    "xm2p": ("mainp", "d2", "mm1", "pmos", 0.6, 0.2),
    "xm2n": ("VSS", "d2", "mainp", "nmos", 0.3, 0.13),
    "xm1p": ("mm1", "retd", "VDD", "pmos", 0.6, 0.2),
    "xm1n": ("mainp", "retd", "VSS", "nmos", 0.3, 0.13),
    "xm3p": ("MAIN_N", "mainp", "VDD", "pmos", 4.0, 0.2),
    "xm4n": ("VSS", "mainp", "m3", "nmos", 2.0, 0.13),
    "xm3n": ("m3", "mainp", "MAIN_N", "nmos", 2.0, 0.13),

    "xv1p": ("VDD", "VDDP", "vlow", "pmos", 2.0, 0.2, 2),
    "xv2n": ("VSS", "VDDP", "vm", "nmos", 0.15, 2.0),
    "xv1n": ("vm", "VDDP", "vlow", "nmos", 0.15, 2.0),
    "xd3p": ("VDD", "vlow", "d3", "pmos", 0.15, 1.0),
    "xd3n": ("VSS", "vlow", "d3", "nmos", 0.3, 0.13),
    "xd4p": ("VDD", "d3", "d4", "pmos", 0.3, 0.2),
    "xd4n": ("VSS", "d3", "d4", "nmos", 0.15, 1.0),
    "xk2p": ("clampn", "d4", "km1", "pmos", 0.6, 0.2),
    "xk2n": ("VSS", "d4", "clampn", "nmos", 0.3, 0.13),
    "xk1p": ("km1", "retd", "VDD", "pmos", 0.6, 0.2),
    "xk1n": ("clampn", "retd", "VSS", "nmos", 0.3, 0.13),
    "xk3p": ("VDD", "clampn", "CLAMP", "pmos", 1.0, 0.2),
    "xk3n": ("VSS", "clampn", "CLAMP", "nmos", 0.3, 0.13),
}

# Delay capacitors as in cells/ret_stage.sp: top plate, w and l; every bottom plate is on VSS
CAPS = {
    "xc1": ("d1", 2.5, 2.5),
    "xc2": ("d2", 2.5, 2.5),
    "xc3": ("d3", 3.0, 3.0),
    "xc4": ("d4", 3.0, 3.0),
}

# ROWS
# Two rows of stages joined in Metal1 and poly, mirrored about a shared VSS rail: the input
# stage and the main header delay above, the detector and the clamp delay below. Each slow node
# is a short run of Metal1 that rises straight to the top plate of its own capacitor, which
# stands over the neighbouring stages, so that no two slow nodes run side by side.
# Heights in a row above its VSS rail (um)
NMOS_Y = 0.55
LOW_Y = 1.3          # outputs of the two gates
JOG_Y = 1.95         # gate contacts and stage outputs
PMOS_Y = 2.45
LANE_Y = 3.3         # retd across the upper row, on Metal2
VDD_Y = 3.8
STAGE_GAP = 0.35
PAD_OFFSET = 0.3     # a gate's contact left of its column, where the column's left strip is an output
STRAP_PITCH = 3.3    # between the TopMetal1 pads of two slow nodes

RAIL_Y = 4.2         # the shared VSS rail, one capacitor's height above the block's foot
ROW_A = pya.DTrans(0, False, 0, RAIL_Y - 0.15)
ROW_B = pya.DTrans(0, True, 0, RAIL_Y + 0.15)


sheet = Sheet("ret_stage")


def width_of(*names):
    return max(sheet.width(*DEVICES[name][3:]) for name in names)


class Frame:
    """Drawing in one row's own frame, its VSS rail at y 0 to 0.3."""

    def __init__(self, trans):
        self.trans = trans
        self.pmos = []       # left and right ends of every PMOS, for the implant

    def rect(self, layer, x1, y1, x2, y2):
        sheet.rect(layer, x1, y1, x2, y2, self.trans)

    def via(self, bottom, upper, x, y, turn=False):
        sheet.via(bottom, upper, x, y, self.trans, turn)

    def y(self, y):
        return (self.trans * pya.DPoint(0, y)).y

    def label(self, text, x, y):
        sheet.label(text, "Metal1", x, self.y(y))

    def device(self, name, x):
        model, w, l, *fingers = DEVICES[name][3:]
        y = PMOS_Y if model == "pmos" else NMOS_Y
        device = Device(sheet, model, w, l, x, y, self.trans, fingers=fingers[0] if fingers else 1)
        if model == "pmos":
            self.pmos.append((x, x + width_of(name)))
        if len(device.gates) > 1:
            self.join(device.gates, model)
        return device

    def join(self, gates, model):
        """Fingers joined in poly on the side away from the contacts."""
        y = gates[0].top if model == "pmos" else gates[0].bottom
        self.rect("GatPoly", gates[0].left, y - 0.1, gates[-1].right, y + 0.1)

    def turned(self, name, x, y):
        """A single-finger device turned on its side, its gate running along x from its Activ at
        x. Returns its lower strip, upper strip and gate in the row's frame."""
        model, w, l = DEVICES[name][3:6]
        cell, strips, gates, _ = sheet.outline(model, w, l)
        turn = pya.DTrans(1, False, x + w, y)
        sheet.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * turn))
        if model == "pmos":
            self.pmos.append((x, x + w))
        return [strip.transformed(turn) for strip in strips] + [gates[0].transformed(turn)]

    def to(self, strip, y):
        """A strip's Metal1 up or down to a rail or lane centred at y."""
        if y > strip.top:
            self.rect("Metal1", strip.left, strip.top - 0.05, strip.right, y + 0.1)
        else:
            self.rect("Metal1", strip.left, y - 0.1, strip.right, strip.bottom + 0.05)

    def lane(self, x1, x2, y, layer="Metal1"):
        self.rect(layer, x1, y - 0.1, x2, y + 0.1)

    def bridge(self, left, right):
        self.rect("Metal1", left.left, max(left.bottom, right.bottom), right.right, min(left.top, right.top))

    def gate(self, x, y, gates):
        """Gates brought in poly to one contact at (x, y)."""
        low, high = x - 0.15, x + 0.15
        for gate in gates:
            bar = min(gate.width(), 0.3)
            if gate.top < y:
                self.rect("GatPoly", gate.left, gate.top - 0.05, gate.left + bar, y + 0.15)
            else:
                self.rect("GatPoly", gate.left, y - 0.15, gate.left + bar, gate.bottom + 0.05)
            low, high = min(low, gate.left), max(high, gate.left + bar)
        self.rect("GatPoly", low, y - 0.15, high, y + 0.15)
        self.via("GatPoly", "Metal1", x, y)
        self.rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)

    def rails(self, width):
        self.rect("Metal1", 0, 0, width, 0.3)
        self.rect("Metal1", 0, VDD_Y - 0.15, width, VDD_Y + 0.15)
        self.rect("NWell", 0, PMOS_Y - 0.31, width, VDD_Y + 0.15 + 0.31)

    # STAGES
    def inverter(self, x, pmos, nmos, pad_y=JOG_Y):
        """Left strips to the rails, right strips to the output at JOG_Y, contact at x + 0.1.
        Returns the right edge and the left end of the output."""
        up, down = self.device(pmos, x), self.device(nmos, x)
        outputs = []
        for device, rail in ((up, VDD_Y), (down, 0.15)):
            for index, strip in enumerate(device.strips):
                self.to(strip, rail if index % 2 == 0 else JOG_Y)
                if index % 2:
                    outputs.append(strip)
        self.gate(x + 0.1, pad_y, [up.gates[0], down.gates[0]])
        right = x + width_of(pmos, nmos)
        self.lane(min(s.left for s in outputs), right, JOG_Y)
        return right, min(s.left for s in outputs)

    def nor(self, x, names):
        """Column 1 takes the delayed input from the left, column 2 takes retd. The output leaves
        on LOW_Y. Returns the right edge, the left end of the output and the retd contact's x."""
        p_in, n_in, p_retd, n_retd = names
        up1, down1 = self.device(p_in, x), self.device(n_in, x)
        x2 = x + width_of(p_in, n_in) + GAP
        up2, down2 = self.device(p_retd, x2), self.device(n_retd, x2)
        self.to(up2.strips[1], VDD_Y)
        self.to(down1.strips[0], 0.15)
        self.to(down2.strips[1], 0.15)
        self.bridge(up1.strips[1], up2.strips[0])
        self.bridge(down1.strips[1], down2.strips[0])
        self.to(up1.strips[0], LOW_Y)
        self.to(down1.strips[1], LOW_Y)
        self.gate(x - PAD_OFFSET, JOG_Y, [up1.gates[0], down1.gates[0]])
        retd_x = round(up2.gates[0].center().x / 0.005) * 0.005
        self.gate(retd_x, JOG_Y, [up2.gates[0], down2.gates[0]])
        self.via("Metal1", "Metal2", retd_x, JOG_Y, turn=True)
        return x2 + width_of(p_retd, n_retd), up1.strips[0].left, retd_x


# LAYOUT
upper, lower = Frame(ROW_A), Frame(ROW_B)
straps = {}          # slow node: x of its stack up to TopMetal1, on JOG_Y

# LOWER ROW: DETECTOR
# The PMOS stands over the far end of the NMOS stack, so that vlow starts where it leaves.
x_lower = 0.5
lower.rect("Metal1", 0, JOG_Y - 0.1, x_lower + 0.1, JOG_Y + 0.1)
lower.label("VDDP", 0.15, JOG_Y)
foot = lower.device("xv2n", x_lower)
x = x_lower + width_of("xv2n") + GAP
head = lower.device("xv1n", x)
detector_end = x + width_of("xv1n")
up = lower.device("xv1p", detector_end - width_of("xv1p"))
lower.to(foot.strips[0], 0.15)
lower.bridge(foot.strips[1], head.strips[0])
for index, strip in enumerate(up.strips):
    lower.to(strip, VDD_Y if index % 2 == 0 else JOG_Y)
lower.to(head.strips[1], JOG_Y)
lower.gate(x_lower + 0.1, JOG_Y, [foot.gates[0], head.gates[0], up.gates[0]])
vlow_start = up.strips[1].left

# UPPER ROW: INPUT STAGE
# retn runs on Metal2 over the outputs of the header and clamp drivers.
# The row starts where both gates' retd contacts come out on one line.
INPUTS = [("xi1p", "xi1n"), ("xw1p", "xw1n"), ("xq1p", "xq1n"), ("xi2p", "xi2n")]
x_upper = detector_end - sum(width_of(*pair) for pair in INPUTS) - 3 * STAGE_GAP
assert x_upper >= 0.5, x_upper
upper.rect("Metal1", 0, JOG_Y - 0.1, x_upper + 0.1, JOG_Y + 0.1)
upper.label("RET", 0.15, JOG_Y)
x = x_upper
right, start = upper.inverter(x, "xi1p", "xi1n")
retn_x = right - 0.1
upper.via("Metal1", "Metal2", retn_x, JOG_Y, turn=True)
for pmos, nmos, port in (("xw1p", "xw1n", "WEAK_N"), ("xq1p", "xq1n", "QCLAMP"), ("xi2p", "xi2n", None)):
    x = right + STAGE_GAP
    upper.via("Metal1", "Metal2", x + 0.1, JOG_Y)
    right, start = upper.inverter(x, pmos, nmos)
    if port:
        upper.label(port, (start + right) / 2, JOG_Y)
upper.lane(retn_x - 0.1, x + 0.245, JOG_Y, "Metal2")
retd_end, retd_start = right, start

# DELAY STAGES
# Each row: two slow stages, then the gate. The second node's contact is moved right until the
# two nodes' TopMetal1 pads are a strap pitch apart.
rows = (
    (upper, retd_start, retd_end, ("xd1p", "xd1n"), ("xd2p", "xd2n"),
     ("xm2p", "xm2n", "xm1p", "xm1n"), ("d1", "d2")),
    (lower, vlow_start, detector_end, ("xd3p", "xd3n"), ("xd4p", "xd4n"),
     ("xk2p", "xk2n", "xk1p", "xk1n"), ("d3", "d4")),
)
ends = {}
for frame, start, previous, first, second, gate_names, (node1, node2) in rows:
    x1 = previous + STAGE_GAP
    frame.lane(start, x1 + 0.1, JOG_Y)
    right1, _ = frame.inverter(x1, *first)
    straps[node1] = (frame, right1 - 0.2)
    x2 = right1 + STAGE_GAP
    frame.lane(right1 - 0.2, x2 + 0.1, JOG_Y)
    right2, _ = frame.inverter(x2, *second)
    pad = max(right2 + 0.3, straps[node1][1] + STRAP_PITCH)
    straps[node2] = (frame, pad)
    frame.lane(right2 - 0.2, pad, JOG_Y)
    ends[frame] = frame.nor(pad + PAD_OFFSET, gate_names)
assert abs(ends[upper][2] - ends[lower][2]) < 0.001, "retd contacts out of line"

# RETD
# From the input stage along the upper row on Metal2, then down through both gates' contacts.
retd_x = ends[upper][2]
x = retd_end + STAGE_GAP + 0.1
upper.via("Metal1", "Metal2", x, JOG_Y, turn=True)
upper.rect("Metal2", x - 0.1, JOG_Y, x + 0.1, LANE_Y + 0.1)
upper.lane(x - 0.1, retd_x + 0.1, LANE_Y, "Metal2")
sheet.rect("Metal2", retd_x - 0.1, lower.y(JOG_Y) - 0.1, retd_x + 0.1, upper.y(LANE_Y))

# OUTPUT STAGES
# CLAMP: an inverter whose contact sits on the gate's output lane
right, _, _ = ends[lower]
x = right + STAGE_GAP
lower.lane(ends[lower][1], x + 0.23, LOW_Y)
clamp_end, _ = lower.inverter(x, "xk3p", "xk3n", pad_y=LOW_Y)
lower.lane(clamp_end - 0.2, clamp_end + 0.3, JOG_Y)
lower.label("CLAMP", clamp_end + 0.15, JOG_Y)

# MAIN_N: the PMOS and the NMOS pair drawn whole and turned on their side, so that the pull-down
# keeps the strength of single 2 um devices. The pair's middle node crosses on Metal2, and the
# gates meet in one poly bar left of the stage, where mainp rises from its lane.
right, _, _ = ends[upper]
x = right + 1.0
contact = x - 0.28
riser = contact - 0.4
upper.lane(ends[upper][1], riser + 0.1, LOW_Y)
upper.rect("Metal1", riser - 0.1, LOW_Y - 0.1, riser + 0.1, JOG_Y + 0.1)
upper.rect("Metal1", riser - 0.1, JOG_Y - 0.18, contact, JOG_Y + 0.1)
up_low, up_high, up_gate = upper.turned("xm3p", x, PMOS_Y)
foot_low, foot_high, foot_gate = upper.turned("xm4n", x, NMOS_Y)
x2 = x + DEVICES["xm4n"][4] + 0.3
head_low, head_high, head_gate = upper.turned("xm3n", x2, NMOS_Y)
for gate in (up_gate, foot_gate):
    upper.rect("GatPoly", contact - 0.1, gate.bottom, gate.left + 0.05, gate.top)
upper.rect("GatPoly", contact - 0.1, foot_gate.bottom, contact + 0.1, up_gate.top)
upper.gate(contact, JOG_Y, [])
upper.to(up_high, VDD_Y)
upper.to(foot_low, 0.15)
main_end = head_high.right
upper.lane(x + 0.3, main_end + 0.3, JOG_Y)
upper.rect("Metal1", x + 0.3, JOG_Y, up_low.right, up_low.bottom + 0.05)
upper.to(head_high, JOG_Y)
for strip, x_via in ((foot_high, foot_high.right - 0.25), (head_low, head_low.left + 0.25)):
    upper.via("Metal1", "Metal2", x_via, strip.center().y)
upper.rect("Metal2", foot_high.right - 0.4, head_low.center().y - 0.1, head_low.left + 0.4,
           foot_high.center().y + 0.1)
upper.label("MAIN_N", main_end + 0.15, JOG_Y)

# TIES, RAILS, IMPLANT AND WELLS
tie = max(main_end, clamp_end) + 0.3 + TAP_GAP
WIDTH = tie + 1.0 + 0.3
for frame in (upper, lower):
    frame.rails(WIDTH)
    sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), tie, VDD_Y + 0.15 - 0.78, frame.trans)
    left = min(end for end, _ in frame.pmos) - 0.18
    right = max(end for _, end in frame.pmos) + 0.18
    frame.rect("pSD", left, PMOS_Y - 0.3, right, PMOS_Y + 1.0 + 0.3)
sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), tie + 0.11, RAIL_Y - 0.39)
vdd_x = tie + 0.5
sheet.rect("Metal2", vdd_x - 0.1, lower.y(VDD_Y), vdd_x + 0.1, upper.y(VDD_Y))
for frame in (upper, lower):
    frame.via("Metal1", "Metal2", vdd_x, VDD_Y, turn=True)
upper.label("VDD", 0.15, VDD_Y)
upper.label("VSS", 0.15, 0.15)

# CAPACITORS
# Each over the stages beside its node, its top plate reached by a stack from the node's Metal1
# and a TopMetal1 strap. The first capacitor of a row lies left of its stack, the second right,
# and the bottom plates meet at the shared rail.
# TopMetal1 of the cmim cell stands 0.24 um inside a 3 um capacitor and 0.01 um outside a 2.5 um
# one; the plates are placed so that it starts 0.84 um from the rail in both rows.
top_via = sheet.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                      vt1_columns=1, vt1_rows=1)
ground_via = sheet.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1)


def stack(cell, x, y):
    """A via stack, its Metal2 to Metal4 pads grown to the minimum area."""
    sheet.place(cell, x, y)
    for layer in ("Metal2", "Metal3", "Metal4"):
        sheet.rect(layer, x - 0.19, y - 0.2, x + 0.19, y + 0.2)


plates = {}
for name, (node, w, l) in CAPS.items():
    frame, x = straps[node]
    left_side = node in ("d1", "d3")
    inset = 0.24 if w >= 3 else -0.01
    x0 = x - 1.15 - w if left_side else x + 1.15
    y0 = RAIL_Y + 0.84 - inset if frame is upper else RAIL_Y - 0.84 - l + inset
    sheet.place(sheet.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, y0)
    y = frame.y(JOG_Y)
    stack(top_via, x, y)
    reach = x0 + w - inset - 0.1 if left_side else x0 + inset + 0.1
    sheet.rect("TopMetal1", min(x, reach), y - 0.82, max(x, reach), y + 0.82)
    plates[name] = (x0 - 0.6, x0 + w + 0.6)

# one stack to the rail under each pair of bottom plates
for lower_cap, upper_cap in (("xc3", "xc1"), ("xc4", "xc2")):
    ground = round(sum(plates[lower_cap]) / 2 / 0.005) * 0.005
    assert plates[upper_cap][0] + 0.31 < ground < plates[upper_cap][1] - 0.31
    stack(ground_via, ground, RAIL_Y)
    sheet.rect("Metal5", ground - 0.31, RAIL_Y - 0.3, ground + 0.31, RAIL_Y + 0.35)

sheet.write(out)
