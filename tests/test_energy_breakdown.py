import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import energy_breakdown as energy  # noqa: E402
from macro import BenchError  # noqa: E402

VDD = 1.2
VDDA = 1.0     # unequal to VDD, so a block taken at the other supply's level shows
VOLTS = {"VDD": VDD, "VDDA": VDDA}
NS = 1e-9
T = np.linspace(0, 20 * NS, 20001)

TOY = """* a made-up block
.subckt toy IN OUT EN
+ VDD VDDA VSS

* LOGIC
xinv IN mid VDD VSS inverter   ; first stage
xbuf mid OUT EN VDD VSS buffer w=2
+ l=1
xinv2 mid spare VDD VSS inverter
xstore OUT VDDA VSS store
xwire mid VSS cparasitic c=2f

.ends toy
"""
TOY_BLOCKS = {"inverter": "inv", "buffer": "buf", "store": "store"}

TOY_SPLIT = """.subckt toy_blocks IN OUT EN
+ VDD_inv VDD_buf VDDA_store VSS

* LOGIC
xinv IN mid VDD_inv VSS inverter   ; first stage
xbuf mid OUT EN VDD_buf VSS buffer w=2
+ l=1
xinv2 mid spare VDD_inv VSS inverter
xstore OUT VDDA_store VSS store
xwire mid VSS cparasitic c=2f

.ends toy_blocks
"""

TOP = """.subckt top A B VDD VDDA VSS
xone A mid B VDD VDDA VSS toy
xtwo mid B A VDD VDDA VSS toy
xctl A B VDD VSS control
.ends top
"""


def pulse(t, rise, fall, high=1.0, edge=0.1):
    """A trapezoid from 0 to high, its 50% points at rise and fall (ns), edges of `edge` ns."""
    up = np.clip((t / NS - (rise - edge / 2)) / edge, 0, 1)
    down = np.clip((t / NS - (fall - edge / 2)) / edge, 0, 1)
    return high * (up - down)


# NETLIST REWRITE

def test_every_instance_gets_its_block_supply_and_nothing_else_changes():
    split = energy.split_supplies(TOY, "toy", TOY_BLOCKS, new_name="toy_blocks")
    assert split.text == TOY_SPLIT
    assert split.pins == ["IN", "OUT", "EN", "VDD", "VDDA", "VSS"]
    assert split.nets == {"VDD": ["inv", "buf"], "VDDA": ["store"]}


def test_instances_of_a_split_child_take_its_nets_and_the_top_feeds_them():
    child = energy.split_supplies(TOY, "toy", TOY_BLOCKS, new_name="toy_blocks")
    split = energy.split_supplies(TOP, "top", {"control": "control"}, children={"toy": child}, sources=VOLTS)
    lines = split.text.splitlines()
    assert lines[0] == ".subckt top A B VDD VDDA VSS"
    assert lines[1] == "xone A mid B VDD_inv VDD_buf VDDA_store VSS toy_blocks"
    assert lines[2] == "xtwo mid B A VDD_inv VDD_buf VDDA_store VSS toy_blocks"
    assert lines[3] == "xctl A B VDD_control VSS control"
    assert lines[-1] == ".ends top"
    feeds = [line for line in lines if line.startswith("v")]
    assert feeds == ["vVDD_inv VDD_inv VSS 1.2", "vVDD_buf VDD_buf VSS 1.2", "vVDD_control VDD_control VSS 1.2",
                     "vVDDA_store VDDA_store VSS 1"]
    assert split.nets == {"VDD": ["inv", "buf", "control"], "VDDA": ["store"]}


def test_an_instance_of_a_block_with_no_supply_pin_fails():
    text = TOY.replace("xbuf mid OUT EN VDD VSS buffer", "xbuf mid OUT EN VSS buffer")
    with pytest.raises(BenchError, match="xbuf.*no supply pin"):
        energy.split_supplies(text, "toy", TOY_BLOCKS)


def test_a_supply_missing_from_the_header_fails():
    text = TOY.replace("+ VDD VDDA VSS", "+ VDD VSS")
    with pytest.raises(BenchError, match="VDDA"):
        energy.split_supplies(text, "toy", TOY_BLOCKS)


def test_an_instance_on_a_supply_in_no_block_fails():
    with pytest.raises(BenchError, match="xstore.*no block"):
        energy.split_supplies(TOY, "toy", {"inverter": "inv", "buffer": "buf"})


def test_a_device_on_a_supply_that_is_no_instance_fails():
    text = TOY.replace("xwire mid VSS cparasitic c=2f", "cdecap VDD VSS 1f")
    with pytest.raises(BenchError, match="cdecap"):
        energy.split_supplies(text, "toy", TOY_BLOCKS)


def test_a_child_whose_pins_disagree_fails():
    child = energy.split_supplies(TOY, "toy", TOY_BLOCKS, new_name="toy_blocks")
    text = TOP.replace("xone A mid B VDD VDDA VSS toy", "xone A mid VDD VDDA VSS toy")
    with pytest.raises(BenchError, match="xone"):
        energy.split_supplies(text, "top", {"control": "control"}, children={"toy": child}, sources=VOLTS)


def test_block_sources_need_a_vss_pin():
    child = energy.split_supplies(TOY, "toy", TOY_BLOCKS, new_name="toy_blocks")
    text = TOP.replace("VSS", "GND")
    with pytest.raises(BenchError, match="VSS"):
        energy.split_supplies(text, "top", {"control": "control"}, children={"toy": child}, sources=VOLTS)


def test_a_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="no subcircuit nokit"):
        energy.split_supplies(TOY, "nokit", TOY_BLOCKS)


@pytest.mark.parametrize("schematic_slice", [True, False])
def test_the_project_cells_split_into_the_blocks(schematic_slice):
    configured = ".subckt colslice A VDD VDDA VSS\nX0 xcell0_q A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends colslice\n"
    text, nets = energy.blocks_netlist(configured, schematic_slice, VOLTS)
    periphery = [("VDD", label) for label in energy.PERIPHERY]
    if schematic_slice:
        assert nets == periphery + [("VDD", "dbl_load"), ("VDD", "write_driver"), ("VDD", "sense_amp"),
                                    ("VDDA", "cells")]
        assert "xcell0_q" not in text and ".subckt colslice_blocks" in text
    else:
        assert nets == periphery + [("VDD", "colslice"), ("VDDA", "colslice")]
        assert configured in text
    fesram = text[text.index(".subckt fesram"):].splitlines()
    body = fesram[next(k for k, line in enumerate(fesram) if line.startswith("x")):]
    instances = [line for line in body if line.startswith(("x", "+"))]
    assert not any(node in ("VDD", "VDDA") for line in instances for node in line.split())


# ENERGY

def supply_wave():
    """1 mA into atd for 2 ns, 0.1 mA into the cells and 10 uA left on the deck's VDD throughout,
    each as ngspice gives a source's current."""
    return {"time": T,
            energy.source_current("VDD", "atd"): -1e-3 * pulse(T, 8.0, 10.0),
            energy.source_current("VDDA", "cells"): np.full_like(T, -0.1e-3),
            "i(vdd)": np.full_like(T, -10e-6), "i(vdda)": np.zeros_like(T)}


NETS = [("VDD", "atd"), ("VDDA", "cells")]


def test_energy_of_each_block_and_of_the_whole():
    energies = energy.block_energies(supply_wave(), NETS, VOLTS, 5 * NS, 15 * NS)
    assert energies[("VDD", "atd")] == pytest.approx(2.4e-12, rel=1e-3)     # 1.2 V, 1 mA, 2 ns
    assert energies[("VDDA", "cells")] == pytest.approx(1.0e-12, rel=1e-3)  # 1.0 V, 0.1 mA, 10 ns
    whole = energy.whole_energy(supply_wave(), NETS, VOLTS, 5 * NS, 15 * NS)
    assert whole == pytest.approx(3.52e-12, rel=1e-3)                       # and 1.2 V, 10 uA, 10 ns


def test_a_block_may_return_charge_but_the_whole_may_not():
    wave = supply_wave()
    wave[energy.source_current("VDDA", "cells")] *= -1
    energies = energy.block_energies(wave, NETS, VOLTS, 5 * NS, 15 * NS)
    assert energies[("VDDA", "cells")] == pytest.approx(-1.0e-12, rel=1e-3)
    for name in wave:
        if name != "time":
            wave[name] = -wave[name]
    with pytest.raises(ValueError, match="negative"):
        energy.whole_energy(wave, NETS, VOLTS, 5 * NS, 15 * NS)


def test_a_missing_source_fails():
    wave = supply_wave()
    del wave[energy.source_current("VDDA", "cells")]
    with pytest.raises(BenchError, match="cells"):
        energy.block_energies(wave, NETS, VOLTS, 5 * NS, 15 * NS)
    wave = supply_wave()
    del wave["i(vdda)"]
    with pytest.raises(BenchError, match="vdda"):
        energy.whole_energy(wave, NETS, VOLTS, 5 * NS, 15 * NS)


def test_a_window_outside_the_data_fails():
    with pytest.raises(ValueError, match="outside"):
        energy.block_energies(supply_wave(), NETS, VOLTS, 15 * NS, 25 * NS)


def test_the_sum_must_match_the_whole():
    energy.check_sum("run", {"sum": 1.01e-12, "whole": 1.0e-12})
    with pytest.raises(BenchError):
        energy.check_sum("run", {"sum": 0.5e-12, "whole": 1.0e-12})
    with pytest.raises(BenchError):
        energy.check_sum("run", {"sum": 1.0e-12, "whole": 0.5e-12})


# PARTS OF A BLOCK

def test_energy_while_high_takes_only_the_high_time():
    current = np.full_like(T, 1e-3)
    sae = VDD * pulse(T, 8.0, 10.5)
    joules, time = energy.energy_while(T, VDD, current, sae, VDD / 2, 5 * NS, 15 * NS)
    assert time == pytest.approx(2.5 * NS, abs=1e-12)
    assert joules == pytest.approx(3.0e-12, rel=1e-3)
    joules, time = energy.energy_while(T, VDD, current, sae, VDD / 2, 9 * NS, 15 * NS)
    assert time == pytest.approx(1.5 * NS, abs=1e-12)
    joules, time = energy.energy_while(T, VDD, current, VDD - sae, VDD / 2, 5 * NS, 15 * NS)
    assert time == pytest.approx(7.5 * NS, abs=1e-12)


def test_q_loads_draw_on_rises_only():
    rising = VDD * pulse(T, 8.0, 30.0)
    falling = VDD - rising
    q_waves = [rising if bit % 2 == 0 else falling for bit in range(16)]
    joules = energy.q_load_energy(T, q_waves, VDD, 10e-15, 5 * NS, 15 * NS)
    assert joules == pytest.approx(8 * 10e-15 * VDD * VDD, rel=1e-6)
    assert energy.q_load_energy(T, [falling] * 16, VDD, 10e-15, 5 * NS, 15 * NS) == pytest.approx(0, abs=1e-20)
    with pytest.raises(ValueError):
        energy.q_load_energy(T, q_waves[:15], VDD, 10e-15, 5 * NS, 15 * NS)


# INPUTS

def test_the_energy_window_is_one_period_of_the_read_of_word_0_after_15():
    program = energy.breakdown_program(VDD, 1)
    assert program.energy_stop - program.energy_start == pytest.approx(10.0)
    last = program.ops[-1]
    assert (last.address, last.expected, last.start) == (0, 0x5555, program.energy_start)
    assert last.pins == ("A0", "A1", "A2", "A3")
    assert program.ops[-2].expected == 0xAAAA
    assert program.energy_start - program.ops[-2].start == pytest.approx(10.0)
    assert program.pwl("T0", VDD) == "0 1.2" and program.pwl("T1", VDD) == "0 0"


def test_supply_levels_come_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n.param vdda=0.9\n")
    assert energy.header_levels(header) == {"VDD": 1.2, "VDDA": 0.9}
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(BenchError, match="vdda"):
        energy.header_levels(header)


def test_the_search_figures_must_be_there(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(BenchError, match="missing"):
        energy.search_figures(log)
    log.write_text("trim_code = 1\nsplit_mv = 227.7\n")
    with pytest.raises(BenchError, match="e_access_pj"):
        energy.search_figures(log)
    log.write_text("trim_code = 1\ne_access_pj = 7.77092\n")
    assert energy.search_figures(log)["e_access_pj"] == pytest.approx(7.77092)


def test_the_active_top_joins_the_rails_and_leaves_out_the_headers():
    top = energy.active_top((Path(__file__).resolve().parents[1] / "cells" / "fesram.sp").read_text())
    words = top.split()
    assert "VDDP" not in words and "VDDAR" not in words and "CLAMP" not in words
    first = [line.split()[0] for line in top.splitlines() if line.strip()]
    assert "xret" not in first and "xhead" not in first and "xarray" not in first
    assert "xclamp" in first and "xcol0" in first
