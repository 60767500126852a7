#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ctrl_netlist  # noqa: E402

LISTED = 20
RTL = "rtl/rieva_ctrl.sv"

SOURCES = {
    "ctrl_bench": ["benches/ctrl_bench.sv", RTL, "model/rieva_model.sv"],
    "ctrl_reset_tb": ["benches/ctrl_reset_tb.sv", RTL],
}
# the same benches on the synthesised netlist, with the kit's cell models at zero delay
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# least value of each summary line, because a bench that made no check or took no sample has not run
SUMMARIES = {
    "ctrl_bench": {"failures": 0, "checks": 1},
    "ctrl_reset_tb": {"samples": 1, "unknowns": 0},
}


class BenchError(Exception):
    pass


def read_summary(text, least):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.rstrip())
        if not match or match.group(1) not in least:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"'{name}' printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"'{name}' is not a count: {value!r}")
        found[name] = int(value)
    for name, minimum in least.items():
        if name not in found:
            raise BenchError(f"no '{name} = N' line")
        if found[name] < minimum:
            raise BenchError(f"'{name}' is {found[name]}, at least {minimum} expected")
    return found


def tail(path, lines=LISTED):
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def gate_sources(folder):
    """rieva_ctrl synthesised to the kit's cells in the run folder, and the cells' models."""
    netlist = folder / "rieva_ctrl_gates.v"
    try:
        kit = ctrl_netlist.kit_folder()
        ctrl_netlist.synthesise(kit, netlist)
    except ctrl_netlist.NetlistError as error:
        raise BenchError(str(error))
    models = [kit / "verilog" / name for name in CELL_MODELS]
    for path in [netlist, *models]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return {RTL: netlist}, models


def run_bench(name, folder, max_cycles, label=None, replaced=None, extra=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")

    label = label or name
    replaced = replaced or {}
    sources = [replaced.get(path, ROOT / path) for path in SOURCES[name]] + list(extra)
    image = folder / f"{label}.vvp"
    compile_log = folder / f"{label}.compile.log"
    command = ["iverilog", "-g2012", "-s", name, "-o", str(image), *map(str, sources)]
    with open(compile_log, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {done.returncode}:\n{tail(compile_log)}")

    run_log = folder / f"{label}.log"
    command = ["vvp", "-n", str(image)]
    if max_cycles is not None:
        command.append(f"+max_cycles={max_cycles}")
    with open(run_log, "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode < 0:
        raise BenchError(f"vvp was killed by signal {-done.returncode}:\n{tail(run_log)}")
    if done.returncode != 0:
        raise BenchError(f"vvp exited with code {done.returncode}:\n{tail(run_log)}")

    text = run_log.read_text(errors="replace")
    try:
        figures = read_summary(text, SUMMARIES[name])
    except BenchError as error:
        raise BenchError(f"{error} in {run_log}")
    misses = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in misses[:LISTED]:
        print(f"{label}: {line}", file=sys.stderr)
    if len(misses) > LISTED:
        print(f"{label}: {len(misses) - LISTED} more in {run_log}", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the range-control bench and reset test in Icarus Verilog.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--max-cycles", type=int, help="clock cycles after which each simulation is stopped")
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ctrl_bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    failed = False
    for name in SOURCES:
        try:
            results.update(run_bench(name, folder, arguments.max_cycles))
        except BenchError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
    if not failed:
        try:
            replaced, models = gate_sources(folder)
            for name in SOURCES:
                figures = run_bench(name, folder, arguments.max_cycles, f"{name}_gates", replaced, models)
                results.update({f"gate_{key}": value for key, value in figures.items()})
        except BenchError as error:
            print(f"gates: {error}", file=sys.stderr)
            failed = True

    for name in ("failures", "unknowns", "checks", "gate_failures", "gate_unknowns", "gate_checks"):
        if name in results:
            print(f"{name} = {results[name]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
