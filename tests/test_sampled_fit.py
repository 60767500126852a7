import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sampled_fit  # noqa: E402

PERIOD = 25e-6
VDD = 1.2
VCM = 0.65
HOLD_ERROR = 3e-3
DC = 0.8e-3
PULSE = 0.15
PULSE_CYCLE = 20

# ideal loop, H(z) = kin (1 - z^-1) / ((1 + kd) - (2 + kd - k^2) z^-1 + z^-2)
IDEAL = {0: {"f0": 1000.50, "q": 5.0444, "gain_db": 0.0268},
         1: {"f0": 251.348, "q": 5.0102, "gain_db": 0.0017}}


def ideal_response(x, range_sel):
    scale = 4 if range_sel else 1
    kd = kin = 1 / 31.6 / scale
    k = 5 / 31.6 / scale
    y = np.zeros(len(x))
    for n in range(len(x)):
        previous = y[n - 1] if n >= 1 else 0.0
        before = y[n - 2] if n >= 2 else 0.0
        x_previous = x[n - 1] if n >= 1 else 0.0
        y[n] = ((2 + kd - k * k) * previous - before + kin * (x[n] - x_previous)) / (1 + kd)
    return y


def waveform(states, inputs, range_sel=0, ripple=20e-6, vin_lead=7.5e-6, seed=1):
    """out_bp settles to states[n] in p2 of cycle n and holds it with an error in p1."""
    rng = np.random.default_rng(seed)
    # phase times within a cycle: p1 0 to 12 us, p2 12.5 to 24.5 us
    offsets = np.array([0, 0.05, 0.3, 1, 3, 11.9, 12.49, 12.5, 12.51, 12.6, 13, 14, 16,
                        19, 23, 24.3, 24.49, 24.5, 24.51, 24.9]) * 1e-6
    count = len(states)
    time = (np.arange(count)[:, None] * PERIOD + offsets[None, :]).ravel()
    cycle = np.repeat(np.arange(count), len(offsets))
    phase = np.tile(offsets, count)

    in_p2 = (phase >= 12.5e-6) & (phase < 24.5e-6)
    p2_out = np.where((phase > 12.5e-6) & (phase <= 24.5e-6), VDD, 0.0)

    held = np.concatenate([[0.0], states[:-1]])[cycle]
    settling = np.exp(-(phase - 12.5e-6) / 1e-6)
    out = np.where(in_p2, states[cycle] + (held + HOLD_ERROR - states[cycle]) * settling,
                   held + HOLD_ERROR)
    out[phase >= 24.5e-6] = states[cycle][phase >= 24.5e-6]
    out = VCM + DC + out + ripple * rng.standard_normal(len(time))

    # vin holds inputs[n] from vin_lead before the rising edge of p2 in cycle n
    vin_cycle = np.floor((time - 12.5e-6 + vin_lead) / PERIOD).astype(int)
    vin = VCM + np.where(vin_cycle >= 0, np.asarray(inputs)[np.clip(vin_cycle, 0, count - 1)], 0.0)

    return {
        "time": time,
        "v(out_bp)": out,
        "v(p2_out)": p2_out,
        "v(vin)": vin,
        "v(vcm)": np.full(len(time), VCM),
        "v(range_sel)": np.full(len(time), VDD * range_sel),
    }


def impulse_case(range_sel=0, cycles=PULSE_CYCLE + 210, pulse=PULSE, ripple=20e-6, vin_lead=7.5e-6):
    inputs = np.zeros(cycles)
    inputs[PULSE_CYCLE] = pulse
    return waveform(ideal_response(inputs, range_sel), inputs, range_sel, ripple, vin_lead)


def offset_case(cycles=120, start=0.02):
    states = np.zeros(cycles)
    scale = 1 / 31.6
    k = 5 * scale
    v1, v2 = start, -start / 2
    for n in range(cycles):
        v1 = (v1 - k * v2) / (1 + scale)
        v2 = v2 + k * v1
        states[n] = v1
    return waveform(states, np.zeros(cycles))


def write(path, columns, order=None):
    names = order or list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16s}" for name in names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def run(tmp_path, mode, columns, capsys, extra=()):
    path = write(tmp_path / "samples.txt", columns)
    code = sampled_fit.main([mode, "--data", str(path), *extra])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_ideal_filter_1khz(tmp_path, capsys):
    code, figures, _ = run(tmp_path, "impulse", impulse_case(), capsys)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(IDEAL[0]["f0"], rel=1e-3)
    assert figures["q"] == pytest.approx(IDEAL[0]["q"], rel=1e-2)
    assert figures["gain_db"] == pytest.approx(IDEAL[0]["gain_db"], abs=0.05)
    assert figures["f0_error_pct"] == pytest.approx(0.05, abs=0.1)
    assert figures["fs_hz"] == pytest.approx(40e3, rel=1e-6)
    assert figures["samples"] == 200
    assert figures["fit_residual_pct"] < 1


def test_ideal_filter_250hz(tmp_path, capsys):
    code, figures, _ = run(tmp_path, "impulse", impulse_case(range_sel=1, ripple=5e-6), capsys)
    assert code == 0
    assert figures["range_sel"] == 1
    assert figures["f0_hz"] == pytest.approx(IDEAL[1]["f0"], rel=2e-3)
    assert figures["q"] == pytest.approx(IDEAL[1]["q"], rel=2e-2)
    assert figures["gain_db"] == pytest.approx(IDEAL[1]["gain_db"], abs=0.1)
    assert figures["f0_error_pct"] == pytest.approx(0.54, abs=0.2)


@pytest.mark.parametrize("range_sel", [0, 1])
def test_loop_still_ringing_from_clear(tmp_path, capsys, range_sel):
    # a 12 mV input sample six cycles before the pulse leaves the loop ringing when
    # the pulse arrives, as the release of clear does in the circuit
    cycles = PULSE_CYCLE + 210
    inputs = np.zeros(cycles)
    inputs[PULSE_CYCLE - 6] = 12e-3
    inputs[PULSE_CYCLE] = PULSE
    columns = waveform(ideal_response(inputs, range_sel), inputs, range_sel, ripple=5e-6)
    code, figures, _ = run(tmp_path, "impulse", columns, capsys)
    assert code == 0
    assert figures["free_mv"] > 0.05
    assert figures["gain_db"] == pytest.approx(IDEAL[range_sel]["gain_db"], abs=0.05)
    assert figures["q"] == pytest.approx(IDEAL[range_sel]["q"], rel=1e-2)


def test_pulse_too_early_for_the_free_response(tmp_path, capsys):
    inputs = np.zeros(230)
    inputs[3] = PULSE
    columns = waveform(ideal_response(inputs, 0), inputs)
    code, figures, message = run(tmp_path, "impulse", columns, capsys)
    assert code != 0 and not figures and "before the pulse" in message


def test_negative_pulse(tmp_path, capsys):
    code, figures, _ = run(tmp_path, "impulse", impulse_case(pulse=-PULSE), capsys)
    assert code == 0
    assert figures["q"] == pytest.approx(IDEAL[0]["q"], rel=1e-2)
    assert figures["gain_db"] == pytest.approx(IDEAL[0]["gain_db"], abs=0.05)


def test_double_amplitude(tmp_path, capsys):
    columns = impulse_case()
    columns["v(out_bp)"] = VCM + 2 * (columns["v(out_bp)"] - VCM)
    code, figures, _ = run(tmp_path, "impulse", columns, capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(6.05, abs=0.05)
    assert figures["q"] == pytest.approx(IDEAL[0]["q"], rel=1e-2)


def test_double_time(tmp_path, capsys):
    columns = impulse_case()
    columns["time"] = 2 * columns["time"]
    code, figures, _ = run(tmp_path, "impulse", columns, capsys)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(IDEAL[0]["f0"] / 2, rel=1e-3)
    assert figures["f0_error_pct"] < -49


def test_repeated_time_point_is_dropped_and_falling_time_refused(tmp_path, capsys):
    columns = impulse_case()
    repeated = {name: np.insert(values, 1000, values[1000]) for name, values in columns.items()}
    code, figures, _ = run(tmp_path, "impulse", repeated, capsys)
    assert code == 0
    assert figures["q"] == pytest.approx(IDEAL[0]["q"], rel=1e-2)
    falling = {name: values.copy() for name, values in columns.items()}
    falling["time"][1000] = falling["time"][998]
    code, figures, error = run(tmp_path, "impulse", falling, capsys)
    assert code != 0 and not figures and "does not increase" in error


def test_swapped_sign_refused(tmp_path, capsys):
    columns = impulse_case()
    columns["v(vin)"] = 2 * VCM - columns["v(vin)"]
    code, figures, error = run(tmp_path, "impulse", columns, capsys)
    assert code != 0 and not figures
    assert "inverted" in error


def test_wrong_edge_refused(tmp_path, capsys):
    # vin changes just after p2 rises, so samples taken at the end of p1 see the
    # pulse a cycle before out_bp responds
    columns = impulse_case(vin_lead=24.5e-6)
    code, figures, _ = run(tmp_path, "impulse", columns, capsys)
    assert code == 0
    assert figures["q"] == pytest.approx(IDEAL[0]["q"], rel=1e-2)

    columns["v(p2_out)"] = VDD - columns["v(p2_out)"]
    code, figures, error = run(tmp_path, "impulse", columns, capsys)
    assert code != 0 and not figures
    assert "edge" in error


def test_wrong_edge_moves_offset(tmp_path, capsys):
    code, right, _ = run(tmp_path, "offset", offset_case(), capsys)
    assert code == 0
    assert right["out_mv"] == pytest.approx(1e3 * DC, abs=0.02)
    assert right["modes"] == 1
    assert right["hold_error_mv"] == pytest.approx(1e3 * HOLD_ERROR, abs=0.02)

    columns = offset_case()
    columns["v(p2_out)"] = VDD - columns["v(p2_out)"]
    code, wrong, _ = run(tmp_path, "offset", columns, capsys)
    assert code == 0
    assert wrong["out_mv"] == pytest.approx(1e3 * (DC + HOLD_ERROR), abs=0.05)


def test_settled_offset_fits_dc_alone(tmp_path, capsys):
    code, figures, _ = run(tmp_path, "offset", offset_case(start=0.0), capsys)
    assert code == 0
    assert figures["modes"] == 0
    assert figures["out_mv"] == pytest.approx(1e3 * DC, abs=0.02)


def test_offset_too_few_cycles(tmp_path, capsys):
    code, figures, error = run(tmp_path, "offset", offset_case(cycles=14), capsys)
    assert code != 0 and not figures
    assert "16 needed" in error


@pytest.mark.parametrize("order", ["before", "after"])
def test_second_input_sample_refused(tmp_path, capsys, order):
    inputs = np.zeros(PULSE_CYCLE + 210)
    inputs[PULSE_CYCLE] = PULSE
    inputs[PULSE_CYCLE + (-5 if order == "before" else 5)] = 0.3 * PULSE
    columns = waveform(ideal_response(inputs, 0), inputs)
    code, figures, error = run(tmp_path, "impulse", columns, capsys)
    assert code != 0 and not figures
    assert "2 input samples" in error


def test_no_pulse(tmp_path, capsys):
    code, figures, error = run(tmp_path, "impulse", impulse_case(pulse=0.0), capsys)
    assert code != 0 and not figures
    assert "no input pulse" in error


def test_too_few_cycles(tmp_path, capsys):
    code, figures, error = run(tmp_path, "impulse", impulse_case(cycles=PULSE_CYCLE + 150), capsys)
    assert code != 0 and not figures
    assert "200 needed" in error


def test_missing_column(tmp_path, capsys):
    columns = impulse_case()
    del columns["v(vcm)"]
    code, figures, error = run(tmp_path, "impulse", columns, capsys)
    assert code != 0 and not figures
    assert "v(vcm)" in error


def test_garbled_line(tmp_path, capsys):
    path = write(tmp_path / "samples.txt", impulse_case())
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + "x" + lines[500][31:]
    path.write_text("\n".join(lines) + "\n")
    assert sampled_fit.main(["impulse", "--data", str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "line 501" in captured.err


def test_missing_file(tmp_path, capsys):
    assert sampled_fit.main(["impulse", "--data", str(tmp_path / "absent.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "cannot read" in captured.err


def test_column_order_and_plot(tmp_path, capsys):
    columns = impulse_case()
    order = ["time", "v(range_sel)", "v(vcm)", "v(vin)", "v(p2_out)", "v(out_bp)"]
    path = write(tmp_path / "samples.txt", columns, order)
    image = tmp_path / "impulse.png"
    assert sampled_fit.main(["impulse", "--data", str(path), "--plot", str(image)]) == 0
    assert "q = 5.0" in capsys.readouterr().out
    assert image.stat().st_size > 10000


def test_post_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "samples.txt", impulse_case())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "tools/sampled_fit.py", "impulse"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert {"q_db", "f0_error_pct", "gain_db"} <= set(names)
