import math
import numbers
import sys

import waves
from macro import BenchError, Op, Program, corner_from_env, figure, figure_cpu, judge, run_bench, simulate
from sequences import A_SETUP_MIN, cycle, late_read, read, write, write_width

A0_LATENESS = (0.6, 0.9, 1.1, 1.2, 1.3, 1.35, 1.4, 1.5, 1.6, 1.8, 2.0, 2.4)   # ns, word 0 to 15
A3_LATENESS = (1.2, 1.6, 2.0, 2.05, 2.1, 2.15, 2.2, 2.25, 2.3, 2.35, 2.4)    # ns, word 15 to 0; the
                                                                            # fine steps span ss_cold's WLEN rise
WRITE_DELAYS = (0.0, 0.1, 0.3, 0.5)   # ns from WE falling to the address moving on
WRITE_WORD = 5
NEXT_WORD = 1
CODE = 1                              # the code the search keeps at the five corners
# The transient's step, under the macro benches' 50 ps: at ss_cold a falling A3 2.15 to 2.25 ns
# behind the other bits read a wrong word at 20 ps and read right at 50 ps (doc/failures.rst).
STEP_PS = 20

# Each address bit flips its own mask of the data, so words one bit apart differ in 8 bits or
# more. The masks also make the word between a late read's edges (14, then 8) agree with its
# start word on every bit the read changes. Q then can't settle a changed bit before the late
# edge, even when the early word is read out, so every late read can be timed from that edge.
START_DATA = 0x5555
MASKS = (0xFFFF, 0xFFF0, 0x00FF, 0x0FFF)   # flipped by A0 to A3


def background():
    rows = []
    for word in range(16):
        data = START_DATA
        for bit, mask in enumerate(MASKS):
            if (word >> bit) & 1:
                data ^= mask
        rows.append(data)
    return rows


Q_START = background()[0] ^ 0xFFFF   # every Q bit moves as CE rises

# READS FROM CHIP ENABLE
# Each its own transient from the set state: CE rises on word 15 and reads it, CE_IDLE later
# A0 to A2 fall, and A3 follows them by the lateness, a read of word 0 through word 8. Word 8
# holds word 15's data, so no Q bit can move before the late edge.
CE_WORDS = {15: 0xAAAA, 8: 0xAAAA, 0: 0x5555}
CE_Q_START = 0x5555                   # opposite to word 15, which CE rising reads
CE_IDLE = 8.0                         # ns from CE rising to the early bits
CE_A3_LATENESS = (2.0, 2.05, 2.1, 2.15, 2.2, 2.25, 2.3, 2.35, 2.4)   # ns, across WLEN rising at ss_cold


# PROGRAM

def program_for(vdd, a0_lateness=A0_LATENESS, a3_lateness=A3_LATENESS, write_delays=WRITE_DELAYS,
                code=CODE):
    """CE rises on word 0, then the late reads, each from its start word, then the writes of
    word 5 whose address moves on to word 1 after WE falls, each read back.

    Returns the program, (lateness, op) for every late read in program order, and the writes
    with their read-backs.
    """
    period = cycle(vdd)
    rows = background()
    program = Program()
    program.code(0.0, code)
    program.drive("CE", 1.0, 1)
    program.add(Op("ce", 1.0, 0, rows[0], "CE rising, word 0", ("CE",)))
    time = 1.0 + period

    # LATE ADDRESS BITS
    late = []
    for start, end, late_bit, sweep in ((0, 15, 0, a0_lateness), (15, 0, 3, a3_lateness)):
        for lateness in sweep:
            if program.word_at(time) != start:
                read(program, time, start, rows[start], f"word {start} ahead of a late A{late_bit}")
                time += period
            op = late_read(program, time, end, rows[end], late_bit, lateness,
                           f"A{late_bit} {lateness:g} ns late, word {start} to {end}")
            late.append((lateness, op))
            time += lateness + period

    # WRITES AT THE PIN MINIMA
    width = write_width(vdd)
    writes = []
    held = rows[WRITE_WORD]
    for delay in write_delays:
        held ^= 0xFFFF
        moved = f"{delay:g} ns after WE falls" if delay else "as WE falls"
        writes.append(write(program, time, WRITE_WORD, held, width,
                            f"word {WRITE_WORD} written with {held:#06x}, address to {NEXT_WORD} {moved}",
                            setup=A_SETUP_MIN, next_word=NEXT_WORD, next_data=rows[NEXT_WORD],
                            next_delay=delay))
        time += A_SETUP_MIN + width + delay + period
        writes.append(read(program, time, WRITE_WORD, held, f"word {WRITE_WORD} read back, {held:#06x}"))
        time += period
    program.close(time)
    return program, late, writes


def ce_background():
    return [CE_WORDS.get(word, 0x0000) for word in range(16)]


def ce_program(vdd, lateness, code=CODE):
    """CE rises on word 15 at 1 ns, and CE_IDLE later the read of word 0 whose A3 falls
    lateness ns after A0 to A2. Returns the program and that late read."""
    program = Program()
    program.code(0.0, code)
    program.address(0.0, 15)
    program.drive("CE", 1.0, 1)
    program.add(Op("ce", 1.0, 15, CE_WORDS[15], "CE rising, word 15", ("CE",)))
    time = 1.0 + CE_IDLE
    op = late_read(program, time, 0, CE_WORDS[0], 3, lateness,
                   f"A3 {lateness:g} ns after A0 to A2 from CE, word 15 to 0")
    program.close(time + lateness + cycle(vdd))
    return program, op


# FIGURES

def checked(result):
    """The operation, wrong bits and access of one judge result; a garbled one raises ValueError."""
    try:
        op, errors, access = result["op"], result["errors"], result["access"]
    except KeyError as error:
        raise ValueError(f"judge result without {error}") from None
    if not isinstance(errors, numbers.Integral) or errors < 0:
        raise ValueError(f"{errors!r} is not a count of wrong bits")
    if access is not None and not (isinstance(access, numbers.Real) and math.isfinite(access) and access > 0):
        raise ValueError(f"{access!r} is not an access time")
    return op, int(errors), access


def summarize(results, late, writes):
    """The bench figures from judge's results. late holds (lateness, op) in program order,
    writes the write operations and their read-backs. worst_late_ns is the lateness of the
    first late read in program order with a wrong bit."""
    entries = [checked(result) for result in results]
    judged = {id(op): errors for op, errors, _ in entries}

    def errors_of(op):
        if id(op) not in judged:
            raise BenchError(f"{op.label}: not judged")
        return judged[id(op)]

    failed = [lateness for lateness, op in late if errors_of(op)]
    access = [access for _, errors, access in entries if errors == 0 and access is not None]
    if not access:
        raise BenchError("no read was timed")
    return {
        "errors": sum(errors for _, errors, _ in entries),
        "late_errors": sum(errors_of(op) for _, op in late),
        "write_errors": sum(errors_of(op) for op in writes),
        "worst_late_ns": failed[0] if failed else 0.0,
        "t_access_ns": waves.worst(access, "max") * 1e9,
    }


def summarize_ce(runs):
    """The figures of the reads from CE. runs holds (lateness, late read, judge results of its
    transient) in sweep order. worst_late_ns is the first lateness in that order whose
    transient read a wrong bit; the access and the split are over the late reads alone."""
    if not runs:
        raise BenchError("no transient from CE")
    errors, failed, access, split = 0, [], [], []
    for lateness, op, results in runs:
        entries = [checked(result) for result in results]
        late = [(result, entry) for result, entry in zip(results, entries) if entry[0] is op]
        if len(late) != 1:
            raise BenchError(f"{op.label}: not judged")
        result, (_, wrong, timed) = late[0]
        count = sum(entry[1] for entry in entries)
        errors += count
        if count:
            failed.append(lateness)
        if wrong == 0 and timed is not None:
            access.append(timed)
        values = result.get("split")
        if not isinstance(values, list) or not all(isinstance(value, numbers.Real) and math.isfinite(value)
                                                   for value in values):
            raise ValueError(f"{op.label}: {values!r} is not a list of splits")
        split.extend(values)
    if not access:
        raise BenchError("no read from CE was timed")
    if not split:
        raise BenchError("no read from CE released after its late edge")
    return {
        "errors": errors,
        "worst_late_ns": failed[0] if failed else 0.0,
        "t_access_ns": waves.worst(access, "max") * 1e9,
        "split_mv": waves.worst(split, "min") * 1e3,
    }


def line(result):
    access = "not timed" if result["access"] is None else f"{result['access'] * 1e9:.3f} ns"
    return f"{result['op'].label}: {result['errors']} wrong, access {access}"


def main_ce(corner):
    runs = []
    for lateness in CE_A3_LATENESS:
        program, op = ce_program(corner.vdd, lateness)
        wave = simulate(corner, program, f"ce_a3_{lateness:g}", background=ce_background(),
                        q_start=CE_Q_START, step_ps=STEP_PS)
        results = judge(wave, program.ops, corner.vdd, previous=CE_Q_START, strict=False)
        for result in results:
            split = ", ".join(f"{value * 1e3:.1f}" for value in result["split"])
            print(f"{line(result)}, split at release [{split}] mV", file=sys.stderr)
        runs.append((lateness, op, results))
    for name, value in summarize_ce(runs).items():
        figure(name, value)
    figure_cpu()


def main():
    corner = corner_from_env()
    if sys.argv[1:] == ["ce"]:
        main_ce(corner)
        return
    if sys.argv[1:]:
        raise BenchError(f"{' '.join(sys.argv[1:])}: the only mode is ce")
    program, late, writes = program_for(corner.vdd)
    wave = simulate(corner, program, "late_edge", background=background(), q_start=Q_START,
                    step_ps=STEP_PS)
    results = judge(wave, program.ops, corner.vdd, previous=Q_START, strict=False)
    for result in results:
        print(line(result), file=sys.stderr)
    for name, value in summarize(results, late, writes).items():
        figure(name, value)
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "late_edge")
