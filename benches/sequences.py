from macro import CHECKERBOARD, INVERSE, Op, Program

SETUP = 0.3          # ns, address and data ahead of WE rising
TRIM_LEAD = 0.5      # ns, a new trim code ahead of the next address edge
SEARCH_WORDS = (0, 15)  # every address bit toggles between them


def cycle(vdd):
    """Read cycle in ns: 4 ns at 1.2 V, stretched as the square of the supply falls."""
    return round(4.0 * (1.2 / vdd) ** 2, 1)


def write_width(vdd):
    """WE high time in ns: 2 ns at 1.2 V, stretched like the cycle."""
    return round(2.0 * (1.2 / vdd) ** 2, 1)


def read(program, time, word, expected, label, skew=0.0, timed=True):
    program.address(time, word, skew)
    pins = tuple(f"A{bit}" for bit in range(4)
                 if (word >> bit) & 1 != program.level(f"A{bit}", time - 1e-3))
    return program.add(Op("read", time, word, expected, label, pins or ("A0",), timed=timed))


def write(program, time, word, data, width, label, setup=SETUP, next_word=None, next_data=None,
          next_delay=0.0):
    """A write, then the read that WE falling starts.

    With next_word the address moves next_delay after WE falls, and the operation
    ends on that word's data instead of the word written.
    """
    if setup > 0:
        program.address(time, word)
    program.data(time, data)
    rise = time + max(setup, 0.0)
    if setup <= 0:
        program.address(rise - setup, word)
    program.drive("WE", rise, 1)
    fall = rise + width
    program.drive("WE", fall, 0)
    if next_word is None:
        return program.add(Op("write", time, word, data, label, ("WE",), after=fall))
    program.address(fall + next_delay, next_word)
    pins = tuple(f"A{bit}" for bit in range(4) if ((word ^ next_word) >> bit) & 1)
    return program.add(Op("write", time, next_word, next_data, label, pins, after=fall))


def search_program(vdd, codes=range(8)):
    """Write the two search words, then read them as a pair at each code from 0."""
    period = cycle(vdd)
    width = write_width(vdd)
    program = Program()
    program.drive("CE", 1.0, 1)
    program.add(Op("ce", 1.0, 0, 0, "enable", ("CE",), timed=False))
    time = 1.0 + period
    write(program, time, SEARCH_WORDS[0], CHECKERBOARD, width, "write checkerboard")
    time += SETUP + width + period
    write(program, time, SEARCH_WORDS[1], INVERSE, width, "write inverse")
    time += SETUP + width + period
    pairs = []
    for code in codes:
        program.code(time, code)
        first = read(program, time + TRIM_LEAD, SEARCH_WORDS[0], CHECKERBOARD, f"code {code} checkerboard")
        second = read(program, time + TRIM_LEAD + period, SEARCH_WORDS[1], INVERSE, f"code {code} inverse")
        time += TRIM_LEAD + 2 * period
        pairs.append((code, first, second))
    program.close(time)
    return program, pairs


def measure_program(vdd, code, atr_fall, release, energy_spacing=None):
    """Reads and writes at the kept code: four words written with a pattern and its inverse,
    the mode-change cases, and a read-back of every word.

    atr_fall and release are the delays in ns from an address edge to ATR falling and to
    release, as the search saw them at this corner.
    """
    period = cycle(vdd)
    width = write_width(vdd)
    write_period = SETUP + width + period
    program = Program()
    program.code(0.0, code)

    # CHIP ENABLE WITH AN ADDRESS EDGE
    # The sense latches start at all ones and word 15 at zero, so every Q bit must move.
    time = 1.0
    program.drive("CE", time, 1)
    program.address(time, 15)
    program.add(Op("ce", time, 15, 0x0000, "CE rising with the address", ("CE", "A0", "A1", "A2", "A3")))
    time += period

    # FOUR WORDS, A PATTERN THEN ITS INVERSE
    write(program, time, 0, INVERSE, width, "word 0 written, address 0.1 ns ahead of WE", setup=0.1)
    time += write_period
    write(program, time, 0, CHECKERBOARD, width, "word 0 overwritten with its inverse")
    time += write_period
    write(program, time, 15, CHECKERBOARD, width, "word 15 written, address with WE", setup=0.0)
    time += write_period
    write(program, time, 15, INVERSE, width, "word 15 overwritten, address moves as WE falls",
          next_word=5, next_data=0x0000)
    time += write_period
    write(program, time, 5, 0xC3C3, width, "word 5 written")
    time += write_period
    write(program, time, 5, 0x3C3C, width, "word 5 overwritten, read 0.5 ns after WE falls",
          next_word=10, next_data=0x0000, next_delay=0.5)
    time += write_period + 0.5
    write(program, time, 10, 0x3C3C, width, "word 10 written")
    time += write_period
    write(program, time, 10, 0xC3C3, width, "word 10 overwritten")
    time += write_period

    # MODE CHANGES
    read(program, time, 5, 0x3C3C, "address bits skewed by 0.4 ns", skew=0.4)
    time += period + 0.4
    read(program, time, 10, 0xC3C3, "first edge", timed=False)
    program.address(time + atr_fall + 0.1, 0)
    program.ops[-1].label = "edge just after ATR falls"
    program.ops[-1].expected = CHECKERBOARD
    program.ops[-1].timed = True
    program.ops[-1].pins = ("A1", "A3")
    time += atr_fall + 0.1 + period
    read(program, time, 15, INVERSE, "edge late in development", timed=False)
    program.address(time + atr_fall + 0.6 * (release - atr_fall), 0)
    program.ops[-1].expected = CHECKERBOARD
    program.ops[-1].pins = ("A0", "A1", "A2", "A3")
    time += release + period
    read(program, time, 15, INVERSE, "CE pulse during a read")
    program.drive("CE", time + atr_fall + 0.2, 0)
    program.drive("CE", time + atr_fall + 0.5, 1)
    program.ops[-1].pins = ("CE",)
    time += atr_fall + 0.5 + period
    program.drive("A0", time, 0)
    program.drive("A0", time + 0.3, 1)
    program.add(Op("read", time, 15, INVERSE, "repeated read of one word", ("A0",), glitch_free=True))
    time += 0.3 + period

    # READ-BACK
    spacing = energy_spacing or period
    program.energy_start = time
    read(program, time, 0, CHECKERBOARD, "read-back word 0")
    time += spacing
    read(program, time, 15, INVERSE, "read-back word 15")
    time += spacing
    program.energy_stop = time
    read(program, time, 5, 0x3C3C, "read-back word 5")
    time += period
    read(program, time, 10, 0xC3C3, "read-back word 10")
    time += period
    program.close(time)
    return program


def checkerboard(word):
    """A true checkerboard over the array: neighbouring rows hold opposite words."""
    return CHECKERBOARD if word % 2 == 0 else INVERSE


def pattern_program(vdd, code, period=None):
    """The checkerboard written into all sixteen words, then its inverse.

    Each write is checked by the read of the same word that WE falling starts.
    """
    period = period or cycle(vdd)
    width = write_width(vdd)
    write_period = SETUP + width + period
    program = Program()
    program.code(0.0, code)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, 0, 0x0000, "enable", ("CE",), timed=False))
    time += period
    for inverted in (False, True):
        for word in range(16):
            data = checkerboard(word) ^ (0xFFFF if inverted else 0)
            write(program, time, word, data, width, f"word {word} written with {data:#06x}")
            time += write_period
    program.close(time)
    return program
