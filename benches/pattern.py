import sys

from macro import corner_from_env, figure, figure_cpu, judge, kept_code, run_bench, simulate
from search import search
from sequences import pattern_program


def read_period(timing):
    """Time after WE falls before the next write: the access the search saw, one trim step
    and margin. Falls back to the bench's default cycle when the search had no timed read."""
    if timing is None or timing.get("access") is None:
        return None
    return round(timing["access"] + 0.7, 1)


def main():
    corner = corner_from_env()
    first, timing = search(corner)
    code = kept_code(first)
    program = pattern_program(corner.vdd, code, read_period(timing))
    wave = simulate(corner, program, "pattern", q_start=0xFFFF)
    results = judge(wave, program.ops, corner.vdd, previous=0xFFFF)
    for result in results:
        if result["errors"]:
            print(f"{result['op'].label}: {result['errors']} wrong bits", file=sys.stderr)
    figure("trim_code", code)
    figure("errors", sum(result["errors"] for result in results))
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "pattern")
