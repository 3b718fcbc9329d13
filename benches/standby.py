import numpy as np

import waves
from macro import Program, corner_from_env, figure, figure_cpu, run_bench, simulate

SETTLE = 2.0   # ns from the operating point before the current is taken
WINDOW = 2.0   # ns of averaging


def average_current(t, source_current, volts, start, stop):
    """Mean current drawn from a supply in [start, stop], from ngspice's source current."""
    joules = waves.energy(t, [(np.full_like(t, volts), -source_current)], start, stop)
    return joules / (volts * (stop - start))


def main():
    corner = corner_from_env()
    program = Program()
    program.address(0.0, 5)
    program.data(0.0, 0x5555)
    program.code(0.0, 3)
    program.stop = SETTLE + WINDOW
    wave = simulate(corner, program, "standby", background=0x5555, q_start=0x5555, shunt=False)

    t = wave["time"]
    start, stop = SETTLE * 1e-9, program.stop * 1e-9
    currents = {supply: average_current(t, wave[f"i({supply})"], volts, start, stop) * 1e6
                for supply, volts in (("vdd", corner.vdd), ("vdda", corner.vdda))}
    figure("i_standby_ua", currents["vdd"] + currents["vdda"])
    figure("i_periphery_ua", currents["vdd"])
    figure("i_array_ua", currents["vdda"])
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "standby")
