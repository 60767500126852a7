#!/usr/bin/env python3
"""Figures of two runs of one bench side by side, for a change of simulator setting or record length."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")


class CompareError(Exception):
    pass


def figures(folder):
    """Every 'name = number' line that a run printed; a name printed twice keeps its last value."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise CompareError(f"{folder} holds none of {', '.join(LOGS)}")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def runs(folder):
    if not folder.is_dir():
        raise CompareError(f"{folder} is not a folder")
    found = {path.name: path for path in folder.iterdir() if path.is_dir()}
    if not found:
        raise CompareError(f"{folder} holds no run folders")
    return found


def compare(old, new, names):
    """(run, figure, old, new) for every run that both folders hold."""
    old_runs, new_runs = runs(old), runs(new)
    alone = sorted(set(old_runs) ^ set(new_runs))
    if alone:
        raise CompareError(f"runs in one folder only: {', '.join(alone)}")
    rows = []
    for run in sorted(old_runs):
        before, after = figures(old_runs[run]), figures(new_runs[run])
        for name in names:
            for side, values in (("old", before), ("new", after)):
                if name not in values:
                    raise CompareError(f"the {side} run {run} printed no {name}")
            rows.append((run, name, before[name], after[name]))
    return rows


def table(rows):
    lines = ["| run | figure | old | new | new minus old |", "|---|---|---|---|---|"]
    for run, name, before, after in rows:
        lines.append(f"| {run} | {name} | {before:.6g} | {after:.6g} | {after - before:+.3g} |")
    largest = {}
    for _, name, before, after in rows:
        largest[name] = max(largest.get(name, 0.0), abs(after - before))
    lines += ["", "| figure | largest change |", "|---|---|"]
    lines += [f"| {name} | {change:.3g} |" for name, change in largest.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", type=Path, help="the old run's bench folder, e.g. build/old/spec/impulse")
    parser.add_argument("new", type=Path, help="the new run's bench folder")
    parser.add_argument("--figures", nargs="+", required=True, help="figures to compare")
    arguments = parser.parse_args(argv)
    try:
        print(table(compare(arguments.old, arguments.new, arguments.figures)))
    except CompareError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
