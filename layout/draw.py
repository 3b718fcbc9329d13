import pya

# Layers drawn by the block scripts, as (layer, datatype) of the kit
LAYER_NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
}
IDENTITY = pya.DTrans()

# PITCHES AND CLEARANCES OF THE PERIPHERY ROWS (um)
EDGE = 0.15          # first device from the block edge
GAP = 0.25           # between devices in a row, ties included
TAP_GAP = 0.45       # around a tie placed by hand, clear of the implant edges
TRACK = 0.46         # Metal3 track pitch
TRUNK = 0.42         # Metal4 trunk pitch
DROP = 0.5           # shortest Metal2 drop, for Metal2 area
PAD = 0.38           # gate contact below the channel


class Sheet:
    """One top cell, and the kit's parametric cells placed in it one at a time."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {layer: self.layout.layer(*numbers) for layer, numbers in LAYER_NUMBERS.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def rect(self, layer, x1, y1, x2, y2, trans=IDENTITY):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers[layer]).insert(box.transformed(trans))

    def place(self, cell, x, y, trans=IDENTITY):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans * pya.DTrans(x, y)))

    def via(self, bottom, upper, x, y, trans=IDENTITY, turn=False):
        point = trans * pya.DPoint(x, y)
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1)
        self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                           pya.DTrans(1 if turn else 0, False, point.x, point.y)))

    def label(self, text, layer, x, y):
        self.top.shapes(self.layers[layer + ".text"]).insert(pya.DText(text, x, y))

    def outline(self, model, w, l, fingers=1):
        """The transistor's cell, its strips and gates about its origin, and its width."""
        cell = self.pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))

        def boxes(layer):
            found = {(b.left, b.bottom, b.right, b.top) for b in
                     (shape.dbbox() for shape in cell.shapes(self.layers[layer]).each())}
            return [pya.DBox(*b) for b in sorted(found)]

        strips = boxes("Metal1")
        gates = boxes("GatPoly")
        assert len(strips) == fingers + 1 and len(gates) == fingers, (model, w, l)
        return cell, strips, gates, cell.dbbox_per_layer(self.layers["Activ"]).width()

    def width(self, model, w, l, fingers=1):
        """A transistor's Activ width, for placing it in a row."""
        return self.outline(model, w, l, fingers)[3]

    def write(self, path):
        self.layout.write(path)


class Device:
    """A placed transistor, with its strips and gates in the placing frame."""

    def __init__(self, sheet, model, w, l, x, y, trans=IDENTITY, fingers=1):
        cell, strips, gates, _ = sheet.outline(model, w, l, fingers)
        sheet.place(cell, x, y, trans)
        shift = pya.DTrans(x, y)
        self.strips = [strip.transformed(shift) for strip in strips]
        self.gate = gates[0].transformed(shift)
        self.gates = [gate.transformed(shift) for gate in gates]


# PERIPHERY ROWS
# Devices stand in rows, with each gate contact below its device and the source and drain
# contacts at the top of their strips. Below a row run the Metal3 tracks of its gate nets, and
# over it the tracks of its source and drain nets, one track a net. Metal2 drops run straight
# from each contact to its track, and a net on more than one track gets a Metal4 trunk.
# devices: name -> (left strip, gate, right strip, model, w, l[, fingers]); the strips are the
# drain and source in whichever order suits the row. "ntap" and "ptap" are ties on VDD and VSS.
class Row:
    def __init__(self, periphery, model, names):
        self.periphery = periphery
        self.model = model
        self.slots = []
        self.up = []      # (net, x, y) of the contacts that drop upward, y from the row's base
        self.down = []
        sheet, devices = periphery.sheet, periphery.devices
        x = EDGE
        for index, name in enumerate(names):
            if index:
                x += GAP
            self.slots.append((name, x))
            if name.endswith("tap"):
                self.up.append((periphery.ties[0] if name == "ntap" else periphery.ties[1],
                                x + periphery.width_of(name) / 2, 0.39))
            else:
                left, gate_net, right = devices[name][:3]
                _, strips, gates, _ = sheet.outline(*devices[name][3:])
                for index, strip in enumerate(strips):
                    net = left if index % 2 == 0 else right
                    self.up.append((net, x + strip.center().x, max(strip.bottom, strip.top - 0.45) + 0.305))
                for gate in gates:
                    self.down.append((gate_net, x + gate.center().x, -PAD))
            x += periphery.width_of(name)
        assert x <= periphery.width - EDGE, f"row {names} is {x:.2f} um wide"
        self.height = max(y for _, _, y in self.up) + 0.145

    def draw(self, base):
        sheet, devices = self.periphery.sheet, self.periphery.devices
        self.base = base
        for name, x in self.slots:
            if name.endswith("tap"):
                if name == "ntap":
                    sheet.place(sheet.pcell("ntap1", w="1u", l="0.78u"), x, base)
                else:
                    sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), x, base)
                sheet.via("Metal1", "Metal2", x + self.periphery.width_of(name) / 2, base + 0.39, turn=True)
            else:
                model, w, l, *fingers = devices[name][3:]
                device = Device(sheet, model, w, l, x, base, fingers=fingers[0] if fingers else 1)
                for strip in device.strips:
                    centre = strip.center().x
                    bottom = max(strip.bottom, strip.top - 0.45)
                    sheet.rect("Metal1", centre - 0.105, bottom, centre + 0.105, bottom + 0.45)
                    sheet.via("Metal1", "Metal2", centre, bottom + 0.305, turn=True)
                for gate in device.gates:
                    centre = gate.center().x
                    pad = base - PAD
                    half = min(gate.width(), 0.5 if model.endswith("HV") else 0.3) / 2   # Gat.a4
                    sheet.rect("GatPoly", centre - half, pad, centre + half, gate.bottom + 0.05)
                    sheet.via("GatPoly", "Metal1", centre, pad)
                    sheet.rect("Metal1", centre - 0.13, pad - 0.18, centre + 0.13, pad + 0.18)
                    sheet.via("Metal1", "Metal2", centre, pad, turn=True)
        self.up = [(net, x, base + y) for net, x, y in self.up]
        self.down = [(net, x, base + y) for net, x, y in self.down]

    def well(self):
        return self.base - 0.31, self.base + max(self.height, 0.78 + 0.24 - 0.31) + 0.31


class Periphery:
    """Rows of devices placed downward from top_track, and their tracks and trunks."""

    def __init__(self, sheet, devices, rows, width, shared=(), labelled=(), ties=("VDD", "VSS")):
        self.sheet = sheet
        self.devices = devices
        self.width = width
        self.ties = ties                  # nets of the ntap and ptap ties
        self.shared = list(shared)        # nets whose first track crosses the whole width
        self.labelled = list(labelled)    # nets labelled on their first track
        self.rows = [Row(self, model, names) for model, names in rows]

    def width_of(self, name):
        if name == "ntap":
            return 1.0
        if name == "ptap":
            return 0.78
        return self.sheet.width(*self.devices[name][3:])

    def place(self, above=(), top_track=-0.4):
        """Rows and channels. above: (net, x, y) contacts that drop into the first channel."""
        self.channels = []
        above = list(above)
        for row in self.rows + [None]:
            upper_nets = sorted({net for net, _, _ in above})
            below = [] if row is None else row.up
            # Nets above and below may share tracks at the boundary. A drop from above to a lower
            # shared track passes the drops from below to the higher ones, so their columns must
            # be apart.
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
            lowest = min(upper.values()) if upper else top_track + TRACK
            channel = {"upper": upper, "lower": {net: upper[net] for net in middle}, "above": above, "below": []}
            self.channels.append(channel)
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
        self.bottom = min(list(self.channels[-1]["upper"].values()) + [top_track]) - 0.1
        self.wells()
        self.drops()

    def wells(self):
        """One NWell over each run of PMOS rows, clear of the NMOS rows."""
        self.well_boxes = []
        previous = None
        for row in self.rows:
            if row.model == "pmos":
                bottom, top_edge = row.well()
                if previous is not None and previous.model == "pmos":
                    self.well_boxes[-1][0] = bottom
                else:
                    self.well_boxes.append([bottom, top_edge])
            previous = row
        for bottom, top_edge in self.well_boxes:
            self.sheet.rect("NWell", 0, bottom, self.width, top_edge)
            for row in self.rows:
                if row.model == "nmos":
                    assert row.base >= top_edge + 0.31 or row.base + row.height <= bottom - 0.31, "well too close"

    def drops(self):
        """Metal2 drops from the contacts to their tracks, gathered into pieces of track."""
        sheet = self.sheet
        self.pieces = {}      # net: [(channel index, y, x_min, x_max)]
        for index, channel in enumerate(self.channels):
            spans = {}
            landed = set()
            for contacts, side in ((channel["above"], "upper"), (channel["below"], "lower")):
                for net, x, y in contacts:
                    y_track = channel[side][net]
                    low, high = sorted((y, y_track))
                    if side == "lower" and high - low < 0.75:
                        high = low + 0.75
                    sheet.rect("Metal2", x - 0.1, low, x + 0.1, high)
                    if (x, y_track) not in landed:
                        sheet.via("Metal2", "Metal3", x, y_track)
                        landed.add((x, y_track))
                    left, right = spans.get((net, y_track), (x, x))
                    spans[(net, y_track)] = (min(left, x), max(right, x))
            for (net, y_track), (left, right) in spans.items():
                self.pieces.setdefault(net, []).append([index, y_track, left, right])

    def wire(self, points=None):
        """Metal4 trunks joining each net's pieces, first fit into fixed columns, and the
        Metal3 tracks. points: net -> [y] where a trunk must also reach. Each net takes the free
        column nearest its tracks, and a column whose neighbours are free where possible, to
        keep trunks apart."""
        sheet = self.sheet
        points = points or {}
        pieces = self.pieces
        columns = [EDGE + 0.25 + index * TRUNK for index in range(int((self.width - 2 * EDGE - 0.5) / TRUNK) + 1)]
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
                sheet.rect("Metal4", x - 0.1, min(heights(net)) - 0.145, x + 0.1, max(heights(net)) + 0.145)
                for piece in net_pieces:
                    sheet.via("Metal3", "Metal4", x, piece[1], turn=True)
                    piece[2], piece[3] = min(piece[2], x), max(piece[3], x)
                    for other in ys:
                        if 0 < other - piece[1] < 0.6:
                            sheet.rect("Metal3", x - 0.1, piece[1], x + 0.1, other)
            for number, (_, y, low, high) in enumerate(net_pieces):
                low, high = low - 0.145, high + 0.145
                if net in self.shared and number == 0:
                    low, high = 0.0, self.width
                if high - low < 0.8:
                    high = low + 0.8
                sheet.rect("Metal3", low, y - 0.1, high, y + 0.1)
                if net in self.labelled and number == 0:
                    sheet.label(net, "Metal3", low + 0.15, y)
        self.trunks = trunks
        return trunks

    def capacitor(self, top_net, bottom_net, w, l, x0, y0):
        """A MIM capacitor on Metal5 over the rows, its lower-left corner at (x0, y0). Its bottom
        plate is reached from its net's trunk at y0 + l / 2 and its top plate through TopMetal1
        from its net's trunk at y0 - 1.2, so wire() must have been given both as points."""
        sheet = self.sheet
        sheet.place(sheet.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, y0)
        x, y = self.trunks[bottom_net], y0 + l / 2
        sheet.via("Metal4", "Metal5", x, y, turn=True)
        sheet.rect("Metal5", min(x - 0.1, x0), y - 0.1, max(x + 0.1, x0 + w), y + 0.1)
        x, y = self.trunks[top_net], y0 - 1.2
        sheet.via("Metal4", "Metal5", x, y, turn=True)
        sheet.rect("Metal5", min(x - 0.1, x0 + w / 2), y - 0.1, max(x + 0.1, x0 + w / 2), y + 0.1)
        top_via = sheet.pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                              vt1_columns=1, vt1_rows=1)
        sheet.place(top_via, x0 + w / 2, y)
        sheet.rect("TopMetal1", x0 + w / 2 - 0.82, y - 0.82, x0 + w / 2 + 0.82, y0 + l + 0.06)
