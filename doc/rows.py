import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOT_COVERED = "n/a"
NOT_RUN = "not run"


class RowsError(Exception):
    pass


# SPECIFICATION

def load_spec(path):
    """Corner names and [[spec]] rows of a configuration, its included files first.

    Each row comes back as its TOML table with "project" set when the row is the
    configuration's own rather than an included (locked) one.
    """
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"cannot read {path}: {error}") from error

    corners, rows = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_spec(name)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    own = [dict(row, project=bool(included)) for row in config.get("spec", [])]
    for row in own:
        for key in ("name", "figure"):
            if not isinstance(row.get(key), str):
                raise RowsError(f"{path}: a [[spec]] row has no {key}")
        if "min" not in row and "max" not in row:
            raise RowsError(f"{path}: row {row['name']} has no limit")
    rows += own

    if len(set(corners)) != len(corners):
        raise RowsError(f"{path}: a corner is named twice")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RowsError(f"{path}: a row is named twice")
    return corners, rows


def source(row):
    """Which netlist a row's figure comes from."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if row.get("cell") == "colslice":
        return "extracted"
    if bench in ("snm", "snm_hold", "sa_offset"):
        return "schematic"
    if bench == "logic":
        return "RTL around the model"
    if bench == "flow":
        return "routed logic"
    raise RowsError(f"row {row['name']}: no source known for bench {bench}")


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}{unit}")
    return " and ".join(bounds)


# VALUES

def load_values(path, corners, rows):
    """Values of a run by row and corner, with the qualifiers and netlist words seen.

    Returns {row: {corner: [values]}}, {row: set of qualifiers} and
    {row: set of netlist words}. The corner is the first word of "where", and the
    rest of it (sample statistic, supply) is the qualifier.
    """
    path = Path(path)
    by_name = {row["name"]: row for row in rows}
    values, qualifiers, netlists = {}, {}, {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RowsError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise RowsError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise RowsError(f"{path}: no values")

    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise RowsError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
        name, where, text, unit, netlist = line
        if name not in by_name:
            raise RowsError(f"{path}:{number}: row {name} is not in the specification")
        corner, _, qualifier = where.replace(",", " ", 1).partition(" ")
        if corner not in corners:
            raise RowsError(f"{path}:{number}: unknown corner in {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise RowsError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RowsError(f"{path}:{number}: value {text!r} is not finite")
        if unit != by_name[name].get("unit", ""):
            raise RowsError(f"{path}:{number}: unit {unit!r} where row {name} has "
                            f"{by_name[name].get('unit', '')!r}")
        if corner not in covered(by_name[name], corners):
            raise RowsError(f"{path}:{number}: row {name} is not specified at {corner}")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
        qualifiers.setdefault(name, set()).add(qualifier.strip())
        netlists.setdefault(name, set()).add(netlist)
    return values, qualifiers, netlists


def covered(row, corners):
    """Corners a row is specified at: its own list, the typical corner for a row with
    samples, else all of them."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return ["tt"]
    return corners


def worst(row, values):
    """The value of a corner that the limit bears on: the least against a lower limit,
    the greatest against an upper one."""
    if "min" in row and "max" in row and len(set(values)) > 1:
        raise RowsError(f"row {row['name']}: several values against two limits")
    return min(values) if "min" in row else max(values)


def number(value):
    return "0" if value == 0 else f"{value:#.4g}".rstrip(".")


# TABLE

def table(corners, rows, values, qualifiers, run):
    header = ["Row", "Limit"] + corners + ["Source", "Run"]
    body = []
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            name += " (stretch)"
        if row["project"]:
            name += " (project row)"
        cells = [name, limit(row)]
        for corner in corners:
            if corner not in covered(row, corners):
                cells.append(NOT_COVERED)
            elif corner in values.get(row["name"], {}):
                cells.append(number(worst(row, values[row["name"]][corner])))
            else:
                cells.append(NOT_RUN)
        bench = row["figure"].split(".")[0]
        extra = sorted(q for q in qualifiers.get(row["name"], ()) if q)
        cells += [source(row), ", ".join([bench] + extra)]
        body.append(cells)

    lines = [f".. Generated by doc/rows.py from spec/values.csv of the {run}.", "",
             f".. list-table:: Specification rows, {run}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rows.py")
    parser.add_argument("--spec", required=True, help="configuration or limits file")
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run, as the table's title names it")
    parser.add_argument("--out", required=True, help="the rst file to write")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = load_spec(arguments.spec)
        values, qualifiers, netlists = load_values(arguments.values, corners, rows)
        text = table(corners, rows, values, qualifiers, arguments.run)
    except RowsError as error:
        print(f"rows.py: {error}", file=sys.stderr)
        return 1

    # The netlist word is signoff's, and the source column follows the bench instead.
    for row in rows:
        words = netlists.get(row["name"])
        if words and words != {source(row)}:
            print(f"rows.py: {row['name']} is {source(row)} here, values.csv says "
                  f"{', '.join(sorted(words))}", file=sys.stderr)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
