import sys

from macro import BenchError, Op, Program, corner_from_env, figure, figure_cpu, judge, run_bench, simulate
from sequences import A_SETUP_MIN, checkerboard, cycle, write

WIDTHS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.5)   # ns of WE high, one write each
CODE = 4                                   # passes at every corner, with time to spare in the cycle


def least_passing(widths, errors):
    """The narrowest width from which every wider one wrote right, or None if the widest failed."""
    if len(widths) != len(errors) or not widths:
        raise ValueError(f"{len(widths)} widths against {len(errors)} error counts")
    if any(count < 0 for count in errors):
        raise ValueError(f"negative error count in {errors}")
    least = None
    for width, count in sorted(zip(widths, errors), reverse=True):
        if count:
            break
        least = width
    return least


def program_for(vdd, widths=WIDTHS, code=CODE):
    """One write per width, each into its own word over opposite data, each checked by the read
    that WE falling starts."""
    period = cycle(vdd)
    program = Program()
    program.code(0.0, code)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, 0, background()[0], "enable", ("CE",)))
    time += period
    for word, width in enumerate(widths):
        data = background()[word] ^ 0xFFFF
        write(program, time, word, data, width, f"WE high {width:g} ns", setup=A_SETUP_MIN)
        time += A_SETUP_MIN + width + period
    program.close(time)
    return program


def background():
    return [checkerboard(word) for word in range(16)]


def main():
    corner = corner_from_env()
    program = program_for(corner.vdd)
    start = background()[0] ^ 0xFFFF
    wave = simulate(corner, program, "we_pulse", background=background(), q_start=start)
    results = judge(wave, program.ops, corner.vdd, previous=start, strict=False)
    writes = results[1:]
    for width, result in zip(WIDTHS, writes):
        print(f"{result['op'].label}: {result['errors']} wrong bits", file=sys.stderr)
        figure(f"errors_{round(width * 100):d}", result["errors"])
    least = least_passing(WIDTHS, [result["errors"] for result in writes])
    if least is None:
        raise BenchError(f"even {max(WIDTHS)} ns of WE high did not write")
    figure("least_we_high_ns", least)
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "we_pulse")
