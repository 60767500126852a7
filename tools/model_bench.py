#!/usr/bin/env python3
"""Q of the real-number model against Q of the transistors at one corner and range."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import noise_estimate  # noqa: E402
import sampled_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# a shorter record than the impulse bench's keeps this bench within its time at every corner
FIT_CYCLES = 120
TRAN_STOP = "3.4m"
MODEL_CYCLES = 136
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.IGNORECASE | re.DOTALL)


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


def transistor_deck(folder, header, netlist, netlist_text, iref=model_params.IREF):
    """The impulse bench with the cells under test and the rest of the filter from spice/."""
    cells = Path(folder) / "filter_cells.spice"
    cells.write_text(project_cells(netlist_text))
    impulse = bench_lines("impulse.sp", {"filter_fixture.spice"})
    fixture = bench_lines("filter_fixture.spice", {"../spice/rieva.spice"})
    sources = [k for k, line in enumerate(fixture) if line.split()[:3] == ["iref_source", "vdd", "iref"]]
    if len(sources) != 1:
        raise model_params.ModelError(f"the filter fixture holds {len(sources)} iref sources, one expected")
    fixture[sources[0]] = f"iref_source vdd iref {iref:.6g}"
    deck = [impulse[0], f".include {header}", f".include {netlist}", f".include {cells}"] + fixture + impulse[1:]
    runs = [k for k, line in enumerate(deck) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise model_params.ModelError(f"the impulse bench holds {len(runs)} tran lines, one expected")
    words = deck[runs[0]].split()
    words[2] = TRAN_STOP
    deck[runs[0]] = " ".join(words)
    return deck


def fit(path):
    try:
        return sampled_fit.impulse(sampled_fit.sample_cycles(sampled_fit.read_samples(path)), FIT_CYCLES)[0]
    except (sampled_fit.FitError, ValueError) as error:
        raise model_params.ModelError(f"pole fit of {path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q of the model against Q of the transistors")
    parser.add_argument("--iref", type=float, default=model_params.IREF,
                        help="bias reference in A for both; a larger one lowers the amplifiers' gain")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, header_text, netlist_text, range_sel = model_params.corner_environment()
        parameters, curves, sources = model_params.block_parameters(
            folder, header, netlist, header_text, netlist_text, range_sel, arguments.iref)

        samples = model_params.run_model(folder, "model", parameters,
                                         {"stimulus": "impulse", "cycles": MODEL_CYCLES, "range_sel": range_sel})
        model = fit(samples)

        model_params.run_ngspice(folder, "transistors.sp",
                                 transistor_deck(folder, header, netlist, netlist_text, arguments.iref))
        transistors = fit(str(Path(folder) / "samples.txt"))
    except model_params.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"iref_na = {1e9 * arguments.iref:.4g}")
    model_params.print_parameters(parameters, curves, sources)
    for name in ("q_db", "f0_hz", "f0_error_pct", "gain_db"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"transistor_{name} = {transistors[name]:.6g}")
    print(f"f0_diff_pct = {100 * (model['f0_hz'] / transistors['f0_hz'] - 1):.4g}")
    print(f"gain_diff_db = {model['gain_db'] - transistors['gain_db']:.4g}")
    print(f"q_diff_db = {model['q_db'] - transistors['q_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
