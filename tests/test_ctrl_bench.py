import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path("tools") / "ctrl_bench.py"
CASES = ROOT / "tests" / "cases" / "ctrl_bench"
FAULT = ROOT / "tests" / "faults" / "ctrl_one_flop_sync.patch"
PROJECT_PARTS = ("rtl", "model", "benches", "tools")

sys.path.insert(0, str(ROOT / "tools"))
import ctrl_bench  # noqa: E402

# every other case in CASES must be refused
ACCEPTED = {
    "bench_pass.log": {"failures": 0, "checks": 9634},
    "bench_fault.log": {"failures": 49, "checks": 9610},
    "reset_pass.log": {"samples": 610, "unknowns": 0},
    "reset_unknowns.log": {"samples": 610, "unknowns": 42},
}


def copy_project(destination):
    for part in PROJECT_PARTS:
        shutil.copytree(ROOT / part, destination / part)
    return destination


def start(root, *arguments, **environment):
    return subprocess.Popen([sys.executable, str(root / SCRIPT), *map(str, arguments)], cwd=root,
                            env=dict(os.environ, **environment), stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)


def run(root, *arguments, **environment):
    process = start(root, *arguments, **environment)
    stdout, stderr = process.communicate()
    return process.returncode, stdout, stderr


def figures(stdout):
    return {name: int(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_fault_is_marked_as_a_test_bug():
    text = FAULT.read_text()
    header = text[:text.index("\n--- ")]
    assert header.startswith("This is a deliberate test bug")
    assert "+++ b/rtl/rieva_ctrl.sv" in text


@pytest.mark.parametrize("case", sorted(CASES.glob("*.log")), ids=lambda path: path.stem)
def test_summary(case):
    least = ctrl_bench.SUMMARIES["ctrl_bench" if case.name.startswith("bench_") else "ctrl_reset_tb"]
    if case.name in ACCEPTED:
        assert ctrl_bench.read_summary(case.read_text(), least) == ACCEPTED[case.name]
    else:
        with pytest.raises(ctrl_bench.BenchError):
            ctrl_bench.read_summary(case.read_text(), least)


def test_every_accepted_case_exists():
    assert all((CASES / name).is_file() for name in ACCEPTED)


def test_time_out_prints_nothing(tmp_path):
    code, stdout, stderr = run(ROOT, tmp_path, "--max-cycles", 50)
    assert code != 0 and stdout == ""
    assert "time-out after 50 clock cycles" in stderr


def test_missing_simulator_prints_nothing(tmp_path):
    code, stdout, stderr = run(ROOT, tmp_path, PATH=str(tmp_path))
    assert code != 0 and stdout == ""
    assert "iverilog not found" in stderr


def test_compile_error_prints_nothing(tmp_path):
    broken = copy_project(tmp_path / "broken")
    rtl = broken / "rtl" / "rieva_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    code, stdout, stderr = run(broken, tmp_path / "run")
    assert code != 0 and stdout == ""
    assert "iverilog failed" in stderr


def run_with_fake_vvp(tmp_path, script):
    """The bench run with vvp replaced by a shell script."""
    fake = tmp_path / "bin"
    fake.mkdir()
    vvp = fake / "vvp"
    vvp.write_text("#!/bin/sh\n" + script)
    vvp.chmod(0o755)
    return run(ROOT, tmp_path / "run", PATH=f"{fake}:{os.environ['PATH']}")


def test_crash_after_a_summary_prints_nothing(tmp_path):
    # the fake simulator prints every summary line and then dies
    code, stdout, stderr = run_with_fake_vvp(
        tmp_path, "printf 'failures = 0\\nchecks = 10\\nsamples = 10\\nunknowns = 0\\n'\nkill -SEGV $$\n")
    assert code != 0 and stdout == ""
    assert "killed by signal" in stderr


def test_summary_missing_after_a_clean_exit_prints_nothing(tmp_path):
    code, stdout, stderr = run_with_fake_vvp(tmp_path, "echo 'failures = 0'\nexit 0\n")
    assert code != 0 and stdout == ""
    assert "no 'checks = N' line" in stderr


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, stdout, stderr = run(ROOT)
    assert code != 0 and stdout == ""
    assert "SIGNOFF_DIR" in stderr
