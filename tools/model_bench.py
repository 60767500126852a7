#!/usr/bin/env python3
"""Q of the real-number model against Q of the transistors at one corner and range."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import sampled_fit  # noqa: E402

PERIOD = 25e-6

# Cycles fitted after the pulse, which is sampled at the end of p1 at 262.5 us. At 1 kHz the
# Q of 40 cycles is within 0.01 dB of that of 120. At 250 Hz, 120 cycles are less than one
# period, where the constant term and the mode can trade against each other and microvolt
# errors of the time step move the pole. There the run keeps the 0.1 us step limit: with 2 us,
# Q moved by -0.19 dB and f0 by -0.3% at tt (0.1 us: within 0.02 dB of the model).
FIT_CYCLES = {0: 40, 1: 120}
STEP_LIMIT = {1: "0.1u"}
PULSE_SAMPLE = 262.5e-6
TAIL_CYCLES = 2


def record_stop(range_sel):
    return PULSE_SAMPLE + (FIT_CYCLES[range_sel] + TAIL_CYCLES) * PERIOD


def transistor_deck(folder, header, netlist, netlist_text, iref=model_params.IREF, range_sel=0):
    """The impulse bench with the cells under test and the rest of the filter from spice/."""
    cells = Path(folder) / "filter_cells.spice"
    cells.write_text(model_params.project_cells(netlist_text))
    impulse = model_params.bench_lines("impulse.sp", {"filter_fixture.spice"})
    fixture = model_params.bench_lines("filter_fixture.spice", {"../spice/rieva.spice"})
    sources = [k for k, line in enumerate(fixture) if line.split()[:3] == ["iref_source", "vdd", "iref"]]
    if len(sources) != 1:
        raise model_params.ModelError(f"the filter fixture holds {len(sources)} iref sources, one expected")
    fixture[sources[0]] = f"iref_source vdd iref {iref:.6g}"
    deck = [impulse[0], f".include {header}", f".include {netlist}", f".include {cells}"] + fixture + impulse[1:]
    runs = [k for k, line in enumerate(deck) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise model_params.ModelError(f"the impulse bench holds {len(runs)} tran lines, one expected")
    words = deck[runs[0]].split()
    if len(words) < 5:
        raise model_params.ModelError(f"the tran line of the impulse bench gives no step limit: {deck[runs[0]]}")
    words[2] = f"{1e3 * record_stop(range_sel):.6g}m"
    words[4] = STEP_LIMIT.get(range_sel, words[4])
    deck[runs[0]] = " ".join(words)
    return deck


def fit(path, range_sel):
    try:
        cycles = sampled_fit.sample_cycles(sampled_fit.read_samples(path))
        return sampled_fit.impulse(cycles, FIT_CYCLES[range_sel])[0]
    except (sampled_fit.FitError, ValueError) as error:
        raise model_params.ModelError(f"pole fit of {path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q of the model against Q of the transistors")
    parser.add_argument("--iref", type=float, default=model_params.IREF,
                        help="bias reference in A for both; a larger one lowers the amplifiers' gain")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, header_text, netlist_text, range_sel = model_params.corner_environment()
        # The switch-charge table of int_lp stays at zero here. It moves the model's Q by less
        # than 0.001 dB, and its block simulation would take half as long as the transistor record.
        parameters, curves, sources = model_params.block_parameters(
            folder, header, netlist, header_text, netlist_text, range_sel, arguments.iref)

        model_cycles = round(record_stop(range_sel) / PERIOD) + 1
        samples = model_params.run_model(folder, "model", parameters,
                                         {"stimulus": "impulse", "cycles": model_cycles, "range_sel": range_sel})
        model = fit(samples, range_sel)

        deck = transistor_deck(folder, header, netlist, netlist_text, arguments.iref, range_sel)
        model_params.run_ngspice(folder, "transistors.sp", deck)
        transistors = fit(str(Path(folder) / "samples.txt"), range_sel)
    except model_params.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"iref_na = {1e9 * arguments.iref:.4g}")
    model_params.print_parameters(parameters, curves, sources)
    for name in ("q_db", "f0_hz", "f0_error_pct", "gain_db"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"transistor_{name} = {transistors[name]:.6g}")
    print(f"f0_diff_pct = {100 * (model['f0_hz'] / transistors['f0_hz'] - 1):.4g}")
    print(f"gain_diff_db = {model['gain_db'] - transistors['gain_db']:.4g}")
    print(f"q_diff_db = {model['q_db'] - transistors['q_db']:.4g}")
    print(f"fit_cycles = {FIT_CYCLES[range_sel]}")
    print(f"transistor_cpu_s = {model_params.CPU_SECONDS['transistors.sp']:.1f}")
    print(f"block_cpu_s = {sum(model_params.CPU_SECONDS.values()) - model_params.CPU_SECONDS['transistors.sp']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
