#!/usr/bin/env python3
"""Settling time of each integrator in its stretched integration phase."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_estimate  # noqa: E402

TOLERANCE = 1e-3           # 0.1 % of the change in the phase
STRETCHED_S = 40e-6        # a normal phase lasts 12.5 us
FINAL_BEFORE_CLOSE_S = 0.5e-6
FINAL_WINDOW_S = 25e-6
LEAST_STEP_V = 1e-3
HELD_TOLERANCE_V = 0.15e-3  # 0.1 % of the 150 mV that the held int_lp carries
HELD_BEFORE_S = 0.5e-6
STIMULUS_V = 0.15          # the input step, and the held level's distance from vcm
HELD_LEVEL_TOLERANCE_V = 5e-3
STEP_TOLERANCE = 0.1

# each integrator is stepped up in one copy and down in another, each in its own stretched phase
INTEGRATORS = {"bp": (("v(out_a)", "v(a_p2)"), ("v(out_d)", "v(d_p2)")),
               "lp": (("v(out_b)", "v(b_p1)"), ("v(out_f)", "v(f_p1)"))}
# int_bp is extracted in copies a and d, so its amplifier is probed in the schematic copies c and e
AMPLIFIERS = {"bp": (("xband_c", "v(c_p2)"), ("xband_e", "v(e_p2)")),
              "lp": (("xlow_b.xamp", "v(b_p1)"), ("xlow_f.xamp", "v(f_p1)"))}
SCHEMATIC_COPY = {"bp_schematic": (("v(out_c)", "v(c_p2)"), ("v(out_e)", "v(e_p2)"))}
# out_lp of the held int_lp that drives Cc1 of int_bp in copies a and d
HELD_OUTPUTS = (("v(a_fb)", "v(a_p2)"), ("v(d_fb)", "v(d_p2)"))
CASCODES = ("xcas_p", "xcas_m", "xncas_p", "xncas_m")
# copies of int_bp under test: output, phase, held int_lp on Cc1, direction of the step, and
# whose capacitors set it. A copy stepped up has its held int_lp 150 mV below vcm.
STIMULI = {"bp": {"a": ("v(out_a)", "v(a_p2)", "v(a_fb)", 1, "netlist"),
                  "d": ("v(out_d)", "v(d_p2)", "v(d_fb)", -1, "netlist")},
           "bp_schematic": {"c": ("v(out_c)", "v(c_p2)", "v(c_fb)", 1, "schematic"),
                            "e": ("v(out_e)", "v(e_p2)", "v(e_fb)", -1, "schematic")}}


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
    slope, intercept, end = final_line(time, out, closed)
    final = intercept + slope * (time - end)
    change = intercept - initial
    if abs(change) < LEAST_STEP_V:
        raise MeasurementError(f"the phase at {opened * 1e6:.1f} us moves the output by only {change * 1e3:.2f} mV")
    inside = (time > opened) & (time < end)
    outside = np.flatnonzero(inside & (np.abs(out - final) > TOLERANCE * abs(change)))
    settled = time[outside[-1] + 1] if len(outside) else opened
    return settled - opened, change, slope


def stretched_phases(columns, phase):
    time = columns["time"]
    return [(a, b) for a, b in high_intervals(time, columns[phase]) if b - a > STRETCHED_S]


def stretched_phase(columns, phase):
    """The one stretched phase of a copy."""
    if phase not in columns:
        raise MeasurementError(f"the data has no {phase}")
    windows = stretched_phases(columns, phase)
    if len(windows) != 1:
        raise MeasurementError(f"{phase} has {len(windows)} stretched phases, one expected")
    return windows[0]


def cascode_column(cascodes, amplifier, device):
    matches = [name for name in cascodes if f".{amplifier}.{device}." in name and name.endswith("[ids]")]
    if len(matches) != 1:
        raise MeasurementError(f"the cascode data has {len(matches)} columns for {amplifier}.{device}")
    return cascodes[matches[0]]


def least_cascode_currents(columns, cascodes, names=tuple(INTEGRATORS)):
    """Least drain current of each cascode while its integrator settles a stretched phase."""
    figures = {}
    for name in names:
        least = {device: [] for device in CASCODES}
        for amplifier, phase in AMPLIFIERS[name]:
            opened, closed = stretched_phase(columns, phase)
            inside = (cascodes["time"] >= opened) & (cascodes["time"] <= closed)
            if np.count_nonzero(inside) < 10:
                raise MeasurementError(f"the cascode data has too few points in the stretched phase of {amplifier}")
            for device in CASCODES:
                least[device].append(np.abs(cascode_column(cascodes, amplifier, device)[inside]).min() * 1e9)
        for device in CASCODES:
            figures[f"{name}_{device}_min_na"] = min(least[device])
        figures[f"{name}_cascode_min_na"] = min(figures[f"{name}_{device}_min_na"] for device in CASCODES)
    figures["cascode_min_na"] = min(figures[f"{name}_cascode_min_na"] for name in names)
    return figures


def final_line(time, out, closed):
    """Straight line fitted to the last FINAL_WINDOW_S of a stretched phase, and where it ends."""
    end = closed - FINAL_BEFORE_CLOSE_S
    window = (time > end - FINAL_WINDOW_S) & (time < end)
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"the phase that closes at {closed * 1e6:.1f} us has too few points near its end")
    slope, intercept = np.polyfit(time[window] - end, out[window], 1)
    return slope, intercept, end


def held_output(time, out, opened, closed):
    """Dip of a held int_lp output when Cc1 connects, and the time until it stays within 0.15 mV."""
    before = np.interp(opened - HELD_BEFORE_S, time, out)
    slope, intercept, end = final_line(time, out, closed)
    inside = (time > opened) & (time < end)
    deviation = out[inside] - before
    dip = deviation[np.argmax(np.abs(deviation))]
    final = intercept + slope * (time[inside] - end)
    away = np.flatnonzero(np.abs(out[inside] - final) > HELD_TOLERANCE_V)
    recovered = time[inside][away[-1] + 1] if len(away) else opened
    return dip, recovered - opened


def held_figures(columns):
    figures = {}
    for index, (output, phase) in enumerate(HELD_OUTPUTS):
        if output not in columns:
            raise MeasurementError(f"the data has no {output}")
        opened, closed = stretched_phase(columns, phase)
        dip, recovery = held_output(columns["time"], columns[output], opened, closed)
        direction = "rise" if index == 0 else "fall"
        figures[f"held_{direction}_level_v"] = np.interp(opened - HELD_BEFORE_S, columns["time"], columns[output])
        figures[f"held_{direction}_dip_mv"] = dip * 1e3
        figures[f"held_{direction}_recovery_us"] = recovery * 1e6
    figures["held_dip_mv"] = max(abs(figures["held_rise_dip_mv"]), abs(figures["held_fall_dip_mv"]))
    figures["held_recovery_us"] = max(figures["held_rise_recovery_us"], figures["held_fall_recovery_us"])
    return figures


def deck_parameter(deck_text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", deck_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"the deck sets no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasurementError(f"{name} {match.group(1)!r} in the deck is not a number")


def deck_netlist(deck_path, deck_text):
    """The included netlist that holds int_bp, as signoff writes it beside the deck."""
    folder = os.path.dirname(os.path.abspath(deck_path))
    for included in re.findall(r"^\.include\s+(\S+)", deck_text, re.MULTILINE | re.IGNORECASE):
        path = os.path.join(folder, included.strip("'\""))
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError:
            continue
        if "int_bp" in noise_estimate.read_subcircuits(text, path):
            return text
    raise MeasurementError(f"{deck_path} includes no netlist that holds int_bp")


def step_per_volt(netlist_text, corner, range_sel):
    """(Cin + Cc1) over the capacitance that int_bp's output charges in p2: C2A, at range_sel 1 its
    bank, and Cd, whose plate follows the output in the same phase."""
    capacitors, _ = noise_estimate.filter_capacitors(netlist_text, corner)
    integrator, plates = noise_estimate.INTEGRATORS["bp"], noise_estimate.PLATES
    out, c2l, bank = integrator["out"], integrator["c2l"], integrator["bank"]
    summing = [f"{integrator['instance']}_sum", c2l] + ([bank] if range_sel else [])
    nodes = list(dict.fromkeys(summing + [out, bank, plates["in"], plates["damp"], plates["loop"]]))
    matrix = noise_estimate.capacitance_matrix(capacitors, nodes)
    index = {node: i for i, node in enumerate(nodes)}

    def coupling(group, other):
        return -sum(matrix[index[node], index[other]] for node in group)

    branches = coupling(summing, plates["in"]) + coupling(summing, plates["loop"])
    damping = coupling(summing, plates["damp"])
    integrating = coupling([c2l], out) + (coupling([bank], out) if range_sel else 0.0) + damping
    if not branches > 0 or not damping > 0 or not integrating > 0:
        raise MeasurementError("the netlist has no Cin, Cc1, Cd or C2 on int_bp's summing node")
    return branches / integrating


def stimulus(deck_path):
    """vcm and the expected int_bp step for each source of capacitors, from the deck signoff wrote."""
    try:
        with open(deck_path) as handle:
            deck_text = handle.read()
    except OSError as error:
        raise MeasurementError(f"can't read {deck_path}: {error.strerror}")
    try:
        corner = noise_estimate.capacitor_corner(deck_text)
        range_sel = noise_estimate.range_setting(deck_text)
        netlist = deck_netlist(deck_path, deck_text)
        steps = {"netlist": STIMULUS_V * step_per_volt(netlist, corner, range_sel),
                 "schematic": STIMULUS_V * step_per_volt("", corner, range_sel)}
    except noise_estimate.EstimateError as error:
        raise MeasurementError(str(error))
    return deck_parameter(deck_text, "vcm"), steps


def check_stimulus(columns, name, vcm, steps):
    """Refuse a copy whose held int_lp or int_bp step is not what its capacitors make."""
    time = columns["time"]
    for copy, (output, phase, held, direction, source) in STIMULI[name].items():
        for column in (output, held):
            if column not in columns:
                raise MeasurementError(f"the data has no {column}")
        opened, closed = stretched_phase(columns, phase)
        level = np.interp(opened - HELD_BEFORE_S, time, columns[held])
        intended = vcm - direction * STIMULUS_V
        if abs(level - intended) > HELD_LEVEL_TOLERANCE_V:
            raise MeasurementError(f"the held int_lp of copy {copy} is at {level:.4f} V before the stretched "
                                   f"phase, {intended:.4f} V intended")
        change = settling(time, columns[output], opened, closed)[1]
        expected = direction * steps[source]
        if abs(change - expected) > STEP_TOLERANCE * abs(expected):
            raise MeasurementError(f"int_bp of copy {copy} steps by {change * 1e3:.2f} mV, "
                                   f"{expected * 1e3:.2f} mV expected from the capacitors of the {source}")


def measure(columns, names=tuple(INTEGRATORS), table=INTEGRATORS):
    time = columns["time"]
    figures, times = {}, []
    for name in names:
        results = []
        for output, phase in table[name]:
            if output not in columns:
                raise MeasurementError(f"the data has no {output}")
            results.append(settling(time, columns[output], *stretched_phase(columns, phase)))
        directions = sorted(np.sign(change) for _, change, _ in results)
        if directions != [-1, 1]:
            raise MeasurementError(f"{name} needs one rising and one falling stretched phase")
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
    parser.add_argument("--cascodes", help="wrdata file of cascode currents (default: $SIGNOFF_DIR/cascodes.txt)")
    parser.add_argument("--deck", help="deck of the run, with its header and netlist (default: $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--only", choices=sorted(INTEGRATORS), help="measure one integrator alone")
    # an extracted core has no named devices, so its bench saves no cascode currents
    parser.add_argument("--no-cascodes", action="store_true", help="read no cascode currents")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments.data or os.path.join(folder, "settling.txt")
    cascode_path = arguments.cascodes or os.path.join(folder, "cascodes.txt")
    deck_path = arguments.deck or os.path.join(folder, "run.sp")
    try:
        names = [arguments.only] if arguments.only else list(INTEGRATORS)
        columns = read_columns(path)
        figures = measure(columns, names)
        if "bp" in names:
            vcm, steps = stimulus(deck_path)
            check_stimulus(columns, "bp", vcm, steps)
            figures["bp_expected_step_mv"] = steps["netlist"] * 1e3
            figures.update(held_figures(columns))
        if not arguments.only:
            check_stimulus(columns, "bp_schematic", vcm, steps)
            schematic = measure(columns, list(SCHEMATIC_COPY), SCHEMATIC_COPY)
            schematic["bp_schematic_us"] = schematic.pop("time_us")
            figures.update(schematic)
            figures["bp_schematic_expected_step_mv"] = steps["schematic"] * 1e3
        if not arguments.no_cascodes:
            figures.update(least_cascode_currents(columns, read_columns(cascode_path), names))
    except MeasurementError as error:
        print(f"settling_time: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
