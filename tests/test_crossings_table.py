import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "crossings_table.py"


def table(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def line_of(output, row):
    return next(line for line in output.splitlines() if line.startswith(f"| {row} "))


def test_worst_of_both_ranges_in_either_order(tmp_path):
    for first, second in ((8.1, 9.4), (9.4, 8.1)):
        done = table(tmp_path, [f"settling_us,slow_hot range_sel=0,{first},us,schematic",
                                f"settling_us,slow_hot range_sel=1,{second},us,schematic",
                                "phase_margin_deg,slow_hot range_sel=0,61,deg,schematic",
                                "phase_margin_deg,slow_hot range_sel=1,75,deg,schematic"])
        assert done.returncode == 0
        assert "| 9.4 |" in line_of(done.stdout, "settling_us")
        assert "| 61 |" in line_of(done.stdout, "phase_margin_deg")
        assert "Missed: none." in done.stdout


def test_missed_limit_is_named(tmp_path):
    done = table(tmp_path, ["settling_us,fast_cold range_sel=0,11.2,us,schematic",
                            "settling_us,fast_cold range_sel=1,7,us,schematic"])
    assert "11.2 (missed)" in line_of(done.stdout, "settling_us")
    assert "Missed: settling_us at fast_cold." in done.stdout


def test_missing_or_empty_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.csv")], capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read" in done.stderr
    (tmp_path / "empty.csv").write_text("")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "empty.csv")], capture_output=True, text=True)
    assert done.returncode != 0
