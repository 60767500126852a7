#!/usr/bin/env python3
"""Charge that int_lp's switches leave on its summing node each cycle, against the level of out_bp."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import sampled_fit  # noqa: E402

ModelError = model_params.ModelError

PERIOD = 25e-6
CLEAR_CYCLES = 4

# out_bp against vcm, walked up and down in steps no larger than the filter's own at
# 1 kHz, so that each level is read once rising and once falling and out_lp stays in its swing
STEP = 0.05
PEAK_STEPS = 3
FIRST_CYCLE = CLEAR_CYCLES + 2

# int_bp drives out_bp in its own range 0 at every range of int_lp: when int_lp's summing
# node is released at the end of p2, int_bp's C2 and bank have just been released as well.
# Each cycle's input and Cc1 plate are set 1 us into p1, well after int_lp's sampling switch
# has opened, because a move of out_bp while it is still closed lands on the summing node.
PROGRAM_DELAY = 1e-6
PROGRAM_EDGE = 2e-6

# ngspice can stop with 'timestep too small' in the start-up from empty capacitors (slow, range 1,
# at 2.77 us). Another print step gives another sequence of steps, so one more try is made with it.
PRINT_STEPS = ("50n", "40n")

# the two readings of one level may differ by this much before the table is refused
SPREAD_MAX_FC = 0.05
LEVEL_MISS_MAX = 0.02
COLUMNS = ["time", "v(out_bp)", "v(out_lp)", "v(xdut.lp_c2l)", "v(p2_out)", "v(vcm)", "v(range_sel)"]


def sequence():
    up = list(range(1, PEAK_STEPS + 1)) + list(range(PEAK_STEPS - 1, -1, -1))
    return [round(STEP * k, 6) for k in up] + [round(-STEP * k, 6) for k in up]


def levels():
    return sorted(set(sequence()))


def top_level(rieva_text, int_bp_text):
    """rieva as rieva_lp_charge: int_bp's Cc1 is driven from the new pin program instead of out_lp,
    and int_bp's bank stays out."""
    found = re.search(r"^\.subckt\s+rieva\s+(.*?)$(.*?)^\.ends\b", rieva_text, re.MULTILINE | re.DOTALL)
    ports = re.search(r"^\.subckt\s+int_bp\s+(.*)$", int_bp_text, re.MULTILINE)
    if not found or not ports:
        raise ModelError("spice/rieva.spice or spice/int_bp.spice holds no subcircuit of that name")
    body = found.group(2).strip().splitlines()
    bands = [k for k, line in enumerate(body) if line.split()[-1:] == ["int_bp"]]
    if len(bands) != 1:
        raise ModelError(f"rieva holds {len(bands)} instances of int_bp, one expected")
    words = body[bands[0]].split()
    pins = ports.group(1).split()
    if len(pins) != len(words) - 2 or "fb" not in pins or "c2l" not in pins:
        raise ModelError("the int_bp instance of rieva does not match the pins of int_bp")
    words[1 + pins.index("fb")] = "program"
    body[bands[0]] = " ".join(words)

    c2l, out = words[1 + pins.index("c2l")], words[1 + pins.index("out")]
    banks = [k for k, line in enumerate(body) if line.split()[1:3] == [c2l, out] and line.split()[-1] == "range_bank"]
    if len(banks) != 1:
        raise ModelError(f"rieva holds {len(banks)} range banks on int_bp, one expected")
    words = body[banks[0]].split()
    words[3] = "vss"
    body[banks[0]] = " ".join(words)
    return [f".subckt rieva_lp_charge {found.group(1).strip()} program"] + body + [".ends rieva_lp_charge"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def sources(parameters, vcm):
    """Input and Cc1 plate of int_bp, opposite around vcm, that step out_bp through the sequence.

    int_bp in p2: (C2A + CD) x(n) = C2A x(n - 1) + (CIN + CC1) a(n), with the input at vcm + a(n)
    and the Cc1 plate at vcm - a(n).
    """
    c2, damping, branches = parameters["C2A"], parameters["CD"], parameters["CIN"] + parameters["CC1"]
    order = [0.0] * FIRST_CYCLE + sequence()
    drive = [(0.0, 0.0)]
    for k in range(1, len(order)):
        start = k * PERIOD + PROGRAM_DELAY
        step = ((c2 + damping) * order[k] - c2 * order[k - 1]) / branches
        drive += [(start, drive[-1][1]), (start + PROGRAM_EDGE, step)]
    stop = len(order) * PERIOD + 0.5 * PERIOD + 0.2e-6
    return (pwl([(time, vcm + value) for time, value in drive]),
            pwl([(time, vcm - value) for time, value in drive]), stop)


def deck(folder, header, netlist, netlist_text, parameters, vcm, print_step=PRINT_STEPS[0]):
    cells = Path(folder) / "lp_charge_cells.spice"
    cells.write_text(model_params.project_cells(netlist_text))
    root = model_params.ROOT
    top = top_level((root / "spice" / "rieva.spice").read_text(), (root / "spice" / "int_bp.spice").read_text())
    fixture = model_params.bench_lines("filter_fixture.spice", {"../spice/rieva.spice"})
    duts = [k for k, line in enumerate(fixture) if line.split()[:1] == ["xdut"]]
    if len(duts) != 1 or fixture[duts[0]].split()[-1] != "rieva":
        raise ModelError("the filter fixture holds no single rieva instance")
    fixture[duts[0]] = " ".join(fixture[duts[0]].split()[:-1] + ["program", "rieva_lp_charge"])
    input_wave, program_wave, stop = sources(parameters, vcm)
    return [
        "rieva int_lp switch charge against the level of out_bp",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
    ] + top + fixture + [
        f"vvin vin_source 0 {input_wave}",
        f"vprogram program 0 {program_wave}",
        ".control",
        "save " + " ".join(COLUMNS[1:]),
        f"tran {print_step} {stop:.6g} 0 2u uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lp_charge.txt " + " ".join(COLUMNS[1:]),
        ".endc",
        ".end",
    ]


def measure(columns, capacitance_c2, capacitance_cc2):
    """Charge of each cycle from the voltage across C2 at the ends of p1, paired with out_bp at the end of p2.

    C2's voltage counts the charge that int_lp took in, whether or not out_lp has settled.
    """
    time, clock = columns["time"], columns["v(p2_out)"]
    middle = 0.5 * (np.min(clock) + np.max(clock))
    falls = sampled_fit.crossings(time, clock, middle, rising=False)
    rises = sampled_fit.crossings(time, clock, middle, rising=True)
    order = np.array(sequence())

    # p2 of cycle k ends at (k + 1) PERIOD, and int_lp has taken its sample when p1 of k + 1 ends
    def edge(edges, at):
        nearest = edges[np.argmin(abs(edges - at))] if len(edges) else np.inf
        if abs(nearest - at) > 1e-6:
            raise ModelError(f"no p2_out edge near {1e6 * at:.1f} us")
        return nearest - sampled_fit.LEAD

    def read(at, name):
        return float(np.interp(at, time, columns[name]))

    sampled, charge = [], []
    for end in (FIRST_CYCLE + np.arange(len(order)) + 1) * PERIOD:
        fall, before, after = edge(falls, end), edge(rises, end - 0.5 * PERIOD), edge(rises, end + 0.5 * PERIOD)
        across = [read(at, "v(xdut.lp_c2l)") - read(at, "v(out_lp)") for at in (before, after)]
        sampled.append(read(fall, "v(out_bp)") - read(fall, "v(vcm)"))
        charge.append(-capacitance_c2 * (across[1] - across[0]))
    sampled, charge = np.array(sampled), np.array(charge)

    miss = np.max(abs(sampled - order))
    if not miss <= LEVEL_MISS_MAX:
        raise ModelError(f"out_bp missed its level by {1e3 * miss:.1f} mV, {1e3 * LEVEL_MISS_MAX:g} mV allowed")

    # a swapped sign or a lost cycle leaves far more than switch charge
    slope = np.polyfit(sampled, charge, 1)[0] / capacitance_cc2
    if not abs(slope - 1) < 0.05:
        raise ModelError(f"int_lp takes in {slope:.4g} times Cc2 of out_bp, about 1 expected")
    charge -= capacitance_cc2 * sampled

    table = []
    for level in levels():
        picked = order == level
        spread = np.ptp(charge[picked])
        if not 1e15 * spread <= SPREAD_MAX_FC:
            raise ModelError(f"two readings at {level:+.3f} V differ by {1e15 * spread:.3g} fC, "
                             f"{SPREAD_MAX_FC} fC allowed")
        table.append((float(np.mean(sampled[picked])), float(np.mean(charge[picked])), float(spread)))
    return table


def table_text(table):
    return " ".join(f"{level:.5f} {1e15 * charge:.5f}" for level, charge, _ in table)


def print_table(table):
    """The charge at the middle and ends of the swing, and the worst spread of two readings."""
    charge = {round(level, 2): value for level, value, _ in table}
    for level in (min(charge), 0.0, max(charge)):
        name = f"{'m' if level < 0 else 'p'}{round(1e3 * abs(level)):03d}mv"
        print(f"lp_charge_{name}_fc = {1e15 * charge[level]:.5g}")
    print(f"lp_charge_spread_fc = {1e15 * max(spread for _, _, spread in table):.3g}")
    print(f"lp_charge_cpu_s = {model_params.CPU_SECONDS.get('lp_charge.sp', 0.0):.1f}")


def switch_charge(folder, header, netlist, netlist_text, parameters, vcm, range_sel):
    for attempt, print_step in enumerate(PRINT_STEPS):
        lines = deck(folder, header, netlist, netlist_text, parameters, vcm, print_step)
        try:
            model_params.run_ngspice(folder, "lp_charge.sp", lines)
            break
        except ModelError:
            notes = Path(folder) / "lp_charge.err"
            stalled = notes.exists() and "timestep too small" in notes.read_text().lower()
            if not stalled or attempt == len(PRINT_STEPS) - 1:
                raise
    try:
        columns = sampled_fit.read_samples(str(Path(folder) / "lp_charge.txt"), COLUMNS)
    except sampled_fit.FitError as error:
        raise ModelError(f"switch charge: {error}")
    c2 = parameters["C2B"] + (parameters["BANK_B"] if range_sel else 0.0)
    return measure(columns, c2, parameters["CC2"])


def main():
    try:
        folder, header, netlist, header_text, netlist_text, range_sel = model_params.corner_environment()
        vcm = model_params.header_param(header_text, "vcm")
        parameters, _ = model_params.capacitor_parameters(netlist_text, header_text, range_sel)
        table = switch_charge(folder, header, netlist, netlist_text, parameters, vcm, range_sel)
    except ModelError as error:
        print(f"lp_switch_charge: {error}", file=sys.stderr)
        return 1
    print(f"lp_charge_table: {table_text(table)}")
    print_table(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
