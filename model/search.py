CODES = 8


def first_pass(passes):
    """The first code whose read passes, fastest first, or None."""
    if len(passes) != CODES:
        raise ValueError(f"{len(passes)} codes, not {CODES}")
    for code, passed in enumerate(passes):
        if passed:
            return code
    return None


def kept_code(first):
    """The power-up search keeps the first passing code plus one step, saturating at 7."""
    if first is None:
        return CODES - 1
    if not 0 <= first < CODES:
        raise ValueError(f"code {first} out of range")
    return min(first + 1, CODES - 1)
