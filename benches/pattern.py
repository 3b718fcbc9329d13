import sys
from concurrent.futures import ThreadPoolExecutor

from macro import corner_from_env, figure, figure_cpu, judge, kept_code, run_bench, simulate
from search import search
from sequences import pattern_background, pattern_program, read_period


def one_pass(corner, code, period, inverted):
    """One pass in its own transient, from the state that the pass before it leaves."""
    program = pattern_program(corner.vdd, code, period, inverted)
    background = pattern_background(inverted)
    start = background[0] ^ 0xFFFF   # Q opposite to word 0
    name = "pattern_inverse" if inverted else "pattern"
    wave = simulate(corner, program, name, background=background, q_start=start)
    return judge(wave, program.ops, corner.vdd, previous=start)


def main():
    corner = corner_from_env()
    first, timing = search(corner)
    code = kept_code(first)
    period = read_period(corner.vdd, timing)

    # The two passes run side by side, one ngspice each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        passes = [pool.submit(one_pass, corner, code, period, inverted) for inverted in (False, True)]
        results = [result for done in passes for result in done.result()]
    for result in results:
        if result["errors"]:
            print(f"{result['op'].label}: {result['errors']} wrong bits", file=sys.stderr)
    figure("trim_code", code)
    figure("errors", sum(result["errors"] for result in results))
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "pattern")
