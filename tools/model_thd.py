#!/usr/bin/env python3
"""THD of out_bp from the real-number model at 300 mVpp and f0, at one corner and range."""
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coherent_dft  # noqa: E402
import lp_switch_charge  # noqa: E402
import model_params  # noqa: E402
import sampled_fit  # noqa: E402
import swing  # noqa: E402

ModelError = model_params.ModelError

CLOCK_HZ = 40e3
Q = 5.0
CLEAR_CYCLES = 4
OUT_MVPP = 300.0
AMPLITUDE_TOLERANCE_PCT = 1.0

# Sixteen time constants of the pole pair (Q / pi f0, 64 cycles at 1 kHz and 255 at 250 Hz)
# leave 1e-7 of the start-up transient, which leaks below -160 dBc into the harmonic bins. The
# model's own harmonics lie between -85 and -115 dBc at 300 mVpp and fall with the amplitude.
TIME_CONSTANTS = 16
SETTLE_MAX_PCT = 0.001

# The transistor record at tt, 300 mVpp and f0: make swing on the circuit of commit 31fa10a, with
# int_bp from its schematic, fitted with the start-up of the pole pair (build/swing, tt).
TRANSISTOR_RECORD_THD_DBC = {0: -86.4, 1: -86.8}
RECORD_CORNER = "tt"


def run_cycles(range_sel):
    f0 = sampled_fit.F_NOMINAL[range_sel]
    settling = math.ceil(TIME_CONSTANTS * Q * CLOCK_HZ / (math.pi * f0))
    return CLEAR_CYCLES + settling + swing.RECORD + swing.SHIFT


def whole_periods(fs, f0, samples):
    periods = samples * f0 / fs
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ModelError(f"{samples} samples at {fs:.6g} Hz hold {periods:.4f} periods of {f0:g} Hz, "
                         "not a whole number")
    return int(round(periods))


def read_record(path):
    """Columns of a model run, refused when rows were merged for sharing a time stamp."""
    columns = sampled_fit.read_samples(path)
    try:
        with open(path) as handle:
            written = sum(1 for line in handle if line.strip()) - 1
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")

    # read_samples keeps the later of two rows with one time stamp. The testbench writes its
    # rows 1 ns either side of each clock edge, so a merge moves the edges by half a phase.
    merged = written - len(columns["time"])
    if merged:
        raise ModelError(f"{path}: {merged} of {written} rows share a time stamp with the next, "
                         "so the clock edges cannot be placed; the testbench must print time with more digits")
    return columns


def measure(folder, name, parameters, range_sel, amplitude):
    """Swing figures of one sine run of the model, refused unless settled and coherent."""
    f0 = sampled_fit.F_NOMINAL[range_sel]
    cycles = run_cycles(range_sel)
    plusargs = {"stimulus": "sine", "amplitude": f"{amplitude:.9g}", "frequency": f"{f0:g}",
                "cycles": cycles, "range_sel": range_sel}
    path = model_params.run_model(Path(folder).resolve(), name, parameters, plusargs)
    try:
        samples = sampled_fit.sample_cycles(read_record(path))
        if samples["range_sel"] != range_sel:
            raise ModelError(f"{name}: the record shows range_sel {samples['range_sel']}, {range_sel} was set")
        if len(samples["out"]) < cycles - CLEAR_CYCLES:
            raise ModelError(f"{name}: {len(samples['out'])} samples of out_bp in a run of {cycles} cycles")
        whole_periods(samples["fs"], f0, swing.RECORD)
        figures = swing.swing(samples)
    except (sampled_fit.FitError, coherent_dft.RecordError) as error:
        raise ModelError(f"{name}: {error}")

    if not abs(figures["settle_pct"]) <= SETTLE_MAX_PCT:
        raise ModelError(f"{name}: the amplitude at f0 still moves by {figures['settle_pct']:.3g}% over "
                         f"{swing.SHIFT} cycles, {SETTLE_MAX_PCT}% allowed")
    return figures


def thd(folder, parameters, range_sel, out_mvpp=OUT_MVPP, name="sine"):
    """Swing figures at out_mvpp: a first run at unity gain measures the gain, a second is rescaled."""
    first_amplitude = out_mvpp / 2e3
    first = measure(folder, f"{name}_gain", parameters, range_sel, first_amplitude)
    if not first["out_mvpp"] > 0:
        raise ModelError(f"{name}_gain: no output at f0")
    amplitude = first_amplitude * out_mvpp / first["out_mvpp"]
    figures = measure(folder, name, parameters, range_sel, amplitude)

    error_pct = 100 * (figures["out_mvpp"] / out_mvpp - 1)
    if not abs(error_pct) <= AMPLITUDE_TOLERANCE_PCT:
        raise ModelError(f"{name}: out_bp is {figures['out_mvpp']:.2f} mVpp after rescaling, "
                         f"{out_mvpp:g} mVpp within {AMPLITUDE_TOLERANCE_PCT}% wanted")
    figures["amplitude_error_pct"] = error_pct
    figures["vin_amplitude_mv"] = 1e3 * amplitude
    return figures


def write_record(path, parameters, curves, range_sel, figures):
    record = {
        "generator": "tools/model_thd.py",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "range_sel": range_sel,
        "parameters": parameters,
        "ota_gain_db": {side: curves[side]["gain_at_vcm_db"] for side in ("bp", "lp")},
        "figures": {key: float(value) for key, value in figures.items()},
    }
    try:
        Path(path).write_text(json.dumps(record, indent=1) + "\n")
    except OSError as error:
        raise ModelError(f"cannot write {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the real-number model at 300 mVpp and f0")
    parser.add_argument("--switch-charge", action="store_true",
                        help="take int_lp's switch charge from its block simulation (make model_charge); "
                             "without it the charge table stays at zero")
    arguments = parser.parse_args(argv)
    charge = None
    try:
        folder, header, netlist, header_text, netlist_text, range_sel = model_params.corner_environment()
        record = Path(folder) / "model_params.json"
        if record.exists():
            record.unlink()
        parameters, curves, sources = model_params.block_parameters(
            folder, header, netlist, header_text, netlist_text, range_sel)
        if arguments.switch_charge:
            charge = lp_switch_charge.switch_charge(folder, header, netlist, netlist_text, parameters,
                                                    model_params.header_param(header_text, "vcm"), range_sel)
            parameters["LP_CHARGE_TABLE"] = lp_switch_charge.table_text(charge)
        figures = thd(folder, parameters, range_sel)
        write_record(record, parameters, curves, range_sel, figures)
    except ModelError as error:
        print(f"model_thd: {error}", file=sys.stderr)
        return 1

    for name in ("thd_dbc", "hd2_dbc", "hd3_dbc", "out_mvpp", "in_mvpp", "gain_db", "settle_pct",
                 "amplitude_error_pct"):
        print(f"{name} = {figures[name]:.6g}")
    for side in ("bp", "lp"):
        print(f"model_{side}_ota_gain_db = {curves[side]['gain_at_vcm_db']:.5g}")
        print(f"model_{side}_ota_gain_swing_db = {curves[side]['swing_gain_db']:.5g}")
    print(f"switch_charge = {int(charge is not None)}")
    if charge is not None:
        lp_switch_charge.print_table(charge)
    if os.environ.get("SIGNOFF_CORNER") == RECORD_CORNER:
        record_thd = TRANSISTOR_RECORD_THD_DBC[range_sel]
        print(f"transistor_record_thd_dbc = {record_thd:.4g}")
        print(f"thd_minus_record_db = {figures['thd_dbc'] - record_thd:.4g}")
    print(f"block_cpu_s = {sum(model_params.CPU_SECONDS.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
