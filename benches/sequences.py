from macro import CHECKERBOARD, INVERSE, Op, Program

SETUP = 0.3          # ns, address and data ahead of WE rising in an ordinary write
TRIM_LEAD = 0.5      # ns, a new trim code ahead of the next address edge
SEARCH_WORDS = (0, 15)  # every address bit toggles between them
READ_MARGIN = 0.7    # ns after the searched access before the next edge: one trim step and margin

# PIN MINIMA (README pin table), applied exactly
A_SETUP_MIN = 0.1    # ns, address and data ahead of WE rising
WE_HIGH_MIN = 2.0    # ns; 1.75 ns was the least that wrote at ss_cold on d387f9a, before the ATD
                     # and timing block were drawn; not swept since
CE_LOW_MIN = 0.3     # ns

LATE_EDGE = 1.35     # ns, one address bit behind the others: at tt it lands as WLEN rises
LATE_A3 = 2.2        # ns, A3 falling behind A0 to A2: at ss_cold it lands just after WLEN rises


def cycle(vdd):
    """Read cycle in ns when no access is known yet: 4 ns at 1.2 V, stretched as the square
    of the supply falls."""
    return round(4.0 * (1.2 / vdd) ** 2, 1)


def read_period(vdd, timing=None):
    """Time from a read's starting edge to the next edge: the access the search saw at the
    first passing code plus READ_MARGIN, or the default cycle when it had no timed read."""
    if timing is None or timing.get("access") is None:
        return cycle(vdd)
    return round(timing["access"] + READ_MARGIN, 1)


def write_width(vdd):
    """WE high time in ns: the pin table's minimum over 1.08 to 1.32 V, stretched as the
    square of the supply below that range."""
    return round(WE_HIGH_MIN * max(1.0, (1.08 / vdd) ** 2), 2)


def read(program, time, word, expected, label, skew=0.0):
    program.address(time, word, skew)
    pins = tuple(f"A{bit}" for bit in range(4)
                 if (word >> bit) & 1 != program.level(f"A{bit}", time - 1e-3))
    return program.add(Op("read", time, word, expected, label, pins or ("A0",)))


def moved_read(program, time, word, new_word, expected, delay, label):
    """A read of word whose address moves on to new_word after delay ns; it ends on new_word's
    data and is timed from that second edge."""
    program.address(time, word)
    program.address(time + delay, new_word)
    pins = tuple(f"A{bit}" for bit in range(4) if ((word ^ new_word) >> bit) & 1)
    return program.add(Op("read", time, new_word, expected, label, pins))


def late_read(program, time, word, expected, late_bit, lateness, label):
    """A read of word whose address bits move at time, all but late_bit, which follows lateness
    ns later; it is timed from that late edge."""
    for bit in range(4):
        program.drive(f"A{bit}", time + (lateness if bit == late_bit else 0.0), (word >> bit) & 1)
    return program.add(Op("read", time, word, expected, label, (f"A{late_bit}",)))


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
    """Read the two search words as a pair at each code from 0, after CE rises on word 15.

    The words start written (search_background), because the measuring transient writes the
    same data over opposite data and checks every write; only the reads depend on the code.
    """
    period = cycle(vdd)
    program = Program()
    program.address(0.0, SEARCH_WORDS[1])
    program.drive("CE", 1.0, 1)
    program.add(Op("ce", 1.0, SEARCH_WORDS[1], INVERSE, "enable", ("CE",)))
    time = 1.0 + period
    pairs = []
    for code in codes:
        program.code(time, code)
        first = read(program, time + TRIM_LEAD, SEARCH_WORDS[0], CHECKERBOARD, f"code {code} checkerboard")
        second = read(program, time + TRIM_LEAD + period, SEARCH_WORDS[1], INVERSE, f"code {code} inverse")
        time += TRIM_LEAD + 2 * period
        pairs.append((code, first, second))
    program.close(time)
    return program, pairs


def search_background():
    """The array as the power-up search leaves it written: the checkerboard in word 0, its
    inverse in word 15."""
    rows = [0x0000] * 16
    rows[SEARCH_WORDS[0]] = CHECKERBOARD
    rows[SEARCH_WORDS[1]] = INVERSE
    return rows


SEARCH_Q_START = CHECKERBOARD   # opposite to word 15, which CE rising reads


# START STATE OF THE MEASURING TRANSIENT
# Each written word starts holding data opposite to what is written into it, so every write
# overturns every cell, and each word read after an address edge at the end of a write holds
# data that differs from the word written. Word 8, between word 15 and word 0 in the late-A3
# read, holds word 15's data as written, so no Q bit can move before the late edge.
MEASURE_BACKGROUND = {0: INVERSE, 5: 0x3C3C, 8: INVERSE, 10: 0x0FF0, 15: CHECKERBOARD}
MEASURE_Q_START = 0xF00F   # opposite to word 10, so every Q bit moves on the first read


def measure_background():
    return [MEASURE_BACKGROUND.get(word, 0x0000) for word in range(16)]


def measure_program(vdd, code, atr_fall, release, period=None, energy_spacing=None):
    """Reads and writes at the kept code: five writes, each overturning every cell of its word,
    the mode-change cases, and one read of the checkerboard alternation for the energy.

    atr_fall and release are the delays in ns from an address edge to ATR falling and to
    release, as the search saw them at this corner. period is the read cycle.
    """
    period = period or cycle(vdd)
    width = write_width(vdd)
    program = Program()
    program.code(0.0, code)

    # CHIP ENABLE WITH AN ADDRESS EDGE
    time = 1.0
    program.drive("CE", time, 1)
    program.address(time, 10)
    program.add(Op("ce", time, 10, MEASURE_BACKGROUND[10], "CE rising with the address",
                   ("CE", "A1", "A3")))
    time += period

    # WRITES
    # Word 10 is the previous address of the first write, and is read back unchanged later.
    write(program, time, 0, CHECKERBOARD, width, "word 0 written, address at its minimum set-up",
          setup=A_SETUP_MIN)
    time += A_SETUP_MIN + width + period
    write(program, time, 15, INVERSE, width, "word 15 written, address with WE, moves to 5 as WE falls",
          setup=0.0, next_word=5, next_data=MEASURE_BACKGROUND[5])
    time += width + period
    write(program, time, 5, 0xC3C3, width, "word 5 written, address moves to 10 0.5 ns after WE falls",
          next_word=10, next_data=MEASURE_BACKGROUND[10], next_delay=0.5)
    time += SETUP + width + 0.5 + period
    write(program, time, 10, 0xF00F, width, "word 10 written")
    time += SETUP + width + period

    # MODE CHANGES
    read(program, time, 5, 0xC3C3, "address bits skewed by 0.4 ns", skew=0.4)
    time += period + 0.4
    moved_read(program, time, 10, 0, CHECKERBOARD, atr_fall + 0.1, "edge just after ATR falls")
    time += atr_fall + 0.1 + period
    moved_read(program, time, 15, 10, 0xF00F, atr_fall + 0.6 * (release - atr_fall),
               "edge late in development")
    time += release + period
    read(program, time, 15, INVERSE, "CE low pulse of minimum width during a read")
    program.drive("CE", time + atr_fall + 0.2, 0)
    program.drive("CE", time + atr_fall + 0.2 + CE_LOW_MIN, 1)
    program.ops[-1].pins = ("CE",)
    time += atr_fall + 0.2 + CE_LOW_MIN + period

    # ADDRESS EDGES AS THE LATCHES CLOSE
    write(program, time, 5, 0x3C3C, width, "word 5 written, address at its minimum set-up, moves to 1 as WE falls",
          setup=A_SETUP_MIN, next_word=1, next_data=MEASURE_BACKGROUND.get(1, 0x0000))
    time += A_SETUP_MIN + width + period
    read(program, time, 15, INVERSE, "word 15 ahead of a late A3")
    time += period
    late_read(program, time, 0, CHECKERBOARD, 3, LATE_A3, f"A3 {LATE_A3:g} ns after A0 to A2, word 15 to 0")
    time += LATE_A3 + period
    late_read(program, time, 15, INVERSE, 0, LATE_EDGE, f"A0 {LATE_EDGE:g} ns after A1 to A3, word 0 to 15")
    time += LATE_EDGE + period

    # ENERGY
    # One access of the alternation, word 15 then word 0, over one whole period. The read of
    # word 15 before it comes the same spacing earlier, so no part of it falls in the window.
    spacing = energy_spacing or period
    program.drive("A0", time, 0)
    program.drive("A0", time + 0.3, 1)
    program.add(Op("read", time, 15, INVERSE, "repeated read of one word", ("A0",), glitch_free=True))
    time += 0.3 + spacing
    program.energy_start = time
    read(program, time, 0, CHECKERBOARD, "read-back word 0, one period for the energy")
    time += spacing
    program.energy_stop = time
    program.close(time + 0.2)
    return program


def checkerboard(word):
    """A true checkerboard over the array: neighbouring rows hold opposite words."""
    return CHECKERBOARD if word % 2 == 0 else INVERSE


def pattern_background(inverted=False):
    """The start of one pass: the opposite of what it writes, so every write overturns every
    cell. The first pass writes the checkerboard over its inverse, the second the inverse over
    the checkerboard that the first leaves."""
    return [checkerboard(word) ^ (0 if inverted else 0xFFFF) for word in range(16)]


def pattern_program(vdd, code, period=None, inverted=False):
    """The checkerboard, or its inverse, written into all sixteen words.

    Each write is checked by the read of the same word that WE falling starts.
    """
    period = period or cycle(vdd)
    width = write_width(vdd)
    write_period = A_SETUP_MIN + width + period
    background = pattern_background(inverted)
    program = Program()
    program.code(0.0, code)
    time = 1.0
    program.drive("CE", time, 1)
    program.add(Op("ce", time, 0, background[0], "enable", ("CE",)))
    time += period
    for word in range(16):
        data = background[word] ^ 0xFFFF
        write(program, time, word, data, width, f"word {word} written with {data:#06x}",
              setup=A_SETUP_MIN)
        time += write_period
    program.close(time)
    return program
