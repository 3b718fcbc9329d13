import os
import sys

import numpy as np

import waves
from macro import (WORD_BITS, BenchError, corner_from_env, figure, figure_cpu, judge, kept_code,
                   macro_session, q_list, releases, run_bench, simulate, splits, start_edge)
from macro import word_at as macro_word
from sequences import (MEASURE_Q_START, SEARCH_Q_START, measure_background, measure_program, read_period,
                       search_background, search_program)


def search(corner):
    """Fastest code first; stop at the first code that reads both words right."""
    program, pairs = search_program(corner.vdd)
    session = macro_session(corner, program, "search", background=search_background(), q_start=SEARCH_Q_START)
    try:
        for code, first, second in pairs:
            session.advance(second.end)
            wave = session.snapshot()
            t = wave["time"]
            errors = sum(waves.word_errors(t, q_list(wave), op.end * 1e-9 - 0.05e-9, op.expected, corner.vdd)
                         for op in (first, second))
            print(f"code {code}: {errors} wrong bits", file=sys.stderr)
            if errors == 0:
                return code, timing_at(wave, first, second, corner.vdd)
        return None, timing_at(wave, first, second, corner.vdd)
    finally:
        session.close()


def timing_at(wave, first, second, vdd):
    t = wave["time"]
    edge = start_edge(wave, first, vdd)
    atr_fall = waves.crossing(t, wave["v(xdut.atr)"], vdd / 2, "fall", edge, first.end * 1e-9)
    found = releases(wave, edge, first.end * 1e-9, vdd)
    if atr_fall is None or not found:
        raise BenchError(f"{first.label}: no ATR fall or no release after the edge")
    split = []
    for op in (first, second):
        op_edge = start_edge(wave, op, vdd)
        for when in releases(wave, op_edge, op.end * 1e-9, vdd):
            split.append(min(splits(wave, when, op.expected)))
    previous = macro_word(wave, first.start * 1e-9, vdd)
    access = None
    if previous is not None and previous != first.expected:
        access = waves.access_time(t, q_list(wave), edge, first.expected, previous, vdd,
                                   first.end * 1e-9 - 0.05e-9) * 1e9
    return {"atr_fall": (atr_fall - edge) * 1e9, "release": (found[0] - edge) * 1e9,
            "split": waves.worst(split, "min"), "access": access}


def measure(corner, code, timing):
    energy_spacing = 10.0 if corner.name == "tt" else None
    program = measure_program(corner.vdd, code, timing["atr_fall"], timing["release"],
                              read_period(corner.vdd, timing), energy_spacing)
    wave = simulate(corner, program, "measure", background=measure_background(),
                    q_start=MEASURE_Q_START)
    results = judge(wave, program.ops, corner.vdd, previous=MEASURE_Q_START)
    for result in results:
        print(f"{result['op'].label}: {result['errors']} wrong, access {result['access']}, "
              f"split {result['split']}", file=sys.stderr)
    figures = summarize(results)
    t = wave["time"]
    lines = [wave[f"v(xdut.xcol{bit}.{name})"] for bit in range(WORD_BITS) for name in ("bl", "blb")]
    figures["bl_over_vdd_mv"] = (waves.highest(t, lines, t[0], t[-1]) - corner.vdd) * 1e3
    if energy_spacing:
        pairs = [(np.full_like(t, corner.vdd), -wave["i(vdd)"]),
                 (np.full_like(t, corner.vdda), -wave["i(vdda)"])]
        joules = waves.energy(t, pairs, program.energy_start * 1e-9, program.energy_stop * 1e-9)
        figures["e_access_pj"] = joules * 1e12
    return figures


def summarize(results):
    """The bench figures: the slowest access and the smallest split over every read."""
    access = [result["access"] for result in results if result["access"] is not None]
    split = [value for result in results for value in result["split"]]
    return {
        "t_access_ns": waves.worst(access, "max") * 1e9,
        "split_mv": waves.worst(split, "min") * 1e3,
        "errors": sum(result["errors"] for result in results),
        "glitches": sum(result["glitches"] for result in results),
    }


def forced_code(environ):
    """FESRAM_CODE holds the measuring transient at a code found elsewhere (the drift runs)."""
    text = environ.get("FESRAM_CODE")
    if text is None or text == "":
        return None
    if not text.isdigit() or not 0 <= int(text) <= 7:
        raise BenchError(f"FESRAM_CODE={text!r}: not a code from 0 to 7")
    return int(text)


def main():
    corner = corner_from_env()
    first, timing = search(corner)
    code = kept_code(first)
    forced = forced_code(os.environ)
    if forced is not None:
        figure("searched_code", code)
        print(f"search: measuring at the forced code {forced}, not at {code}", file=sys.stderr)
        code = forced
    figure("trim_code", code)
    if first is None:
        print("search: no code read both words right; measuring at code 7", file=sys.stderr)
    else:
        figure("first_code", first)
    figure("split_first_mv", timing["split"] * 1e3)
    for name, value in measure(corner, code, timing).items():
        figure(name, value)
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "search")
