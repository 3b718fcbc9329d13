import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.search import first_pass as first_passing_code  # noqa: E402

CODES = 8
MODEL_TABLES = Path(__file__).resolve().parent / "model_tables.csv"
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def _access(base_ns, step_ns=0.3):
    return [round(base_ns + step_ns * code, 3) for code in range(CODES)]


# SEARCH BRANCHES
# Typed-in tables for the branches that no corner of the model reaches (every corner passes at
# code 0). Access grows with the code as the sense delay does, and stays inside 2 to 4.5 ns.
SYNTHETIC = {
    "synthetic_all_pass": {
        "passes": [True] * CODES,
        "access_ns": _access(2.0),
    },
    "synthetic_first_pass_3": {
        "passes": [False, False, False, True, True, True, True, True],
        "access_ns": _access(2.4),
    },
    "synthetic_pass_only_7": {
        "passes": [False] * 7 + [True],
        "access_ns": _access(2.3),
    },
    "synthetic_none_pass": {
        "passes": [False] * CODES,
        "access_ns": _access(2.2),
    },
    "synthetic_non_monotonic": {
        "passes": [False, False, True, False, True, True, True, True],
        "access_ns": _access(2.5, 0.28),
    },
}


def check_table(name, table):
    """Raise ValueError unless table holds eight booleans and eight positive access times."""
    try:
        passes = table["passes"]
        access = table["access_ns"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{name}: no passes or access_ns ({error})") from error
    if len(passes) != CODES or len(access) != CODES:
        raise ValueError(f"{name}: {len(passes)} passes and {len(access)} access times, "
                         f"{CODES} of each wanted")
    if not all(isinstance(value, bool) for value in passes):
        raise ValueError(f"{name}: passes must be booleans")
    for value in access:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name}: access time {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: access time {value} ns is not a positive time")
    return {"passes": list(passes), "access_ns": [float(value) for value in access]}


def model_tables(path=MODEL_TABLES):
    """The model's pass and access against code at each corner, from make model-records."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: can't read the model's tables ({error})") from error
    tables = {}
    for row in csv.DictReader(lines):
        try:
            corner, code = row["corner"], int(row["code"])
            passed, access = int(row["passes"]), float(row["access_ns"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: can't read the row {row} ({error})") from error
        table = tables.setdefault(f"model_{corner}", {"passes": [], "access_ns": []})
        if code != len(table["passes"]) or passed not in (0, 1):
            raise ValueError(f"{path}: {corner} code {code} out of order, or passes {passed}")
        table["passes"].append(bool(passed))
        table["access_ns"].append(access)
    if sorted(tables) != sorted(f"model_{corner}" for corner in MODEL_CORNERS):
        raise ValueError(f"{path}: corners {sorted(tables)}, not the five of the model")
    return tables


def corner_tables():
    """Every table the logic bench runs, by name: the model's corners and the other branches."""
    tables = {**model_tables(), **SYNTHETIC}
    return {name: check_table(name, table) for name, table in tables.items()}


def first_pass(table):
    """The first code whose reads pass, or None."""
    return first_passing_code(table["passes"])
