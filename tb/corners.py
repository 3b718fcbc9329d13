import math

CODES = 8


def _access(base_ns, step_ns=0.3):
    return [round(base_ns + step_ns * code, 3) for code in range(CODES)]


# PROVISIONAL TABLES
# Typed-in stand-ins that cover the search's branches until the model's tables are loaded here.
# Access grows with the code as the sense delay does, and stays inside 2 to 4.5 ns.
PROVISIONAL = {
    "provisional_all_pass": {
        "passes": [True] * CODES,
        "access_ns": _access(2.0),
    },
    "provisional_first_pass_3": {
        "passes": [False, False, False, True, True, True, True, True],
        "access_ns": _access(2.4),
    },
    "provisional_pass_only_7": {
        "passes": [False] * 7 + [True],
        "access_ns": _access(2.3),
    },
    "provisional_none_pass": {
        "passes": [False] * CODES,
        "access_ns": _access(2.2),
    },
    "provisional_non_monotonic": {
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


def corner_tables():
    """Every table the logic bench runs, by name."""
    return {name: check_table(name, table) for name, table in PROVISIONAL.items()}


def first_pass(table):
    """The first code whose reads pass, or None."""
    return next((code for code, passed in enumerate(table["passes"]) if passed), None)
