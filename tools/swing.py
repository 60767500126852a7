#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

from coherent_dft import RecordError, thd_dbc, tone
from sampled_fit import F_NOMINAL, FitError, read_samples, sample_cycles

RECORD = 160
SHIFT = 40


def swing(cycles):
    """Amplitude, gain and THD of out_bp sampled at the end of p2, over the last RECORD samples."""
    f0 = F_NOMINAL[cycles["range_sel"]]
    per_period = cycles["fs"] / f0
    if abs(per_period - round(per_period)) > 1e-4 * per_period:
        raise FitError(f"{per_period:.2f} samples a period of {f0:g} Hz is not a whole number")
    per_period = int(round(per_period))
    periods = RECORD // per_period
    if len(cycles["out"]) < RECORD + SHIFT:
        raise FitError(f"only {len(cycles['out'])} cycles recorded, {RECORD + SHIFT} needed")

    # a record taken SHIFT samples earlier shows whether the amplitude has settled
    out = cycles["out"] - cycles["vcm"]
    last = tone(out[-RECORD:], periods)
    before = tone(out[-RECORD - SHIFT:-SHIFT], periods)
    source = tone(cycles["input"][-RECORD:], periods)
    return {
        "out_mvpp": 2e3 * abs(last[1]),
        "in_mvpp": 2e3 * abs(source[1]),
        "gain_db": 20 * np.log10(abs(last[1]) / abs(source[1])),
        "thd_dbc": thd_dbc(last),
        "hd2_dbc": 20 * np.log10(abs(last[2]) / abs(last[1])),
        "hd3_dbc": 20 * np.log10(abs(last[3]) / abs(last[1])),
        "settle_pct": 100 * (abs(last[1]) / abs(before[1]) - 1),
        "range_sel": cycles["range_sel"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="swing and THD of out_bp sampled at the end of p2")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/samples.txt)")
    arguments = parser.parse_args(argv)
    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "samples.txt")
    try:
        figures = swing(sample_cycles(read_samples(path)))
    except (FitError, RecordError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
