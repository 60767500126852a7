import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "range_change"
CONFIG = ROOT / "signoff" / "rieva.toml"
sys.path.insert(0, str(ROOT / "tools"))
import range_change  # noqa: E402

PERIOD = 25e-6
VDD = 1.2
VCM = 0.65
DC = 0.8e-3
DC_LP = -0.5e-3
EDGE = 10e-9

# the bench's timing, in clock periods
REQUEST = 20.2
CLEAR = (23, 27)
MOVE = 23.5
PULSE_CYCLE = 33
TONE_END = 20

# ideal 250 Hz loop, as in the tests of the pole fit
Q_DB_250 = 20 * np.log10(5.0102)
F0_ERROR_250 = 100 * (251.348 / 250 - 1)


def step(time, at, high_before=False):
    """0 to VDD (or back) with a straight 10 ns edge at each time in at."""
    level = np.full(len(time), float(high_before))
    for number, edge in enumerate(at):
        ramp = np.clip((time - edge) / EDGE, 0, 1)
        level = level + (ramp if (number % 2 == 0) != high_before else -ramp)
    return VDD * level


def loop_states(inputs, clear_cycles, scale_of, residual, residual_lp):
    """Ideal loop in state-variable form; both states are held at their residuals while clear is high."""
    bp = np.zeros(len(inputs))
    lp = np.zeros(len(inputs))
    for n in range(len(inputs)):
        if n in clear_cycles:
            bp[n], lp[n] = residual, residual_lp
            continue
        scale = scale_of(n)
        kd = kin = 1 / 31.6 / scale
        k = 5 / 31.6 / scale
        previous = bp[n - 1] if n >= 1 else 0.0
        previous_lp = lp[n - 1] if n >= 1 else 0.0
        bp[n] = (previous + kin * inputs[n] - k * previous_lp) / (1 + kd)
        lp[n] = previous_lp + k * bp[n]
    return bp, lp


def record(cycles=PULSE_CYCLE + range_change.FIT_CYCLES + 10, request=REQUEST, clear=CLEAR, moves=(MOVE,),
           residual=0.3e-3, residual_lp=-0.2e-3, pulse=0.15, tone=0.1, scale=4, pulse_cycle=PULSE_CYCLE,
           clear_empties=True):
    inputs = np.zeros(cycles)
    inputs[:TONE_END] = tone * np.sin(2 * np.pi * np.arange(TONE_END) / 40)
    inputs[pulse_cycle] = pulse
    reset_clear = set(range(7))
    release = cycles if clear[1] is None else clear[1]
    window = set() if clear[0] is None or not clear_empties else set(range(clear[0], release))
    states, states_lp = loop_states(inputs, reset_clear | window, lambda n: scale if n >= release else 1,
                                    residual, residual_lp)

    # time grid: phase points of every cycle and both ends of every logic edge
    offsets = np.array([0, 0.05, 1, 6, 11.9, 12.45, 12.5, 12.51, 13, 14, 18, 24.3, 24.45, 24.5, 24.51, 24.9]) * 1e-6
    logic = [PERIOD * value for value in (7, request, *clear, *moves) if value is not None]
    time = np.unique(np.concatenate([(np.arange(cycles)[:, None] * PERIOD + offsets[None, :]).ravel(),
                                     *[[edge, edge + EDGE] for edge in logic]]))
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD

    # int_bp integrates in p2 and int_lp in p1, so out_lp moves once a cycle on the sample of out_bp before
    in_p2 = (phase >= 12.5e-6) & (phase < 24.5e-6)
    held = np.where(cycle >= 1, states[np.clip(cycle - 1, 0, None)], 0.0)
    out = np.where(phase >= 12.5e-6, states[cycle], held)
    out_lp = np.where(cycle >= 1, states_lp[np.clip(cycle - 1, 0, None)], 0.0)
    vin_cycle = np.floor((time - 12.5e-6 + 7.5e-6) / PERIOD).astype(int)
    vin = VCM + np.where(vin_cycle >= 0, inputs[np.clip(vin_cycle, 0, cycles - 1)], 0.0)

    clear_edges = [7] + [value for value in clear if value is not None]
    return {
        "time": time,
        "v(out_bp)": VCM + DC + out,
        "v(out_lp)": VCM + DC_LP + out_lp,
        "v(p2_out)": np.where(in_p2 & (phase > 12.5e-6), VDD, 0.0),
        "v(vin)": vin,
        "v(vcm)": np.full(len(time), VCM),
        "v(range_sel)": step(time, [PERIOD * value for value in moves]),
        "v(clear)": step(time, [PERIOD * value for value in clear_edges], high_before=True),
        "v(range_req)": step(time, [] if request is None else [PERIOD * request]),
    }


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16s}" for name in names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


def run(tmp_path, capsys, columns):
    path = write(tmp_path / "samples.txt", columns)
    code = range_change.main(["--data", str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_known_change(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, record())
    assert code == 0
    assert figures["range_sel"] == 1
    assert figures["f0_error_pct"] == pytest.approx(F0_ERROR_250, abs=0.2)
    assert figures["q_db"] == pytest.approx(Q_DB_250, abs=0.1)
    assert figures["clear_periods"] == pytest.approx(4.0, abs=1e-3)
    assert figures["request_to_range_periods"] == pytest.approx(3.3, abs=1e-3)
    assert figures["clear_residual_bp_mv"] == pytest.approx(1e3 * (DC + 0.3e-3), abs=1e-3)
    assert figures["clear_residual_lp_mv"] == pytest.approx(1e3 * (DC_LP - 0.2e-3), abs=1e-3)


def test_longer_clear_and_later_move(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, record(clear=(23, 31), moves=(24.5,), pulse_cycle=PULSE_CYCLE + 4))
    assert code == 0
    assert figures["clear_periods"] == pytest.approx(8.0, abs=1e-3)
    assert figures["request_to_range_periods"] == pytest.approx(4.3, abs=1e-3)


def test_residual_sign(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, record(residual=-2e-3, residual_lp=3e-3))
    assert code == 0
    assert figures["clear_residual_bp_mv"] == pytest.approx(1e3 * (DC - 2e-3), abs=1e-3)
    assert figures["clear_residual_lp_mv"] == pytest.approx(1e3 * (DC_LP + 3e-3), abs=1e-3)


def residual_limits(figure):
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"]
            if row.get("figure") == f"range_change_cosim.{figure}"]
    assert len(rows) == 1, f"{CONFIG.name} holds {len(rows)} rows on range_change_cosim.{figure}"
    return rows[0]["min"], rows[0]["max"]


@pytest.mark.parametrize("figure", ["clear_residual_bp_mv", "clear_residual_lp_mv"])
def test_working_clear_meets_its_row(tmp_path, capsys, figure):
    low, high = residual_limits(figure)
    code, figures, _ = run(tmp_path, capsys, record())
    assert code == 0
    assert low < figures[figure] < high


def bench_tone():
    text = (ROOT / "benches" / "range_change_cosim.sp").read_text()
    return float(re.search(r"(?m)^\.param .*\btone=([\d.]+)", text)[1])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", ["clear_residual_bp_mv", "clear_residual_lp_mv"])
def test_clear_that_empties_nothing_fails_its_row(tmp_path, capsys, figure, sign):
    # the pole fit after the change reads the same f0 and Q, so only the residuals can tell
    low, high = residual_limits(figure)
    code, figures, _ = run(tmp_path, capsys, record(clear_empties=False, tone=sign * bench_tone()))
    assert code == 0
    assert figures["f0_error_pct"] == pytest.approx(F0_ERROR_250, abs=0.2)
    assert figures["q_db"] == pytest.approx(Q_DB_250, abs=0.1)
    assert abs(figures[figure]) > 5 * max(abs(low), abs(high))


def test_range_left_at_1khz_reads_far_off(tmp_path, capsys):
    # range_sel moves but the loop keeps its 1 kHz capacitors
    code, figures, _ = run(tmp_path, capsys, record(scale=1))
    assert code == 0
    assert figures["f0_error_pct"] > 250


def test_range_sel_never_changes(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys, record(moves=()))
    assert code != 0 and not figures and "range_sel never changes" in error


def test_request_never_made(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys, record(request=None))
    assert code != 0 and not figures and "range_req never changes" in error


def test_clear_never_rises(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys, record(clear=(None, None), moves=(MOVE,)))
    assert code != 0 and not figures and "clear never rises" in error


def test_clear_never_falls(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys, record(clear=(23, None)))
    assert code != 0 and not figures and "clear never falls" in error


@pytest.mark.parametrize("move", [22.5, 27.5])
def test_change_outside_clear(tmp_path, capsys, move):
    code, figures, error = run(tmp_path, capsys, record(moves=(move,)))
    assert code != 0 and not figures and "outside clear" in error


def test_range_sel_changes_twice(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys, record(moves=(23.5, 24.5, 25.5)))
    assert code != 0 and not figures and "3 times" in error


def test_range_sel_against_the_request(tmp_path, capsys):
    columns = record()
    columns["v(range_sel)"] = VDD - columns["v(range_sel)"]
    code, figures, error = run(tmp_path, capsys, columns)
    assert code != 0 and not figures and "moved to 0 on a request for 1" in error


def test_short_record(tmp_path, capsys):
    code, figures, error = run(tmp_path, capsys, record(cycles=PULSE_CYCLE + range_change.FIT_CYCLES - 1))
    assert code != 0 and not figures and f"{range_change.FIT_CYCLES} needed" in error


def test_tone_alone_is_not_taken_for_the_pulse(tmp_path, capsys):
    # the tone is larger than a tenth of the pulse, so it must be cut off with the record before clear
    code, figures, _ = run(tmp_path, capsys, record(tone=0.14))
    assert code == 0
    assert figures["pulse_mv"] == pytest.approx(150, abs=0.1)


def test_garbled_file(capsys):
    assert range_change.main(["--data", str(CASES / "garbled.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "line 4" in captured.err


def test_missing_out_lp_column(capsys):
    assert range_change.main(["--data", str(CASES / "no_out_lp.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "v(out_lp)" in captured.err


def test_missing_clear_column(capsys):
    assert range_change.main(["--data", str(CASES / "no_clear.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "v(clear)" in captured.err


def test_missing_file(tmp_path, capsys):
    assert range_change.main(["--data", str(tmp_path / "absent.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "cannot read" in captured.err


def test_post_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "samples.txt", record())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "tools/range_change.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert {"q_db", "f0_error_pct", "clear_residual_bp_mv", "clear_residual_lp_mv", "clear_periods",
            "request_to_range_periods"} <= set(names)
