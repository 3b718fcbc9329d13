#!/usr/bin/env python3

import os
import sys

import numpy as np

KICK_FILE = "sa_kick.txt"
SIGNALS = ("seq", "bl", "blb", "rdec", "sdec", "q")
RELEASES = 4


class KickError(Exception):
    pass


def read_kick(path):
    """Time and the bench signals from the wrdata columns, one time column per signal."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise KickError(f"cannot read {path}: {error}") from error

    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise KickError(f"{path}: unparsed line") from error

    if table.ndim != 2 or table.shape[1] != 2 * len(SIGNALS):
        raise KickError(f"{path}: expected {2 * len(SIGNALS)} columns (time and value of {', '.join(SIGNALS)})")
    if table.shape[0] < 100:
        raise KickError(f"{path}: only {table.shape[0]} points")
    if not np.all(np.isfinite(table)):
        raise KickError(f"{path}: non-finite value")
    time = table[:, 0]
    if any(not np.array_equal(time, table[:, 2 * k]) for k in range(len(SIGNALS))):
        raise KickError(f"{path}: the signals have different time points")
    if np.any(np.diff(time) <= 0):
        raise KickError(f"{path}: time does not rise")

    waves = {name: table[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}
    waves["time"] = time
    return waves


def crossings(time, wave, level, falling):
    above = wave > level
    if falling:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sense_events(waves):
    """Per release (SEQ falling): the split there, its largest move before the latch decision,
    and the delay to the first Q edge, if Q moved before the next release."""
    time = waves["time"]
    rail = waves["seq"][0]
    if rail <= 0.5:
        raise KickError("SEQ does not start high")
    half = rail / 2
    split = waves["bl"] - waves["blb"]

    # The decision is the first edge of either inverter behind the amplifier through half the
    # supply. Both fall back when SEQ rises, so only rising edges count.
    releases = crossings(time, waves["seq"], half, falling=True)
    decisions = crossings(time, np.maximum(waves["rdec"], waves["sdec"]), half, falling=False)
    q_edges = np.sort(np.concatenate([crossings(time, waves["q"], half, falling=True),
                                      crossings(time, waves["q"], half, falling=False)]))

    events = []
    for release, end in zip(releases, np.append(releases[1:], time[-1])):
        decided = decisions[(decisions > release) & (decisions < end)]
        if decided.size == 0:
            raise KickError(f"no latch decision after the release at {release * 1e9:.3f} ns")
        decision = decided[0]

        inside = (time > release) & (time < decision)
        start = np.interp(release, time, split)
        window = np.concatenate([[start], split[inside], [np.interp(decision, time, split)]])
        move = window - start
        kick = float(move[np.argmax(np.abs(move))])

        edges = q_edges[(q_edges > release) & (q_edges < end)]
        sense = float(edges[0] - release) if edges.size else None
        events.append({"release": float(release), "split": float(start), "kick": kick, "sense": sense})
    return events


def figures(events):
    """kick_mv is the largest split move of any release, sense_ns the slowest Q edge."""
    if len(events) != RELEASES:
        raise KickError(f"{len(events)} releases, expected {RELEASES}")
    senses = [event["sense"] for event in events if event["sense"] is not None]
    if not senses:
        raise KickError("Q never changed after a release")
    kick = max(abs(event["kick"]) for event in events)
    return kick * 1e3, max(senses) * 1e9


def main(argv):
    if len(argv) > 2:
        print("usage: sa_offset_post.py [KICK_FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], KICK_FILE)
    else:
        print("sa_offset_post: no kick file and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        events = sense_events(read_kick(path))
        kick_mv, sense_ns = figures(events)
    except KickError as error:
        print(f"sa_offset_post: {error}", file=sys.stderr)
        return 1

    for event in events:
        sense = "no Q edge" if event["sense"] is None else f"Q after {event['sense'] * 1e12:.0f} ps"
        print(f"release at {event['release'] * 1e9:.3f} ns: split {event['split'] * 1e3:.1f} mV, "
              f"moved {event['kick'] * 1e3:.1f} mV before the decision, {sense}", file=sys.stderr)
    print(f"kick_mv = {kick_mv:.2f}")
    print(f"sense_ns = {sense_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
