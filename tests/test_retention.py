import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import retention  # noqa: E402
from macro import BenchError  # noqa: E402

RAIL = 0.6


def held_levels(rail=RAIL):
    """Every cell holding the checkerboard rows at rail."""
    levels = {}
    for column in range(16):
        for row in range(16):
            bit = (retention.PATTERN[row] >> column) & 1
            levels[(column, row)] = (rail, 0.0) if bit else (0.0, rail)
    return levels


def wave_of(levels, from_vdd=50e-9, from_vdda=200e-9, header=(30e-9, 1e-9), rail=RAIL):
    """A two-point raw file as ngspice writes it: source currents negated."""
    wave = {"time": np.array([0.0, 1e-12]), "i(vdd)": np.full(2, -from_vdd),
            "i(vdda)": np.full(2, -from_vdda), "v(xdut.vddar)": np.full(2, rail)}
    for name, current in zip(retention.header_waves(), header):
        wave[name] = np.full(2, current)
    nodes = {}
    for (column, row), (q, qb) in levels.items():
        nodes[(column, row)] = (f"q{column}_{row}", f"qb{column}_{row}")
        wave[f"v(q{column}_{row})"] = np.full(2, q)
        wave[f"v(qb{column}_{row})"] = np.full(2, qb)
    return wave, nodes


# CELLS HELD

def test_a_held_array_has_no_wrong_cell():
    assert retention.wrong_cells(held_levels(), RAIL) == []


def test_a_flipped_and_a_balanced_cell_are_both_found():
    levels = held_levels()
    levels[(3, 2)] = tuple(reversed(levels[(3, 2)]))
    levels[(0, 7)] = (0.29, 0.21)
    assert retention.wrong_cells(levels, RAIL) == [(0, 7), (3, 2)]


def test_a_rail_at_zero_fails():
    with pytest.raises(BenchError, match="rail"):
        retention.wrong_cells(held_levels(), 0.0)


# CONVERGENCE

def test_a_transient_fallback_is_not_a_converged_operating_point():
    assert retention.converged_directly("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not retention.converged_directly("Warning: source stepping failed\nNote: Transient op started\n")


# FIGURES

def test_figures_of_a_known_operating_point():
    wave, nodes = wave_of(held_levels())
    figures = retention.hold_figures(wave, nodes, 1.32, 1.32)
    assert figures["i_retention_ua"] == pytest.approx(0.25)     # 50 nA and 200 nA
    assert figures["i_vdd_ua"] == pytest.approx(0.05)
    assert figures["i_vdda_ua"] == pytest.approx(0.20)
    assert figures["i_header_ua"] == pytest.approx(0.031)       # main and weak, either sign
    assert figures["vddar_v"] == pytest.approx(RAIL)
    assert figures["p_retention_uw"] == pytest.approx(0.33)


def test_supplies_are_not_swapped():
    wave, nodes = wave_of(held_levels(), from_vdd=10e-9, from_vdda=100e-9)
    figures = retention.hold_figures(wave, nodes, 1.2, 1.0)
    assert figures["i_vdd_ua"] == pytest.approx(0.01) and figures["i_vdda_ua"] == pytest.approx(0.1)
    assert figures["p_retention_uw"] == pytest.approx(0.112)


def test_a_lost_cell_fails_the_bench():
    levels = held_levels()
    levels[(5, 5)] = (0.3, 0.3)
    wave, nodes = wave_of(levels)
    with pytest.raises(BenchError, match="1 cells do not hold"):
        retention.hold_figures(wave, nodes, 1.32, 1.32)


def test_under_the_floor_lost_cells_are_a_figure_not_a_stop():
    rail = 0.0046                                                # the rail with the diode's gate cut
    levels = held_levels(rail)
    levels[(5, 5)] = (0.002, 0.002)
    levels[(6, 6)] = (0.002, 0.002)
    wave, nodes = wave_of(levels, rail=rail)
    figures = retention.hold_figures(wave, nodes, 1.32, 1.32)
    assert figures["vddar_v"] == pytest.approx(rail)
    assert figures["cells_lost"] == 2


def test_at_the_floor_a_lost_cell_still_stops_the_bench():
    levels = held_levels(0.55)
    levels[(1, 1)] = (0.3, 0.3)
    wave, nodes = wave_of(levels, rail=0.55)
    with pytest.raises(BenchError, match="1 cells do not hold"):
        retention.hold_figures(wave, nodes, 1.32, 1.32)


def test_a_held_array_loses_no_cell():
    wave, nodes = wave_of(held_levels())
    assert retention.hold_figures(wave, nodes, 1.32, 1.32)["cells_lost"] == 0


def test_a_missing_header_current_fails():
    wave, nodes = wave_of(held_levels())
    del wave[retention.header_waves()[0]]
    with pytest.raises(BenchError, match="no vector"):
        retention.hold_figures(wave, nodes, 1.32, 1.32)


# WAKE PROGRAMS

def test_the_wake_reads_every_word_once_after_the_wake_time():
    program = retention.wake_program(1.08)
    first = program.ops[:16]
    assert [op.address for op in first] == list(range(16))
    assert [op.expected for op in first] == retention.WORDS
    assert len(set(retention.WORDS)) == 16
    assert first[0].start == pytest.approx(retention.RET_FALL_NS + retention.WAKE_NS)
    assert program.level("RET", 0.5) == 1 and program.level("RET", retention.RET_FALL_NS + 0.1) == 0
    assert program.level("CE", first[0].start - 0.1) == 0


def rises(program, pin):
    return sorted(when for when, level in program.levels[pin] if level == 1 and when > 0)


def falls(program, pin):
    return sorted(when for when, level in program.levels[pin] if level == 0 and when > 0)


def test_the_second_entry_applies_both_minima_exactly():
    program = retention.wake_program(1.08)
    entry, *after = program.ops[16:]
    ce_fall, ret_rise = falls(program, "CE")[-1], rises(program, "RET")[-1]
    assert ret_rise - ce_fall == pytest.approx(retention.CE_BEFORE_RET_NS)
    assert ce_fall == pytest.approx(entry.after + 4.9)       # one read period after WE falls
    assert entry.end == pytest.approx(ce_fall)                # judged as CE falls
    ret_fall = falls(program, "RET")[-1]
    assert ret_fall - ret_rise == pytest.approx(retention.SHORT_RET_NS)
    assert rises(program, "CE")[-1] - ret_fall == pytest.approx(retention.WAKE_NS)
    assert program.wake[1] == pytest.approx((ret_fall, ret_fall + retention.WAKE_NS))


def test_the_second_entry_reads_the_overturned_word_and_its_neighbours():
    program = retention.wake_program(1.2)
    entry, *after = program.ops[16:]
    written = retention.WORDS[retention.ENTRY_WORD] ^ 0xFFFF
    assert (entry.kind, entry.address, entry.expected) == ("write", retention.ENTRY_WORD, written)
    assert [(op.kind, op.address) for op in after] == [("ce", 10), ("read", 9), ("read", 11)]
    assert [op.expected for op in after] == [written, retention.WORDS[9], retention.WORDS[11]]


def test_the_misuse_raises_ret_during_the_write_and_skips_its_word():
    program = retention.misuse_program(1.32)
    assert retention.MISUSE_WORD not in [op.address for op in program.ops]
    assert len(program.ops) == 15
    ret_rise = min(when for when, level in program.levels["RET"] if level == 1)
    assert program.level("WE", ret_rise + 0.01) == 1 and program.level("CE", ret_rise + 0.01) == 1
    assert program.ops[0].start == pytest.approx(program.wake[0][1])


# WAKE FIGURES

def test_the_peak_is_taken_inside_the_wake_window_only():
    program = retention.wake_program(1.2)
    t = np.linspace(0, program.stop * 1e-9, 20001)
    current = np.where((t > 5e-9) & (t < 6e-9), 3e-3, 0.1e-3)        # 3 mA while waking
    current = np.where((t > 25e-9) & (t < 30e-9), 8e-3, current)      # a read after the window
    current = np.where(t < 0.5e-9, 9e-3, current)                     # before RET falls
    wave = {"time": t, "i(vdd)": -current}                            # as ngspice gives it
    assert retention.wake_peak(wave, program) == pytest.approx(3e-3)


@pytest.mark.parametrize("first, second", [(3e-3, 2e-3), (2e-3, 3e-3)])
def test_the_peak_is_the_higher_of_the_two_wakes(first, second):
    program = retention.wake_program(1.2)
    (start1, _), (start2, _) = program.wake
    t = np.linspace(0, program.stop * 1e-9, 20001)
    current = np.full_like(t, 0.1e-3)
    current = np.where((t > (start1 + 2) * 1e-9) & (t < (start1 + 3) * 1e-9), first, current)
    current = np.where((t > (start2 + 2) * 1e-9) & (t < (start2 + 3) * 1e-9), second, current)
    assert retention.wake_peak({"time": t, "i(vdd)": -current}, program) == pytest.approx(3e-3)


def test_a_current_into_the_source_is_not_a_peak():
    program = retention.wake_program(1.2)
    t = np.linspace(0, program.stop * 1e-9, 20001)
    wave = {"time": t, "i(vdd)": np.where((t > 5e-9) & (t < 6e-9), 3e-3, -0.2e-3)}
    assert retention.wake_peak(wave, program) == pytest.approx(0.2e-3)


def test_a_wave_without_the_supply_current_fails():
    program = retention.wake_program(1.2)
    with pytest.raises(BenchError, match="i\\(vdd\\)"):
        retention.wake_figures({"time": np.linspace(0, 1e-9, 3)}, program, 1.2)


def test_a_wave_that_ends_before_the_first_access_fails():
    program = retention.wake_program(1.2)
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        retention.wake_peak({"time": t, "i(vdd)": np.zeros_like(t)}, program)


# HEADER DEVICES IN THE NETLIST

HEADER_SCHEMATIC = """.subckt periph_header WEAK_N MAIN_N VDD VDDP
xweak VDDP WEAK_N VDD VDD sg13_hv_pmos w=32u l=0.45u ng=4
xmain VDDP MAIN_N VDD VDD sg13_hv_pmos w=1600u l=0.45u ng=160
.ends periph_header
.subckt array_switch ARR_N VDDA VDDAR
xdiode VDDAR VDDAR VDDA VDDA sg13_hv_pmos w=2u l=0.5u
.ends array_switch
"""

HEADER_EXTRACTED = """.subckt periph_header WEAK_N MAIN_N VDD VDDP
X0 VDDP MAIN_N VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X1 VDD MAIN_N VDDP VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
Cw1 VDDP MAIN_N 1f
X2 VDDP WEAK_N VDD VDD sg13_hv_pmos ad=1.5p pd=8.38u as=1.5p ps=8.38u w=8u l=0.45u
.ends
"""


def test_header_devices_on_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HEADER_SCHEMATIC)
    assert retention.header_devices(netlist) == ("xweak", "xmain")


def test_header_devices_one_a_finger_once_extracted(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HEADER_EXTRACTED)
    assert retention.header_devices(netlist) == ("x0", "x1", "x2")
    assert retention.header_waves(("x0",)) == ["i(@n.xdut.xhead.x0.nsg13_hv_pmos[ids])"]


def test_a_netlist_without_the_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HEADER_SCHEMATIC.split(".subckt array_switch")[0].replace("periph_header", "other"))
    with pytest.raises(retention.BenchError):
        retention.header_devices(netlist)
    with pytest.raises(retention.BenchError):
        retention.header_devices(tmp_path / "missing.spice")


def test_a_header_with_no_thick_oxide_device_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HEADER_SCHEMATIC.replace("sg13_hv_pmos", "sg13_lv_pmos"))
    with pytest.raises(retention.BenchError):
        retention.header_devices(netlist)


def test_the_header_current_sums_every_finger_whichever_way_it_is_drawn():
    devices = ("x0", "x1", "x2")
    nodes = {(0, 0): ("q", "qb")}
    wave = {"time": np.array([0.0, 1e-12]), "i(vdd)": np.array([-50e-9] * 2), "i(vdda)": np.array([-200e-9] * 2),
            "v(xdut.vddar)": np.array([0.8] * 2), "v(q)": np.array([0.8] * 2), "v(qb)": np.array([0.0] * 2)}
    for name, current in zip(retention.header_waves(devices), (10e-9, -20e-9, 1e-9)):
        wave[name] = np.array([current] * 2)
    figures = retention.hold_figures(wave, nodes, 1.32, 1.32, devices)
    assert figures["i_header_ua"] == pytest.approx(0.031)
