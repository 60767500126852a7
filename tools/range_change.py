#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import sampled_fit
from sampled_fit import FitError

COLUMNS = sampled_fit.COLUMNS + ["v(clear)", "v(range_req)", "v(out_lp)"]

# cycles of the pole fit after the pulse
FIT_CYCLES = 100


def logic_level(columns):
    low, high = np.percentile(columns["v(p2_out)"], [2, 98])
    return 0.5 * (low + high)


def edges(columns, name, level, after):
    time = columns["time"]
    rises = sampled_fit.crossings(time, columns[name], level, rising=True)
    falls = sampled_fit.crossings(time, columns[name], level, rising=False)
    return rises[rises > after], falls[falls > after]


def range_change(columns):
    """Times of the request, of clear's pulse that follows it, and of range_sel's move."""
    level = logic_level(columns)
    start = columns["time"][0]

    # request
    rises, falls = edges(columns, "v(range_req)", level, start)
    if len(rises) + len(falls) == 0:
        raise FitError("range_req never changes")
    request = min(np.concatenate([rises, falls]))
    target = int(request in rises)

    # clear pulse after the request
    rises, falls = edges(columns, "v(clear)", level, request)
    if len(rises) == 0:
        raise FitError("clear never rises after the request")
    clear_rise = rises[0]
    falls = falls[falls > clear_rise]
    if len(falls) == 0:
        raise FitError("clear never falls after it rises for the request")
    clear_fall = falls[0]

    # range_sel moves once, inside clear, towards the request
    rises, falls = edges(columns, "v(range_sel)", level, request)
    moves = np.sort(np.concatenate([rises, falls]))
    if len(moves) == 0:
        raise FitError("range_sel never changes after the request")
    if len(moves) > 1:
        raise FitError(f"range_sel changes {len(moves)} times after the request")
    move = moves[0]
    if (move in rises) != bool(target):
        raise FitError(f"range_sel moved to {1 - target} on a request for {target}")
    if not clear_rise < move < clear_fall:
        raise FitError(f"range_sel changed at {1e6 * move:.3f} us, outside clear "
                       f"({1e6 * clear_rise:.3f} to {1e6 * clear_fall:.3f} us)")
    return {"request": request, "clear_rise": clear_rise, "clear_fall": clear_fall, "move": move}


def figures_of(columns, count=FIT_CYCLES):
    times = range_change(columns)

    # pole fit on the record after clear; the tone before the request would read as input samples
    after = columns["time"] >= times["clear_fall"]
    cycles = sampled_fit.sample_cycles({name: values[after] for name, values in columns.items()})
    figures, _ = sampled_fit.impulse(cycles, count)
    fs = cycles["fs"]

    # both outputs at the end of the last p2 under clear
    end = times["clear_fall"] - sampled_fit.LEAD
    vcm = np.interp(end, columns["time"], columns["v(vcm)"])
    figures.update({
        "clear_residual_bp_mv": 1e3 * (np.interp(end, columns["time"], columns["v(out_bp)"]) - vcm),
        "clear_residual_lp_mv": 1e3 * (np.interp(end, columns["time"], columns["v(out_lp)"]) - vcm),
        "clear_periods": (times["clear_fall"] - times["clear_rise"]) * fs,
        "request_to_range_periods": (times["move"] - times["request"]) * fs,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="range change by rieva_ctrl and the pole fit after it")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/samples.txt)")
    arguments = parser.parse_args(argv)

    path = sampled_fit.data_path(arguments.data, "range_change")
    if path is None:
        return 2

    try:
        figures = figures_of(sampled_fit.read_samples(path, COLUMNS))
    except (FitError, np.linalg.LinAlgError) as error:
        print(f"range_change: {error}", file=sys.stderr)
        return 1

    sampled_fit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
