import math

from corners import check_table

WORDS = 16
CHECKERBOARD = 0x5555
INVERSE = 0xAAAA
IO_ALLOWANCE_NS = 1.0   # clock to pin on the way out and Q to flop on the way back
BACKGROUND = {0: INVERSE, 15: CHECKERBOARD}   # so a lost write reads wrong

# PIN MINIMA
WE_HIGH_MIN_NS = 2.0
SETUP_MIN_NS = 0.1      # A and D ahead of WE rising
CE_LOW_MIN_NS = 0.3
TRIM_LEAD_MIN_NS = 0.5  # T ahead of an address edge
TOLERANCE_NS = 1e-6     # below the simulator's 1 ps step

PINS = ("a", "d", "ce", "we", "t")


class Macro:
    """The macro's pins as the search sees them, from a table of pass and access against code.

    observe() takes the pin levels once every change at an instant has settled and returns the
    Q update to schedule, if any; complete() applies it when its time comes, unless a later edge
    cancelled it. Times are in ns.
    """

    def __init__(self, table, io_allowance_ns=IO_ALLOWANCE_NS, q=0x0000):
        table = check_table("stand-in table", table)
        self.passes = table["passes"]
        self.access_ns = table["access_ns"]
        self.io_allowance_ns = io_allowance_ns
        self.words = [BACKGROUND.get(word, 0x0000) for word in range(WORDS)]
        self.q = q
        self.pins = None
        self.changed = {name: -math.inf for name in PINS}
        self.we_rise = -math.inf
        self.ce_fall = -math.inf
        self.write_enabled = False   # CE high ever since WE rose
        self.read_start = -math.inf
        self.read_end = -math.inf
        self.pending = None          # (token, due, word)
        self.token = 0
        self.violations = []         # (time, rule)
        self.reads = []              # (time, address, code, passed)

    def violate(self, time, rule):
        self.violations.append((time, rule))

    def observe(self, time, pins):
        new = {name: int(pins[name]) for name in PINS}
        if self.pins is None:
            self.pins = new
            return None
        old = self.pins
        moved = {name for name in PINS if new[name] != old[name]}
        if not moved:
            return None
        self.pins = new
        for name in moved:
            self.changed[name] = time

        # WRITE PINS
        if "we" in moved and new["we"]:
            for name in ("a", "d"):
                if time - self.changed[name] < SETUP_MIN_NS - TOLERANCE_NS:
                    self.violate(time, f"{name} set-up to WE rising")
            self.we_rise = time
            self.write_enabled = bool(new["ce"])
        if old["we"] and new["we"]:
            for name in ("a", "d"):
                if name in moved:
                    self.violate(time, f"{name} moved while WE high")
        if "ce" in moved and not new["ce"]:
            self.ce_fall = time
            self.write_enabled = False
        if "ce" in moved and new["ce"] and time - self.ce_fall < CE_LOW_MIN_NS - TOLERANCE_NS:
            self.violate(time, "CE low width")
        if "we" in moved and not new["we"]:
            if time - self.we_rise < WE_HIGH_MIN_NS - TOLERANCE_NS:
                self.violate(time, "WE high width")
            elif self.write_enabled:
                self.words[old["a"]] = old["d"]
            self.write_enabled = False

        # TRIM PINS
        in_progress = self.read_start <= time < self.read_end
        if "a" in moved and time - self.changed["t"] < TRIM_LEAD_MIN_NS - TOLERANCE_NS:
            self.violate(time, "T lead to an address edge")

        # READS
        update = None
        if moved & {"a", "ce", "we"}:
            self.pending = None
            self.read_end = min(self.read_end, time)
            starts = new["ce"] and not new["we"] and (
                "a" in moved or ("ce" in moved and new["ce"]) or ("we" in moved and not new["we"]))
            if starts:
                code = new["t"]
                passed = self.passes[code]
                self.read_start = time
                self.read_end = time + self.access_ns[code] + self.io_allowance_ns
                self.reads.append((time, new["a"], code, passed))
                if passed:
                    self.token += 1
                    self.pending = (self.token, self.read_end, self.words[new["a"]])
                    update = (self.token, self.read_end)
        if "t" in moved and (in_progress or self.read_start == time):
            self.violate(time, "T moved during a read")
        return update

    def complete(self, token):
        """Q after the update with this token is due, or None when a later edge cancelled it."""
        if self.pending is None or self.pending[0] != token:
            return None
        self.q = self.pending[2]
        self.pending = None
        return self.q
