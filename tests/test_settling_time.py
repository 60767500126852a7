import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "settling_time.py"
CASES = ROOT / "tests" / "cases" / "settling"
STEP = 20e-9
VCM = 0.65


def phase_and_output(time, windows, taus, steps, start=0.65, drift=0.0):
    """A phase that is high in each window, and an output that settles exponentially inside it."""
    phase = np.zeros_like(time)
    out = np.full_like(time, start)
    level = start
    for (opened, closed), tau, step in zip(windows, taus, steps):
        inside = (time >= opened) & (time < closed)
        phase[inside] = 1.2
        out[inside] = level + step * (1 - np.exp(-(time[inside] - opened) / tau)) + drift * (time[inside] - opened)
        level += step + drift * (closed - opened)
        out[time >= closed] = level
    return phase, out


BP_WINDOW = (20e-6, 80e-6)
LP_WINDOW = (120e-6, 180e-6)


def held_output(time, level, dip, tau):
    """A held int_lp output that dips when Cc1 connects and recovers exponentially."""
    out = np.full_like(time, level)
    inside = time >= BP_WINDOW[0]
    out[inside] += dip * np.exp(-(time[inside] - BP_WINDOW[0]) / tau)
    return out


def write_case(path, bp_taus, lp_taus, bp_steps=(0.0276, -0.0276), lp_steps=(0.03, -0.03), drift=0.0,
               schematic_taus=None, held=((-0.048, 0.6e-6), (0.03, 0.3e-6)), levels=None):
    """Copies a and d (int_bp), b and f (int_lp), c and e (int_bp's schematic), each stepped once.
    The held int_lp outputs sit 150 mV below vcm for the copies stepped up and above for the others."""
    time = np.arange(0, 400e-6, STEP)
    columns, names = [time], ["time"]
    copies = [("a", "p2", BP_WINDOW, bp_taus[0], bp_steps[0], drift), ("d", "p2", BP_WINDOW, bp_taus[1], bp_steps[1], drift),
              ("b", "p1", LP_WINDOW, lp_taus[0], lp_steps[0], 0.0), ("f", "p1", LP_WINDOW, lp_taus[1], lp_steps[1], 0.0),
              ("c", "p2", BP_WINDOW, (schematic_taus or bp_taus)[0], bp_steps[0], 0.0),
              ("e", "p2", BP_WINDOW, (schematic_taus or bp_taus)[1], bp_steps[1], 0.0)]
    for copy, phase_name, window, tau, step, slope in copies:
        phase, out = phase_and_output(time, [window], [tau], [step], drift=slope)
        columns += [out, phase]
        names += [f"v(out_{copy})", f"v({copy}_{phase_name})"]
    levels = {"a": VCM - 0.15, "d": VCM + 0.15, "c": VCM - 0.15, "e": VCM + 0.15, **(levels or {})}
    for copy, (dip, tau) in zip("adce", held + held):
        columns.append(held_output(time, levels[copy], dip, tau))
        names.append(f"v({copy}_fb)")
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def write_deck(folder, range_sel=0, netlist="flat_int_bp.spice", vcm=VCM):
    """The head of a deck as signoff writes it, with the netlist beside it."""
    shutil.copy(CASES / netlist, Path(folder) / "cells.spice")
    deck = Path(folder) / "run.sp"
    deck.write_text(f"* run at tt, 1.2 V, 27 C\n.lib {CASES / 'corner_cap.lib'} cap_typ\n.temp 27\n"
                    f".param vdd=1.2\n.param vcm={vcm}\n.param range_sel={range_sel}\n.include cells.spice\n")
    return deck


def expected_step(range_sel=0, loop_units=5):
    """150 mV on Cin and Cc1 over C2 of 31 units and a fraction (four times that with the bank) and Cd."""
    unit = 1.5e-15 * 15.275 ** 2 + 40e-18 * 4 * 15.275
    fraction = 1.5e-15 * 11.832 ** 2 + 40e-18 * 4 * 11.832
    return 0.15 * (1 + loop_units) * unit / ((31 * unit + fraction) * (4 if range_sel else 1) + unit)


DEVICES = ("xcas_p", "xcas_m", "xncas_p", "xncas_m")


def write_cascodes(path, dips=None, omit=None):
    """Cascode currents of 200 nA, each dipping to a given current at a given time."""
    time = np.arange(0, 400e-6, STEP)
    names, columns = [], []
    for amplifier in ("xband_c", "xband_e", "xlow_b.xamp", "xlow_f.xamp"):
        for device in DEVICES:
            key = f"{amplifier}.{device}"
            if key == omit:
                continue
            kind = "pmos" if device.startswith("xcas") else "nmos"
            current = np.full_like(time, 200e-9)
            for when, least in (dips or {}).get(key, []):
                current[np.argmin(abs(time - when))] = least
            names.append(f"@n.{amplifier}.{device}.nsg13_lv_{kind}[ids]")
            columns.append(-current if kind == "pmos" else current)
    np.savetxt(path, np.c_[time, np.array(columns).T], header=" ".join(["time", *names]), comments="")
    return path


def quiet_environment():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


def run(path, cascodes=None, deck=None, extra=()):
    if cascodes is None:
        cascodes = write_cascodes(Path(path).with_name("cascodes.txt"))
    if deck is None:
        deck = write_deck(Path(path).parent)
    done = subprocess.run([sys.executable, str(SCRIPT), "--data", str(path), "--cascodes", str(cascodes),
                           "--deck", str(deck), *extra], capture_output=True, text=True, env=quiet_environment())
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def expected_us(tau):
    return tau * np.log(1000) * 1e6


@pytest.mark.parametrize("slow", ["bp_rise", "bp_fall", "lp_rise", "lp_fall"])
def test_worst_is_the_slowest_phase_in_any_position(tmp_path, slow):
    taus = {key: 0.5e-6 for key in ("bp_rise", "bp_fall", "lp_rise", "lp_fall")}
    taus[slow] = 1.2e-6
    path = write_case(tmp_path / "settling.txt", (taus["bp_rise"], taus["bp_fall"]), (taus["lp_rise"], taus["lp_fall"]))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["time_us"] == pytest.approx(expected_us(1.2e-6), abs=0.05)
    assert figures[f"{slow}_us"] == pytest.approx(expected_us(1.2e-6), abs=0.05)
    fast = next(key for key in taus if key != slow)
    assert figures[f"{fast}_us"] == pytest.approx(expected_us(0.5e-6), abs=0.05)


def test_fall_in_the_copy_stepped_up_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (1e-6, 0.5e-6), (0.5e-6, 0.5e-6), bp_steps=(-0.03, 0.03))
    code, figures, message = run(path)
    assert code != 0 and not figures and "copy a" in message


def test_leakage_drift_is_not_read_as_settling(tmp_path):
    # 7 uV/us, as leakage into the summing node gives in a stretched phase
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), drift=7.0)
    code, figures, _ = run(path)
    assert code == 0
    assert figures["bp_rise_us"] == pytest.approx(expected_us(0.5e-6), abs=0.1)
    assert figures["bp_rise_drift_mv_per_ms"] == pytest.approx(7.0, rel=1e-3)
    assert figures["time_us"] == pytest.approx(expected_us(0.5e-6), abs=0.1)


def test_factor_of_two_in_tau_is_seen(tmp_path):
    one = run(write_case(tmp_path / "one.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6)))[1]["time_us"]
    two = run(write_case(tmp_path / "two.txt", (1e-6, 1e-6), (1e-6, 1e-6)))[1]["time_us"]
    assert two / one == pytest.approx(2, rel=0.02)


def test_missing_file_fails(tmp_path):
    code, figures, message = run(tmp_path / "absent.txt")
    assert code != 0 and not figures and "can't read" in message


def test_missing_column_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    path.write_text(path.read_text().replace("v(b_p1)", "v(other)", 1))
    code, figures, _ = run(path)
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    lines = path.read_text().split("\n")
    lines[500] = "1.0e-05 0.65 garbage 0.65 0 0.65 0 0.65 0 0.65 0 0.65 0 0.5 0.8 0.5 0.8"
    path.write_text("\n".join(lines))
    code, figures, _ = run(path)
    assert code != 0 and not figures


def test_phase_without_a_step_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), lp_steps=(0.0, 0.0))
    code, figures, message = run(path)
    assert code != 0 and not figures and "moves the output by only" in message


def test_two_steps_of_one_sign_fail(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), bp_steps=(0.03, 0.03))
    code, figures, _ = run(path)
    assert code != 0 and not figures


def test_least_cascode_current_is_read_inside_the_stretched_phases(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    # int_bp settles from 20 to 80 us in copies c and e, int_lp from 120 to 180 us in copies b and f
    dips = {"xband_e.xcas_m": [(40e-6, 40e-9)], "xband_c.xcas_m": [(100e-6, 1e-9)],
            "xlow_b.xamp.xncas_p": [(125e-6, 70e-9)], "xlow_f.xamp.xcas_p": [(150e-6, 90e-9)],
            "xlow_f.xamp.xcas_m": [(300e-6, 2e-9)]}
    code, figures, _ = run(path, write_cascodes(tmp_path / "cascodes.txt", dips))
    assert code == 0
    assert figures["bp_xcas_m_min_na"] == pytest.approx(40, rel=1e-6)
    assert figures["bp_xcas_p_min_na"] == pytest.approx(200, rel=1e-6)
    assert figures["bp_cascode_min_na"] == pytest.approx(40, rel=1e-6)
    assert figures["lp_cascode_min_na"] == pytest.approx(70, rel=1e-6)
    assert figures["lp_xcas_p_min_na"] == pytest.approx(90, rel=1e-6)
    assert figures["lp_xcas_m_min_na"] == pytest.approx(200, rel=1e-6)
    assert figures["cascode_min_na"] == pytest.approx(40, rel=1e-6)


def test_least_cascode_current_is_the_lower_in_either_order(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    first = run(path, write_cascodes(tmp_path / "one.txt", {"xband_c.xncas_p": [(30e-6, 30e-9)],
                                                             "xband_e.xncas_p": [(30e-6, 50e-9)],
                                                             "xlow_b.xamp.xncas_m": [(130e-6, 60e-9)]}))[1]
    second = run(path, write_cascodes(tmp_path / "two.txt", {"xband_c.xncas_p": [(30e-6, 60e-9)],
                                                              "xlow_b.xamp.xncas_m": [(130e-6, 50e-9)],
                                                              "xlow_f.xamp.xncas_m": [(130e-6, 30e-9)]}))[1]
    assert first["cascode_min_na"] == pytest.approx(30) and second["cascode_min_na"] == pytest.approx(30)
    assert first["lp_cascode_min_na"] == pytest.approx(60) and second["bp_cascode_min_na"] == pytest.approx(60)
    assert first["bp_xncas_p_min_na"] == pytest.approx(30) and second["lp_xncas_m_min_na"] == pytest.approx(30)


def test_missing_cascode_file_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    code, figures, message = run(path, tmp_path / "absent.txt")
    assert code != 0 and not figures and "can't read" in message


def test_missing_cascode_column_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    code, figures, message = run(path, write_cascodes(tmp_path / "cascodes.txt", omit="xlow_b.xamp.xncas_m"))
    assert code != 0 and not figures and "xlow_b.xamp.xncas_m" in message


def run_alone(path, name):
    done = subprocess.run([sys.executable, str(SCRIPT), "--data", str(path), "--only", name, "--no-cascodes",
                           "--deck", str(write_deck(Path(path).parent))],
                          capture_output=True, text=True, env=quiet_environment())
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {key: float(value) for key, value in figures.items()}, done.stderr


def test_one_integrator_alone_ignores_the_other(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 1.0e-6), (2.0e-6, 2.0e-6))
    code, figures, _ = run_alone(path, "bp")
    assert code == 0
    assert figures["time_us"] == pytest.approx(expected_us(1.0e-6), abs=0.05)
    assert not any(key.startswith("lp_") or "cascode" in key for key in figures)


def test_one_integrator_alone_needs_its_own_columns(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    path.write_text(path.read_text().replace("v(a_p2)", "v(other)", 1))
    code, figures, _ = run_alone(path, "bp")
    assert code != 0 and not figures


def test_schematic_copy_is_printed_apart_from_the_row(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.6e-6, 0.6e-6), schematic_taus=(1.5e-6, 0.4e-6))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["bp_schematic_us"] == pytest.approx(expected_us(1.5e-6), abs=0.05)
    assert figures["time_us"] == pytest.approx(expected_us(0.6e-6), abs=0.05)


def test_missing_schematic_copy_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    path.write_text(path.read_text().replace("v(c_p2)", "v(other)", 1))
    code, figures, _ = run(path)
    assert code != 0 and not figures


def test_held_output_dip_and_recovery(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["held_rise_dip_mv"] == pytest.approx(-48, abs=0.05)
    assert figures["held_fall_dip_mv"] == pytest.approx(30, abs=0.05)
    assert figures["held_dip_mv"] == pytest.approx(48, abs=0.05)
    assert figures["held_rise_recovery_us"] == pytest.approx(0.6 * np.log(48 / 0.15), abs=0.03)
    assert figures["held_recovery_us"] == pytest.approx(0.6 * np.log(48 / 0.15), abs=0.03)


def test_held_output_worst_in_either_order(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6),
                      held=((-0.02, 0.3e-6), (0.05, 0.8e-6)))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["held_dip_mv"] == pytest.approx(50, abs=0.05)
    assert figures["held_recovery_us"] == pytest.approx(0.8 * np.log(50 / 0.15), abs=0.03)


def test_missing_held_output_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    path.write_text(path.read_text().replace("v(d_fb)", "v(other)", 1))
    code, figures, message = run(path)
    assert code != 0 and not figures and "v(d_fb)" in message


def test_second_stretched_phase_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n")[0].split()
    column = names.index("v(d_p2)")
    data[(data[:, 0] > 250e-6) & (data[:, 0] < 310e-6), column] = 1.2
    np.savetxt(path, data, header=" ".join(names), comments="")
    code, figures, message = run(path)
    assert code != 0 and not figures and "stretched phases" in message


# stimulus of int_bp: the held int_lp on Cc1 and the step that its capacitors make

@pytest.mark.parametrize("range_sel", [0, 1])
def test_nominal_stimulus_passes_in_each_range(tmp_path, range_sel):
    step = expected_step(range_sel)
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), bp_steps=(step, -step))
    code, figures, message = run(path, deck=write_deck(tmp_path, range_sel))
    assert code == 0, message
    assert figures["bp_expected_step_mv"] == pytest.approx(step * 1e3, rel=1e-5)
    assert figures["bp_schematic_expected_step_mv"] == pytest.approx(step * 1e3, rel=2e-3)


def test_expected_step_is_the_review_figure_with_cd():
    # the review's 28.5 mV at 1 kHz and 7.1 mV at 250 Hz are 150 mV on 6 units over 31.6 units, or
    # 126.4 with the bank; Cd adds one unit to what the output charges
    assert expected_step(0) == pytest.approx(0.15 * 6 / 32.6, abs=0.0001)
    assert expected_step(1) == pytest.approx(0.15 * 6 / 127.4, abs=0.00005)


@pytest.mark.parametrize("copy, level", [("a", VCM), ("d", VCM), ("a", VCM - 0.075), ("d", VCM + 0.075),
                                         ("a", VCM + 0.15), ("d", VCM - 0.15), ("c", VCM), ("e", VCM - 0.15)])
def test_dead_half_or_reversed_drive_fails(tmp_path, copy, level):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), levels={copy: level})
    code, figures, message = run(path)
    assert code != 0 and not figures and f"held int_lp of copy {copy}" in message


def test_held_level_within_5_mv_passes(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6),
                      levels={"a": VCM - 0.1545, "d": VCM + 0.1455})
    assert run(path)[0] == 0
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), levels={"d": VCM + 0.1445})
    assert run(path)[0] != 0


@pytest.mark.parametrize("steps", [(0.0245, -0.03), (0.03, -0.0245), (0.033, -0.03), (0.03, -0.0325)])
def test_step_outside_ten_percent_fails_in_either_copy(tmp_path, steps):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), bp_steps=steps)
    code, figures, message = run(path)
    assert code != 0 and not figures and "expected from the capacitors" in message


def test_step_of_the_other_range_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    code, figures, message = run(path, deck=write_deck(tmp_path, 1))
    assert code != 0 and not figures and f"{expected_step(1) * 1e3:.2f} mV expected" in message


def test_changed_capacitor_moves_the_expected_step(tmp_path):
    step = expected_step(0, loop_units=4)
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), bp_steps=(step, -step),
                      schematic_taus=None)
    deck = write_deck(tmp_path, 0, "flat_int_bp_cc1_4.spice")
    code, figures, message = run(path, deck=deck, extra=("--only", "bp", "--no-cascodes"))
    assert code == 0, message
    assert figures["bp_expected_step_mv"] == pytest.approx(step * 1e3, rel=1e-5)
    nominal = write_case(tmp_path / "nominal.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    code, figures, message = run(nominal, deck=deck, extra=("--only", "bp", "--no-cascodes"))
    assert code != 0 and f"{step * 1e3:.2f} mV expected" in message


def test_schematic_copies_are_held_to_the_schematic_capacitors(tmp_path):
    step = expected_step(0, loop_units=4)
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6), bp_steps=(step, -step))
    code, figures, message = run(path, deck=write_deck(tmp_path, 0, "flat_int_bp_cc1_4.spice"))
    assert code != 0 and "copy c" in message and "schematic" in message


def test_missing_deck_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    code, figures, message = run(path, deck=tmp_path / "absent.sp")
    assert code != 0 and not figures and "can't read" in message


@pytest.mark.parametrize("old, new, words", [(".include cells.spice", "", "no netlist that holds int_bp"),
                                             (".param vcm=0.65", "", "no vcm"),
                                             (".param vcm=0.65", ".param vcm=zero", "not a number"),
                                             ("cap_typ", "cap_none", "cap_none"),
                                             (".param range_sel=0", ".param range_sel=2", "neither 0 nor 1")])
def test_garbled_deck_fails(tmp_path, old, new, words):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    deck = write_deck(tmp_path)
    deck.write_text(deck.read_text().replace(old, new))
    code, figures, message = run(path, deck=deck)
    assert code != 0 and not figures and words in message


def test_missing_schematic_held_output_fails(tmp_path):
    path = write_case(tmp_path / "settling.txt", (0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6))
    path.write_text(path.read_text().replace("v(e_fb)", "v(other)", 1))
    code, figures, message = run(path)
    assert code != 0 and not figures and "v(e_fb)" in message
