#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at one corner, and model runs."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_estimate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "rieva_model.sv"
BENCHES = ROOT / "benches"
TESTBENCH = BENCHES / "model_tb.sv"

# output levels of the gain table, and the 300 mVpp swing
LEVELS = [round(0.45 + 0.025 * k, 3) for k in range(17)]
SWING = (0.50, 0.80)
IREF = 100e-9
MODEL_CYCLES_LIMIT = 20000

# CPU seconds of each ngspice run of this process, by deck
CPU_SECONDS = {}
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.IGNORECASE | re.DOTALL)


class ModelError(Exception):
    pass


def corner_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run under signoff")
    folder = os.environ["SIGNOFF_DIR"]
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    try:
        header_text = Path(header).read_text()
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {error.filename}: {error.strerror}")
    try:
        range_sel = noise_estimate.range_setting(header_text)
    except noise_estimate.EstimateError as error:
        raise ModelError(str(error))
    return folder, header, netlist, header_text, netlist_text, range_sel


def header_param(header_text, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ModelError(f"the header sets no {name}")
    return float(found.group(1))


def run_ngspice(folder, deck_name, lines):
    """Writes a deck and runs it."""
    path = Path(folder) / deck_name
    path.write_text("\n".join(lines) + "\n")
    return run_deck(folder, path)


def run_deck(folder, path):
    """Runs a deck and returns its standard output; notes on standard error stay out of the rows."""
    log, errors = path.with_suffix(".log"), path.with_suffix(".err")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(errors, "w") as err:
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=err)
        except OSError as error:
            raise ModelError(f"cannot run ngspice: {error.strerror}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    CPU_SECONDS[path.name] = CPU_SECONDS.get(path.name, 0.0) + used
    text, notes = log.read_text(), errors.read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {path} (exit {result.returncode}, see {log})")
    for body in (text, notes):
        if re.search(r"^\s*error|aborted|singular|timestep too small", body, re.IGNORECASE | re.MULTILINE):
            raise ModelError(f"ngspice reported an error on {path} (see {log} and {errors})")
    return text


# decks built from the benches and spice/

def project_cells(netlist_text):
    """Every subcircuit of spice/ that the netlist under test does not define."""
    given = set(noise_estimate.read_subcircuits(netlist_text, "netlist"))
    blocks = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for match in SUBCIRCUIT.finditer(path.read_text()):
            if match.group(1).lower() not in given:
                blocks.append(match.group(0).rstrip())
    return "\n".join(blocks) + "\n"


def bench_lines(name, dropped):
    lines = (BENCHES / name).read_text().splitlines()
    kept = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and words[1] in dropped:
            continue
        if words[:1] == [".include"]:
            line = f".include {(BENCHES / words[1]).resolve()}"
        kept.append(line)
    return kept



# amplifier gain against output level, in the servo circuit of the ota_dc bench

def gain_deck(cell, header, netlist, iref=IREF):
    levels = " ".join(f"{level:.3f}" for level in LEVELS)
    return [
        f"rieva {cell} gain against output level",
        f".include {header}",
        f".include {netlist}",
        f"iref_source vdd iref dc {iref:.6g}",
        "xbias iref vbp vbpc vbnc vbn vdd vss bias",
        f"xamp inp inm out vbp vbpc vbnc vbn vdd vss {cell}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vinp inp 0 {vcm}",
        "vlevel level 0 {vcm}",
        "eservo servo 0 out level 1",
        "vservo_ref servo_ref servo {vcm}",
        "lservo servo_ref inm 1e12",
        "cdrive inm drive 1",
        "vdrive drive 0 dc 0 ac 1",
        ".control",
        f"foreach level {levels}",
        "  alter vlevel dc = $level",
        "  op",
        "  let out_level = v(out)",
        "  let input_level = v(inm) - v(inp)",
        "  set out_now = \"$&out_level\"",
        "  set input_now = \"$&input_level\"",
        "  ac lin 1 1 1",
        "  let gain = db(v(out) / v(inm))",
        "  echo \"level $out_now gain $&gain input $input_now\"",
        "end",
        ".endc",
        ".end",
    ]


def read_gain(text, cell):
    rows = re.findall(r"^level\s+(\S+)\s+gain\s+(\S+)\s+input\s+(\S+)\s*$", text, re.MULTILINE)
    if len(rows) != len(LEVELS):
        raise ModelError(f"{len(rows)} of {len(LEVELS)} gain points of {cell} in the ngspice log")
    try:
        values = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise ModelError(f"a gain point of {cell} is not a number")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"a gain point of {cell} is not finite")
    return values[:, 0], values[:, 1], values[:, 2]


def amplifier_curve(folder, cell, header, netlist, vcm, iref=IREF):
    text = run_ngspice(folder, f"gain_{cell}.sp", gain_deck(cell, header, netlist, iref))
    levels, gain_db, inputs = read_gain(text, cell)
    if np.any(np.diff(levels) <= 0):
        raise ModelError(f"the output levels of {cell} do not rise")
    inside = (levels >= SWING[0] - 1e-3) & (levels <= SWING[1] + 1e-3)
    return {"levels": levels, "gain_db": gain_db, "offset": float(np.interp(vcm, levels, inputs)),
            "table": " ".join(f"{level - vcm:.5f} {gain:.4f}" for level, gain in zip(levels, gain_db)),
            "gain_at_vcm_db": float(np.interp(vcm, levels, gain_db)),
            "swing_gain_db": float(np.min(gain_db[inside]))}


# capacitors of the netlist under test

def group_coupling(matrix, index, group, others):
    return -sum(matrix[index[a], index[b]] for a in group for b in others if a in index and b in index)


def group_total(matrix, index, group):
    return sum(matrix[index[a], index[b]] for a in group for b in group)


def capacitor_parameters(netlist_text, header_text, range_sel):
    corner = noise_estimate.capacitor_corner(header_text)
    capacitors, sources = noise_estimate.filter_capacitors(netlist_text, corner)
    nodes = sorted({c["plus"] for c in capacitors} | {c["minus"] for c in capacitors})
    nodes = [node for node in nodes if node != "0"]
    matrix = noise_estimate.capacitance_matrix(capacitors, nodes)
    index = {node: i for i, node in enumerate(nodes)}
    plates = noise_estimate.PLATES
    parameters = {}
    for side, suffix in (("bp", "A"), ("lp", "B")):
        integrator = noise_estimate.INTEGRATORS[side]
        x, out, c2l, bank = integrator["instance"], integrator["out"], integrator["c2l"], integrator["bank"]
        summing = [f"{x}_sum", c2l] + ([bank] if range_sel else [])
        inm, c4a = f"{x}_inm", f"{x}_c4a"
        branches = [plates[name] for name in (("in", "damp", "loop") if side == "bp" else ("couple",))]
        for node in summing[:2] + [inm, c4a, bank] + branches:
            if node not in index:
                raise ModelError(f"the netlist has no node {node}")

        named = {
            f"C2{suffix}": -matrix[index[c2l], index[out]],
            f"BANK_{suffix}": -matrix[index[bank], index[out]],
            f"C3{suffix}": group_coupling(matrix, index, summing, [inm]),
            f"C4{suffix}": -matrix[index[c4a], index[out]],
        }
        for name, plate in zip(("CIN", "CD", "CC1") if side == "bp" else ("CC2",), branches):
            named[name] = group_coupling(matrix, index, summing, [plate])

        # what else loads the joined summing node and inm counts as parasitic to ground
        intended = group_coupling(matrix, index, summing, [inm, out] + branches)
        named[f"CP_SUM_{suffix}"] = group_total(matrix, index, summing) - intended
        named[f"CP_INM_{suffix}"] = matrix[index[inm], index[inm]] - group_coupling(matrix, index, summing, [inm])
        for name, value in named.items():
            if not value > 0:
                raise ModelError(f"{name} of the netlist is {value:.4g} F")
        parameters.update(named)
    return parameters, sources


def amplifier_capacitance(folder, cells, header, netlist):
    text = run_deck(folder, Path(noise_estimate.capacitance_deck(folder, cells, header, netlist)))
    try:
        return noise_estimate.read_capacitance(text, cells)
    except noise_estimate.EstimateError as error:
        raise ModelError(str(error))


def block_parameters(folder, header, netlist, header_text, netlist_text, range_sel, iref=IREF):
    """Every model parameter from the netlist under test and from simulations of its blocks."""
    vcm = header_param(header_text, "vcm")
    try:
        cells = noise_estimate.ota_cells(netlist_text)
        parameters, sources = capacitor_parameters(netlist_text, header_text, range_sel)
    except noise_estimate.EstimateError as error:
        raise ModelError(str(error))

    gate = amplifier_capacitance(folder, cells, header, netlist)
    curves = {}
    for side, suffix in (("bp", "A"), ("lp", "B")):
        parameters[f"CP_INM_{suffix}"] += gate[(side, "inm")]
        curve = amplifier_curve(folder, cells[side], header, netlist, vcm, iref)
        curves[side] = curve
        parameters[f"{side.upper()}_GAIN_TABLE"] = curve["table"]
        parameters[f"{side.upper()}_OFFSET"] = curve["offset"]
    return parameters, curves, sources


# model runs in Icarus

def parameter_text(parameters):
    def value_text(value):
        return f'"{value}"' if isinstance(value, str) else f"{value:.9g}"
    return ",\n".join(f"  .{name}({value_text(value)})" for name, value in parameters.items()) + "\n"


def run_model(folder, name, parameters, plusargs):
    """Compiles the model bench with the given parameters and returns the path of its samples."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_params.svh").write_text(parameter_text(parameters))
    cycles = int(plusargs.get("cycles", 0))
    if not 0 < cycles <= MODEL_CYCLES_LIMIT:
        raise ModelError(f"a model run of {cycles} cycles is outside 1 to {MODEL_CYCLES_LIMIT}")
    binary, samples = work / "model_tb.vvp", work / "samples.txt"
    for stale in (binary, samples):
        if stale.exists():
            stale.unlink()
    commands = [
        ["iverilog", "-g2012", "-I", str(work), "-o", str(binary), str(TESTBENCH), str(MODEL)],
        ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()] + [f"+out={samples}"],
    ]
    with open(work / "model.log", "w") as log:
        for command in commands:
            try:
                result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                raise ModelError(f"cannot run {command[0]}: {error.strerror}")
            if result.returncode != 0:
                raise ModelError(f"{command[0]} failed (exit {result.returncode}, see {work / 'model.log'})")
    if not samples.exists():
        raise ModelError(f"the model wrote no samples in {work}")
    return str(samples)


def print_parameters(parameters, curves, sources):
    for side in ("bp", "lp"):
        curve = curves[side]
        print(f"model_{side}_ota_gain_db = {curve['gain_at_vcm_db']:.5g}")
        print(f"model_{side}_ota_gain_swing_db = {curve['swing_gain_db']:.5g}")
        print(f"model_{side}_offset_mv = {1e3 * curve['offset']:.4g}")
    for name in ("CIN", "CD", "CC1", "C2A", "BANK_A", "C3A", "C4A", "CP_SUM_A", "CP_INM_A",
                 "CC2", "C2B", "BANK_B", "C3B", "C4B", "CP_SUM_B", "CP_INM_B"):
        print(f"model_{name.lower()}_ff = {1e15 * parameters[name]:.5g}")
    print(f"model: capacitors of {', '.join(sources['netlist']) or 'no cell'} from the netlist under test, "
          f"of {', '.join(sources['spice'])} from spice/")
