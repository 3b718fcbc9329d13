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
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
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
    assert "cornerRES.lib res_wcs\n" in text and "cornerCAP.lib cap_wcs\n" in text
    assert "seed=4 " in text and "seed=1" not in text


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


SAMPLED = """block under test
.param cpre=111f
* ONE COPY A SAMPLE
* the lines with % are written once a sample
xdly% atr% dly% trim_delay
.control
save v(dly%)
foreach sample 1 2 3
  echo $sample
end
foreach sample 1 2 3
  echo again
end
.endc
.end
"""


def test_repeat_writes_each_sample(tmp_path, corner):
    template = tmp_path / "deck.sp"
    template.write_text(SAMPLED)
    text = model_bench.repeat(model_bench.prepare(template, corner, control={"sample": "1 2"}), 2)
    lines = text.splitlines()
    assert "xdly1 atr1 dly1 trim_delay" in lines and "xdly2 atr2 dly2 trim_delay" in lines
    assert "save v(dly1)" in lines and "save v(dly2)" in lines
    assert "* the lines with % are written once a sample" in lines
    assert lines.count("foreach sample 1 2") == 2
    assert not any("dly3" in line for line in lines)


def test_repeat_needs_a_line_and_a_count():
    with pytest.raises(BenchError):
        model_bench.repeat(DECK, 2)
    with pytest.raises(BenchError):
        model_bench.repeat(SAMPLED, 0)


def test_seeds():
    assert model_bench.seeds({}) == (1,)
    assert model_bench.seeds({"FESRAM_MISMATCH_SEEDS": "1,2,3,4"}) == (1, 2, 3, 4)
    for bad in ("0", "1,1", "a", "1,,2"):
        with pytest.raises(BenchError):
            model_bench.seeds({"FESRAM_MISMATCH_SEEDS": bad})


def test_write_table_holds_both_failures_and_the_budget(tmp_path):
    from model import mismatch, predict
    spread = mismatch.Budget(cell=19.0, delay=24.0, release=5.0)
    rows = [predict.Row(code, 1.0, 200.0 + code, 3.5, 1e-12, True, 1e-100, spread) for code in range(2)]
    model_bench.write_table(tmp_path / "table.csv", "fs_hot", rows)
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0].split(",")[4:] == ["p_fail_word", "passes", "p_fail_offset", "cell_sigma_mv",
                                       "delay_sigma_mv", "release_sigma_mv"]
    assert lines[2] == "fs_hot,1,201.0000,3.50000,1.000000e-12,1,1.000000e-100,19.000,24.000,5.000"


def test_window_codes():
    assert model_bench.window_codes({"FESRAM_WINDOW_CODES": "2,4"}) == [2, 4]
    assert model_bench.window_codes({"FESRAM_WINDOW_CODES": ""}) == []
    for bad in ("8", "x", "2,,3"):
        with pytest.raises(BenchError):
            model_bench.window_codes({"FESRAM_WINDOW_CODES": bad})


# OPERATING POINT RETRY

def test_with_shunt_goes_after_the_title():
    text = model_bench.with_shunt("delay deck\n.include x\n.end\n")
    assert text.splitlines()[:2] == ["delay deck", model_bench.SHUNT]
    assert text.endswith(".include x\n.end\n")


class FakeRun:
    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.decks = []

    def __call__(self, command, cwd, **_):
        self.decks.append((Path(cwd) / command[-1]).read_text())
        output, code = self.outputs.pop(0)
        return type("Result", (), {"stdout": output, "returncode": code})()


def test_a_failed_operating_point_runs_once_more_with_the_shunt(tmp_path, monkeypatch):
    fake = FakeRun([("Error: Transient op failed, timestep too small\n", 1), ("sample 1 1e-9 2e-10\n", 0)])
    monkeypatch.setattr(model_bench.subprocess, "run", fake)
    log = model_bench.simulate_block(tmp_path, "delay", "delay deck\n.end\n")
    assert log == "sample 1 1e-9 2e-10\n"
    assert model_bench.SHUNT not in fake.decks[0] and model_bench.SHUNT in fake.decks[1]
    assert (tmp_path / "delay_unshunted.log").read_text().startswith("Error: Transient op failed")


def test_a_shunted_deck_that_still_fails_stops(tmp_path, monkeypatch):
    failed = ("Error: Transient op failed, timestep too small\n", 1)
    fake = FakeRun([failed, failed, failed])
    monkeypatch.setattr(model_bench.subprocess, "run", fake)
    with pytest.raises(BenchError):
        model_bench.simulate_block(tmp_path, "delay", "delay deck\n.end\n")
    assert len(fake.decks) == 2


def test_other_errors_are_not_retried(tmp_path, monkeypatch):
    fake = FakeRun([("Error: no such vector v(atr1)\n", 1)])
    monkeypatch.setattr(model_bench.subprocess, "run", fake)
    with pytest.raises(BenchError):
        model_bench.simulate_block(tmp_path, "delay", "delay deck\n.end\n")
    assert len(fake.decks) == 1
