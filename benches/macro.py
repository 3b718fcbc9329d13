import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import waves

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.search import kept_code  # noqa: E402  the rule that the search logic applies too
KIT = "ihp-sg13g2"
WORD_BITS = 16
ADDRESS_BITS = 4
INPUTS = ([f"A{i}" for i in range(ADDRESS_BITS)] + ["CE", "WE", "RET", "T0", "T1", "T2"]
          + [f"D{i}" for i in range(WORD_BITS)])
EDGE_NS = 0.05           # source edge ahead of the kit buffer that drives each pin
TAIL_NS = 0.2            # transient past the last operation, so a window ending with it stays in the data
CHECKERBOARD = 0x5555
INVERSE = 0xAAAA


class BenchError(Exception):
    """A simulation that failed, or an output that can't be read."""


# CORNER

@dataclass
class Corner:
    name: str
    vdd: float
    vdda: float
    header: Path
    netlist: Path
    folder: Path


def kit_folder(environ=None):
    """The IHP SG13G2 kit under PDK_ROOT; there is no default place to look."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is unset; point it at the folder that holds ihp-sg13g2")
    folder = Path(root) / KIT
    if not (folder / "libs.tech" / "ngspice").is_dir():
        raise BenchError(f"{folder}: no {KIT} kit there (libs.tech/ngspice is missing)")
    return folder


def corner_from_env(environ=None):
    environ = os.environ if environ is None else environ
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                               "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(key)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(
        name=environ["SIGNOFF_CORNER"],
        vdd=float(environ["SIGNOFF_VDD"]),
        vdda=float(environ.get("SIGNOFF_VDDA") or environ["SIGNOFF_VDD"]),
        header=Path(environ["SIGNOFF_HEADER"]),
        netlist=Path(environ["SIGNOFF_NETLIST"]),
        folder=Path(environ["SIGNOFF_DIR"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return corner


# NODES INSIDE THE SLICE
# An extracted slice is flat, so the schematic's xcell0.q is the net xcell0_q there.

def netlist_text(netlist):
    """The configured netlist in lower case, as ngspice reads names."""
    try:
        return Path(netlist).read_text().lower()
    except OSError as error:
        raise BenchError(f"{netlist}: can't read the netlist ({error})") from error


def slice_is_flat(netlist):
    """True when the configured colslice is an extracted, flat netlist."""
    text = netlist_text(netlist)
    if ".subckt colslice" not in text:
        raise BenchError(f"{netlist}: no colslice subcircuit")
    return re.search(r"\bxcell0_q\b", text) is not None


def slice_node(flat, column, *path):
    """The name from the top of a node inside column `column`, e.g. ("xcell3", "q")."""
    return f"xdut.xcol{column}." + ("_" if flat else ".").join(path)


# STIMULUS

@dataclass
class Op:
    kind: str                  # read, write or ce (a read started by CE rising)
    start: float               # ns, first source edge of the operation
    address: int
    expected: int              # Q when the operation ends
    label: str
    pins: tuple = ()           # pins whose last edge starts the read
    after: float = 0.0         # ns, the starting edge comes no earlier than this
    end: float = 0.0           # ns, start of the next operation
    glitch_free: bool = False  # Q must not move at all


@dataclass
class Program:
    """Pin levels in time, and the operations they make, all in ns."""
    levels: dict = field(default_factory=lambda: {pin: [(0.0, 0)] for pin in INPUTS})
    ops: list = field(default_factory=list)

    def drive(self, pin, time, level):
        if time <= 0:
            self.levels[pin] = [(0.0, level)] + [point for point in self.levels[pin] if point[0] > 0]
        else:
            self.levels[pin].append((time, level))

    def address(self, time, word, skew=0.0):
        for bit in range(ADDRESS_BITS):
            self.drive(f"A{bit}", time + skew * bit / (ADDRESS_BITS - 1), (word >> bit) & 1)

    def data(self, time, word):
        for bit in range(WORD_BITS):
            self.drive(f"D{bit}", time, (word >> bit) & 1)

    def code(self, time, code):
        for bit in range(3):
            self.drive(f"T{bit}", time, (code >> bit) & 1)

    def level(self, pin, time):
        value = 0
        for when, level in sorted(self.levels[pin], key=lambda point: point[0]):
            if when <= time:
                value = level
        return value

    def word_at(self, time):
        return sum(self.level(f"A{bit}", time) << bit for bit in range(ADDRESS_BITS))

    def add(self, op):
        if self.ops:
            self.ops[-1].end = op.start
        self.ops.append(op)
        return op

    def close(self, time):
        self.ops[-1].end = time
        self.stop = time + TAIL_NS

    def pwl(self, pin, vdd):
        points = sorted(self.levels[pin], key=lambda point: point[0])
        text = [f"0 {points[0][1] * vdd:g}"]
        current = points[0][1]
        last_time = 0.0
        for when, level in points[1:]:
            if level == current:
                continue
            if when < last_time + EDGE_NS:
                raise ValueError(f"{pin}: edges at {last_time} and {when} ns overlap")
            text.append(f"{when:.4f}n {current * vdd:g} {when + EDGE_NS:.4f}n {level * vdd:g}")
            current, last_time = level, when + EDGE_NS
        return " ".join(text)


# DECK

def probes():
    names = [f"v(q{bit})" for bit in range(WORD_BITS)]
    names += [f"v(a{bit})" for bit in range(ADDRESS_BITS)] + ["v(ce)", "v(we)"]
    names += ["v(xdut.atr)", "v(xdut.seq)", "v(xdut.wlen)"]
    for column in range(WORD_BITS):
        names += [f"v(xdut.xcol{column}.bl)", f"v(xdut.xcol{column}.blb)"]
    return names + ["i(vdd)", "i(vdda)"]


STEP_PS = 50   # ps, the transient's print step, which also caps its internal step
SHUNT = ".options rshunt=1e12"   # 1 pA a volt from every node, for an operating point that fails


def deck(corner, program, title, background=0, q_start=None, low_only=False, source_ohms=None, ic=(),
         latch_bit_only=False, shunt=False):
    """The macro with its pins driven through kit buffers, Q loaded with 10 fF each.

    reltol is 3e-4 here, over the header's 1e-4 for the block benches: at tt it cut a
    transient's CPU time by a quarter and moved access by 20 ps and split by 3 mV.

    Every cell starts holding `background`, one word for the whole array or a list of
    sixteen, one a row, and each sense latch `q_start`. With low_only, only each cell's low
    node is set, so the array rail settles where the cells and its switch put it. With
    source_ohms, VDD reaches the macro through that resistance. ic adds .ic settings, as
    (node, volts) pairs. latch_bit_only holds each sense latch by its bit node alone, the
    same state set another way, for the second try of an operating point (retry_deck).
    shunt puts 1 TOhm from every node to ground: with the decoder, ATD and timing block
    extracted, the operating point of the search's measuring deck at ff_hot failed dynamic
    and true gmin stepping and took about ten minutes to solve by source stepping; shunted,
    dynamic gmin stepping solved it in 82 s. Each shunt draws about 1 pA, a few nA over the
    macro, so the benches that take currents in nA (standby, retention hold) go unshunted.
    """
    rows = background if isinstance(background, (list, tuple)) else [background] * WORD_BITS
    if len(rows) != WORD_BITS:
        raise ValueError(f"background: {len(rows)} words, not {WORD_BITS}")
    lines = [f"{title} {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'cells' / 'fesram.sp'}",
             f".include {kit_folder() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
             ".options method=gear reltol=3e-4 klu",
             *([SHUNT] if shunt else []),
             "",
             "* SUPPLIES",
             *([f"vdd vdd 0 {corner.vdd}"] if source_ohms is None else
               [f"vdd vdd_source 0 {corner.vdd}", f"rvdd vdd_source vdd {source_ohms:g}"]),
             f"vdda vdda 0 {corner.vdda}",
             f"vdrive vdrive 0 {corner.vdd}",
             "",
             "* PINS THROUGH KIT BUFFERS"]
    for pin in INPUTS:
        lines.append(f"v{pin.lower()}_source {pin.lower()}_source 0 pwl({program.pwl(pin, corner.vdd)})")
        lines.append(f"xdrive_{pin.lower()} {pin} {pin.lower()}_source vdrive 0 sg13g2_buf_2")
    data = " ".join(f"D{bit}" for bit in range(WORD_BITS))
    q = " ".join(f"Q{bit}" for bit in range(WORD_BITS))
    lines += ["", "* MACRO AND LOADS",
              f"xdut A0 A1 A2 A3 CE WE RET T0 T1 T2 {data} {q} vdd vdda 0 fesram"]
    lines += [f"xload{bit} Q{bit} 0 cparasitic c=10f" for bit in range(WORD_BITS)]
    lines += ["", "* START STATE",
              "* The operating point is solved with every cell and sense latch held at a set",
              "* level, because a free solution can leave them balanced and drawing current."]
    flat = slice_is_flat(corner.netlist)
    for column in range(WORD_BITS):
        for row in range(WORD_BITS):
            bit = (rows[row] >> column) & 1
            q = slice_node(flat, column, f"xcell{row}", "q")
            qb = slice_node(flat, column, f"xcell{row}", "qb")
            if low_only:
                lines.append(f".ic v({qb if bit else q})=0")
            else:
                lines.append(f".ic v({q})={bit * corner.vdda:g} v({qb})={(1 - bit) * corner.vdda:g}")
    if q_start is not None:
        for column in range(WORD_BITS):
            bit = (q_start >> column) & 1
            latch = slice_node(flat, column, "xsense", "bit")
            latchn = slice_node(flat, column, "xsense", "bitn")
            if latch_bit_only:
                lines.append(f".ic v({latch})={bit * corner.vdd:g}")
            else:
                lines.append(f".ic v({latch})={bit * corner.vdd:g} v({latchn})={(1 - bit) * corner.vdd:g}")
    lines += [f".ic v({node})={volts:g}" for node, volts in ic]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def retry_deck(corner, program, title, shunt=True, **start):
    """The second deck for Session: with both nodes of each sense latch held, the operating
    point of one ss_cold mismatch sample failed in gmin and source stepping; with the bit node
    alone it solved, and two others failed (doc/failures.rst). shunt as for the first deck.
    None without sense latches set."""
    if start.get("q_start") is None:
        return None
    return deck(corner, program, title, latch_bit_only=True, shunt=shunt, **start)


SPICEINIT = """set num_threads=1
set norefvalue
set ng_nomodcheck
set filetype=binary
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


def write_spiceinit(folder):
    """The .spiceinit that every ngspice run in folder reads: one thread and the kit's OSDI models."""
    (Path(folder) / ".spiceinit").write_text(
        SPICEINIT.format(osdi=kit_folder() / "libs.tech/ngspice/osdi"))


# SESSION

class Session:
    """ngspice in pipe mode, paused at chosen times so the driver can look and decide.

    retry_text is a second deck of the same circuit and start state, set up another way. If
    the operating point of the first fails, the transient starts again from retry_text, and
    stderr says so; a failure of the second stops the bench.
    """

    def __init__(self, folder, name, text, stop_ns, step_ps=STEP_PS, saves=(), retry_text=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.name = name
        self.stop_ns = stop_ns
        self.step_ps = step_ps
        self.saves = probes() + list(saves)
        self.retry_text = retry_text
        self.started = False
        self.count = 0
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = None
        self.start(f"{name}.sp", text)

    def start(self, deck_name, text):
        (self.folder / deck_name).write_text(text)
        environment = dict(os.environ, PDK=KIT)
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_name], cwd=self.folder, env=environment, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.command("echo ready")

    def command(self, text):
        self.count += 1
        mark = f"done{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise BenchError(f"ngspice ended before '{text}'") from error
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during '{text}'; see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        for line in output:
            lowered = line.lower()
            if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
                raise BenchError(f"ngspice: {line.strip()} (during '{text}')")
        return output

    def advance(self, time_ns):
        """Run the transient on to time_ns."""
        self.command("delete all")
        self.stop_at(time_ns)
        if not self.started:
            self.started = True
            try:
                self.first_run()
            except BenchError as error:
                if self.retry_text is None or not operating_point_failed(str(error)):
                    raise
                print(f"{self.name}: {error}; starting again from {self.name}_retry.sp",
                      file=sys.stderr)
                self.end_process()
                self.start(f"{self.name}_retry.sp", self.retry_text)
                self.stop_at(time_ns)
                self.first_run()
        else:
            self.command("resume")

    def stop_at(self, time_ns):
        if time_ns < self.stop_ns:
            self.command(f"stop when time > {time_ns:.4f}n")

    def first_run(self):
        self.command("save " + " ".join(self.saves))
        self.command(f"tran {self.step_ps}p {self.stop_ns:.4f}n")

    def snapshot(self):
        raw = self.folder / f"{self.name}.raw"
        if raw.exists():
            raw.unlink()
        self.command(f"write {raw.name}")
        return waves.load_raw(raw)

    def end_process(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)

    def close(self):
        self.end_process()
        self.log.close()


def operating_point_failed(message):
    """Whether an ngspice error is the transient's operating point failing to solve."""
    lowered = message.lower()
    return "op failed" in lowered or "initial timepoint" in lowered


def macro_session(corner, program, name, saves=(), shunt=True, step_ps=STEP_PS, **start):
    """A Session on the whole program's deck, with its retry deck, both shunted unless shunt
    is False; step_ps is the transient's step in ps, and start passes background and q_start
    to deck."""
    title = f"fesram {name}"
    return Session(corner.folder, name, deck(corner, program, title, shunt=shunt, **start),
                   program.stop, step_ps=step_ps, saves=saves,
                   retry_text=retry_deck(corner, program, title, shunt=shunt, **start))


def simulate(corner, program, name, saves=(), shunt=True, step_ps=STEP_PS, **start):
    """One transient of the whole program; saves adds vectors to probes(), shunt and step_ps
    are as for macro_session, and start passes background and q_start to deck."""
    session = macro_session(corner, program, name, saves=saves, shunt=shunt, step_ps=step_ps, **start)
    try:
        session.advance(program.stop)
        return session.snapshot()
    finally:
        session.close()


def run_bench(main, name):
    """Run a bench's main, turning a failed simulation or unreadable output into exit 1."""
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# READS

def q_list(wave):
    return [wave[f"v(q{bit})"] for bit in range(WORD_BITS)]


def start_edge(wave, op, vdd):
    """The macro pin edge that starts op: the last 50% crossing of its pins."""
    t = wave["time"]
    times = []
    begin = max(op.start, op.after)
    for pin in op.pins:
        stop = op.end * 1e-9 - 1e-12   # the next operation starts at op.end
        crossing, start = None, begin * 1e-9
        while start < stop:
            found = waves.crossing(t, wave[f"v({pin.lower()})"], vdd / 2, "either", start, stop)
            if found is None:
                break
            crossing, start = found, found + 1e-13
        if crossing is None:
            raise BenchError(f"{op.label}: no edge on {pin} after {begin} ns")
        times.append(crossing)
    return max(times)


def releases(wave, start, stop, vdd):
    """Times at which SEQ falls through 50% (sense equalization lets go) in [start, stop]."""
    t = wave["time"]
    found = []
    while start < stop:
        crossing = waves.crossing(t, wave["v(xdut.seq)"], vdd / 2, "fall", start, stop)
        if crossing is None:
            return found
        found.append(crossing)
        start = crossing + 1e-13
    return found


def last_atr_fall(wave, start, stop, vdd):
    """The last time ATR falls in [start, stop], or start if it does not.

    A read whose address moved late in development can still release on the old word;
    only releases after the last ATR belong to the word the operation ends on.
    """
    t = wave["time"]
    last = start
    while last < stop:
        crossing = waves.crossing(t, wave["v(xdut.atr)"], vdd / 2, "fall", last, stop)
        if crossing is None:
            break
        last = crossing + 1e-13
    return last


def splits(wave, time, word):
    t = wave["time"]
    return [waves.split_at(t, wave[f"v(xdut.xcol{bit}.bl)"], wave[f"v(xdut.xcol{bit}.blb)"],
                           time, (word >> bit) & 1) for bit in range(WORD_BITS)]


def word_at(wave, time, vdd):
    """The word on Q at time, or None while any bit is undecided."""
    word = 0
    for bit, v in enumerate(q_list(wave)):
        level = waves.logic_level(waves.value_at(wave["time"], v, time), vdd)
        if level is None:
            return None
        word |= level << bit
    return word


def judge(wave, ops, vdd, previous, strict=True):
    """Per operation: wrong bits just before the next one, access time and split at release.

    Every operation that ends right on a word other than the one Q held before it is timed,
    from its last starting edge to the last crossing of each changed bit to its final value.
    One that can't be timed (Q undecided before it, or a changed bit that never crosses
    after the edge) raises BenchError, or with strict False is left untimed, for sweeps that
    run codes expected to fail. A wrong read is not timed; it counts in the errors.
    """
    t = wave["time"]
    results = []
    for op in ops:
        edge = start_edge(wave, op, vdd)
        sample = op.end * 1e-9 - 0.05e-9
        errors = waves.word_errors(t, q_list(wave), sample, op.expected, vdd)
        access = None
        if errors == 0 and op.expected != previous:
            try:
                if previous is None:
                    raise ValueError("Q was undecided before it")
                access = waves.access_time(t, q_list(wave), edge, op.expected, previous, vdd, sample)
            except ValueError as error:
                if strict:
                    raise BenchError(f"{op.label}: can't be timed, {error}") from error
                print(f"{op.label}: not timed, {error}", file=sys.stderr)
        split = [min(splits(wave, when, op.expected))
                 for when in releases(wave, last_atr_fall(wave, edge, sample, vdd), sample, vdd)]
        glitches = (waves.count_glitches(t, q_list(wave), op.start * 1e-9, sample, vdd)
                    if op.glitch_free else 0)
        results.append({"op": op, "edge": edge, "errors": errors, "access": access,
                        "split": split, "glitches": glitches})
        previous = word_at(wave, sample, vdd)
    return results


# FIGURES

def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def figure_cpu():
    """CPU minutes of the simulations this bench ran, for the record of bench cost."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
