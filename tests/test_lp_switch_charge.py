import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lp_switch_charge  # noqa: E402
import sampled_fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
VCM = 0.65
C2 = 11.14e-12
CC2 = 1.762e-12
PERIOD = lp_switch_charge.PERIOD


def quadratic(level):
    return -0.8e-15 + 2.0e-15 * level ** 2


def record(charge=quadratic, sign=1.0, miss=0.0, cycles=None, disturbed=None):
    """Rows as ngspice writes them: out_bp at each level in p2, C2 taking Cc2's charge and the switch charge in p1."""
    order = lp_switch_charge.sequence()
    cycles = cycles or lp_switch_charge.FIRST_CYCLE + len(order) + 1
    rows, across = [], 0.0
    for k in range(cycles):
        index = k - lp_switch_charge.FIRST_CYCLE
        level = order[index] + miss if 0 <= index < len(order) else 0.0
        start, middle = k * PERIOD, (k + 0.5) * PERIOD
        rows.append((start + 2e-9, level, across, 0.0))
        rows.append((middle - 200e-9, level, across, 0.0))
        rows.append((middle + 2e-9, level, across, 1.2))
        rows.append((start + PERIOD - 200e-9, level, across, 1.2))
        rows.append((start + PERIOD + 1e-9, level, across, 0.0))
        taken = sign * CC2 * level + charge(level)
        if disturbed is not None and index == disturbed:
            taken += 0.1e-15
        if 0 <= index < len(order):
            across -= taken / C2
    columns = {name: [] for name in lp_switch_charge.COLUMNS}
    for time, level, voltage, clock in rows:
        columns["time"].append(time)
        columns["v(out_bp)"].append(VCM + level)
        columns["v(out_lp)"].append(VCM - voltage)
        columns["v(xdut.lp_c2l)"].append(VCM)
        columns["v(p2_out)"].append(clock)
        columns["v(vcm)"].append(VCM)
        columns["v(range_sel)"].append(0.0)
    return {name: np.array(values) for name, values in columns.items()}


def test_known_charge_comes_back_at_every_level():
    table = lp_switch_charge.measure(record(), C2, CC2)
    assert [round(level, 6) for level, _, _ in table] == lp_switch_charge.levels()
    for level, charge, spread in table:
        assert charge == pytest.approx(quadratic(level), abs=1e-20)
        assert spread < 1e-20


def test_text_of_the_table_is_in_femtocoulombs():
    text = lp_switch_charge.table_text(lp_switch_charge.measure(record(), C2, CC2))
    numbers = [float(word) for word in text.split()]
    lowest = lp_switch_charge.levels()[0]
    assert numbers[0] == pytest.approx(lowest) and numbers[1] == pytest.approx(1e15 * quadratic(lowest), abs=1e-5)
    assert len(numbers) == 2 * len(lp_switch_charge.levels())


def test_swapped_sign_fails():
    with pytest.raises(lp_switch_charge.ModelError, match="times Cc2"):
        lp_switch_charge.measure(record(sign=-1.0), C2, CC2)


def test_doubled_charge_fails():
    with pytest.raises(lp_switch_charge.ModelError, match="times Cc2"):
        lp_switch_charge.measure(record(sign=2.0), C2, CC2)


def test_missed_level_fails():
    with pytest.raises(lp_switch_charge.ModelError, match="missed its level"):
        lp_switch_charge.measure(record(miss=0.03), C2, CC2)


def visits(level):
    return [index for index, value in enumerate(lp_switch_charge.sequence()) if value == level]


@pytest.mark.parametrize("visit", [0, 1])
def test_readings_that_disagree_fail_in_either_order(visit):
    reading = visits(lp_switch_charge.STEP)[visit]
    with pytest.raises(lp_switch_charge.ModelError, match="differ by"):
        lp_switch_charge.measure(record(disturbed=reading), C2, CC2)


def test_short_record_fails():
    with pytest.raises(lp_switch_charge.ModelError, match="no p2_out edge"):
        lp_switch_charge.measure(record(cycles=lp_switch_charge.FIRST_CYCLE + 5), C2, CC2)


def test_top_level_drives_cc1_from_its_own_pin_and_keeps_int_bp_in_range_0():
    rieva = (ROOT / "spice" / "rieva.spice").read_text()
    int_bp = (ROOT / "spice" / "int_bp.spice").read_text()
    lines = lp_switch_charge.top_level(rieva, int_bp)
    assert lines[0].split()[:2] == [".subckt", "rieva_lp_charge"] and lines[0].split()[-1] == "program"
    band = [line.split() for line in lines if line.split()[-1:] == ["int_bp"]]
    assert len(band) == 1 and band[0][1:4] == ["vin", "program", "out_bp"]
    banks = {line.split()[0]: line.split()[1:4] for line in lines if line.split()[-1:] == ["range_bank"]}
    assert banks == {"xband_bank": ["bp_c2l", "out_bp", "vss"], "xlow_bank": ["lp_c2l", "out_lp", "range_sel"]}
    low = [line.split() for line in lines if line.split()[-1:] == ["int_lp"]]
    assert low[0][1:3] == ["out_bp", "out_lp"]


def test_top_level_with_two_int_bp_fails():
    rieva = (ROOT / "spice" / "rieva.spice").read_text()
    doubled = rieva.replace(".ends rieva", "xsecond a b c d e f g h i j k l m n o p q r s t int_bp\n.ends rieva")
    with pytest.raises(lp_switch_charge.ModelError, match="2 instances"):
        lp_switch_charge.top_level(doubled, (ROOT / "spice" / "int_bp.spice").read_text())


def test_drive_walks_the_levels_of_int_bp():
    parameters = {"C2A": 11e-12, "CD": 0.35e-12, "CIN": 0.35e-12, "CC1": 1.75e-12}
    wave, program, stop = lp_switch_charge.sources(parameters, VCM)
    times = [float(word) for word in wave[4:-1].split()][0::2]
    drive = [float(word) - VCM for word in wave[4:-1].split()][1::2]
    assert [float(word) - VCM for word in program[4:-1].split()][1::2] == pytest.approx([-value for value in drive])

    # the damped integrator of int_bp, stepped at each programmed level
    level, reached = 0.0, []
    for value in drive[2::2]:
        level = (11e-12 * level + 2.1e-12 * value) / 11.35e-12
        reached.append(level)
    assert reached[lp_switch_charge.FIRST_CYCLE - 1:] == pytest.approx(lp_switch_charge.sequence(), abs=1e-8)
    assert all(time % PERIOD == pytest.approx(lp_switch_charge.PROGRAM_DELAY, abs=1e-12)
               for time in times[1::2])
    assert stop > (lp_switch_charge.FIRST_CYCLE + len(lp_switch_charge.sequence())) * PERIOD


# int_lp's switch charge at tt, 1 kHz, from signoff sim signoff/wip_model.toml lp_switch_charge --corner tt
# --at range_sel=0: the rows around the p2_out edges that the measurement reads
RECORDED = CASES / "lp_charge_tt_1khz.txt"
RECORDED_C2, RECORDED_CC2 = 11.137293e-12, 1.7621622e-12
RECORDED_TABLE = [(-0.15072, -0.82518), (-0.10063, -0.84686), (-0.05065, -0.85605), (-0.00066, -0.85275),
                  (0.04956, -0.84255), (0.09955, -0.82223), (0.14963, -0.80323)]


def test_recorded_run_gives_its_table():
    columns = sampled_fit.read_samples(str(RECORDED), lp_switch_charge.COLUMNS)
    table = lp_switch_charge.measure(columns, RECORDED_C2, RECORDED_CC2)
    assert [(round(level, 5), round(1e15 * charge, 5)) for level, charge, _ in table] == \
        [pytest.approx(row, abs=2e-5) for row in RECORDED_TABLE]
    assert max(spread for _, _, spread in table) < 0.01e-15


def test_recorded_run_cut_short_fails():
    columns = sampled_fit.read_samples(str(RECORDED), lp_switch_charge.COLUMNS)
    half = {name: values[: len(values) // 2] for name, values in columns.items()}
    with pytest.raises(lp_switch_charge.ModelError, match="no p2_out edge"):
        lp_switch_charge.measure(half, RECORDED_C2, RECORDED_CC2)


def test_run_without_the_c2_voltage_fails(tmp_path, monkeypatch):
    # a record written without int_lp's C2 plate, as by a deck that saves the wrong node
    rows = RECORDED.read_text().splitlines()
    kept = [" ".join(row.split()[:3] + row.split()[4:]) for row in rows]
    (tmp_path / "lp_charge.txt").write_text("\n".join(kept) + "\n")
    monkeypatch.setattr(lp_switch_charge.model_params, "run_ngspice", lambda *arguments: "")
    parameters = {"C2A": 11e-12, "CD": 0.35e-12, "CIN": 0.35e-12, "CC1": 1.75e-12,
                  "C2B": RECORDED_C2, "BANK_B": 33e-12, "CC2": RECORDED_CC2}
    with pytest.raises(lp_switch_charge.ModelError, match="no column v\\(xdut.lp_c2l\\)"):
        lp_switch_charge.switch_charge(str(tmp_path), "/h.spice", "/n.spice", "", parameters, VCM, 0)


def fake_ngspice(folder, outcomes):
    """run_ngspice that stalls or fails as listed, then writes the recorded run."""
    decks = []

    def run(where, name, lines):
        decks.append(lines)
        outcome = outcomes[len(decks) - 1] if len(decks) <= len(outcomes) else "ok"
        if outcome == "ok":
            (Path(where) / "lp_charge.txt").write_text(RECORDED.read_text())
            return ""
        (Path(where) / "lp_charge.err").write_text(outcome + "\n")
        raise lp_switch_charge.ModelError(f"ngspice failed on {name}")
    return run, decks


PARAMETERS = {"C2A": 11e-12, "CD": 0.35e-12, "CIN": 0.35e-12, "CC1": 1.75e-12,
              "C2B": RECORDED_C2, "BANK_B": 33e-12, "CC2": RECORDED_CC2}
STALL = "doAnalyses: TRAN:  Timestep too small; time = 2.77457e-06"


def test_stalled_start_is_tried_once_more_with_another_print_step(tmp_path, monkeypatch):
    run, decks = fake_ngspice(tmp_path, [STALL])
    monkeypatch.setattr(lp_switch_charge.model_params, "run_ngspice", run)
    table = lp_switch_charge.switch_charge(str(tmp_path), "/h.spice", "/n.spice", "", PARAMETERS, VCM, 0)
    assert len(table) == len(RECORDED_TABLE)
    steps = [[line.split()[1] for line in lines if line.startswith("tran")] for lines in decks]
    assert steps == [["50n"], ["40n"]]


@pytest.mark.parametrize("outcomes", [[STALL, STALL], ["Error on line 268: unable to find definition of model"]])
def test_second_stall_or_other_failure_stops(tmp_path, monkeypatch, outcomes):
    run, decks = fake_ngspice(tmp_path, outcomes)
    monkeypatch.setattr(lp_switch_charge.model_params, "run_ngspice", run)
    with pytest.raises(lp_switch_charge.ModelError, match="ngspice failed"):
        lp_switch_charge.switch_charge(str(tmp_path), "/h.spice", "/n.spice", "", PARAMETERS, VCM, 0)
    assert len(decks) == len(outcomes)
