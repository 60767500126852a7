import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import compare_runs  # noqa: E402


def run_folder(bench, name, text, log="run.log"):
    folder = bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_figures_of_both_runs_side_by_side(tmp_path):
    run_folder(tmp_path / "old", "tt_range_sel_0", "note = text\nq_db = 14.0535\n", "post.log")
    run_folder(tmp_path / "new", "tt_range_sel_0", "q_db = 14.0541\n", "post.log")
    run_folder(tmp_path / "old", "slow_range_sel_1", "q_db = 13.9600\n")
    run_folder(tmp_path / "new", "slow_range_sel_1", "q_db = 13.9400\n")
    rows = compare_runs.compare(tmp_path / "old", tmp_path / "new", ["q_db"])
    assert rows == [("slow_range_sel_1", "q_db", 13.96, 13.94), ("tt_range_sel_0", "q_db", 14.0535, 14.0541)]
    text = compare_runs.table(rows)
    assert "| slow_range_sel_1 | q_db | 13.96 | 13.94 | -0.02 |" in text
    assert "| q_db | 0.02 |" in text


def test_largest_change_in_either_order(tmp_path):
    for first, second in ((1.0, 3.0), (3.0, 1.0)):
        rows = [("a", "x", 0.0, first), ("b", "x", 0.0, -second)]
        assert "| x | 3 |" in compare_runs.table(rows)


def test_command_log_and_post_log_are_read(tmp_path):
    folder = run_folder(tmp_path, "tt", "a = 1\n", "command.log")
    (folder / "post.log").write_text("b = -2.5e-3\n")
    assert compare_runs.figures(folder) == {"a": 1.0, "b": -2.5e-3}


def test_missing_figure_fails(tmp_path):
    run_folder(tmp_path / "old", "tt", "q_db = 14\n")
    run_folder(tmp_path / "new", "tt", "q_db = nan\n")
    with pytest.raises(compare_runs.CompareError, match="new run tt printed no q_db"):
        compare_runs.compare(tmp_path / "old", tmp_path / "new", ["q_db"])


def test_run_in_one_folder_only_fails(tmp_path):
    run_folder(tmp_path / "old", "tt", "q_db = 14\n")
    run_folder(tmp_path / "old", "fast", "q_db = 14\n")
    run_folder(tmp_path / "new", "tt", "q_db = 14\n")
    with pytest.raises(compare_runs.CompareError, match="fast"):
        compare_runs.compare(tmp_path / "old", tmp_path / "new", ["q_db"])


def test_folder_without_logs_fails(tmp_path):
    (tmp_path / "old" / "tt").mkdir(parents=True)
    run_folder(tmp_path / "new", "tt", "q_db = 14\n")
    with pytest.raises(compare_runs.CompareError, match="holds none"):
        compare_runs.compare(tmp_path / "old", tmp_path / "new", ["q_db"])
    assert compare_runs.main([str(tmp_path / "nowhere"), str(tmp_path / "new"), "--figures", "q_db"]) == 1
