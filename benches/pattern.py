import sys

from macro import corner_from_env, figure, figure_cpu, judge, kept_code, run_bench, simulate
from search import search
from sequences import pattern_background, pattern_program, read_period


def main():
    corner = corner_from_env()
    first, timing = search(corner)
    code = kept_code(first)
    program = pattern_program(corner.vdd, code, read_period(corner.vdd, timing))
    start = pattern_background()[0] ^ 0xFFFF   # Q opposite to word 0
    wave = simulate(corner, program, "pattern", background=pattern_background(), q_start=start)
    results = judge(wave, program.ops, corner.vdd, previous=start)
    for result in results:
        if result["errors"]:
            print(f"{result['op'].label}: {result['errors']} wrong bits", file=sys.stderr)
    figure("trim_code", code)
    figure("errors", sum(result["errors"] for result in results))
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "pattern")
