import macro
import waves
from macro import Op, Program, corner_from_env, figure, figure_cpu, judge, run_bench, simulate
from sequences import SETUP, cycle, read, write, write_width

# The demo does not search: it runs at code 1, the code that the search keeps at tt.
CODE = 1
WORD = 5
OLD_DATA = 0xEDCB        # word 5 before the write, so every cell of it overturns
DATA = 0x1234
OTHER_WORD = 10
OTHER_DATA = 0xABCD
Q_START = 0x0000
MACRO_PROBES = macro.probes


def probes():
    """The macro benches' probes and every word line, for the plot. main puts this in place of
    macro.probes, which the session saves, because the macro benches save no word line."""
    return MACRO_PROBES() + [f"v(xdut.wl{row})" for row in range(16)]


def background():
    words = [0x0000] * 16
    words[WORD] = OLD_DATA
    words[OTHER_WORD] = OTHER_DATA
    return words


def demo_program(vdd, code=CODE):
    """CE rises on word 5, DATA is written into it and read back as WE falls, then word 10 is
    read. Q changes at every step."""
    period = cycle(vdd)
    width = write_width(vdd)
    program = Program()
    program.code(0.0, code)
    program.address(0.0, WORD)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, WORD, OLD_DATA, f"CE rising, word {WORD} read", ("CE",)))
    time += period
    write(program, time, WORD, DATA, width, f"word {WORD} written with {DATA:#06x} and read back")
    time += SETUP + width + period
    read(program, time, OTHER_WORD, OTHER_DATA, f"word {OTHER_WORD} read")
    program.close(time + period)
    return program


def sample_time(op):
    """Where judge reads Q for op: 50 ps before the next operation, in seconds."""
    return op.end * 1e-9 - 0.05e-9


def main():
    corner = corner_from_env()
    macro.probes = probes
    program = demo_program(corner.vdd)
    wave = simulate(corner, program, "demo", background=background(), q_start=Q_START)
    results = judge(wave, program.ops, corner.vdd, previous=Q_START)

    print(f"demo: {corner.name}, trim code {CODE} (the code the search keeps at tt; "
          "the demo does not search)")
    for result in results:
        op = result["op"]
        word = macro.word_at(wave, sample_time(op), corner.vdd)
        access = "not timed" if result["access"] is None else f"{result['access'] * 1e9:.2f} ns"
        split = f"{min(result['split']) * 1e3:.0f} mV" if result["split"] else "no release"
        print(f"demo: {op.label}: Q {'undecided' if word is None else f'{word:#06x}'}, "
              f"{result['errors']} wrong bits, access {access}, split {split}", flush=True)

    figure("trim_code", CODE)
    for name, result in (("read_back", results[1]), ("read", results[2])):
        word = macro.word_at(wave, sample_time(result["op"]), corner.vdd)
        if word is not None:
            figure(f"word_{name}", word)
        if result["access"] is not None:
            figure(f"t_access_{name}_ns", result["access"] * 1e9)
    figure("split_mv", waves.worst([value for result in results for value in result["split"]], "min") * 1e3)
    errors = sum(result["errors"] for result in results)
    figure("errors", errors)
    figure_cpu()
    if errors:
        raise macro.BenchError(f"{errors} wrong bits")


if __name__ == "__main__":
    run_bench(main, "demo")
