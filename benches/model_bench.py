import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from macro import (CHECKERBOARD, INVERSE, KIT, ROOT, SHUNT, BenchError, Op, Program, corner_from_env,
                   figure, figure_cpu, judge, kit_folder, operating_point_failed, run_bench, simulate,
                   write_spiceinit)
from sequences import SEARCH_WORDS, cycle, read

from model import blocks, mismatch, predict
from model import read as equations
from model.blocks import ModelError

DECKS = ROOT / "benches" / "model"
# Every block deck solves with KLU, because with the default solver the periphery's operating
# point failed at ss_cold. The timing decks run at the macro transient's reltol, which moved
# access by 20 ps at tt and cut a quarter of the CPU time.
TIMING_RELTOL = "3e-4"
SLICES = 16
WIRE_FF = 2.0            # the top's run from each block to the first column
OFFSET_SEEDS = range(1, 6)
MISMATCH_SEEDS = (1,)    # the records run more through FESRAM_MISMATCH_SEEDS
CELL_SAMPLES = 32        # columns in one run of the cell deck
DELAY_SAMPLES = 16       # copies of the delay, timing and decoder blocks in one run of the delay deck
ATR_FALL_NS = 1.5        # ATR falling in the delay deck
PINS = ("wl", "pre", "ofq", "seq", "sae", "vb", "wen")


# DECKS

def prepare(template, corner, header=None, params=None, control=None, reltol=None):
    """A block deck at the corner: title, header and configured netlist first, so that the
    configured cells win over the deck's own .include of them; .param values and control
    variables (set NAME = ..., foreach NAME ..., at every place) replaced where given."""
    lines = Path(template).read_text().splitlines()
    params = dict(params or {})
    control = dict(control or {})
    placed = set()
    text = [f"{lines[0]} ({corner.name})", f".include {header or corner.header}",
            f".include {corner.netlist}"]
    text.append(f".options klu reltol={reltol}" if reltol else ".options klu")
    for line in lines[1:]:
        if line.startswith(".include cells/"):
            line = f".include {ROOT / line.split()[1]}"
        line = line.replace("$PDK_ROOT", str(kit_folder().parent))
        if line.startswith(".param"):
            line = _set_params(line, params)
        words = line.split()
        if len(words) >= 2 and words[0] in ("set", "foreach") and words[1] in control:
            value = control[words[1]]
            placed.add(words[1])
            indent = line[:len(line) - len(line.lstrip())]
            line = (f"{indent}set {words[1]} = {value}" if words[0] == "set"
                    else f"{indent}foreach {words[1]} {value}")
        text.append(line)
    unplaced = sorted(params) + sorted(set(control) - placed)
    if unplaced:
        raise BenchError(f"{Path(template).name}: no place for {unplaced}")
    return "\n".join(text) + "\n"


def repeat(text, count):
    """A deck with every line that holds % written once for each sample, % its number."""
    if count < 1:
        raise BenchError(f"{count} samples")
    lines = []
    found = False
    for line in text.splitlines():
        if "%" in line and not line.lstrip().startswith("*"):
            found = True
            lines += [line.replace("%", str(sample)) for sample in range(1, count + 1)]
        else:
            lines.append(line)
    if not found:
        raise BenchError("the deck has no line to repeat for each sample")
    return "\n".join(lines) + "\n"


def _set_params(line, params):
    def replace(match):
        name = match.group(1)
        if name in params:
            return f"{name}={params.pop(name)}"
        return match.group(0)
    return re.sub(r"(\w+)=(\S+)", replace, line)


def with_shunt(text):
    """The deck with SHUNT after its title line."""
    title, _, rest = text.partition("\n")
    return f"{title}\n{SHUNT}\n{rest}"


def simulate_block(folder, name, text, may_fail=()):
    """Run one block deck in batch mode; its log, or BenchError on an ngspice error.

    Where the transient's operating point fails (seen in a mismatch sample of the delay deck,
    sixteen copies of the extracted trim delay, timing block and decoder), the deck runs once
    more with a shunt of 1 TOhm on every node, which adds picoamperes to nanosecond edges."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK=KIT))
    (folder / f"{name}.log").write_text(result.stdout)
    if SHUNT not in text and operating_point_failed(result.stdout):
        print(f"{name}: the operating point failed; running again with {SHUNT}", file=sys.stderr)
        (folder / f"{name}.log").rename(folder / f"{name}_unshunted.log")
        return simulate_block(folder, name, with_shunt(text), may_fail)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {folder / name}.log")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        failed = lowered.startswith("error") or "timestep too small" in lowered or "failed!" in lowered
        if failed and not any(re.search(pattern, line) for pattern in may_fail):
            raise BenchError(f"{name}: {line.strip()}")
    return result.stdout


def mismatch_header(header, seed):
    """The corner's header with the MOS mismatch sections and its own seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"(cornerMOS[lh]v\.lib\s+mos_\w+?)(\s*)$", r"\1_mismatch\2", text,
                          flags=re.MULTILINE)
    if count != 2:
        raise BenchError(f"{header}: {count} MOS corner lines, not 2")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BenchError(f"{header}: no seed option")
    return text


def seeds(environ):
    """FESRAM_MISMATCH_SEEDS, e.g. '1,2,3,4': seeds of the cell and delay samples (records)."""
    text = environ.get("FESRAM_MISMATCH_SEEDS", "")
    if not text:
        return MISMATCH_SEEDS
    values = []
    for word in text.split(","):
        if not word.strip().isdigit() or int(word) < 1 or int(word) in values:
            raise BenchError(f"FESRAM_MISMATCH_SEEDS={text!r}: not a list of distinct seeds from 1")
        values.append(int(word))
    return tuple(values)


# BLOCK SIMULATIONS

def numbers(count):
    return " ".join(str(sample) for sample in range(1, count + 1))


def cell_tables(corner, folder, count, header=None):
    """Cell and load current tables of `count` columns, one deck; under a mismatch header each
    column draws its own devices."""
    text = prepare(DECKS / "cell.sp", corner, header=header, control={"sample": numbers(count)})
    simulate_block(folder, "cell", repeat(text, count))
    return [blocks.currents(folder / f"cell_currents_{sample}.txt", folder / f"load_currents_{sample}.txt")
            for sample in range(1, count + 1)]


def cell_currents(corner, folder):
    return cell_tables(corner, folder, 1)[0]


def bitline(corner, folder, currents):
    """Capacitance and coupling of each line, BL (a cell holding 0) and BLB (holding 1)."""
    simulate_block(folder, "bitline", prepare(DECKS / "bitline.sp", corner))
    time, _, *lines = blocks.read_columns(folder / "bitline.txt", 5)
    polarities = []
    for falling, other in (lines[0:2], lines[2:4]):
        level = corner.vdd - falling
        polarities.append((equations.bitline_capacitance(time, level, currents),
                           equations.coupling(level, corner.vdd - other)))
    return polarities


def pins(corner, folder):
    log = simulate_block(folder, "pins", prepare(DECKS / "pins.sp", corner))
    values = blocks.printed(log, [f"c_{pin}_ff" for pin in PINS], "pins")
    return {pin: values[f"c_{pin}_ff"] for pin in PINS}


def loads(pin_ff, slices):
    """cparasitic values for `slices` slices on each pin, with the top's wire."""
    return {pin: f"{slices * value + WIRE_FF:.3f}f" for pin, value in pin_ff.items()}


def periphery(corner, folder, pin_ff):
    full = loads(pin_ff, SLICES)
    params = {"cwl": full["wl"], "cpre": full["pre"], "cofq": full["ofq"], "cseq": full["seq"],
              "csae": full["sae"], "cvb": full["vb"], "cwen": full["wen"]}
    log = simulate_block(folder, "periphery", prepare(DECKS / "periphery.sp", corner, params=params,
                                                          reltol=TIMING_RELTOL))
    values = blocks.printed(log, ["fall_ns", "atd_ns", "atr_ns", "wl_ns", "dly_ns", "ofq_ns", "seq_ns"],
                            "periphery")
    time, wordline, precharge = blocks.read_columns(folder / "wordline.txt", 2)
    after = time * 1e9 >= values["fall_ns"]
    edges = predict.Edges(time[after] * 1e9 - values["fall_ns"], wordline[after], precharge[after])
    return values, edges


def trim_delays(corner, folder):
    log = simulate_block(folder, "delay", prepare(ROOT / "benches" / "delay_code.sp", corner,
                                                      reltol=TIMING_RELTOL))
    values = blocks.printed(log, [f"delay_ns_c{code}" for code in range(8)], "delay")
    return [values[f"delay_ns_c{code}"] for code in range(8)]


def sense(corner, folder, pin_ff, delays):
    """Sense points at release times spanning the codes, and one short of code 0."""
    others = loads(pin_ff, SLICES - 2)
    params = {"cwl16": loads(pin_ff, SLICES)["wl"], "cwl14": others["wl"], "cpre": others["pre"],
              "cofq": others["ofq"], "cseq": others["seq"], "csae": others["sae"],
              "cvb": others["vb"], "cwen": others["wen"]}
    times = [delays[0] - 0.15, delays[0], delays[3], delays[7]]
    control = {"delay": " ".join(f"{value:.4f}n" for value in times),
               "stop": f"{1 + max(times) + 2:.3f}n", "ending": f"{1 + max(times) + 1.95:.3f}n"}
    log = simulate_block(folder, "sense", prepare(DECKS / "sense.sp", corner, params=params,
                                                  control=control, reltol=TIMING_RELTOL),
                         may_fail=(r"\bt_q[ab]\b",))
    points = blocks.sense_points(log, corner.vdd)
    if len(points) != len(times):
        raise BenchError(f"sense: {len(points)} points for {len(times)} release times")
    return points


def offset_samples(corner, folder, lines):
    capacitance = np.mean([line[0] for line in lines])
    logs = []
    for seed in OFFSET_SEEDS:
        header = folder / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(corner.header, seed))
        text = prepare(DECKS / "offset.sp", corner, header=header,
                       params={"cbl": f"{capacitance * 1e15:.3f}f"})
        logs.append(simulate_block(folder, f"offset_seed{seed}", text))
    return blocks.offsets(logs)


def seed_header(corner, folder, seed):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_seed{seed}.spice"
    header.write_text(mismatch_header(corner.header, seed))
    return header


def cell_samples(corner, folder, seed_list):
    """Cell and load tables of CELL_SAMPLES columns for each seed, stacked."""
    tables = []
    for seed in seed_list:
        place = folder / f"cells_seed{seed}"
        tables += cell_tables(corner, place, CELL_SAMPLES, seed_header(corner, place, seed))
    return blocks.stack(tables)


def delay_copies(params, corner, place, code, pin_ff, count, header=None):
    """`count` copies of the delay, timing and decoder blocks at a code in one deck: their
    times (ns), and the split that each copy's word line, PRE_N and release give with the
    nominal cell (mV). The transient stops 0.6 ns after the model's release."""
    full = loads(pin_ff, SLICES)
    values = {"bit0": (code >> 0) & 1, "bit1": (code >> 1) & 1, "bit2": (code >> 2) & 1,
              "cwl": full["wl"], "cpre": full["pre"], "cofq": full["ofq"], "cseq": full["seq"],
              "csae": full["sae"], "cwen": full["wen"]}
    stop = ATR_FALL_NS + predict.release_at(params, code) + 0.6
    control = {"sample": numbers(count), "stop": f"{stop:.3f}n"}
    text = prepare(DECKS / "delay.sp", corner, header=header, params=values, control=control,
                   reltol=TIMING_RELTOL)
    log = simulate_block(place, "delay", repeat(text, count))
    times = blocks.timing_samples(log, count, f"{place.name} delay")
    edges, splits = [], []
    for sample in range(count):
        edges.append(predict.Edges(*blocks.window(place / f"window_{sample + 1}.txt", corner.vdd)))
        release = times["delay"][sample] + times["seq"][sample]
        splits.append(1e3 * equations.recorded_split(release, edges[-1], params.currents, params.lines))
    times["split"] = np.array(splits)
    return times, edges


def window_spread(params, corner, folder, code, pin_ff, seed_list, stacked):
    """The split on the blocks' own word line at a code: nominal, with each sampled cell on
    the nominal word line, and over DELAY_SAMPLES sampled copies a seed."""
    place = folder / f"window_c{code}"
    nominal, edges = delay_copies(params, corner, place / "nominal", code, pin_ff, 1)
    release = nominal["delay"][0] + nominal["seq"][0]
    cells = 1e3 * equations.recorded_split(release, edges[0], stacked, params.lines)
    times = {}
    for seed in seed_list:
        sampled, _ = delay_copies(params, corner, place / f"seed{seed}", code, pin_ff, DELAY_SAMPLES,
                                  seed_header(corner, place / f"seed{seed}", seed))
        for name, values in sampled.items():
            times[name] = np.concatenate([times.get(name, np.zeros(0)), values])
    _, delay_mv, release_mv = mismatch.parts(times["split"], times["delay"])
    window = predict.Window(code=code, split_mv=float(nominal["split"][0]),
                            cell_mv=mismatch.sigma(cells, "cell samples"),
                            delay_ns=mismatch.sigma(times["delay"], "delay samples"),
                            delay_mv=delay_mv, release_mv=release_mv)
    write_columns(place / "samples.csv", {"delay_ns": times["delay"], "seq_ns": times["seq"],
                                          "split_mv": times["split"]})
    return window, times


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    Path(path).write_text(",".join(names) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n"
                                                           for row in rows))


def window_figures(window, times, suffix=""):
    """The window's figures; suffix names a code other than the kept one."""
    spread = window.budget()
    mean, sigma = mismatch.worst_column([window.split_mv], spread)
    values = {
        "delay_samples": len(times["delay"]),
        "delay_sigma_ps": 1e3 * window.delay_ns,
        "access_sigma_ps": 1e3 * mismatch.sigma(times["delay"] + times["seq"], "delay samples"),
        "window_split_mv": window.split_mv,
        "split_sigma_mv": spread.column,
        "split_cell_sigma_mv": spread.cell,
        "split_delay_sigma_mv": spread.delay,
        "split_release_sigma_mv": spread.release,
        "worst_split_mean_mv": mean,
        "worst_split_sigma_mv": sigma,
        "worst_split_3sigma_mv": mean - 3 * sigma,
    }
    return {f"{name}{suffix}": value for name, value in values.items()}


def spread(params, corner, folder, kept, pin_ff, seed_list, codes=()):
    """The cells' and the word line's mismatch at the kept code, and at other codes for the
    records; the Spread for the model and the sampled figures."""
    stacked = cell_samples(corner, folder, seed_list)
    currents = stacked.cell_at(np.zeros(len(stacked.cell)), stacked.wordlines[-1])
    write_columns(folder / "cell_samples.csv", {"i_cell_ua": 1e6 * currents,
                                                "split_mv": predict.split_at(params, kept, stacked)})
    sampled = {"cell_samples": len(currents),
               "i_cell_sigma_pct": 100 * mismatch.sigma(currents, "cell samples") / np.mean(currents)}
    window, times = window_spread(params, corner, folder, kept, pin_ff, seed_list, stacked)
    sampled.update(window_figures(window, times))
    for code in codes:
        if code != kept:
            other, times = window_spread(params, corner, folder, code, pin_ff, seed_list, stacked)
            sampled.update(window_figures(other, times, f"_c{code}"))
    return predict.Spread(cell_split_mv=predict.cell_split_sigmas(params, stacked), window=window), sampled


# ONE READ OF THE MACRO

def read_program(period, code):
    """CE rises and reads word 15; then word 0 is read, which is timed."""
    first, second = SEARCH_WORDS
    program = Program()
    program.code(0.0, code)
    program.address(0.0, second)
    program.drive("CE", 0.5, 1)
    program.add(Op("ce", 0.5, second, INVERSE, "enable", ("CE",)))
    time = 0.5 + period
    read(program, time, first, CHECKERBOARD, "read checkerboard")
    program.close(time + period)
    return program


def macro_read(corner, code, predicted_ns):
    """One read of the macro at a code, given a cycle of the model's access plus 1 ns, or the
    benches' default cycle if that is longer."""
    program = read_program(max(cycle(corner.vdd), round(predicted_ns + 1.0, 1)), code)
    background = [0] * SLICES
    background[SEARCH_WORDS[0]] = CHECKERBOARD
    background[SEARCH_WORDS[1]] = INVERSE
    wave = simulate(corner, program, f"read_code{code}", background=background, q_start=CHECKERBOARD)
    results = judge(wave, program.ops, corner.vdd, previous=CHECKERBOARD)
    timed = results[-1]
    if timed["errors"] or timed["access"] is None or not timed["split"]:
        raise BenchError(f"code {code}: the macro read {timed['errors']} wrong bits or was not timed")
    return timed["access"] * 1e9, min(timed["split"]) * 1e3


# MODEL

def parameters(corner, folder):
    currents = cell_currents(corner, folder)
    lines = bitline(corner, folder, currents)
    pin_ff = pins(corner, folder)
    times, edges = periphery(corner, folder, pin_ff)
    delays = trim_delays(corner, folder)
    points = sense(corner, folder, pin_ff, delays)
    offsets = offset_samples(corner, folder, lines)
    params = predict.Parameters(
        currents=currents, lines=lines, edges=edges,
        atd_ns=times["atd_ns"], atr_ns=times["atr_ns"], release_ns=times["seq_ns"],
        delays_ns=delays, sense=equations.sense_fit(points),
        offset_mean_mv=float(np.mean(offsets)), offset_sigma_mv=float(np.std(offsets, ddof=1)))
    return params, points, pin_ff


def split_check(params, points):
    """Largest gap between the model's split and the sense bench's, at the bench's releases."""
    gaps = []
    for point in points:
        if point.right:
            early = predict.release_at(params, 7) - point.release_ns
            model = equations.split(point.release_ns, early, params.edges, params.currents,
                                    params.lines)
            gaps.append(abs(1e3 * model - point.split_mv))
    if not gaps:
        raise BenchError("sense: no point read right, so the split can't be checked")
    return max(gaps)


def cpu_seconds():
    """CPU time of this bench and of the simulations it has run."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def write_table(path, corner, rows):
    lines = ["corner,code,split_mv,access_ns,p_fail_word,passes,p_fail_offset,cell_sigma_mv,"
             "delay_sigma_mv,release_sigma_mv"]
    lines += [f"{corner},{entry.code},{entry.split_mv:.4f},{entry.access_ns:.5f},{entry.p_fail_word:.6e},"
              f"{int(entry.passes)},{entry.p_fail_offset:.6e},{entry.budget.cell:.3f},"
              f"{entry.budget.delay:.3f},{entry.budget.release:.3f}" for entry in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def code_list(environ, name):
    text = environ.get(name, "")
    if not text:
        return []
    codes = []
    for word in text.split(","):
        if not word.strip().isdigit() or not 0 <= int(word) <= 7:
            raise BenchError(f"{name}={text!r}: not a list of codes from 0 to 7")
        codes.append(int(word))
    return codes


def window_codes(environ):
    """FESRAM_WINDOW_CODES, e.g. '2,3': codes at which the word-line window is sampled besides
    the kept one (records)."""
    return code_list(environ, "FESRAM_WINDOW_CODES")


def extra_codes(environ):
    """FESRAM_CODES, e.g. '0,3,7': codes read on the macro besides the kept one (records)."""
    return code_list(environ, "FESRAM_CODES")


def main():
    corner = corner_from_env()
    folder = corner.folder / "blocks"
    try:
        params, points, pin_ff = parameters(corner, folder)
        first, kept, rows = predict.prediction(params)
        before = cpu_seconds()
        params.spread, sampled = spread(params, corner, corner.folder / "mismatch", kept, pin_ff,
                                        seeds(os.environ), window_codes(os.environ))
        rows = predict.table(params)
        sampled["mismatch_cpu_min"] = (cpu_seconds() - before) / 60
    except ModelError as error:
        raise BenchError(str(error)) from error
    write_table(corner.folder / "model_table.csv", corner.name, rows)

    access, split = macro_read(corner, kept, rows[kept].access_ns)
    model = rows[kept]
    figure("trim_code", kept)
    figure("first_code", -1 if first is None else first)
    figure("split_model_mv", model.split_mv)
    figure("access_model_ns", model.access_ns)
    figure("t_access_ns", access)
    figure("split_mv", split)
    figure("error_pct", 100 * abs(model.access_ns - access) / access)
    figure("p_fail_kept", model.p_fail_word)
    figure("p_fail_lower", rows[kept - 1].p_fail_word)
    figure("p_fail_offset_kept", model.p_fail_offset)
    figure("offset_mean_mv", params.offset_mean_mv)
    figure("offset_sigma_mv", params.offset_sigma_mv)
    figure("c_bl_ff", max(line[0] for line in params.lines) * 1e15)
    figure("coupling_pct", 100 * max(line[1] for line in params.lines))
    figure("atd_ns", params.atd_ns)
    figure("atr_ns", params.atr_ns)
    figure("i_cell_ua", 1e6 * params.currents.cell_at(0.0, params.currents.wordlines[-1]))
    figure("step_ns", (params.delays_ns[-1] - params.delays_ns[0]) / 7)
    figure("split_check_mv", split_check(params, points))
    for name, value in sampled.items():
        figure(name, value)

    points_csv = ["corner,code,split_mv,access_ns", f"{corner.name},{kept},{split:.4f},{access:.5f}"]
    for code in extra_codes(os.environ):
        if code == kept:
            continue
        access, split = macro_read(corner, code, rows[code].access_ns)
        figure(f"t_access_ns_c{code}", access)
        figure(f"access_model_ns_c{code}", rows[code].access_ns)
        points_csv.append(f"{corner.name},{code},{split:.4f},{access:.5f}")
    (corner.folder / "transistor_points.csv").write_text("\n".join(points_csv) + "\n")
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "model")
