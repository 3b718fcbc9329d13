import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "doc"
sys.path.insert(0, str(ROOT / "doc"))

import rows  # noqa: E402

RUN = "test run of abc1234"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # includes are named from the project's root, as signoff reads them
    monkeypatch.chdir(ROOT)


def generate(tmp_path, values=CASES / "values.csv", spec=CASES / "config.toml"):
    out = tmp_path / "rows.rst"
    status = rows.main(["--spec", str(spec), "--values", str(values), "--run", RUN, "--out", str(out)])
    return status, out


def table_rows(text):
    """The list-table's rows as lists of cells, header first."""
    found = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return found


def by_name(text):
    header, *body = table_rows(text)
    return header, {cells[0]: dict(zip(header, cells)) for cells in body}


def garbled(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = (CASES / "values.csv").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# KNOWN ANSWERS

def test_table_names_its_generator_and_run(tmp_path):
    status, out = generate(tmp_path)
    assert status == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("..") and "doc/rows.py" in first and RUN in first


def test_every_row_and_corner_in_order(tmp_path):
    _, out = generate(tmp_path)
    header, table = by_name(out.read_text())
    assert header == ["Row", "Limit", "tt", "ss_cold", "Source", "Run"]
    assert list(table) == ["access_time", "bl_split", "cell_snm", "sa_offset_sigma", "model_agreement",
                           "read_0v9_stretch (stretch)", "glitches (project row)"]


# ss_cold lists the greater access first and the smaller split first, cell_snm the reverse
@pytest.mark.parametrize("row, column, expected", [
    ("access_time", "ss_cold", "4.250"),
    ("bl_split", "ss_cold", "120.0"),
    ("cell_snm", "tt", "140.0"),
    ("cell_snm", "ss_cold", "210.0"),
    ("glitches (project row)", "ss_cold", "2.000"),
    ("sa_offset_sigma", "tt", "8.500"),
    ("model_agreement", "tt", rows.NOT_RUN),
    ("model_agreement", "ss_cold", rows.NOT_RUN),
    ("sa_offset_sigma", "ss_cold", rows.NOT_COVERED),
    ("read_0v9_stretch (stretch)", "ss_cold", rows.NOT_COVERED),
    ("access_time", "Limit", "at most 4.5 ns"),
    ("bl_split", "Limit", "at least 90 mV"),
    ("read_0v9_stretch (stretch)", "Limit", "at most 0"),
    ("access_time", "Source", "extracted"),
    ("cell_snm", "Source", "schematic"),
    ("sa_offset_sigma", "Source", "schematic"),
    ("model_agreement", "Source", "model"),
    ("cell_snm", "Run", "snm, 3sigma of 50 samples"),
    ("read_0v9_stretch (stretch)", "Run", "search, vdd=0.9"),
])
def test_cell(tmp_path, row, column, expected):
    _, out = generate(tmp_path)
    _, table = by_name(out.read_text())
    assert table[row][column] == expected


def test_limits_file_alone_has_no_project_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in (CASES / "values.csv").read_text().splitlines(True)
                              if not line.startswith("glitches")))
    status, out = generate(tmp_path, values=values, spec=CASES / "limits.toml")
    assert status == 0
    _, table = by_name(out.read_text())
    assert "glitches (project row)" not in table and "access_time" in table


# MISSING AND GARBLED INPUTS

def test_missing_values_fail(tmp_path):
    status, out = generate(tmp_path, values=tmp_path / "none.csv")
    assert status == 1 and not out.exists()


def test_missing_spec_fails(tmp_path):
    status, out = generate(tmp_path, spec=tmp_path / "none.toml")
    assert status == 1 and not out.exists()


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("4.25,ns", "4.2x,ns"),
    ("4.25,ns", "nan,ns"),
    ("bl_split,tt,150.0,mV", "bl_split,tt,150.0,V"),
    ("access_time,tt,", "access_time,hot,"),
    ("access_time,tt,", "access_times,tt,"),
    ("glitches,tt,0.0,,schematic", "glitches,tt,0.0,"),
    ('sa_offset_sigma,"tt,', 'sa_offset_sigma,"ss_cold,'),
])
def test_garbled_values_fail(tmp_path, old, new):
    status, out = generate(tmp_path, values=garbled(tmp_path, old, new))
    assert status == 1 and not out.exists()


def test_values_with_no_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    status, _ = generate(tmp_path, values=path)
    assert status == 1


def test_row_of_an_unknown_bench_fails():
    with pytest.raises(rows.RowsError):
        rows.source({"name": "gain", "figure": "ac.gain_db", "max": 1})


def test_sources_of_the_deck_benches_and_the_extracted_ones():
    assert rows.source({"name": "hold_snm_0v5", "figure": "snm_hold.snm_mv", "min": 50}) == "schematic"
    assert rows.source({"name": "retention_rail", "figure": "retention_hold.vddar_v", "min": 0.55,
                        "cell": "colslice"}) == "extracted"
