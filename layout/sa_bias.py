import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import GAP, TAP_GAP, Device, Periphery, Sheet  # noqa: E402

# DEVICES
# As in cells/sa_bias.sp: left strip, gate, right strip, model, w, l and fingers where more than
# one. The strips are the drain and source, in whichever order suits the row.
DEVICES = {
    "xi1p": ("cen", "CE", "VDD", "pmos", 0.15, 1.0),
    "xi1n": ("cen", "CE", "VSS", "nmos", 0.3, 0.13),

    "xf1": ("VB", "cen", "VDD", "pmos", 0.55, 1.0),
    "xd1": ("VB", "VB", "VSS", "nmos", 0.15, 0.26),
    "xd2": ("VB", "cen", "VSS", "nmos", 0.3, 0.13),

    "xp1p": ("cd1", "cen", "VDD", "pmos", 0.15, 0.7),
    "xp1n": ("cd1", "cen", "VSS", "nmos", 0.3, 0.13),
    "xp2p": ("cd2", "cd1", "VDD", "pmos", 0.3, 0.15),
    "xp2n1": ("cd2", "cd1", "cm2a", "nmos", 0.15, 0.13),
    "xp2n2": ("cm2a", "cd1", "cm2b", "nmos", 0.15, 0.13),
    "xp2n3": ("cm2b", "cd1", "VSS", "nmos", 0.15, 0.13),
    "xp3p": ("cd3", "cd2", "VDD", "pmos", 0.15, 0.7),
    "xp3n": ("cd3", "cd2", "VSS", "nmos", 0.3, 0.13),
    "xp4p": ("cd4", "cd3", "VDD", "pmos", 0.3, 0.15),
    "xp4n1": ("cd4", "cd3", "cm4", "nmos", 0.3, 0.13),
    "xp4n2": ("cm4", "cd3", "VSS", "nmos", 0.3, 0.13),
    "xp5p": ("ced", "cd4", "VDD", "pmos", 0.6, 0.2),
    "xp5n": ("ced", "cd4", "VSS", "nmos", 0.3, 0.13),
    "xp6p": ("pm", "ced", "VDD", "pmos", 1.0, 0.2),
    "xp7p": ("start", "cen", "pm", "pmos", 1.0, 0.2),
    "xp6n": ("start", "cen", "VSS", "nmos", 0.5, 0.13),
    "xp7n": ("start", "ced", "VSS", "nmos", 0.5, 0.13),
    "xp8p": ("startn", "start", "VDD", "pmos", 2.0, 0.13, 2),
    "xp8n1": ("startn", "start", "sm", "nmos", 1.5, 0.13),
    "xp8n2": ("sm", "start", "VSS", "nmos", 1.5, 0.13),
    "xp9p": ("startd", "startn", "VDD", "pmos", 0.6, 0.2),
    "xp9n": ("startd", "startn", "VSS", "nmos", 0.3, 0.13),

    "xb1": ("VB", "startn", "VDD", "pmos", 3.6, 0.5, 2),
    "xb2": ("VB", "VB", "bs1", "nmos", 1.1, 0.26),
    "xb3": ("bs1", "start", "VSS", "nmos", 2.0, 0.13, 2),
    "xb4": ("VB", "VB", "bs2", "nmos", 1.1, 0.26),
    "xb5": ("bs2", "startd", "VSS", "nmos", 2.0, 0.13, 2),
}

# PULSE CHAIN
# The chain's slow edges are set by a few femtofarads, so its six stages are drawn as one row
# of inverters joined in Metal1 and poly, NMOS below and PMOS above, and only cen and ced leave
# it. Each stage: input, output, PMOS, NMOS from VSS up to the output.
STAGES = [
    ("CE", "cen", "xi1p", ["xi1n"]),
    ("cen", "cd1", "xp1p", ["xp1n"]),
    ("cd1", "cd2", "xp2p", ["xp2n3", "xp2n2", "xp2n1"]),
    ("cd2", "cd3", "xp3p", ["xp3n"]),
    ("cd3", "cd4", "xp4p", ["xp4n2", "xp4n1"]),
    ("cd4", "ced", "xp5p", ["xp5n"]),
]

# Heights in the chain row above its base (um)
NMOS_Y = 0.55        # NMOS Activ, over the VSS rail at 0 to 0.3
JOG_Y = 1.3          # outputs and input contacts
PMOS_Y = 1.8
VDD_Y = 2.8          # VDD rail centre
STAGE_GAP = 0.35

# ROWS
# The start gate, its drivers, the feed and the diodes, below the chain. Each start line's
# devices stand close together in both rows, since the end of the pulse has to stop the feed
# between the two halves of the copied diode.
ROWS = [
    ("pmos", ["xf1", "xp6p", "xp7p", "xp8p", "xb1", "xp9p", "ntap"]),
    ("nmos", ["xd2", "xd1", "xb2", "xp7n", "xp6n", "xp8n1", "xp8n2", "xb3", "xp9n", "xb5", "xb4", "ptap"]),
]

WIDTH = 14.8
BASE = 0.2


# LAYOUT
sheet = Sheet("sa_bias")
rect, via = sheet.rect, sheet.via


# PULSE CHAIN
def stage(x0, pmos, nmos):
    """One inverter or stack at x0. Returns its right edge and the left end of its output."""
    model, w, l = DEVICES[pmos][3:6]
    up = Device(sheet, model, w, l, x0, BASE + PMOS_Y)
    downs = []
    x = x0
    for name in nmos:
        model, w, l = DEVICES[name][3:6]
        downs.append(Device(sheet, model, w, l, x, BASE + NMOS_Y))
        x += sheet.width(model, w, l) + GAP
    right = max(x - GAP, x0 + sheet.width(*DEVICES[pmos][3:6]))
    jog = BASE + JOG_Y

    # sources to the rails, stack nodes across
    strip = downs[0].strips[0]
    rect("Metal1", strip.left, BASE + 0.15, strip.right, strip.bottom + 0.05)
    strip = up.strips[0]
    rect("Metal1", strip.left, strip.top - 0.05, strip.right, BASE + VDD_Y)
    for lower, upper in zip(downs, downs[1:]):
        middle = lower.strips[1].center().y
        rect("Metal1", lower.strips[1].left, middle - 0.08, upper.strips[0].right, middle + 0.08)

    # output
    low_out, high_out = downs[-1].strips[1], up.strips[1]
    rect("Metal1", low_out.left, low_out.top - 0.05, low_out.right, jog)
    rect("Metal1", high_out.left, jog, high_out.right, high_out.bottom + 0.05)

    # gates joined in poly, contacted left of the stage
    pad = x0 + 0.1
    reach = pad + 0.15
    for device in downs:
        gate = device.gate
        bar = gate.left + min(gate.width(), 0.3)
        rect("GatPoly", gate.left, gate.top - 0.05, bar, jog)
        reach = max(reach, bar)
    gate = up.gate
    bar = gate.left + min(gate.width(), 0.3)
    rect("GatPoly", gate.left, jog, bar, gate.bottom + 0.05)
    reach = max(reach, bar)
    rect("GatPoly", pad - 0.15, jog - 0.15, reach, jog + 0.15)
    via("GatPoly", "Metal1", pad, jog)
    rect("Metal1", pad - 0.13, jog - 0.1, pad + 0.13, jog + 0.1)
    return right, min(low_out.left, high_out.left)


x0 = 0.5
jog = BASE + JOG_Y
rect("Metal1", 0, jog - 0.1, x0 + 0.1, jog + 0.1)
sheet.label("CE", "Metal1", 0.15, jog)
taps = []
outputs = {}
for gate_net, output, pmos, nmos in STAGES:
    right, start = stage(x0, pmos, nmos)
    outputs[output] = start
    if gate_net in outputs:
        rect("Metal1", outputs[gate_net], jog - 0.1, x0 + 0.23, jog + 0.1)
    x0 = right + STAGE_GAP
chain_end = x0 + 0.4
rect("Metal1", outputs["ced"], jog - 0.1, chain_end, jog + 0.1)
cen_x = outputs["cen"] + 0.6
for net, x in (("cen", cen_x), ("ced", chain_end - 0.15)):
    via("Metal1", "Metal2", x, jog)
    taps.append((net, x, jog))

# rails, ties and well
tie = chain_end + TAP_GAP
rect("Metal1", 0, BASE, WIDTH, BASE + 0.3)
rect("Metal1", 0, BASE + VDD_Y - 0.15, WIDTH, BASE + VDD_Y + 0.15)
sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), tie, BASE)
sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), tie, BASE + VDD_Y + 0.15 - 0.78)
rect("NWell", 0, BASE + PMOS_Y - 0.31, WIDTH, BASE + VDD_Y + 0.15 + 0.31)
for net, x, y in (("VSS", tie + 0.2, BASE + 0.15), ("VDD", tie + 0.8, BASE + VDD_Y)):
    via("Metal1", "Metal2", x, y, turn=True)
    taps.append((net, x, y))


# BIAS AND START
periphery = Periphery(sheet, DEVICES, ROWS, WIDTH, shared=["VDD", "VSS"], labelled=["VB", "VDD", "VSS"])
periphery.place(above=taps)
periphery.wire()
sheet.write(out)
