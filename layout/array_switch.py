import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Periphery, Sheet  # noqa: E402

# DEVICES
# As in cells/array_switch.sp: left strip, gate, right strip, PCell, w, l and fingers
DEVICES = {
    "xhdr": ("VDDAR", "ARR_N", "VDDA", "pmos", 4.0, 0.13, 2),
    "xdiode": ("VDDAR", "VDDAR", "VDDA", "pmosHV", 2.0, 0.5),
}
ROWS = [("pmos", ["ntap", "xhdr"]), ("pmos", ["xdiode"])]
PORTS = ["ARR_N", "VDDA", "VDDAR"]
WIDTH = 6.0

sheet = Sheet("array_switch")
switch = Periphery(sheet, DEVICES, ROWS, WIDTH, shared=["VDDA"], labelled=PORTS, ties=("VDDA", "VSS"))
switch.place()
switch.wire()

# One well over both rows and the thick-oxide diode's own, which reaches past the block edge
bottom = min(low for low, _ in switch.well_boxes)
top = max(high for _, high in switch.well_boxes)
sheet.rect("NWell", -0.4, bottom, WIDTH, top)
sheet.write(out)
