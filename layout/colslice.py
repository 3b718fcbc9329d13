import pya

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
EDGE = 0.15          # first device from the slice edge
GAP = 0.25           # between devices in a row
TAP_GAP = 0.45       # around a tie, clear of the implant edges
TRACK = 0.46         # Metal3 track pitch
TRUNK = 0.42         # Metal4 trunk pitch
DROP = 0.5           # shortest Metal2 drop, for Metal2 area
PAD = 0.38           # gate contact below the channel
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
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("colslice")
LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}.items()}
IDENTITY = pya.DTrans()
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def rect(layer, x1, y1, x2, y2, trans=IDENTITY):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYERS[layer]).insert(box.transformed(trans))


def place(cell, x, y, trans=IDENTITY):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans * pya.DTrans(x, y)))


def via(bottom, upper, x, y, trans=IDENTITY, turn=False):
    point = trans * pya.DPoint(x, y)
    cell = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(1 if turn else 0, False, point.x, point.y)))


def label(text, layer, x, y):
    top.shapes(LAYERS[layer + ".text"]).insert(pya.DText(text, x, y))


def outline(model, w, l, fingers=1):
    """The transistor's cell, its strips and gates about its origin, and its width."""
    cell = pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))

    def boxes(layer):
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (shape.dbbox() for shape in cell.shapes(LAYERS[layer]).each())}
        return [pya.DBox(*b) for b in sorted(found)]

    strips = boxes("Metal1")
    gates = boxes("GatPoly")
    assert len(strips) == fingers + 1 and len(gates) == fingers, (model, w, l)
    return cell, strips, gates, cell.dbbox_per_layer(LAYERS["Activ"]).width()


class Device:
    """A placed transistor, with its strips and gates in the placing frame."""

    def __init__(self, model, w, l, x, y, trans=IDENTITY, fingers=1):
        cell, strips, gates, _ = outline(model, w, l, fingers)
        place(cell, x, y, trans)
        shift = pya.DTrans(x, y)
        self.strips = [strip.transformed(shift) for strip in strips]
        self.gate = gates[0].transformed(shift)
        self.gates = [gate.transformed(shift) for gate in gates]


def width_of(name):
    if name == "ntap":
        return 1.0
    if name == "ptap":
        return 0.78
    return outline(*PERIPHERY[name][3:])[3]


# BITCELL
def bitcell(row):
    mirrored = row % 2 == 1
    trans = pya.DTrans(0, mirrored, 0, (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT)
    pu_model, pu_w, pu_l = CELL["pull_up"]
    pd_model, pd_w, pd_l = CELL["pull_down"]
    pg_model, pg_w, pg_l = CELL["access"]
    pu_width = 0.68 + pu_l
    pd_width = 0.68 + pd_l

    access_left = Device(pg_model, pg_w, pg_l, ACCESS_X, Y_NMOS, trans)
    down_left = Device(pd_model, pd_w, pd_l, LEFT_X, Y_NMOS, trans)
    up_left = Device(pu_model, pu_w, pu_l, LEFT_X, Y_PMOS, trans)
    down_right = Device(pd_model, pd_w, pd_l, RIGHT_X + pu_width - pd_width, Y_NMOS, trans)
    up_right = Device(pu_model, pu_w, pu_l, RIGHT_X, Y_PMOS, trans)
    access_right = Device(pg_model, pg_w, pg_l, ACCESS_RIGHT_X, Y_NMOS, trans)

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


# PERIPHERY PLACEMENT
# Devices stand in rows, with each gate contact below its device and the source and drain
# contacts at the top of their strips. Below a row run the Metal3 tracks of its gate nets, and
# over it the tracks of its source and drain nets, one track a net. Metal2 drops run straight
# from each contact to its track, and a net on more than one track gets a Metal4 trunk.
class Row:
    def __init__(self, model, names):
        self.model = model
        self.slots = []
        self.up = []      # (net, x, y) of the contacts that drop upward, y from the row's base
        self.down = []
        x = EDGE
        for index, name in enumerate(names):
            if index:
                x += TAP_GAP if "tap" in (name, names[index - 1]) else GAP
            self.slots.append((name, x))
            if name.endswith("tap"):
                self.up.append(("VDD" if name == "ntap" else "VSS", x + width_of(name) / 2, 0.39))
            else:
                left, gate_net, right = PERIPHERY[name][:3]
                _, strips, gates, _ = outline(*PERIPHERY[name][3:])
                for index, strip in enumerate(strips):
                    net = left if index % 2 == 0 else right
                    self.up.append((net, x + strip.center().x, max(strip.bottom, strip.top - 0.45) + 0.305))
                for gate in gates:
                    self.down.append((gate_net, x + gate.center().x, -PAD))
            x += width_of(name)
        assert x <= WIDTH - EDGE, f"row {names} is {x:.2f} um wide"
        self.height = max(y for _, _, y in self.up) + 0.145

    def draw(self, base):
        self.base = base
        for name, x in self.slots:
            if name.endswith("tap"):
                if name == "ntap":
                    place(pcell("ntap1", w="1u", l="0.78u"), x, base)
                else:
                    place(pcell("ptap1", w="0.78u", l="0.78u"), x, base)
                via("Metal1", "Metal2", x + width_of(name) / 2, base + 0.39, turn=True)
            else:
                model, w, l, *fingers = PERIPHERY[name][3:]
                device = Device(model, w, l, x, base, fingers=fingers[0] if fingers else 1)
                for strip in device.strips:
                    centre = strip.center().x
                    bottom = max(strip.bottom, strip.top - 0.45)
                    rect("Metal1", centre - 0.105, bottom, centre + 0.105, bottom + 0.45)
                    via("Metal1", "Metal2", centre, bottom + 0.305, turn=True)
                for gate in device.gates:
                    centre = gate.center().x
                    pad = base - PAD
                    half = min(gate.width(), 0.3) / 2
                    rect("GatPoly", centre - half, pad, centre + half, gate.bottom + 0.05)
                    via("GatPoly", "Metal1", centre, pad)
                    rect("Metal1", centre - 0.13, pad - 0.18, centre + 0.13, pad + 0.18)
                    via("Metal1", "Metal2", centre, pad, turn=True)
        self.up = [(net, x, base + y) for net, x, y in self.up]
        self.down = [(net, x, base + y) for net, x, y in self.down]

    def well(self):
        return self.base - 0.31, self.base + max(self.height, 0.78 + 0.24 - 0.31) + 0.31


rows = [Row(model, names) for model, names in ROWS]

# The first channel takes the array's bit lines and VSS strap from above.
channels = []
above = [("BL", BL_X, 0.0), ("BLB", BLB_X, 0.0), ("VSS", VSS_STRAP_X, 0.0)]
top_track = -0.4
for row in rows + [None]:
    upper_nets = sorted({net for net, _, _ in above})
    below = [] if row is None else row.up
    # Nets above and below may share tracks at the boundary. A drop from above to a lower shared
    # track passes the drops from below to the higher ones, so their columns must be apart.
    middle = []
    for net in upper_nets:
        upper_x = [x for name, x, _ in above if name == net]
        lower_x = [x for name, x, _ in below if name == net]
        clear = all(abs(a - b) < 0.005 or abs(a - b) > 0.55 for a in upper_x for b in lower_x)
        for other in middle:
            other_lower = [x for name, x, _ in below if name == other]
            clear = clear and all(abs(a - b) > 0.55 for a in upper_x for b in other_lower)
        if lower_x and clear:
            middle.append(net)
    upper = {net: top_track - index * TRACK
             for index, net in enumerate([net for net in upper_nets if net not in middle] + middle)}
    lowest = min(upper.values())
    channel = {"upper": upper, "lower": {net: upper[net] for net in middle}, "above": above, "below": []}
    channels.append(channel)
    if row is None:
        break

    # source and drain tracks run over the row itself, clear of the drops from above
    lower_nets = sorted({net for net, _, _ in below if net not in middle})
    offset = {net: 0.1 + index * TRACK for index, net in enumerate(lower_nets)}
    reach = max([offset[net] + TRACK for net in lower_nets] + [0.0])
    for net, _, y in below:
        if net not in middle:
            low, high = sorted((y, offset[net]))
            reach = max(reach, max(high, low + 0.75, y + 0.145) + 0.46)
    base = lowest - reach
    row.draw(base)
    channel["lower"].update({net: base + value for net, value in offset.items()})
    channel["below"] = row.up
    above = row.down
    top_track = base - PAD - DROP


# well spacing between rows of opposite kinds, and from the array's well
wells = []
previous = None
for row in rows:
    if row.model == "pmos":
        bottom, top_edge = row.well()
        if previous is not None and previous.model == "pmos":
            wells[-1][0] = bottom
        else:
            wells.append([bottom, top_edge])
    previous = row
for bottom, top_edge in wells:
    rect("NWell", 0, bottom, WIDTH, top_edge)
    for row in rows:
        if row.model == "nmos":
            assert row.base >= top_edge + 0.31 or row.base + row.height <= bottom - 0.31, "well too close"
assert ARRAY_WELL_BOTTOM - wells[0][1] >= 1.8, "periphery well too close to the array well"


# WIRING
pieces = {}      # net: [(channel index, y, x_min, x_max)]
for index, channel in enumerate(channels):
    spans = {}
    landed = set()
    for contacts, side in ((channel["above"], "upper"), (channel["below"], "lower")):
        for net, x, y in contacts:
            y_track = channel[side][net]
            low, high = sorted((y, y_track))
            if side == "lower" and high - low < 0.75:
                high = low + 0.75
            rect("Metal2", x - 0.1, low, x + 0.1, high)
            if (x, y_track) not in landed:
                via("Metal2", "Metal3", x, y_track)
                landed.add((x, y_track))
            left, right = spans.get((net, y_track), (x, x))
            spans[(net, y_track)] = (min(left, x), max(right, x))
    for (net, y_track), (left, right) in spans.items():
        pieces.setdefault(net, []).append([index, y_track, left, right])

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

# trunks, first fit into fixed columns
# Each net takes the free column nearest its tracks, and a column whose neighbours are free
# where possible, to keep trunks apart.
columns = [EDGE + 0.25 + index * TRUNK for index in range(int((WIDTH - 2 * EDGE - 0.5) / TRUNK) + 1)]
taken = {x: [] for x in columns}
trunks = {}


def overlaps(column, low, high):
    return [(a, b) for a, b in taken[column] if not (high + 0.6 < a or low - 0.6 > b)]


def crowding(column, low, high):
    return sum(len(overlaps(c, low, high)) for c in columns if 0 < abs(c - column) < 1.5 * TRUNK)


def heights(net):
    return [p[1] for p in pieces[net]] + points.get(net, [])


for net in sorted(pieces, key=lambda n: min(heights(n)) - max(heights(n))):
    if len(heights(net)) < 2:
        continue
    low = min(heights(net))
    high = max(heights(net))
    centre = sum((p[2] + p[3]) / 2 for p in pieces[net]) / len(pieces[net])
    for x in sorted(columns, key=lambda c: abs(c - centre) + 2 * crowding(c, low, high)):
        if not overlaps(x, low, high):
            taken[x].append((low, high))
            trunks[net] = x
            break
    else:
        raise RuntimeError(f"no trunk column left for {net}")

for net, net_pieces in pieces.items():
    if net in trunks:
        x = trunks[net]
        ys = [p[1] for p in net_pieces]
        rect("Metal4", x - 0.1, min(heights(net)) - 0.145, x + 0.1, max(heights(net)) + 0.145)
        for piece in net_pieces:
            via("Metal3", "Metal4", x, piece[1], turn=True)
            piece[2], piece[3] = min(piece[2], x), max(piece[3], x)
            for other in ys:
                if 0 < other - piece[1] < 0.6:
                    rect("Metal3", x - 0.1, piece[1], x + 0.1, other)
    for number, (_, y, low, high) in enumerate(net_pieces):
        low, high = low - 0.145, high + 0.145
        if net in SHARED and number == 0:
            low, high = 0.0, WIDTH
        if high - low < 0.8:
            high = low + 0.8
        rect("Metal3", low, y - 0.1, high, y + 0.1)
        if net in LABELLED and number == 0:
            label(net, "Metal3", low + 0.15, y)

# capacitor plates
for name, (top_net, bottom_net, w, l) in CAPS.items():
    x0, y0 = sites[name]
    place(pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, y0)
    x, y = trunks[bottom_net], y0 + l / 2
    via("Metal4", "Metal5", x, y, turn=True)
    rect("Metal5", min(x - 0.1, x0), y - 0.1, max(x + 0.1, x0 + w), y + 0.1)
    x, y = trunks[top_net], y0 - 1.2
    via("Metal4", "Metal5", x, y, turn=True)
    rect("Metal5", min(x - 0.1, x0 + w / 2), y - 0.1, max(x + 0.1, x0 + w / 2), y + 0.1)
    top_via = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                    vt1_columns=1, vt1_rows=1)
    place(top_via, x0 + w / 2, y)
    rect("TopMetal1", x0 + w / 2 - 0.82, y - 0.82, x0 + w / 2 + 0.82, y0 + l + 0.06)

layout.write(out)
