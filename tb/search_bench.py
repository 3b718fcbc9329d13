import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from corners import CODES, corner_tables, first_pass
from macro import kept_code
from standin import CHECKERBOARD, INVERSE, Macro

CLOCK_NS = 5
RESET_CYCLES = 3
SEARCH_CYCLES_MAX = 64   # two writes and sixteen reads at WaitCycles = 2 take 52 after release
SYS_IDLE = {"sys_a": 5, "sys_d": 0x1234, "sys_ce": 0, "sys_we": 0}
OUTPUTS = ("mem_a", "mem_d", "mem_ce", "mem_we", "mem_t", "busy", "fail", "code")
MEM_PINS = {"a": "mem_a", "d": "mem_d", "ce": "mem_ce", "we": "mem_we", "t": "mem_t"}
RESET_TABLE = "synthetic_first_pass_3"   # long enough to reset inside the code loop

# Writes and reads through the system pins once the search is done, each row one cycle.
PASS_THROUGH = [
    {"sys_a": 9, "sys_d": 0x0F0F, "sys_ce": 1, "sys_we": 0},
    {"sys_a": 9, "sys_d": 0x0F0F, "sys_ce": 1, "sys_we": 1},
    {"sys_a": 9, "sys_d": 0x0F0F, "sys_ce": 1, "sys_we": 0},
    {"sys_a": 15, "sys_d": 0x0F0F, "sys_ce": 1, "sys_we": 0},
    {"sys_a": 15, "sys_d": 0xF0F0, "sys_ce": 0, "sys_we": 0},
]
PASS_THROUGH_WORD = (9, 0x0F0F)


def results_folder():
    folder = os.environ.get("LOGIC_RESULTS")
    if not folder:
        raise RuntimeError("LOGIC_RESULTS is unset")
    return Path(folder)


def now_ns():
    return get_sim_time("ps") / 1000.0


class MacroPins:
    """Joins a stand-in macro to the logic's mem_* pins and drives mem_q from it."""

    def __init__(self, dut):
        self.dut = dut
        self.macro = None
        self.unknown = 0   # pin changes with an X or Z level, never shown to the macro

    def levels(self):
        values = {name: getattr(self.dut, signal).value for name, signal in MEM_PINS.items()}
        if not all(value.is_resolvable for value in values.values()):
            return None
        return {name: int(value) for name, value in values.items()}

    def attach(self, macro):
        self.macro = macro
        levels = self.levels()
        if levels is None:
            raise RuntimeError("macro pins unknown when the stand-in was attached")
        macro.observe(now_ns(), levels)
        self.dut.mem_q.value = macro.q

    async def watch(self):
        dut = self.dut
        while True:
            await First(*(getattr(dut, signal).value_change for signal in MEM_PINS.values()))
            await ReadOnly()
            macro = self.macro
            if macro is None:
                continue
            levels = self.levels()
            if levels is None:
                self.unknown += 1
                continue
            update = macro.observe(now_ns(), levels)
            if update is not None:
                cocotb.start_soon(self.deliver(macro, *update))

    async def deliver(self, macro, token, due_ns):
        await Timer(round(due_ns * 1000) - get_sim_time("ps"), "ps")
        q = macro.complete(token)
        if q is not None and macro is self.macro:
            self.dut.mem_q.value = q


def drive(dut, levels):
    for name, value in levels.items():
        getattr(dut, name).value = value


async def start(dut):
    dut.rst_n.value = 0
    drive(dut, SYS_IDLE)
    dut.mem_q.value = 0
    Clock(dut.clk, CLOCK_NS, unit="ns").start()
    pins = MacroPins(dut)
    cocotb.start_soon(pins.watch())
    return pins


async def restart(dut, pins, macro):
    """Reset for RESET_CYCLES with the system pins idle, attach a fresh macro, release."""
    pins.macro = None
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    drive(dut, SYS_IDLE)
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    pins.attach(macro)
    dut.rst_n.value = 1


async def search_cycles(dut, limit):
    """Clock edges from release until busy is low, or None when it is still high after limit."""
    for cycle in range(1, limit + 1):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.busy.value.is_resolvable and int(dut.busy.value) == 0:
            return cycle
    return None


def read_int(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


def save(name, data):
    (results_folder() / f"{name}.json").write_text(json.dumps(data, indent=1))


# SELF-CHECKING SEARCH OVER EACH TABLE

async def check_case(dut, pins, name, table):
    failures = []
    macro = Macro(table)
    await restart(dut, pins, macro)
    cycles = await search_cycles(dut, 4 * SEARCH_CYCLES_MAX)
    if cycles is None or cycles > SEARCH_CYCLES_MAX:
        failures.append(f"search took {cycles or 'over ' + str(4 * SEARCH_CYCLES_MAX)} cycles, "
                        f"at most {SEARCH_CYCLES_MAX} allowed")

    # KEPT CODE AND FLAG
    first = first_pass(table)
    code = read_int(dut.code)
    fail = read_int(dut.fail)
    if code != kept_code(first):
        failures.append(f"code {code}, {kept_code(first)} wanted (first pass {first})")
    if fail != int(first is None):
        failures.append(f"fail {fail}, {int(first is None)} wanted")
    if read_int(dut.mem_t) != code:
        failures.append(f"mem_t {read_int(dut.mem_t)} with code {code}")

    # WRITTEN WORDS
    for word, data in ((0, CHECKERBOARD), (15, INVERSE)):
        if macro.words[word] != data:
            failures.append(f"word {word} holds {macro.words[word]:04X}, {data:04X} wanted")

    # SYSTEM PINS AFTER THE SEARCH
    await FallingEdge(dut.clk)
    for levels in PASS_THROUGH:
        drive(dut, levels)
        await ReadOnly()
        seen = {name: read_int(getattr(dut, "mem_" + name[4:])) for name in levels}
        seen["busy"] = read_int(dut.busy)
        seen["mem_t"] = read_int(dut.mem_t)
        wanted = dict(levels, busy=0, mem_t=code)
        if seen != wanted:
            failures.append(f"pins {seen} with system pins {levels}, busy low and code {code}")
        await FallingEdge(dut.clk)
    word, data = PASS_THROUGH_WORD
    if macro.words[word] != data:
        failures.append(f"word {word} holds {macro.words[word]:04X} after a system write of {data:04X}")

    # PIN RULES
    for time, rule in macro.violations:
        failures.append(f"pin rule at {time:.3f} ns: {rule}")
    return {"name": name, "first_pass": first, "code": code, "fail": fail, "cycles": cycles,
            "failures": failures}


@cocotb.test()
async def test_reset(dut):
    """Hold reset, release, reset again inside the code loop; any unknown output counts."""
    unknowns = []
    failures = []

    def sample(label):
        for signal in OUTPUTS:
            if not getattr(dut, signal).value.is_resolvable:
                unknowns.append(f"{signal} was {getattr(dut, signal).value} at {now_ns():.3f} ns ({label})")

    async def every_edge():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            sample("clock edge")

    pins = await start(dut)
    await ReadOnly()
    sample("reset at time 0")
    cocotb.start_soon(every_edge())
    table = corner_tables()[RESET_TABLE]

    await FallingEdge(dut.clk)
    pins.attach(Macro(table))
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # RESET INSIDE THE CODE LOOP
    # The assertion is placed off the clock edges, where an asynchronous reset can arrive.
    for _ in range(30):
        await RisingEdge(dut.clk)
    if read_int(dut.busy) != 1:
        failures.append("search ended before the reset inside it")
    await Timer(1300, "ps")
    pins.macro = None
    dut.rst_n.value = 0
    await ReadOnly()
    sample("reset asserted inside the search")
    if read_int(dut.busy) != 1 or read_int(dut.mem_ce) != 0:
        failures.append("busy low or CE high right after reset asserted")
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    macro = Macro(table)
    pins.attach(macro)
    dut.rst_n.value = 1

    # SEARCH AGAIN FROM THE START
    cycles = await search_cycles(dut, 4 * SEARCH_CYCLES_MAX)
    wanted = kept_code(first_pass(table))
    if cycles is None or read_int(dut.code) != wanted or read_int(dut.fail) != 0:
        failures.append(f"after the second release: {cycles} cycles, code {read_int(dut.code)}, "
                        f"{wanted} wanted")
    for time, rule in macro.violations:
        failures.append(f"pin rule at {time:.3f} ns after the second release: {rule}")
    for _ in range(4):
        await RisingEdge(dut.clk)
    save("reset", {"unknowns": unknowns, "failures": failures, "unknown_pin_changes": pins.unknown})


@cocotb.test()
async def test_cases(dut):
    """The search around the stand-in for every table of corners.py."""
    pins = await start(dut)
    cases = [await check_case(dut, pins, name, table) for name, table in corner_tables().items()]
    save("cases", {"cases": cases, "unknown_pin_changes": pins.unknown})


# EVERY PASS AND FAIL SEQUENCE

@cocotb.test()
async def test_rule(dut):
    """One search for each of the 256 pass and fail sequences over the eight codes."""
    pins = await start(dut)
    access = [round(2.2 + 0.3 * code, 3) for code in range(CODES)]
    searches = []
    for sequence in range(2 ** CODES):
        passes = [bool((sequence >> code) & 1) for code in range(CODES)]
        macro = Macro({"passes": passes, "access_ns": access})
        await restart(dut, pins, macro)
        cycles = await search_cycles(dut, 4 * SEARCH_CYCLES_MAX)
        searches.append({"passes": passes, "code": read_int(dut.code), "fail": read_int(dut.fail),
                         "cycles": cycles, "violations": [rule for _, rule in macro.violations]})
    save("rule", {"searches": searches, "unknown_pin_changes": pins.unknown})
