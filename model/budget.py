import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mismatch  # noqa: E402
from model.blocks import ModelError, printed  # noqa: E402
from model.collect import CORNERS  # noqa: E402

FIGURES = ["trim_code", "split_model_mv", "t_access_ns", "step_ns", "cell_samples", "delay_samples",
           "i_cell_sigma_pct", "delay_sigma_ps", "access_sigma_ps", "window_split_mv",
           "split_cell_sigma_mv", "split_delay_sigma_mv", "split_release_sigma_mv", "p_fail_kept",
           "p_fail_offset_kept"]
WINDOW = ["window_split_mv", "split_cell_sigma_mv", "split_delay_sigma_mv", "split_release_sigma_mv"]
REPLICAS = (1, 2, 4, 8)
DIES = 5
SLOW = "ss_cold"          # where a longer delay costs access
WEAK = "fs_hot"           # where the split is least


# INPUTS

def read_run(folder, corner):
    """Figures of one model bench run: the kept code's, and the window's at other codes."""
    log = Path(folder) / corner / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise ModelError(f"{log}: missing")
    text = log.read_text()
    figures = printed(text, FIGURES, str(log))
    codes = sorted({int(code) for code in re.findall(r"^window_split_mv_c(\d)\s*=", text, re.MULTILINE)})
    windows = {int(figures["trim_code"]): window_at(figures)}
    for code in codes:
        windows[code] = window_at(printed(text, [f"{name}_c{code}" for name in WINDOW], str(log)), f"_c{code}")
    return figures, windows


def window_at(figures, suffix=""):
    """Nominal split and the budget of one sampled window."""
    nominal = figures[f"window_split_mv{suffix}"]
    spread = mismatch.Budget(cell=figures[f"split_cell_sigma_mv{suffix}"],
                             delay=figures[f"split_delay_sigma_mv{suffix}"],
                             release=figures[f"split_release_sigma_mv{suffix}"])
    if nominal <= 0 or spread.cell <= 0 or spread.delay < 0 or spread.release < 0:
        raise ModelError(f"window{suffix}: a split or sigma out of range")
    return nominal, spread


def reads(text):
    """'CORNER=S1,S2,...': the least split of each group of reads of the same cells (mV)."""
    corner, _, values = text.partition("=")
    try:
        splits = [float(value) for value in values.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: not CORNER=mV,mV,...") from None
    if corner not in CORNERS or not splits or min(splits) <= 0:
        raise argparse.ArgumentTypeError(f"{text!r}: not CORNER=mV,mV,... with a known corner")
    return corner, splits


# BUDGET

def averaged(spread, share, replicas):
    """The budget with the replica's share of the delay's variance averaged over `replicas`
    cells in parallel."""
    if not 0 <= share <= 1 or replicas < 1:
        raise ModelError(f"replica share {share} or count {replicas} out of range")
    return mismatch.Budget(cell=spread.cell, delay=spread.delay * math.sqrt(share / replicas + 1 - share),
                           release=spread.release)


def worst(nominals, spread, reference):
    """The die's worst column, the cell sigma in proportion to each nominal from the
    window's split (reference)."""
    mean, sigma = mismatch.worst_column(nominals, spread, reference=reference)
    least, greatest = mismatch.worst_of_dies(DIES, nominals, spread, reference=reference)
    return {"mean": mean, "sigma": sigma, "floor": mean - 3 * sigma, "least": least,
            "greatest": greatest}


def bases(corner, nominal, basis):
    """The window's own split, and the searched reads' where given."""
    return [("window", [nominal])] + ([("reads", basis[corner])] if corner in basis else [])


# REPORT

def table_text(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip()
             for line in [header] + rows]
    return "\n".join([lines[0], "  ".join("-" * width for width in widths)] + lines[1:])


def bounds(value, count):
    low, high = mismatch.sigma_bounds(value, int(count))
    return f"{value:.1f} ({low:.1f} to {high:.1f})"


def report(runs, share, basis):
    sigmas, sources, worsts = [], [], []
    for corner in CORNERS:
        figures, windows = runs[corner]
        kept = int(figures["trim_code"])
        nominal, spread = windows[kept]
        sigmas.append([corner, kept, int(figures["cell_samples"]),
                       bounds(figures["i_cell_sigma_pct"], figures["cell_samples"]),
                       int(figures["delay_samples"]), bounds(figures["delay_sigma_ps"], figures["delay_samples"]),
                       f"{figures['access_sigma_ps']:.1f}"])
        sources.append([corner, f"{figures['split_model_mv']:.0f}", f"{nominal:.0f}",
                        f"{spread.delay * math.sqrt(share):.1f}", f"{spread.delay * math.sqrt(1 - share):.1f}",
                        f"{spread.release:.1f}", f"{spread.cell:.1f}", f"{spread.column:.1f}",
                        f"{figures['p_fail_kept']:.1e}", f"{figures['p_fail_offset_kept']:.1e}"])
        for name, nominals in bases(corner, nominal, basis):
            result = worst(nominals, spread, nominal)
            worsts.append([corner, name, f"{min(nominals):.0f}", f"{result['mean']:.0f}",
                           f"{result['sigma']:.1f}", f"{result['floor']:.0f}", f"{result['least']:.0f}",
                           f"{result['greatest']:.0f}"])
    lines = ["Sigmas at the kept code (68% bounds in brackets)", "",
             table_text(["corner", "code", "cells", "I_cell %", "copies", "delay ps", "access ps"], sigmas), "",
             f"Sigma of one column's split by source at the kept code (mV; the replica holds {share:.2f} "
             "of the delay's variance)", "",
             table_text(["corner", "model", "window", "replica", "delay, rest", "release", "cells", "column",
                         "p_fail", "p_fail offset"], sources), "",
             f"Worst column of 16 over dies, and the least and greatest of {DIES} dies (mV)", "",
             table_text(["corner", "basis", "nominal", "mean", "sigma", "mean-3s", f"least of {DIES}",
                         f"greatest of {DIES}"], worsts), ""]

    figures, windows = runs[WEAK]
    kept = int(figures["trim_code"])
    nominal, spread = windows[kept]
    choices = bases(WEAK, nominal, basis)
    lines += [f"Mean minus three sigma of the worst column at {WEAK} with replicas in parallel (mV)", "",
              table_text(["replicas"] + [name for name, _ in choices],
                         [[count] + [f"{worst(values, averaged(spread, share, count), nominal)['floor']:.0f}"
                                     for _, values in choices] for count in REPLICAS]), ""]

    slow, _ = runs[SLOW]
    longer = []
    for code in sorted(code for code in windows if code >= kept):
        steps = code - kept
        moved_nominal, moved = windows[code]
        line = [steps, f"{steps * slow['step_ns']:.2f}", f"{slow['t_access_ns'] + steps * slow['step_ns']:.2f}"]
        for _, values in choices:
            shifted = [value + moved_nominal - nominal for value in values]
            line.append(f"{worst(shifted, moved, moved_nominal)['floor']:.0f}")
        longer.append(line)
    lines += [f"Base delay longer by whole steps (the window sampled at higher codes): mean minus three "
              f"sigma at {WEAK} (mV), access at {SLOW} (ns)", "",
              table_text(["steps", "added ns", "access"] + [name for name, _ in choices], longer)]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="mismatch budget of the split from model bench runs")
    parser.add_argument("runs", help="folder holding a model bench run per corner")
    parser.add_argument("--replica-share", type=float, default=1.0,
                        help="share of the trim delay's variance that comes from its replica")
    parser.add_argument("--reads", type=reads, action="append", default=[],
                        help="CORNER=mV,...: least split of each group of reads of the same cells")
    args = parser.parse_args(argv[1:])
    try:
        runs = {corner: read_run(args.runs, corner) for corner in CORNERS}
        print(report(runs, args.replica_share, dict(args.reads)), end="")
    except ModelError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
