import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import coherent_dft  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
import sampled_fit  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

FLAT = "-0.3 {gain} 0.3 {gain}"
IDEAL = {
    "CIN": 350e-15, "CD": 350e-15, "CC1": 1.75e-12, "C2A": 11.06e-12, "BANK_A": 33.18e-12,
    "C3A": 700e-15, "C4A": 700e-15, "CP_SUM_A": 0.0, "CP_INM_A": 0.0,
    "CC2": 1.75e-12, "C2B": 11.06e-12, "BANK_B": 33.18e-12, "C3B": 1.05e-12, "C4B": 1.05e-12,
    "CP_SUM_B": 0.0, "CP_INM_B": 0.0, "BP_OFFSET": 0.0, "LP_OFFSET": 0.0,
}


def model_figures(folder, parameters, range_sel=0, count=120):
    samples = model_params.run_model(folder, "run", parameters,
                                     {"stimulus": "impulse", "cycles": 136, "range_sel": range_sel})
    return sampled_fit.impulse(sampled_fit.sample_cycles(sampled_fit.read_samples(samples)), count)[0]


def ideal_loop(parameters, range_sel):
    """Pole pair of V1(n)(1 + kd) = V1(n-1) - k1 V2(n-1/2) and V2(n+1/2) = V2(n-1/2) + k2 V1(n)."""
    c2a = parameters["C2A"] + range_sel * parameters["BANK_A"]
    c2b = parameters["C2B"] + range_sel * parameters["BANK_B"]
    kd, k1, k2 = parameters["CD"] / c2a, parameters["CC1"] / c2a, parameters["CC2"] / c2b
    step = np.array([[1 / (1 + kd), -k1 / (1 + kd)],
                     [k2 / (1 + kd), 1 - k1 * k2 / (1 + kd)]])
    pole = np.linalg.eigvals(step)
    return sampled_fit.pole_figures(pole[np.argmax(pole.imag)], 40e3)


@pytest.mark.parametrize("range_sel", [0, 1])
def test_model_at_high_gain_is_the_ideal_loop(tmp_path, range_sel):
    parameters = dict(IDEAL, BP_GAIN_TABLE=FLAT.format(gain=200), LP_GAIN_TABLE=FLAT.format(gain=200))
    figures = model_figures(tmp_path, parameters, range_sel)
    q, f0 = ideal_loop(parameters, range_sel)
    assert figures["q_db"] == pytest.approx(20 * np.log10(q), abs=1e-3)
    assert figures["f0_hz"] == pytest.approx(f0, rel=1e-5)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.1)


def test_insensitive_integrators_hold_q_at_low_gain(tmp_path):
    ideal = model_figures(tmp_path, dict(IDEAL, BP_GAIN_TABLE=FLAT.format(gain=200),
                                          LP_GAIN_TABLE=FLAT.format(gain=200)))["q_db"]
    low = dict(IDEAL, BP_GAIN_TABLE=FLAT.format(gain=40), LP_GAIN_TABLE=FLAT.format(gain=40))
    insensitive = model_figures(tmp_path, low)["q_db"] - ideal
    plain = model_figures(tmp_path, dict(low, FINITE_GAIN_INSENSITIVE=0))["q_db"] - ideal
    assert 0 < insensitive < 0.3
    assert plain < -0.5
    assert abs(plain) > 3 * abs(insensitive)


def test_hold_phase_carries_the_offset(tmp_path):
    parameters = dict(IDEAL, BP_OFFSET=5e-3, BP_GAIN_TABLE=FLAT.format(gain=70), LP_GAIN_TABLE=FLAT.format(gain=70))
    samples = model_params.run_model(tmp_path, "run", parameters,
                                     {"stimulus": "none", "cycles": 110, "range_sel": 0})
    cycles = sampled_fit.sample_cycles(sampled_fit.read_samples(samples))
    out, held = cycles["out"][10:] - 0.65, cycles["held"][10:] - 0.65
    assert np.max(np.abs(out)) < 10e-6
    assert np.mean(held[1:] - out[:-1]) == pytest.approx(5e-3, rel=1e-3)


def test_gain_that_falls_with_level_distorts_the_output(tmp_path):
    flat = dict(IDEAL, BP_GAIN_TABLE=FLAT.format(gain=70), LP_GAIN_TABLE=FLAT.format(gain=70))
    falling = dict(flat, BP_GAIN_TABLE="-0.3 70 0.05 70 0.1 20 0.3 10")
    results = []
    for parameters in (flat, falling):
        samples = model_params.run_model(tmp_path, "run", parameters,
                                         {"stimulus": "sine", "amplitude": 0.15, "frequency": 1000,
                                          "cycles": 1200, "range_sel": 0})
        out = sampled_fit.sample_cycles(sampled_fit.read_samples(samples))["out"][-160:] - 0.65
        results.append(coherent_dft.thd_dbc(coherent_dft.tone(out, 4)))
    assert results[0] < -100
    assert results[1] > results[0] + 20


def test_constant_switch_charge_moves_out_bp_to_its_balance(tmp_path):
    # int_lp takes in nothing on average once Cc2's charge cancels the switch charge: x_bp = -Q / CC2
    parameters = dict(IDEAL, BP_GAIN_TABLE=FLAT.format(gain=200), LP_GAIN_TABLE=FLAT.format(gain=200),
                      LP_CHARGE_TABLE="-0.3 -0.85 0.3 -0.85")
    samples = model_params.run_model(tmp_path, "run", parameters, {"stimulus": "none", "cycles": 900, "range_sel": 0})
    out = sampled_fit.sample_cycles(sampled_fit.read_samples(samples))["out"][-40:] - 0.65
    assert np.mean(out) == pytest.approx(0.85e-15 / IDEAL["CC2"], rel=0.01)


def test_switch_charge_in_proportion_to_out_bp_acts_as_a_larger_cc2(tmp_path):
    # 1% more charge per volt than Cc2 raises f0 by the square root of 1.01
    charge = 1e15 * 0.01 * IDEAL["CC2"] * 0.3
    plain = dict(IDEAL, BP_GAIN_TABLE=FLAT.format(gain=200), LP_GAIN_TABLE=FLAT.format(gain=200))
    larger = dict(plain, LP_CHARGE_TABLE=f"-0.3 {-charge:.6f} 0.3 {charge:.6f}")
    ratio = model_figures(tmp_path, larger)["f0_hz"] / model_figures(tmp_path, plain)["f0_hz"]
    assert ratio == pytest.approx(np.sqrt(1.01), rel=2e-4)


@pytest.mark.parametrize("table", ["0.1 70", "0.1 70 0.0 60", "0.1 70 0.2"])
def test_bad_gain_table_stops_the_model(tmp_path, table):
    parameters = dict(IDEAL, BP_GAIN_TABLE=table)
    with pytest.raises(model_params.ModelError):
        model_params.run_model(tmp_path, "run", parameters, {"stimulus": "impulse", "cycles": 20})


@pytest.mark.parametrize("table", ["0.1 -0.8", "0.1 -0.8 -0.1 -0.8"])
def test_bad_charge_table_stops_the_model(tmp_path, table):
    with pytest.raises(model_params.ModelError):
        model_params.run_model(tmp_path, "run", dict(IDEAL, LP_CHARGE_TABLE=table),
                               {"stimulus": "impulse", "cycles": 20})


def test_run_length_is_bounded(tmp_path):
    with pytest.raises(model_params.ModelError):
        model_params.run_model(tmp_path, "run", IDEAL, {"stimulus": "impulse", "cycles": 10 ** 6})


def test_gain_log_with_a_missing_point_fails():
    text = "\n".join(f"level {level} gain 70 input -1e-4" for level in model_params.LEVELS[:-1])
    with pytest.raises(model_params.ModelError):
        model_params.read_gain(text, "ota")
    text += "\nlevel 0.85 gain nan input -1e-4"
    with pytest.raises(model_params.ModelError):
        model_params.read_gain(text, "ota")


def test_transistor_deck_takes_the_cells_under_test_from_the_netlist(tmp_path):
    netlist = ".subckt int_bp a b\nr1 a b 1\n.ends int_bp\n.subckt ota a b\n.ends ota\n"
    deck = model_bench.transistor_deck(str(tmp_path), "/h.spice", "/n.spice", netlist)
    cells = (tmp_path / "filter_cells.spice").read_text().lower()
    assert ".subckt int_lp " in cells and ".subckt rieva " in cells
    assert ".subckt int_bp " not in cells and ".subckt ota " not in cells
    assert not any("rieva.spice" in line or "filter_fixture" in line for line in deck)


IMPULSE_STEP_LIMIT = (ROOT / "benches" / "impulse.sp").read_text().split("\ntran ")[1].split()[3]


@pytest.mark.parametrize("range_sel, stop, step_limit, cycles",
                         [(0, "1.3125m", IMPULSE_STEP_LIMIT, 40), (1, "3.3125m", "0.1u", 120)])
def test_transistor_record_covers_the_fitted_cycles_of_its_range(tmp_path, range_sel, stop, step_limit, cycles):
    deck = model_bench.transistor_deck(str(tmp_path), "/h.spice", "/n.spice", "", range_sel=range_sel)
    runs = [line.split() for line in deck if line.startswith("tran")]
    assert len(runs) == 1 and runs[0][2] == stop and runs[0][4] == step_limit
    assert model_bench.FIT_CYCLES[range_sel] == cycles

    # the pulse is sampled in cycle 10, so the record must reach cycle 10 + fitted + 1
    assert model_bench.record_stop(range_sel) >= (10 + cycles + 1.5) * 25e-6


def test_impulse_bench_without_a_step_limit_fails(tmp_path, monkeypatch):
    original = model_params.bench_lines

    def lines(name, dropped):
        kept = original(name, dropped)
        return [" ".join(line.split()[:3]) if line.startswith("tran") else line for line in kept]
    monkeypatch.setattr(model_params, "bench_lines", lines)
    with pytest.raises(model_params.ModelError, match="no step limit"):
        model_bench.transistor_deck(str(tmp_path), "/h.spice", "/n.spice", "", range_sel=1)


def test_bench_without_its_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "q_diff_db" not in result.stdout
