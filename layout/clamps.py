import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Periphery, Sheet  # noqa: E402

# DEVICES
# As in cells/clamps.sp: drain, gate, source, PCell, w, l
DEVICES = {f"xwl{line}": (f"WL{line}", "CLAMP", "VSS", "nmos", 0.3, 0.13) for line in range(16)}
DEVICES.update({f"xq{bit}": (f"Q{bit}", "QCLAMP", "VSS", "nmos", 0.3, 0.13) for bit in range(16)})
ROWS = [("nmos", [f"{prefix}{index}" for index in range(start, start + 8)] + ["ptap"])
        for prefix in ("xwl", "xq") for start in (0, 8)]
PORTS = ["CLAMP", "QCLAMP", "VSS"] + [f"WL{line}" for line in range(16)] + [f"Q{bit}" for bit in range(16)]
WIDTH = 10.0

sheet = Sheet("clamps")
clamps = Periphery(sheet, DEVICES, ROWS, WIDTH, shared=["VSS"], labelled=PORTS)
clamps.place()
clamps.wire()
sheet.write(out)
