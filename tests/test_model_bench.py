import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from macro import BenchError, Corner  # noqa: E402

HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp -40
"""

DECK = """block under test
.include cells/timing.sp
.param cwl=31f cpre=111f
.control
set stop = 4.5n
foreach delay 0.3n 0.6n
  tran 5p $stop
end
.endc
.end
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("ss_cold", 1.08, 1.08, header, netlist, tmp_path)


def test_prepare_puts_the_netlist_first_and_sets_values(tmp_path, corner):
    template = tmp_path / "deck.sp"
    template.write_text(DECK)
    text = model_bench.prepare(template, corner, params={"cpre": "97f"},
                               control={"stop": "6n", "delay": "0.5n"}, reltol="3e-4")
    lines = text.splitlines()
    assert lines[0] == "block under test (ss_cold)"
    assert lines[1:4] == [f".include {corner.header}", f".include {corner.netlist}",
                          ".options klu reltol=3e-4"]
    assert f".include {ROOT / 'cells' / 'timing.sp'}" in lines
    assert ".param cwl=31f cpre=97f" in lines
    assert "set stop = 6n" in lines and "foreach delay 0.5n" in lines


@pytest.mark.parametrize("change", [{"params": {"cbl": "30f"}}, {"control": {"ending": "4n"}}])
def test_prepare_fails_on_a_value_with_no_place(tmp_path, corner, change):
    template = tmp_path / "deck.sp"
    template.write_text(DECK)
    with pytest.raises(BenchError):
        model_bench.prepare(template, corner, **change)


def test_mismatch_header(corner):
    text = model_bench.mismatch_header(corner.header, 4)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_wcs\n" in text and "seed=4 " in text and "seed=1" not in text


def test_mismatch_header_needs_both_mos_lines(tmp_path):
    header = tmp_path / "short.spice"
    header.write_text(HEADER.replace(".lib /kit/models/cornerMOShv.lib mos_ss\n", ""))
    with pytest.raises(BenchError):
        model_bench.mismatch_header(header, 2)


def test_loads_add_the_wire():
    assert model_bench.loads({"wl": 1.5, "sae": 10.0}, 16) == {"wl": "26.000f", "sae": "162.000f"}


def test_extra_codes():
    assert model_bench.extra_codes({"FESRAM_CODES": "0,3,7"}) == [0, 3, 7]
    assert model_bench.extra_codes({}) == []
    for bad in ("8", "a", "0,,3"):
        with pytest.raises(BenchError):
            model_bench.extra_codes({"FESRAM_CODES": bad})


def test_read_program_times_word_0_after_word_15():
    program = model_bench.read_program(4.9, 3)
    assert [op.address for op in program.ops] == [15, 0]
    assert program.ops[-1].start == pytest.approx(5.4)
    assert program.stop == pytest.approx(10.5)
    assert [program.level(f"T{bit}", 0.0) for bit in range(3)] == [1, 1, 0]
