import sys

from ce_pulse import figure_pulses, runts
from macro import (CHECKERBOARD, INVERSE, BenchError, Op, Program, corner_from_env, figure, figure_cpu,
                   judge, run_bench, simulate)
from sequences import cycle, read

# Address pulses that leave word 0 and return to it, with the macro reading word 0. The word
# left for holds the inverse, so a pulse that reached the decoder moves Q.
PULSES = (            # name, bits moved, ns high at the source
    ("a0_100ps", (0,), 0.1),
    ("a0_150ps", (0,), 0.15),
    ("a0_200ps", (0,), 0.2),
    ("a0_250ps", (0,), 0.25),
    ("a0_300ps", (0,), 0.3),
    ("all_100ps", (0, 1, 2, 3), 0.1),
    ("all_300ps", (0, 1, 2, 3), 0.3),
)
READ_WORD = 0
CODE = 4              # passes at every corner, with time to spare in the cycle


def background():
    """Word 0 holds the checkerboard, every word an A0 or all-bit pulse reaches the inverse."""
    return [CHECKERBOARD if word == READ_WORD else INVERSE for word in range(16)]


def program_for(vdd, pulses=PULSES, code=CODE):
    """CE rises reading word 0, then one address pulse a cycle, then the two words the pulses
    reached are read back. Returns the program and, for each pulse, its name, the pin whose width
    is measured and its window in ns."""
    period = cycle(vdd)
    program = Program()
    program.code(0.0, code)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, READ_WORD, CHECKERBOARD, "CE rising, word 0", ("CE",)))
    time += period
    windows = []
    for name, bits, width in pulses:
        for bit in bits:
            program.drive(f"A{bit}", time, 1)
            program.drive(f"A{bit}", time + width, 0)
        pins = tuple(f"A{bit}" for bit in bits)
        program.add(Op("read", time, READ_WORD, CHECKERBOARD, f"{name}: {', '.join(pins)} high {width:g} ns",
                       pins, glitch_free=True))
        windows.append((name, f"a{bits[0]}", time, time + period))
        time += period

    # WORDS THE PULSES REACHED
    for word in (15, 1):
        read(program, time, word, INVERSE, f"word {word} read back")
        time += period
    program.close(time)
    return program, windows


def main():
    corner = corner_from_env()
    program, windows = program_for(corner.vdd)
    wave = simulate(corner, program, "address_pulse", background=background(), q_start=INVERSE)
    results = judge(wave, program.ops, corner.vdd, previous=INVERSE)
    for result in results:
        print(f"{result['op'].label}: {result['errors']} wrong, glitches {result['glitches']}", file=sys.stderr)
    responses = figure_pulses(wave, windows, corner.vdd, polarity="high")
    if results[0]["errors"]:
        raise BenchError("the read as CE rose was wrong, so the pulses that follow judge nothing")
    figure("errors", sum(result["errors"] for result in results))
    figure("glitches", sum(result["glitches"] for result in results))
    figure("runts", runts(responses, corner.vdd))
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "address_pulse")
