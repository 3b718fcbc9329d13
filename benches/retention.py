import re
import sys

import numpy as np

import waves
from macro import (WORD_BITS, BenchError, Op, Program, Session, corner_from_env, deck, figure, figure_cpu,
                   judge, netlist_text, run_bench, simulate, slice_is_flat, slice_node)
from sequences import cycle, read, write, write_width

PATTERN = [0x5555 if row % 2 == 0 else 0xAAAA for row in range(WORD_BITS)]
HEADER_DEVICES = ("xmain", "xweak")   # on the schematic
HOLD_STOP_NS = 0.02    # the figures are those of the operating point; the transient only releases it

WORDS = [0x5555 ^ (0x1111 * row) for row in range(WORD_BITS)]   # a different word in every row
CODE = 1              # the code that the search keeps at every corner; this bench does not search
RET_FALL_NS = 1.0
WAKE_NS = 20.0        # RET falling to the first access: the pin table's wake time
SOURCE_OHMS = 2.0     # the always-on rail's resistance seen by the macro
CE_BEFORE_RET_NS = 1.0  # CE falling to RET rising: the pin table's minimum
ENTRY_WORD = 10       # written just before the second entry, with every bit overturned
SHORT_RET_NS = 10.0   # the second stay in retention: VDDP and VDDAR have barely moved
MISUSE_WORD = 5
MISUSE_RET_NS = 1.0   # RET rises this long after WE does
MISUSE_HOLD_NS = 10.0
# Row retention_rail's floor. Above it a cell that does not hold is a fault of the operating
# point and stops the bench; under it the cells are not asked to hold, and the low rail (and
# cells_lost) are the figures.
RAIL_FLOOR_V = 0.55


# OPERATING POINT IN RETENTION

def header_devices(netlist):
    """The thick-oxide PMOS instances of periph_header in the configured netlist: xmain and
    xweak on the schematic, one a finger once the header is drawn and extracted."""
    found = re.search(r"^\.subckt periph_header\b(.*?)^\.ends", netlist_text(netlist), re.M | re.S)
    if not found:
        raise BenchError(f"{netlist}: no periph_header subcircuit")
    devices = tuple(line.split()[0] for line in found.group(1).splitlines()
                    if line.startswith("x") and "sg13_hv_pmos" in line.split())
    if not devices:
        raise BenchError(f"{netlist}: periph_header holds no thick-oxide PMOS")
    return devices


def header_vectors(devices=HEADER_DEVICES):
    return [f"@n.xdut.xhead.{device}.nsg13_hv_pmos[ids]" for device in devices]


def header_waves(devices=HEADER_DEVICES):
    """The names under which the raw file holds the header currents saved by header_vectors."""
    return [f"i({vector})" for vector in header_vectors(devices)]


def cell_nodes(flat):
    return {(column, row): (slice_node(flat, column, f"xcell{row}", "q"), slice_node(flat, column, f"xcell{row}", "qb"))
            for column in range(WORD_BITS) for row in range(WORD_BITS)}


def converged_directly(log_text):
    """False when ngspice gave up on the operating point and ran a transient to find one, which
    leaves cells balanced between their states."""
    return "transient op started" not in log_text.lower()


def wrong_cells(levels, rail, pattern=PATTERN):
    """Cells whose nodes do not hold their bit at the rail: (column, row) for each.

    levels maps (column, row) to the (q, qb) voltages. A held cell has its high node above
    half the rail and its low node under a tenth of it.
    """
    if rail <= 0:
        raise BenchError(f"array rail at {rail:g} V")
    wrong = []
    for (column, row), (q, qb) in sorted(levels.items()):
        bit = (pattern[row] >> column) & 1
        high, low = (q, qb) if bit else (qb, q)
        if not (high > 0.5 * rail and low < 0.1 * rail):
            wrong.append((column, row))
    return wrong


def hold(corner):
    """The settled retention state: RET high, CE low, every cell's low node set and VDDP at 0 V.

    VDDP is set to 0 V for the operating point because, left floating with only the leakage of
    the off header and the periphery, the cold corners' operating point fails in ngspice and its
    transient fallback leaves cells balanced. 0 V is its collapsed level within 13 mV at ff_hot
    and the worst case for the header's own leakage.
    """
    program = Program()
    program.drive("RET", 0.0, 1)
    program.stop = HOLD_STOP_NS
    flat = slice_is_flat(corner.netlist)
    nodes = cell_nodes(flat)
    devices = header_devices(corner.netlist)
    text = deck(corner, program, "fesram retention hold", background=PATTERN, low_only=True,
                ic=[("xdut.vddp", 0.0)])
    saves = ["v(xdut.vddar)", "v(xdut.vddp)"] + header_vectors(devices)
    saves += [f"v({node})" for pair in nodes.values() for node in pair]
    session = Session(corner.folder, "hold", text, program.stop, step_ps=1, saves=saves)
    try:
        session.advance(program.stop)
        wave = session.snapshot()
    finally:
        session.close()
    log_text = (corner.folder / "hold.log").read_text()
    if not converged_directly(log_text):
        raise BenchError("the retention operating point did not converge; ngspice fell back to a transient")
    return wave, nodes, devices


def hold_figures(wave, nodes, vdd, vdda, devices=HEADER_DEVICES):
    """Figures of the operating point, from the first point of the transient."""
    for name in ["time", "i(vdd)", "i(vdda)", "v(xdut.vddar)"] + header_waves(devices):
        if name not in wave:
            raise BenchError(f"no vector {name} in the waveforms")
    rail = float(wave["v(xdut.vddar)"][0])
    levels = {key: (float(wave[f"v({q})"][0]), float(wave[f"v({qb})"][0])) for key, (q, qb) in nodes.items()}
    wrong = wrong_cells(levels, rail)
    if wrong and rail >= RAIL_FLOOR_V:
        raise BenchError(f"{len(wrong)} cells do not hold at the operating point with the rail at "
                         f"{rail:.3f} V, first {wrong[0]}")
    from_vdd = -float(wave["i(vdd)"][0])
    from_vdda = -float(wave["i(vdda)"][0])
    header = sum(abs(float(wave[name][0])) for name in header_waves(devices))
    return {"i_retention_ua": (from_vdd + from_vdda) * 1e6, "i_vdd_ua": from_vdd * 1e6,
            "i_vdda_ua": from_vdda * 1e6, "i_header_ua": header * 1e6, "vddar_v": rail,
            "p_retention_uw": (from_vdd * vdd + from_vdda * vdda) * 1e6, "cells_lost": len(wrong)}


# WAKING

def read_back(program, time, period, words, data=None):
    """CE rising on the first of words at time, then a read of each other one in turn, one
    period apart; data maps a word to what it holds where that is not WORDS. Returns the time
    of the last read."""
    data = data or {}
    first, *rest = words
    program.address(time - period / 2, first)
    program.drive("CE", time, 1)
    program.add(Op("ce", time, first, data.get(first, WORDS[first]),
                   f"CE rising on word {first} after the wake time", ("CE",)))
    for word in rest:
        time += period
        read(program, time, word, data.get(word, WORDS[word]), f"word {word} read back")
    return time


def wake_program(vdd):
    """From retention: RET falls, and the wake time later every word is read back. Then a
    second entry at the pin table's minima: a write that overturns ENTRY_WORD, CE falling when
    the read that WE falling starts has ended, RET rising CE_BEFORE_RET_NS later, RET falling
    SHORT_RET_NS after that, and the wake time later the word written and its neighbours read
    back."""
    period = cycle(vdd)
    program = Program()
    program.code(0.0, CODE)
    program.drive("RET", 0.0, 1)
    program.drive("RET", RET_FALL_NS, 0)
    program.wake = [(RET_FALL_NS, RET_FALL_NS + WAKE_NS)]
    time = read_back(program, RET_FALL_NS + WAKE_NS, period, range(WORD_BITS))
    written = WORDS[ENTRY_WORD] ^ 0xFFFF
    entry = write(program, time + period, ENTRY_WORD, written, write_width(vdd), f"word {ENTRY_WORD} written")
    ce_fall = entry.after + period
    program.drive("CE", ce_fall, 0)
    ret_rise = ce_fall + CE_BEFORE_RET_NS
    program.drive("RET", ret_rise, 1)
    ret_fall = ret_rise + SHORT_RET_NS
    program.drive("RET", ret_fall, 0)
    program.wake.append((ret_fall, ret_fall + WAKE_NS))
    around = [ENTRY_WORD, ENTRY_WORD - 1, ENTRY_WORD + 1]
    time = read_back(program, ret_fall + WAKE_NS, period, around, {ENTRY_WORD: written})
    entry.end = ce_fall     # judged as CE falls, not across the stay in retention
    program.close(time + period)
    return program


def misuse_program(vdd):
    """RET rises during a write to MISUSE_WORD, with CE still high; after retention and the
    wake time the fifteen other words are read back."""
    period = cycle(vdd)
    program = Program()
    program.code(0.0, CODE)
    program.address(0.0, MISUSE_WORD)
    program.drive("CE", 1.0, 1)
    written = 1.0 + period
    program.data(written - 0.3, WORDS[MISUSE_WORD] ^ 0xFFFF)
    program.drive("WE", written, 1)
    ret_rise = written + MISUSE_RET_NS
    program.drive("RET", ret_rise, 1)
    program.drive("WE", written + write_width(vdd), 0)
    program.drive("CE", written + write_width(vdd) + 0.5, 0)
    ret_fall = ret_rise + MISUSE_HOLD_NS
    program.drive("RET", ret_fall, 0)
    program.wake = [(ret_fall, ret_fall + WAKE_NS)]
    others = [word for word in range(WORD_BITS) if word != MISUSE_WORD]
    program.close(read_back(program, ret_fall + WAKE_NS, period, others) + period)
    return program


def wake_peak(wave, program):
    """The peak current from VDD (A) between RET falling and the first access, the highest
    over every wake of the program."""
    if "i(vdd)" not in wave:
        raise BenchError("no vector i(vdd) in the waveforms")
    return max(waves.highest(wave["time"], [-wave["i(vdd)"]], start * 1e-9, stop * 1e-9)
               for start, stop in program.wake)


def wake_figures(wave, program, vdd):
    """Wrong bits over the read-back, and the peak current from VDD while waking."""
    peak = wake_peak(wave, program)
    results = judge(wave, program.ops, vdd, previous=None, strict=False)
    return {"errors": sum(result["errors"] for result in results), "i_wake_peak_ma": peak * 1e3}


def wake(corner, misuse):
    if misuse:
        program = misuse_program(corner.vdd)
        start = {"background": WORDS, "q_start": 0}
    else:
        program = wake_program(corner.vdd)
        start = {"background": WORDS, "low_only": True, "ic": [("xdut.vddp", 0.0)]}
    saves = ["v(xdut.vddp)", "v(xdut.vddar)", "v(xdut.clamp)", "v(ret)"]
    wave = simulate(corner, program, "misuse" if misuse else "wake", saves=saves,
                    source_ohms=SOURCE_OHMS, **start)
    return wake_figures(wave, program, corner.vdd)


def main():
    corner = corner_from_env()
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "hold":
        wave, nodes, devices = hold(corner)
        figures = hold_figures(wave, nodes, corner.vdd, corner.vdda, devices)
    elif mode in ("wake", "misuse"):
        figures = wake(corner, mode == "misuse")
    else:
        raise BenchError(f"mode {mode!r}: the retention bench runs hold, wake or misuse")
    for name, value in figures.items():
        figure(name, value)
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "retention")
