import sys

import waves
from macro import (CHECKERBOARD, INVERSE, Op, Program, corner_from_env, figure, figure_cpu, judge,
                   releases, run_bench, simulate)
from sequences import SEARCH_WORDS, SETUP, cycle, read, write, write_width

CODES = range(8)
CODE_LEAD = 0.5   # ns, a new code ahead of the first write at that code


def sweep_program(vdd, codes=CODES):
    """At each code both search words are written, each checked by the read that WE falling
    starts, then read again by address edges. The data flips from code to code, so every
    write overturns its cells and every read changes every Q bit."""
    period = cycle(vdd)
    width = write_width(vdd)
    program = Program()
    program.drive("CE", 1.0, 1)
    program.add(Op("ce", 1.0, 0, 0x0000, "enable", ("CE",)))
    time = 1.0 + period
    groups = {}
    for code in codes:
        program.code(time - CODE_LEAD, code)
        data = CHECKERBOARD if code % 2 == 0 else INVERSE
        near, far = SEARCH_WORDS
        group = [write(program, time, near, data, width, f"code {code}: word {near} written")]
        time += SETUP + width + period
        group.append(write(program, time, far, data ^ 0xFFFF, width, f"code {code}: word {far} written"))
        time += SETUP + width + period
        group.append(read(program, time, near, data, f"code {code}: word {near} read"))
        time += period
        group.append(read(program, time, far, data ^ 0xFFFF, f"code {code}: word {far} read"))
        time += period + CODE_LEAD
        groups[code] = group
    program.close(time)
    return program, groups


def development(wave, result, vdd):
    """ATR falling to the release that follows it, for a read started by an address edge."""
    t = wave["time"]
    op = result["op"]
    atr_fall = waves.crossing(t, wave["v(xdut.atr)"], vdd / 2, "fall", result["edge"], op.end * 1e-9)
    found = releases(wave, atr_fall, op.end * 1e-9, vdd) if atr_fall is not None else []
    if not found:
        raise ValueError(f"{op.label}: no ATR fall or no release after the address edge")
    return found[0] - atr_fall


def summarize(results_by_code, wave, vdd):
    """Per code: wrong bits over its four operations, and for its two address reads the
    slowest access, the smallest split and the longest development."""
    rows = {}
    for code, results in results_by_code.items():
        reads = results[2:]
        rows[code] = {
            "errors": sum(result["errors"] for result in results),
            "access_ns": (waves.worst([r["access"] for r in reads], "max") * 1e9
                          if all(r["access"] is not None for r in reads) else None),
            "split_mv": waves.worst([s for r in reads for s in r["split"]], "min") * 1e3,
            "development_ns": waves.worst([development(wave, r, vdd) for r in reads], "max") * 1e9,
        }
    return rows


def first_pass(rows):
    """The first code with no wrong bit, and whether every code above it passes too."""
    passing = [code for code in sorted(rows) if rows[code]["errors"] == 0]
    if not passing:
        return None, True
    return passing[0], all(rows[code]["errors"] == 0 for code in rows if code >= passing[0])


def main():
    corner = corner_from_env()
    program, groups = sweep_program(corner.vdd)
    wave = simulate(corner, program, "sweep", q_start=0xFFFF)
    results = judge(wave, program.ops, corner.vdd, previous=0xFFFF, strict=False)
    by_op = {id(result["op"]): result for result in results}
    rows = summarize({code: [by_op[id(op)] for op in ops] for code, ops in groups.items()},
                     wave, corner.vdd)
    for result in results:
        print(f"{result['op'].label}: {result['errors']} wrong, access {result['access']}, "
              f"split {result['split']}", file=sys.stderr)
    for code, row in rows.items():
        for name, value in row.items():
            if value is not None:
                figure(f"{name}_{code}", value)
    first, monotonic = first_pass(rows)
    if first is not None:
        figure("first_code", first)
    figure("monotonic", int(monotonic))
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "trim_sweep")
