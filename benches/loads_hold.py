import sys

import waves
from macro import (BenchError, Program, corner_from_env, figure, figure_cpu, kit_folder, run_bench,
                   slice_is_flat)
from model_bench import loads, pins, simulate_block

# Slices a and b have their dynamic loads as drawn, on the timing block's OFQ. Slices c and d are
# the same with OFQ tied to VDD, so their loads never conduct. Row 0, read first, holds 0
# everywhere, so BL is the line that read pulls down. In a and c every other row holds 0 too,
# and all sixteen cells leak BL through their access devices. In b and d the other rows hold 1,
# so fifteen cells leak BLB, the line the read leaves high, and the read of row 1 that ends
# the idle needs BL high again.
SLICES = {"a": ("ofq", 0x0000), "b": ("ofq", 0xFFFE), "c": ("vdd", 0x0000), "d": ("vdd", 0xFFFE)}
WITH_LOADS = ("a", "b")
WITHOUT_LOADS = ("c", "d")
OTHER_SLICES = 16 - len(SLICES)
ROWS = 16
CE_RISE = 0.5            # ns; CE rising reads row 0
IDLE = 1000.0            # ns from that edge to A0 rising, which reads row 1; CE stays high
TAIL = 8.0               # ns after A0 rises, twice the slowest access
WITHIN = 0.010           # V below VDD that counts as recovered
TMAX = 0.5               # ns, largest internal step; the idle otherwise runs at TSTOP/50
PINS = ["A0", "A1", "A2", "A3", "CE", "WE", "T0", "T1", "T2"]
CODE = 1


def stimulus(next_edge):
    """CE rises on word 0 at code 1, and the address moves to word 1 at next_edge."""
    program = Program()
    program.code(0.0, CODE)
    program.drive("CE", CE_RISE, 1)
    program.address(next_edge, 1)
    return program


def deck(corner, pin_ff):
    """Periphery of the macro, four real slices and the pin loads of the twelve others."""
    next_edge = CE_RISE + IDLE
    stop = next_edge + TAIL
    others = loads(pin_ff, OTHER_SLICES)
    ofq_others = loads(pin_ff, 16 - len(WITH_LOADS))["ofq"]
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [f"dynamic bit-line loads after a read and over a long idle ({corner.name})",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {kit_folder() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
             ".options klu",
             "",
             "* SUPPLIES",
             f"vdd vdd 0 {corner.vdd}",
             f"vdda vdda 0 {corner.vdda}",
             f"vdrive vdrive 0 {corner.vdd}",
             "",
             "* PINS THROUGH KIT BUFFERS"]
    program = stimulus(next_edge)
    for pin in PINS:
        lines.append(f"v{pin.lower()}_source {pin.lower()}_source 0 pwl({program.pwl(pin, corner.vdd)})")
        lines.append(f"xdrive_{pin.lower()} {pin.lower()} {pin.lower()}_source vdrive 0 sg13g2_buf_2")
    lines += ["",
              "* PERIPHERY",
              "xatd a0 a1 a2 a3 ce we at0 at1 at2 at3 af0 af1 af2 af3 atr vdd 0 atd",
              f"xdec at0 at1 at2 at3 af0 af1 af2 af3 wlen {wordlines} vdd 0 rowdec",
              "xdly atr dly t0 t1 t2 ce vdd 0 trim_delay",
              "xtim atr dly ce we pre_n wlen ofq seq sae wen vdd 0 timing",
              "xbias ce vb vdd 0 sa_bias",
              "",
              "* SLICES"]
    for name, (ofq, _) in SLICES.items():
        lines.append(f"x{name} {wordlines} pre_n {ofq} seq sae vb wen 0 q{name} vdd vdda 0 colslice")
        lines.append(f"xcq{name} q{name} 0 cparasitic c=10f")
    lines += ["", "* OTHER SLICES"]
    lines += [f"xcwl{row} wl{row} 0 cparasitic c={others['wl']}" for row in range(ROWS)]
    for pin, net in (("pre", "pre_n"), ("seq", "seq"), ("sae", "sae"), ("vb", "vb"), ("wen", "wen")):
        lines.append(f"xc{pin} {net} 0 cparasitic c={others[pin]}")
    lines.append(f"xcofq ofq 0 cparasitic c={ofq_others}")
    lines += ["", "* START STATE"]
    for name, (_, column) in SLICES.items():
        for row in range(ROWS):
            bit = column >> row & 1
            lines.append(f".ic v(x{name}.xcell{row}_q)={bit * corner.vdda:g} "
                         f"v(x{name}.xcell{row}_qb)={(1 - bit) * corner.vdda:g}")
        lines.append(f".ic v(x{name}.xsense_bit)={corner.vdd:g} v(x{name}.xsense_bitn)=0 "
                     f"v(x{name}.bl)={corner.vdd:g} v(x{name}.blb)={corner.vdd:g}")
    saved = ["v(a0)", "v(ce)", "v(atr)", "v(pre_n)", "v(ofq)", "v(seq)", "v(wl0)"]
    for name in SLICES:
        saved += [f"v(q{name})", f"v(x{name}.bl)", f"v(x{name}.blb)"]
    lines += ["", ".control",
              "save " + " ".join(saved),
              f"tran 50p {stop:.4f}n 0 {TMAX}n",
              "write loads_hold.raw",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n", next_edge


# MEASUREMENTS

def crossing_after(t, signal, vdd, edge, start, stop, what):
    found = waves.crossing(t, signal, vdd / 2, edge, start, stop)
    if found is None:
        raise BenchError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found


def recovery(t, line, vdd, start, stop, within=WITHIN):
    """Seconds from start until the line is first within `within` of vdd, or None before stop."""
    level = vdd - within
    if waves.value_at(t, line, start) >= level:
        return 0.0
    found = waves.crossing(t, line, level, "rise", start, stop)
    return None if found is None else found - start


def below(t, line, vdd, time):
    """How far the line sits under vdd at time, in volts."""
    return vdd - waves.value_at(t, line, time)


def measure(wave, vdd, next_edge_ns):
    """Figures of the read of row 0 that CE starts, the idle after it and the read of row 1 that
    ends the idle.

    The idle starts where the sense window ends, as SEQ rises again, and ends at the next
    address edge.
    """
    t = wave["time"]
    next_edge = next_edge_ns * 1e-9
    release = crossing_after(t, wave["v(seq)"], vdd, "fall", CE_RISE * 1e-9, next_edge, "release")
    window_end = crossing_after(t, wave["v(seq)"], vdd, "rise", release, next_edge,
                                "end of the sense window")
    next_release = crossing_after(t, wave["v(seq)"], vdd, "fall", next_edge, t[-1],
                                  "release after the idle")
    ofq = wave["v(ofq)"][(t >= release) & (t <= window_end)]
    if not len(ofq):
        raise BenchError("no OFQ point inside the sense window")

    def line(name, which):
        return wave[f"v(x{name}.{which})"]

    times = {name: recovery(t, line(name, "bl"), vdd, window_end, next_edge) for name in SLICES}
    missing = [name for name in WITH_LOADS if times[name] is None]
    if missing:
        print(f"loads_hold: BL of slice {', '.join(missing)} never came within "
              f"{WITHIN * 1e3:.0f} mV of VDD before the next read", file=sys.stderr)
    figures = {
        "idle_ns": (next_edge - window_end) * 1e9,
        "ofq_peak_v": float(ofq.max()),
        "read_line_start_mv": waves.worst([below(t, line(name, "bl"), vdd, window_end)
                                           for name in SLICES], "max") * 1e3,
    }
    if not missing:
        figures["recovery_ns"] = waves.worst([times[name] for name in WITH_LOADS], "max") * 1e9
    figures["recovered_off"] = int(all(times[name] is not None for name in WITHOUT_LOADS))
    for suffix, (every_cell, fifteen_cells) in (("", WITH_LOADS), ("_off", WITHOUT_LOADS)):
        figures[f"read_line_end_mv{suffix}"] = below(t, line(every_cell, "bl"), vdd, next_edge) * 1e3
        figures[f"idle_line_end_mv{suffix}"] = below(t, line(fifteen_cells, "blb"), vdd, next_edge) * 1e3
    for suffix, names in (("", WITH_LOADS), ("_off", WITHOUT_LOADS)):
        for which, when, row in (("first", release, 0), ("next", next_release, 1)):
            splits = [waves.split_at(t, line(name, "bl"), line(name, "blb"), when,
                                     SLICES[name][1] >> row & 1) for name in names]
            figures[f"split_{which}_mv{suffix}"] = waves.worst(splits, "min") * 1e3
    ending = t[-1] - 0.05e-9
    figures["errors"] = sum(
        waves.logic_level(waves.value_at(t, wave[f"v(q{name})"], when), vdd) != column >> row & 1
        for name, (_, column) in SLICES.items() for row, when in ((0, next_edge), (1, ending)))
    return figures


def main():
    corner = corner_from_env()
    if not slice_is_flat(corner.netlist):
        raise BenchError("loads_hold needs the extracted slice; its node names are the flat ones")
    folder = corner.folder / "blocks"
    text, next_edge = deck(corner, pins(corner, folder))
    simulate_block(corner.folder, "loads_hold", text)
    wave = waves.load_raw(corner.folder / "loads_hold.raw")
    for name, value in measure(wave, corner.vdd, next_edge).items():
        figure(name, value)
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "loads_hold")
