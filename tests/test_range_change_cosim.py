import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "range_change_cosim.py"
BENCHES = ROOT / "benches"
DECK = BENCHES / "range_change_cosim.sp"
CASES = ROOT / "tests" / "cases" / "range_change"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import range_change_cosim  # noqa: E402
from test_range_change import DC, DC_LP, F0_ERROR_250, Q_DB_250, record, write  # noqa: E402


def run_post(tmp_path, columns=None, log="run_clean.log", environment=True):
    """The post script in a run folder holding the given record and ngspice log."""
    folder = tmp_path / "run"
    folder.mkdir()
    if columns is not None:
        write(folder / "samples.txt", columns)
    if log is not None:
        shutil.copy(CASES / log, folder / "run.log")
    env = {"PATH": "/usr/bin:/bin"} | ({"SIGNOFF_DIR": str(folder)} if environment else {})
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, env=env)
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# known records through the post script

def test_figures_of_a_known_record(tmp_path):
    code, stdout, stderr = run_post(tmp_path, record())
    assert code == 0, stderr
    found = figures(stdout)
    assert found["f0_error_pct"] == pytest.approx(F0_ERROR_250, abs=0.2)
    assert found["q_db"] == pytest.approx(Q_DB_250, abs=0.1)
    assert found["clear_periods"] == pytest.approx(4.0, abs=1e-3)
    assert found["request_to_range_periods"] == pytest.approx(3.3, abs=1e-3)
    assert found["clear_residual_bp_mv"] == pytest.approx(1e3 * (DC + 0.3e-3), abs=1e-3)
    assert found["clear_residual_lp_mv"] == pytest.approx(1e3 * (DC_LP - 0.2e-3), abs=1e-3)


def test_range_left_at_1khz_is_reported_as_such(tmp_path):
    code, stdout, stderr = run_post(tmp_path, record(scale=1))
    assert code == 0, stderr
    assert figures(stdout)["f0_error_pct"] > 250


# a co-simulation that did not run

@pytest.mark.parametrize("log, fault", [
    ("run_no_shim.log", "Cannot open shared library"),
    ("run_no_image.log", "Unable to open input file"),
    ("run_bad_image.log", "mismatched XSPICE/co-simulator"),
])
def test_failed_cosimulation_fails_despite_a_good_record(tmp_path, log, fault):
    code, stdout, stderr = run_post(tmp_path, record(), log=log)
    assert code != 0 and stdout == ""
    assert "co-simulation failed" in stderr and fault in stderr


@pytest.mark.parametrize("line", [
    "Instance: actrl   Message: d_cosim failed to load simulation binary ivlng.",
    "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator output counts: 3/0.",
])
def test_each_warning_of_d_cosim_is_a_fault(line):
    assert range_change_cosim.cosim_fault(line)
    assert range_change_cosim.cosim_fault("Override trtol to 14 for xspice 'A' devices") is None


def test_logic_outputs_held_at_0_fail(tmp_path):
    # what a shim that never loads leaves on the pins, should its warning be missed
    columns = record()
    columns["v(clear)"] = np.zeros(len(columns["time"]))
    columns["v(range_sel)"] = np.zeros(len(columns["time"]))
    code, stdout, stderr = run_post(tmp_path, columns)
    assert code != 0 and stdout == "" and "clear never rises" in stderr


def test_missing_samples_fail(tmp_path):
    code, stdout, stderr = run_post(tmp_path, None)
    assert code != 0 and stdout == "" and "cannot read" in stderr


def test_missing_log_fails(tmp_path):
    code, stdout, stderr = run_post(tmp_path, record(), log=None)
    assert code != 0 and stdout == "" and "run.log" in stderr


def test_garbled_samples_fail(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "garbled.txt", folder / "samples.txt")
    shutil.copy(CASES / "run_clean.log", folder / "run.log")
    assert range_change_cosim.main(["--folder", str(folder)]) != 0


def test_missing_environment_fails(tmp_path):
    code, stdout, stderr = run_post(tmp_path, record(), environment=False)
    assert code != 0 and stdout == "" and "SIGNOFF_DIR" in stderr


# the deck

def stimulus(path):
    kept = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and (words[0][0] in "vrcbix" or words[0] in (".param", ".include")):
            kept.append(line)
    return kept


def test_deck_has_the_stimulus_and_loads_of_the_gate_level_bench():
    gate_level = [line for line in stimulus(BENCHES / "range_change.sp")
                  if not line.startswith("xctrl ") and "rieva_ctrl.spice" not in line]
    cosim = [line for line in stimulus(DECK) if line.split()[0] not in ("rrange", "rclear", "rready")]
    assert cosim == gate_level


def test_deck_drives_the_pins_through_1k():
    lines = " ".join(stimulus(DECK))
    for pin in ("range_sel", "clear", "ready"):
        assert f"{pin}_source {pin} 1k" in lines


def test_deck_records_what_the_measurement_reads():
    text = DECK.read_text()
    for command in ("save", "wrdata samples.txt"):
        line = re.search(rf"(?m)^{command} (.*)$", text)
        assert line, command
        vectors = line[1].split()
        assert set(range_change_cosim.range_change.COLUMNS) - {"time"} <= set(vectors), command


def test_deck_keeps_the_project_trtol():
    # XSPICE would otherwise drop trtol to 1 for the whole filter
    options = tomllib.loads((ROOT / "signoff" / "rieva.toml").read_text())["spice"]["options"]
    trtol = re.search(r"\btrtol=(\d+)", options)
    assert trtol, options
    assert re.search(rf"(?m)^set xtrtol={trtol[1]}$", DECK.read_text())


def test_deck_runs_the_image_that_make_builds():
    image = re.search(r'(?m)^\.model ctrl_logic d_cosim simulation="ivlng" sim_args=\["\$ROOT/([^"]+)"\]', DECK.read_text())
    assert image, "the d_cosim model names no image under $ROOT"
    rule = re.search(rf"(?m)^{re.escape(image[1])}:(.*)$", (ROOT / "Makefile").read_text())
    assert rule, f"the Makefile has no rule for {image[1]}"
    assert {"benches/rieva_ctrl_cosim.sv", "rtl/rieva_ctrl.sv"} <= set(rule[1].split())


def test_wrapper_ports_follow_the_deck_vectors():
    # ivlng maps the first pin of a d_cosim vector to the most significant bit
    deck = DECK.read_text()
    inputs, outputs = re.search(r"(?m)^actrl \[([^\]]*)\] \[([^\]]*)\] ctrl_logic$", deck).groups()
    wrapper = (BENCHES / "rieva_ctrl_cosim.sv").read_text()
    pins_in = re.search(r"assign \{([^}]*)\} = pins_in;", wrapper)[1]
    pins_out = re.search(r"assign pins_out = \{([^}]*)\};", wrapper)[1]
    assert [name.strip() for name in pins_in.split(",")] == [name.removesuffix("_logic") for name in inputs.split()]
    assert [name.strip() for name in pins_out.split(",")] == [name.removesuffix("_logic") for name in outputs.split()]
