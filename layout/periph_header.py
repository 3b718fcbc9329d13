import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import Periphery, Sheet  # noqa: E402

# DEVICES
# As in cells/periph_header.sp: left strip, gate, right strip, PCell, w, l and fingers. The main
# header is drawn as eight devices of twenty 10 um fingers, which LVS merges into one.
MAIN = [f"xmain{index}" for index in range(8)]
DEVICES = {name: ("VDDP", "MAIN_N", "VDD", "pmosHV", 200.0, 0.45, 20) for name in MAIN}
DEVICES["xweak"] = ("VDDP", "WEAK_N", "VDD", "pmosHV", 32.0, 0.45, 4)
# Ties on both sides of each device keep every part of it within 20 um of one (LU.a).
ROWS = [("pmos", ["ntap", "xweak", "ntap"])] + [
    ("pmos", ["ntap", MAIN[index], "ntap", MAIN[index + 1], "ntap"]) for index in range(0, 8, 2)]
PORTS = ["WEAK_N", "MAIN_N", "VDD", "VDDP"]
WIDTH = 46.0

sheet = Sheet("periph_header")
header = Periphery(sheet, DEVICES, ROWS, WIDTH, shared=["VDD", "VDDP"], labelled=PORTS)
header.place()
header.wire()

# One well and one thick-oxide region over every row, reaching past the devices' own
bottom = min(low for low, _ in header.well_boxes)
top = max(high for _, high in header.well_boxes)
sheet.rect("NWell", -0.8, bottom - 0.9, WIDTH + 0.8, top + 0.2)
THICK_OXIDE = sheet.layout.layer(44, 0)
sheet.top.shapes(THICK_OXIDE).insert(pya.DBox(-0.6, bottom - 0.5, WIDTH + 0.6, top + 0.4))
sheet.write(out)
