import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"
CASES = ROOT / "tests" / "cases" / "kit_rules"
LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

FIGURES = {"lu_b_violations", "lu_b_worst_um", "metal_wide_space_violations", "m1_e_violations",
           "m1_f_violations", "tm2_br_violations"}
FIGURES |= {f"m{number}_{rule}_violations" for number in range(2, 6) for rule in "ef"}


def kit_layers():
    # layer numbers come from the kit's own table, apart from the script's copy
    layers = {}
    for entry in ElementTree.parse(LAYER_TABLE).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def read_case(path):
    expected, shapes = {}, []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "expect":
            expected[words[1]] = float(words[3])
        else:
            shapes.append((words[0], [float(word) for word in words[1:]]))
    return expected, shapes


def write_gds(path, shapes, cell="top"):
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        layer = layers[name if "." in name else name + ".drawing"]
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return layout, top


def run(*arguments, python=(sys.executable,)):
    done = subprocess.run([*python, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


@pytest.mark.parametrize("case", sorted(CASES.glob("*.txt")), ids=lambda path: path.stem)
def test_case(case, tmp_path):
    expected, shapes = read_case(case)
    write_gds(tmp_path / "case.gds", shapes)
    code, figures, error = run(tmp_path / "case.gds")
    assert code == 0, error
    assert set(figures) == FIGURES
    for name, value in figures.items():
        if name in expected:
            if math.isinf(expected[name]):
                assert math.isinf(value), name
            else:
                assert value == pytest.approx(expected[name], abs=0.004), name
        elif name.endswith("_violations"):
            assert value == 0, name


def test_flattens_instances(tmp_path):
    _, shapes = read_case(CASES / "m1_e_wide_left.txt")
    layout, top = write_gds(tmp_path / "flat.gds", [])
    child = layout.create_cell("pair")
    metal1 = layout.layer(*kit_layers()["Metal1.drawing"])
    for _, box in shapes:
        child.shapes(metal1).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, 20, 0)))
    layout.write(str(tmp_path / "flat.gds"))
    code, figures, error = run(tmp_path / "flat.gds")
    assert code == 0, error
    assert figures["m1_e_violations"] == 2


def test_named_cell(tmp_path):
    _, shapes = read_case(CASES / "m2_e_outside.txt")
    layout, top = write_gds(tmp_path / "two.gds", shapes, cell="wanted")
    other = layout.create_cell("other")
    other.shapes(layout.layer(*kit_layers()["Metal1.drawing"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))

    code, figures, error = run(tmp_path / "two.gds")
    assert code != 0 and not figures and "top cells" in error

    code, figures, error = run(tmp_path / "two.gds", "--cell", "wanted")
    assert code == 0, error
    assert figures["m2_e_violations"] == 1

    code, figures, error = run(tmp_path / "two.gds", "--cell", "missing")
    assert code != 0 and not figures and "missing" in error


def test_missing_file(tmp_path):
    code, figures, error = run(tmp_path / "absent.gds")
    assert code != 0 and not figures and "absent.gds" in error


def test_garbage_file(tmp_path):
    (tmp_path / "garbage.gds").write_bytes(bytes(range(256)) * 8)
    code, figures, error = run(tmp_path / "garbage.gds")
    assert code != 0 and not figures and error


def test_empty_layout(tmp_path):
    write_gds(tmp_path / "empty.gds", [])
    code, figures, error = run(tmp_path / "empty.gds")
    assert code != 0 and not figures and "no shapes" in error


def test_unmeasured_layers_only(tmp_path):
    write_gds(tmp_path / "poly.gds", [("GatPoly", [0, 0, 1, 1])])
    code, figures, error = run(tmp_path / "poly.gds")
    assert code != 0 and not figures and "no shapes" in error


def test_without_klayout(tmp_path):
    write_gds(tmp_path / "case.gds", read_case(CASES / "m2_e_outside.txt")[1])
    # -S leaves out site-packages, where klayout is installed
    code, figures, error = run(tmp_path / "case.gds", python=(sys.executable, "-S"))
    assert code != 0 and not figures and "klayout" in error


def labelled_layout(path, labels):
    _, shapes = read_case(CASES / "m2_e_outside.txt")
    layout, top = write_gds(path, shapes, cell="core")
    metal1 = layout.layer(*kit_layers()["Metal1.drawing"])
    for index, name in enumerate(labels):
        top.shapes(metal1).insert(db.DText(name, db.DTrans(index, 0)))
    layout.write(str(path))
    return path


def test_every_port_of_the_netlist_is_labelled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt core in out\n+ vdd vss\nx1 in out vdd vss other\n.ends core\n")
    code, figures, error = run(labelled_layout(tmp_path / "all.gds", ["in", "out", "vdd", "vss"]), "--netlist", netlist)
    assert code == 0, error
    assert figures["unlabelled_ports"] == 0
    code, figures, error = run(labelled_layout(tmp_path / "one.gds", ["in", "vdd", "vss", "spare"]), "--netlist", netlist)
    assert code == 0 and figures["unlabelled_ports"] == 1 and "out" in error


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    code, figures, error = run(labelled_layout(tmp_path / "core.gds", ["in"]), "--netlist", netlist)
    assert code != 0 and not figures and "no subcircuit core" in error
    code, figures, error = run(tmp_path / "core.gds", "--netlist", tmp_path / "absent.spice")
    assert code != 0 and not figures
