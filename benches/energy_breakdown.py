import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves
from macro import (CHECKERBOARD, INVERSE, ROOT, WORD_BITS, BenchError, Corner, Op, Program, figure,
                   figure_cpu, judge, q_list, run_bench, simulate)
from sequences import SEARCH_WORDS, cycle, read

SUPPLIES = ("VDD", "VDDA")
ENERGY_PERIOD = 10.0   # ns, as the search bench's e_access_pj at tt
Q_LOAD = 10e-15        # F, the deck's load on each Q pin (cparasitic, 1.0 at cap_typ)
SPREAD = 0.02          # most that the blocks' sum may stray from the whole

# Each instance is fed by the block that its subcircuit names. The PMOS copies beside the sense
# amplifier's pairs are its matching dummies, so they go with it.
TOP_BLOCKS = {name: name for name in ("atd", "rowdec", "trim_delay", "timing", "sa_bias", "colslice")}
SLICE_BLOCKS = {"bitcell": "cells", "dbl_load": "dbl_load", "write_driver": "write_driver",
                "sense_amp": "sense_amp", "sg13_lv_pmos": "sense_amp"}
PERIPHERY = ("atd", "rowdec", "trim_delay", "timing", "sa_bias")


# NETLIST TEXT

@dataclass
class Token:
    line: int
    start: int
    end: int
    text: str


def _tokens(lines, card):
    """The tokens of one card over its continuation lines, inline comments left out."""
    found = []
    for index in card:
        code = re.split(r";|\s\$", lines[index], maxsplit=1)[0]
        for k, match in enumerate(re.finditer(r"\S+", code)):
            start, text = match.start(), match.group()
            if k == 0 and index != card[0]:
                start, text = start + 1, text[1:]   # the + of a continuation
            if text:
                found.append(Token(index, start, start + len(text), text))
    return found


def _cards(lines):
    """Line indices of each card with its + continuations; comments and blank lines stand alone."""
    cards = []
    current = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and current is not None:
            current.append(index)
        elif not stripped or stripped.startswith("*"):
            cards.append([index])
        else:
            current = [index]
            cards.append(current)
    return cards


def _is_parameter(tokens, k):
    return "=" in tokens[k].text or (k + 1 < len(tokens) and tokens[k + 1].text.startswith("="))


def _model_index(tokens):
    """Index of the subcircuit name in an X card, the token before the first parameter."""
    for k in range(1, len(tokens)):
        if _is_parameter(tokens, k):
            return k - 1
    return len(tokens) - 1


def subckt_span(lines, name):
    """First and last line index of .subckt name ... .ends."""
    first = None
    for index, line in enumerate(lines):
        fields = line.split()
        if first is None and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            first = index
        elif first is not None and fields and fields[0].lower() == ".ends":
            return first, index
    raise BenchError(f"no subcircuit {name}" if first is None else f"subcircuit {name} has no .ends")


def remove_subckt(text, name):
    lines = text.splitlines()
    first, last = subckt_span(lines, name)
    return "\n".join(lines[:first] + lines[last + 1:]) + "\n"


def _replace(lines, replacements):
    """Apply (token, new text) pairs, right to left within each line so earlier spans hold."""
    for token, new in sorted(replacements, key=lambda pair: (pair[0].line, -pair[0].start)):
        line = lines[token.line]
        lines[token.line] = line[:token.start] + new + line[token.end:]


@dataclass
class Split:
    name: str      # the copy's subcircuit name
    pins: list     # the original's pins, in order
    nets: dict     # supply pin -> block labels fed from it, in order of appearance
    text: str


def split_supplies(text, subckt, blocks, new_name=None, children=None, sources=None, supplies=SUPPLIES):
    """A copy of subckt in which every instance on a supply is fed by a net of its block's own.

    blocks maps an instance's subcircuit (or device) to its block, whose net on VDD is
    VDD_block. An instance of a split child in children takes the child's nets in place of
    each supply. With sources, a level for each supply, every block net gets a source of its
    own to VSS (vVDD_block) and the supply pins stay, now unused; without, the block nets
    replace the supply pins. An instance on a supply with no block, an instance of a block on
    no supply, a supply that is not a pin, and any other element on a supply raise BenchError.
    """
    children = {key.lower(): value for key, value in (children or {}).items()}
    blocks = {key.lower(): value for key, value in blocks.items()}
    all_lines = text.splitlines()
    first, last = subckt_span(all_lines, subckt)
    lines = all_lines[first:last + 1]
    cards = _cards(lines[:-1])
    header = _tokens(lines, cards[0])
    pin_tokens = []
    for k in range(2, len(header)):
        if _is_parameter(header, k):
            break
        pin_tokens.append(header[k])
    pins = [token.text for token in pin_tokens]
    by_upper = {pin.upper(): pin for pin in pins}
    wanted = {supply.upper() for supply in supplies}
    nets = {by_upper[supply.upper()]: [] for supply in supplies if supply.upper() in by_upper}
    if not nets:
        raise BenchError(f"{subckt}: none of {', '.join(supplies)} is a pin")
    replacements = []

    def feed(node, labels, where):
        supply = by_upper.get(node.upper())
        if supply is None or supply.upper() not in wanted:
            raise BenchError(f"{subckt}: {where} has a block supply on {node}, which is no supply pin")
        for label in labels:
            if label not in nets[supply]:
                nets[supply].append(label)
        return " ".join(f"{supply}_{label}" for label in labels)

    for card in cards[1:]:
        tokens = _tokens(lines, card)
        if not tokens or tokens[0].text.startswith("."):
            continue
        name = tokens[0].text
        on_supply = [token for token in tokens[1:] if token.text.upper() in wanted]
        if not name.lower().startswith("x"):
            if on_supply:
                raise BenchError(f"{subckt}: {name} is on {on_supply[0].text} and is no subcircuit instance")
            continue
        model_index = _model_index(tokens)
        model = tokens[model_index]
        nodes = tokens[1:model_index]
        child = children.get(model.text.lower())
        if child is not None:
            if len(nodes) != len(child.pins):
                raise BenchError(f"{subckt}: {name} has {len(nodes)} nodes, {child.name} {len(child.pins)} pins")
            for node, pin in zip(nodes, child.pins):
                labels = child.nets.get(pin)
                if labels:
                    replacements.append((node, feed(node.text, labels, name)))
            replacements.append((model, child.name))
            continue
        label = blocks.get(model.text.lower())
        powered = [node for node in nodes if node.text.upper() in wanted]
        if label is None:
            if powered:
                raise BenchError(f"{subckt}: {name} ({model.text}) is on {powered[0].text} and in no block")
            continue
        if not powered:
            raise BenchError(f"{subckt}: {name} ({model.text}) has no supply pin")
        for node in powered:
            replacements.append((node, feed(node.text, [label], name)))

    copy_name = new_name or subckt
    replacements.append((header[1], copy_name))
    if sources is None:
        for token in pin_tokens:
            labels = nets.get(token.text)
            if labels:
                replacements.append((token, " ".join(f"{token.text}_{label}" for label in labels)))
    _replace(lines, replacements)

    ends = lines[-1].split()
    lines[-1] = f".ends {copy_name}" if len(ends) > 1 else lines[-1]
    if sources is not None:
        if "VSS" not in by_upper:
            raise BenchError(f"{subckt}: no VSS pin for the block sources")
        feeds = ["* SUPPLY OF EACH BLOCK"]
        feeds += [f"v{supply}_{label} {supply}_{label} {by_upper['VSS']} {sources[supply]:g}"
                  for supply, labels in nets.items() for label in labels]
        lines[-1:-1] = feeds + [""]
    return Split(copy_name, pins, {supply: labels for supply, labels in nets.items() if labels},
                 "\n".join(lines) + "\n")


def leaf_includes(path):
    """The .include lines of a cell file, made absolute from the file's folder."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            leaf = (Path(path).parent / fields[1]).resolve()
            if not leaf.is_file():
                raise BenchError(f"{path}: includes {fields[1]}, which is missing")
            found.append(f".include {leaf}")
    return found


RETENTION_INSTANCES = ("xret", "xhead", "xarray", "xcweak", "xcmain")
RAILS = {"VDDP": "VDD", "VDDAR": "VDDA", "CLAMP": "VSS", "QCLAMP": "VSS"}


def active_top(text):
    """The top as it stands in the active mode, with each header taken as a short: the RET
    stage, the headers and their gate wires left out, VDDP and VDDAR joined to VDD and VDDA and
    the clamps' gates tied to VSS. The breakdown so leaves out the headers' drop."""
    kept = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in RETENTION_INSTANCES:
            continue
        for rail, supply in RAILS.items():
            line = re.sub(rf"\b{rail}\b", supply, line)
        kept.append(line)
    return "\n".join(kept) + "\n"


def blocks_netlist(configured, schematic_slice, levels):
    """The configured cells with a copy of fesram whose blocks each have a supply of their own.

    The copy keeps the name fesram and comes ahead of cells/fesram.sp in the deck, so ngspice
    keeps it. With schematic_slice the configured colslice gives way to a copy of the
    schematic slice in which cells, loads, write driver and sense amplifier are split too.
    Returns the text and the block nets as (supply, block) pairs.
    """
    top = active_top((ROOT / "cells" / "fesram.sp").read_text())
    parts = ["* fesram with a supply for each block, written by benches/energy_breakdown.py",
             "* from cells/fesram.sp and cells/colslice.sp"]
    if schematic_slice:
        slice_file = ROOT / "cells" / "colslice.sp"
        columns = split_supplies(slice_file.read_text(), "colslice", SLICE_BLOCKS, new_name="colslice_blocks")
        split = split_supplies(top, "fesram", TOP_BLOCKS, children={"colslice": columns}, sources=levels)
        parts += [remove_subckt(configured, "colslice")] + leaf_includes(slice_file) + ["", columns.text]
    else:
        split = split_supplies(top, "fesram", TOP_BLOCKS, sources=levels)
        parts += [configured]
    parts.append(split.text)
    nets = [(supply, label) for supply, labels in split.nets.items() for label in labels]
    return "\n".join(parts), nets


def source_current(supply, label=None):
    """ngspice's name for the current through a block's own source, or with no block through
    the deck's own supply."""
    return f"i({supply})".lower() if label is None else f"i(v.xdut.v{supply}_{label})".lower()


# ENERGY

def supplied(wave, name):
    """A source's current out of its + terminal into the circuit; ngspice gives it negated."""
    if name not in wave:
        raise BenchError(f"no current {name} in the waveforms")
    return -wave[name]


def block_energies(wave, nets, volts, start, stop):
    """Joules from each block's own source in [start, stop]. volts maps each supply to its level.

    A block can come out slightly negative: the cells draw nothing from VDDA over a read but
    what the bit lines and word lines couple into them and take back.
    """
    t = wave["time"]
    return {(supply, label): waves.energy(
                t, [(np.full_like(t, volts[supply]), supplied(wave, source_current(supply, label)))],
                start, stop, signed=True)
            for supply, label in nets}


def whole_energy(wave, nets, volts, start, stop):
    """Joules from every supply source of the macro in [start, stop]: the blocks' own and the
    deck's VDD and VDDA, which feed whatever the split left on the macro's supply pins."""
    t = wave["time"]
    sources = [(supply, None) for supply in volts] + list(nets)
    return waves.energy(t, [(np.full_like(t, volts[supply]), supplied(wave, source_current(supply, label)))
                            for supply, label in sources], start, stop)


def intervals(t, control, level, start, stop):
    """The parts of [start, stop] during which control is above level, as (start, stop) pairs."""
    found = []
    high = waves.value_at(t, control, start) > level
    begin = start
    while True:
        edge = waves.crossing(t, control, level, "either", begin + 1e-15, stop)
        if edge is None:
            break
        if high:
            found.append((begin, edge))
        high, begin = not high, edge
    if high:
        found.append((begin, stop))
    return [(first, last) for first, last in found if last > first]


def energy_while(t, volts, current, control, level, start, stop):
    """Joules drawn in [start, stop] while control is above level, and the time that takes."""
    pair = [(np.full_like(t, volts), current)]
    parts = intervals(t, control, level, start, stop)
    joules = sum(waves.energy(t, pair, first, last) for first, last in parts)
    return joules, sum(last - first for first, last in parts)


def q_load_energy(t, q_waves, vdd, load, start, stop):
    """Joules that the Q loads draw from VDD in [start, stop]: each rise charges a load
    through its driver's PMOS, at vdd times the charge, and a fall draws nothing."""
    if len(q_waves) != WORD_BITS:
        raise ValueError(f"expected {WORD_BITS} Q waveforms, got {len(q_waves)}")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    rise = sum(float(np.sum(np.clip(np.diff(np.interp(grid, t, q)), 0, None))) for q in q_waves)
    return vdd * load * rise


# STIMULUS

def breakdown_program(vdd, code):
    """CE rising on word 0, a read of word 15, then one period of the read of word 0.

    The two reads are a whole period apart, as in an alternation at that period, because a
    read draws current for longer than the read cycle (the sense amplifiers recover after Q
    has settled) and a shorter spacing would put the end of the read of word 15 in the window.
    """
    near, far = SEARCH_WORDS
    program = Program()
    program.code(0.0, code)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, near, CHECKERBOARD, f"CE rising on word {near}", ("CE",)))
    time += cycle(vdd)
    read(program, time, far, INVERSE, f"word {far} read")
    time += ENERGY_PERIOD
    program.energy_start = time
    read(program, time, near, CHECKERBOARD, f"word {near} read, one period for the energy")
    time += ENERGY_PERIOD
    program.energy_stop = time
    program.close(time)
    return program


def background():
    near, far = SEARCH_WORDS
    return [CHECKERBOARD if word == near else INVERSE if word == far else 0 for word in range(WORD_BITS)]


# RUN

def header_levels(header):
    """VDD and VDDA of the corner, from the .param lines that signoff writes."""
    text = Path(header).read_text()
    levels = {}
    for supply in SUPPLIES:
        found = re.search(rf"^\.param\s+{supply}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M | re.I)
        if not found:
            raise BenchError(f"{header}: no .param {supply.lower()}")
        levels[supply] = float(found.group(1))
    return levels


def search_figures(log):
    """The figures that the search bench printed in its run folder."""
    if not Path(log).is_file():
        raise BenchError(f"{log}: missing, so no search ran there")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", Path(log).read_text(), re.M))
    for name in ("trim_code", "e_access_pj"):
        if name not in figures:
            raise BenchError(f"{log}: the search printed no {name}")
    return {name: float(value) for name, value in figures.items()}


def run(search_folder, folder, name, schematic_slice, program, volts):
    """One transient of the split macro: its reads checked, and the energy of each part."""
    header, configured = search_folder / "header.spice", search_folder / "cells.spice"
    for path in (header, configured):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    folder.mkdir(parents=True, exist_ok=True)
    text, nets = blocks_netlist(configured.read_text(), schematic_slice, volts)
    netlist = folder / "fesram_blocks.spice"
    netlist.write_text(text)
    corner = Corner(search_folder.name, volts["VDD"], volts["VDDA"], header, netlist, folder)
    saves = [source_current(supply, label) for supply, label in nets] + ["v(xdut.sae)", "v(xdut.pre_n)"]
    wave = simulate(corner, program, name, saves=saves, background=background(), q_start=INVERSE)

    reads = judge(wave, program.ops, corner.vdd, previous=INVERSE)
    for result in reads:
        print(f"{name}: {result['op'].label}: {result['errors']} wrong bits, access {result['access']}",
              file=sys.stderr)
    wrong = sum(result["errors"] for result in reads)
    if wrong:
        raise BenchError(f"{name}: {wrong} wrong bits, so its energy is not that of a read")

    t = wave["time"]
    start, stop = program.energy_start * 1e-9, program.energy_stop * 1e-9
    parts = block_energies(wave, nets, volts, start, stop)
    result = {"parts": parts, "sum": sum(parts.values()), "whole": whole_energy(wave, nets, volts, start, stop),
              "access": reads[-1]["access"]}
    if schematic_slice:
        vdd = volts["VDD"]
        result["sae_high"], result["sae_time"] = energy_while(
            t, vdd, supplied(wave, source_current("VDD", "sense_amp")), wave["v(xdut.sae)"], vdd / 2,
            start, stop)
        result["precharge"], result["precharge_time"] = energy_while(
            t, vdd, supplied(wave, source_current("VDD", "dbl_load")), vdd - wave["v(xdut.pre_n)"], vdd / 2,
            start, stop)
        result["q_loads"] = q_load_energy(t, q_list(wave), vdd, Q_LOAD, start, stop)
        if not result["sae_time"] or not result["precharge_time"]:
            raise BenchError(f"{name}: no SAE pulse or no precharge in the energy window")
    return result


# REPORT

def rows(schematic, extracted):
    """Table rows: name, then pJ and percent of its run's whole on each slice, or None."""
    def cell(result, key):
        if key not in result["parts"]:
            return None
        return result["parts"][key] * 1e12, 100 * result["parts"][key] / result["whole"]

    def share(result, joules):
        return joules * 1e12, 100 * joules / result["whole"]

    table = [(label, cell(schematic, ("VDD", label)), cell(extracted, ("VDD", label))) for label in PERIPHERY]
    table.append(("cells (VDDA)", cell(schematic, ("VDDA", "cells")), None))
    load = schematic["parts"][("VDD", "dbl_load")]
    sense = schematic["parts"][("VDD", "sense_amp")]
    table += [
        ("dbl_load", cell(schematic, ("VDD", "dbl_load")), None),
        ("  while PRE_N low", share(schematic, schematic["precharge"]), None),
        ("  while PRE_N high", share(schematic, load - schematic["precharge"]), None),
        ("write_driver", cell(schematic, ("VDD", "write_driver")), None),
        ("sense_amp", cell(schematic, ("VDD", "sense_amp")), None),
        ("  while SAE high", share(schematic, schematic["sae_high"]), None),
        ("  while SAE low", share(schematic, sense - schematic["sae_high"]), None),
        ("  into the Q loads", share(schematic, schematic["q_loads"]), None),
        ("slices VDD", share(schematic, sum(joules for (supply, label), joules in schematic["parts"].items()
                                             if label not in PERIPHERY and supply == "VDD")),
         cell(extracted, ("VDD", "colslice"))),
        ("slices VDDA", cell(schematic, ("VDDA", "cells")), cell(extracted, ("VDDA", "colslice"))),
        ("sum of blocks", share(schematic, schematic["sum"]), share(extracted, extracted["sum"])),
        ("whole, every source", share(schematic, schematic["whole"]), share(extracted, extracted["whole"])),
    ]
    return table


def print_table(table):
    print(f"{'':24}{'schematic slice':>20}{'extracted slice':>20}")
    for name, *columns in table:
        text = "".join(f"{'':>20}" if value is None else f"{value[0]:>10.3f} pJ {value[1]:>5.1f}%"
                       for value in columns)
        print(f"{name:24}{text}")


def check_sum(name, result):
    if abs(result["sum"] - result["whole"]) > SPREAD * result["whole"]:
        raise BenchError(f"{name}: the blocks sum to {result['sum'] * 1e12:.3f} pJ, "
                         f"the supplies gave {result['whole'] * 1e12:.3f} pJ")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per read of each block of fesram.")
    parser.add_argument("search", type=Path, help="run folder of a search at one corner (header.spice, cells.spice)")
    parser.add_argument("out", type=Path, help="folder for the two transients")
    parser.add_argument("--code", type=int, default=1, choices=range(8), help="trim code, not searched here")
    args = parser.parse_args(argv)

    search_folder = args.search.resolve()
    volts = header_levels(search_folder / "header.spice")
    searched = search_figures(search_folder / "command.log")
    program = breakdown_program(volts["VDD"], args.code)
    if searched["trim_code"] != args.code:
        print(f"energy_breakdown: the search kept code {searched['trim_code']:g}, not {args.code}", file=sys.stderr)
    out = args.out.resolve()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run, search_folder, out / name, name, name == "schematic", program, volts)
                for name in ("schematic", "extracted")]
        schematic, extracted = [future.result() for future in runs]

    print(f"Energy per read at {search_folder.name}, code {args.code} (not searched here), "
          f"{program.energy_start:g} to {program.energy_stop:g} ns: word {SEARCH_WORDS[0]} read "
          f"after word {SEARCH_WORDS[1]}. The kit buffers on the pins are left out.")
    print_table(rows(schematic, extracted))
    mean = schematic["sae_high"] / (volts["VDD"] * schematic["sae_time"])
    print(f"On the schematic slice SAE is high for {schematic['sae_time'] * 1e9:.3f} ns of the period, and the "
          f"sense amplifiers draw {mean * 1e3:.2f} mA on average meanwhile; PRE_N is low for "
          f"{schematic['precharge_time'] * 1e9:.3f} ns.")
    for name, result in (("schematic", schematic), ("extracted", extracted)):
        check_sum(name, result)
        figure(f"access_{name}_ns", result["access"] * 1e9)
        figure(f"sum_{name}_pj", result["sum"] * 1e12)
        figure(f"whole_{name}_pj", result["whole"] * 1e12)
    figure("search_trim_code", searched["trim_code"])
    figure("search_e_access_pj", searched["e_access_pj"])
    figure_cpu()


if __name__ == "__main__":
    run_bench(main, "energy_breakdown")
