#!/usr/bin/env python3
"""Settling time of each integrator in its stretched integration phases.

Reads settling.txt written by benches/settling.sp (ngspice wrdata with one time
column and vector names) and prints one figure a line as name = value.
"""
import argparse
import os
import sys

import numpy as np

TOLERANCE = 1e-3           # 0.1 % of the change in the phase
STRETCHED_S = 40e-6        # a normal phase lasts 12.5 us
FINAL_BEFORE_CLOSE_S = 0.5e-6
FINAL_WINDOW_S = 25e-6
LEAST_STEP_V = 1e-3

INTEGRATORS = {"bp": ("v(out_a)", "v(a_p2)"), "lp": ("v(out_b)", "v(b_p1)")}


class MeasurementError(Exception):
    pass


def read_columns(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}")
    if not names or names[0] != "time":
        raise MeasurementError(f"{path} has no header line of vector names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not {len(names)} numbers")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise MeasurementError(f"{path} has too few rows or ragged rows")
    return {name: data[:, index] for index, name in enumerate(names)}


def high_intervals(time, phase):
    threshold = 0.5 * phase.max()
    high = phase > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    intervals = []
    for start in edges[high[edges + 1]]:
        ends = edges[(edges > start) & ~high[edges + 1]]
        if len(ends):
            intervals.append((crossing(time, phase, start, threshold), crossing(time, phase, ends[0], threshold)))
    return intervals


def crossing(time, signal, index, level):
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# Leakage into the OTA input node moves the output by a few uV/us through a long phase,
# more than 0.1% of the step over 50 us. The final value is therefore the straight line
# fitted to the last 25 us of the stretched phase, and its slope is printed as the drift.
def settling(time, out, opened, closed):
    initial = np.interp(opened, time, out)
    end = closed - FINAL_BEFORE_CLOSE_S
    window = (time > end - FINAL_WINDOW_S) & (time < end)
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"the phase at {opened * 1e6:.1f} us has too few points near its end")
    slope, intercept = np.polyfit(time[window] - end, out[window], 1)
    final = intercept + slope * (time - end)
    change = intercept - initial
    if abs(change) < LEAST_STEP_V:
        raise MeasurementError(f"the phase at {opened * 1e6:.1f} us moves the output by only {change * 1e3:.2f} mV")
    inside = (time > opened) & (time < end)
    outside = np.flatnonzero(inside & (np.abs(out - final) > TOLERANCE * abs(change)))
    settled = time[outside[-1] + 1] if len(outside) else opened
    return settled - opened, change, slope


def measure(columns):
    time = columns["time"]
    figures, times = {}, []
    for name, (output, phase) in INTEGRATORS.items():
        if output not in columns or phase not in columns:
            raise MeasurementError(f"the data has no {output} or {phase}")
        stretched = [(a, b) for a, b in high_intervals(time, columns[phase]) if b - a > STRETCHED_S]
        results = [settling(time, columns[output], a, b) for a, b in stretched]
        directions = sorted(np.sign(change) for _, change, _ in results)
        if directions != [-1, 1]:
            raise MeasurementError(f"{name} needs one rising and one falling stretched phase, found {len(results)}")
        for seconds, change, slope in results:
            direction = "rise" if change > 0 else "fall"
            figures[f"{name}_{direction}_us"] = seconds * 1e6
            figures[f"{name}_{direction}_step_mv"] = change * 1e3
            figures[f"{name}_{direction}_drift_mv_per_ms"] = slope
            times.append(seconds * 1e6)
    figures["time_us"] = max(times)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/settling.txt)")
    arguments = parser.parse_args()
    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settling.txt")
    try:
        figures = measure(read_columns(path))
    except MeasurementError as error:
        print(f"settling_time: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
