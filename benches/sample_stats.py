"""Spread of a bench's figures over the mismatch samples of one signoff sim run."""
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class StatsError(Exception):
    """A sample folder without its figures, or a figure that can't be read."""


def figures(log):
    """The 'name = number' lines of one command log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise StatsError(f"{log}: can't read '{line.strip()}'") from error
    return values


def sample_figures(folder, corner, count):
    """One dict of figures a sample, for samples 1 to count of the corner."""
    samples = []
    for index in range(1, count + 1):
        log = Path(folder) / f"{corner}_sample_{index}" / "command.log"
        if not log.is_file():
            raise StatsError(f"{log}: missing")
        samples.append(figures(log))
    return samples


def spread(values):
    """Mean, sample sigma, mean minus three sigma, least and greatest."""
    if len(values) < 2:
        raise StatsError(f"{len(values)} values; a spread needs two or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "mean_3sigma": mean - 3 * sigma,
            "least": min(values), "greatest": max(values)}


def column(samples, name):
    values = []
    for index, sample in enumerate(samples, start=1):
        if name not in sample:
            raise StatsError(f"sample {index}: no {name}")
        values.append(sample[name])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the bench's folder of a signoff sim run, e.g. build/x/spec/search")
    parser.add_argument("corner")
    parser.add_argument("count", type=int)
    args = parser.parse_args(argv)
    try:
        samples = sample_figures(args.folder, args.corner, args.count)
        for index, sample in enumerate(samples, start=1):
            print(f"sample {index}: " + ", ".join(f"{key} {value:g}" for key, value in sample.items()))
        for name in ("split_mv", "t_access_ns"):
            stats = spread(column(samples, name))
            for key, value in stats.items():
                print(f"{name}_{key} = {value:.6g}")
        print(f"errors_total = {sum(column(samples, 'errors')):g}")
    except StatsError as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
