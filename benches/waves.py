from pathlib import Path

import numpy as np

WORD_BITS = 16


# RAW FILES

def load_raw(path):
    """Read an ngspice raw file of real transient data, binary or ASCII.

    Returns each vector by its name in lower case as ngspice writes it
    (time, v(xdut.bl0), i(vdd)). A file that holds several plots (set appendwrite)
    gives its last plot, and every plot in it must parse. Raises ValueError on a
    missing file, a header that can't be parsed, complex data, a point count that
    disagrees with the data (a truncated file), a non-finite value, and a time
    vector that is missing or not strictly increasing.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    data = path.read_bytes()

    plot = None
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
    if plot is None:
        raise ValueError(f"{path}: empty raw file")

    if "time" not in plot:
        raise ValueError(f"{path}: no time vector, so not a transient plot")
    time = plot["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return plot


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise ValueError(f"{path}: header ends early at byte {position}")
    return data[position:end].decode("latin-1").strip(), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(data, position, path)
        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: can't parse header line {line!r}")
        header[key.strip()] = value.strip()
        if key.strip() == "Variables":
            count = _header_int(header, "No. Variables", path)
            for _ in range(count):
                line, position = _read_line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise ValueError(f"{path}: can't parse variable line {line!r}")
                names.append(fields[1].lower())

    for key in ("Flags", "No. Variables", "No. Points", "Variables"):
        if key not in header:
            raise ValueError(f"{path}: header has no {key} line")
    flags = header["Flags"].lower().split()
    if "complex" in flags:
        raise ValueError(f"{path}: complex data, only real transient data is read")
    if "real" not in flags:
        raise ValueError(f"{path}: can't parse flags {header['Flags']!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a vector name appears twice")
    points = _header_int(header, "No. Points", path)
    width = len(names)

    # binary rows are native float64, one row a point
    if line == "Binary:":
        size = points * width * 8
        if len(data) - position < size:
            raise ValueError(f"{path}: {points} points announced, the file is truncated")
        values = np.frombuffer(data, dtype=np.float64, count=points * width, offset=position)
        position += size
    else:
        values, position = _read_ascii(data, position, points, width, path)
    values = values.reshape(points, width)

    if not np.all(np.isfinite(values)):
        bad = names[int(np.flatnonzero(~np.isfinite(values).all(axis=0))[0])]
        raise ValueError(f"{path}: non-finite value in {bad}")
    return {name: values[:, k].copy() for k, name in enumerate(names)}, position


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: can't parse {key!r} before the data") from None


def _read_ascii(data, position, points, width, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    if len(tokens) != points * (width + 1):
        raise ValueError(f"{path}: {points} points announced, the values disagree")
    rows = [tokens[k:k + width + 1] for k in range(0, len(tokens), width + 1)]
    try:
        if any(int(row[0]) != k for k, row in enumerate(rows)):
            raise ValueError
        values = np.array([[float(x) for x in row[1:]] for row in rows])
    except ValueError:
        raise ValueError(f"{path}: can't parse the ASCII values") from None
    return values, end


# WAVEFORMS

def _time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time must be a 1-D array of two points or more")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    return t


def _waveform(t, v):
    t = _time(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"waveform has shape {v.shape}, time has {t.shape}")
    return t, v


def _window(t, start, stop):
    stop = t[-1] if stop is None else stop
    if not t[0] <= start <= stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    return start, stop


def _crossings(t, v, level):
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, above[index + 1]


def crossing(t, v, level, edge, start, stop=None):
    """First time in [start, stop] that v crosses level, interpolated, or None."""
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    times, rising = _crossings(t, v, level)
    if edge == "rise":
        wanted = rising
    elif edge == "fall":
        wanted = ~rising
    elif edge == "either":
        wanted = np.ones_like(rising)
    else:
        raise ValueError(f"edge must be rise, fall or either, not {edge!r}")
    found = times[wanted & (times >= start) & (times <= stop)]
    return float(found[0]) if len(found) else None


def value_at(t, v, time):
    t, v = _waveform(t, v)
    _window(t, time, time)
    return float(np.interp(time, t, v))


def split_at(t, bl, blb, time, bit):
    """Bit-line split at time, positive when it favours the stored bit."""
    if bit == 1:
        return value_at(t, bl, time) - value_at(t, blb, time)
    if bit == 0:
        return value_at(t, blb, time) - value_at(t, bl, time)
    raise ValueError(f"bit must be 0 or 1, not {bit!r}")


def highest(t, lines, start, stop):
    """The highest level any of the lines reaches in [start, stop]."""
    if not lines:
        raise ValueError("no lines to take the highest level of")
    levels = []
    for v in lines:
        tt, vv = _waveform(t, v)
        _window(tt, start, stop)
        inside = (tt >= start) & (tt <= stop)
        levels.append(float(np.max(vv[inside])))
    return max(levels)


# WORDS

def logic_level(v, vdd):
    if not np.isfinite(v):
        raise ValueError(f"non-finite level {v!r}")
    if v > 0.7 * vdd:
        return 1
    if v < 0.3 * vdd:
        return 0
    return None


def _check_word(q_list, *codes):
    if len(q_list) != WORD_BITS:
        raise ValueError(f"expected {WORD_BITS} Q waveforms, got {len(q_list)}")
    for code in codes:
        if not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** WORD_BITS:
            raise ValueError(f"word {code!r} is not an integer from 0 to {2 ** WORD_BITS - 1}")


def word_errors(t, q_list, time, expected, vdd):
    """Bits of Q at time that differ from expected (bit 0 is q_list[0]); undecided counts as wrong."""
    _check_word(q_list, expected)
    return sum(
        logic_level(value_at(t, q, time), vdd) != (expected >> bit) & 1
        for bit, q in enumerate(q_list)
    )


def access_time(t, q_list, edge_time, expected, previous, vdd, stop):
    """Edge to the final vdd/2 crossing of the last Q bit that must change.

    Raises ValueError when no bit must change, or when a bit that must change is
    not at its expected level at stop or never crosses after the edge.
    """
    _check_word(q_list, expected, previous)
    changing = [bit for bit in range(WORD_BITS) if (expected ^ previous) >> bit & 1]
    if not changing:
        raise ValueError(f"word {expected:#06x} equals the previous word, no bit must change")

    last = []
    for bit in changing:
        t_bit, q = _waveform(t, q_list[bit])
        _window(t_bit, edge_time, stop)
        want = (expected >> bit) & 1
        if logic_level(value_at(t_bit, q, stop), vdd) != want:
            raise ValueError(f"Q{bit} is not at {want} at {stop:g} s")
        times, rising = _crossings(t_bit, q, vdd / 2)
        found = times[(rising == bool(want)) & (times >= edge_time) & (times <= stop)]
        if not len(found):
            raise ValueError(f"Q{bit} does not cross vdd/2 between {edge_time:g} and {stop:g} s")
        last.append(found[-1])
    return float(max(last) - edge_time)


def count_glitches(t, q_list, start, stop, vdd):
    """Crossings of vdd/2, either way, of every Q bit together within [start, stop]."""
    _check_word(q_list)
    count = 0
    for q in q_list:
        t_bit, q = _waveform(t, q)
        _window(t_bit, start, stop)
        times, _ = _crossings(t_bit, q, vdd / 2)
        count += int(np.count_nonzero((times >= start) & (times <= stop)))
    return count


# FIGURES

def worst(values, kind):
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    if any(value is None or not np.isfinite(value) for value in values):
        raise ValueError(f"missing or non-finite value among {values}")
    if kind == "max":
        return float(max(values))
    if kind == "min":
        return float(min(values))
    raise ValueError(f"kind must be max or min, not {kind!r}")


def energy(t, pairs, start, stop, signed=False):
    """Joules drawn from the supplies in [start, stop], trapezoidal over the raw points.

    Each pair is (voltage, current) with the current positive out of the supply
    into the circuit. ngspice gives a voltage source's current i(vdd) positive
    into its + terminal through the source, so negative while the source supplies
    the circuit, and the caller must pass -i(vdd). A negative total raises
    ValueError, since it means a current passed with the ngspice sign, unless
    signed: a part of a circuit that its neighbours couple into can return charge.
    """
    if not pairs:
        raise ValueError("no supply to integrate")
    t = _time(t)
    _window(t, start, stop)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))

    total = 0.0
    for voltage, current in pairs:
        _, voltage = _waveform(t, voltage)
        _, current = _waveform(t, current)
        power = np.interp(grid, t, voltage * current)
        total += float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)
    if total < 0 and not signed:
        raise ValueError(f"negative energy {total:g} J, pass -i(vsource) as the current")
    return total
