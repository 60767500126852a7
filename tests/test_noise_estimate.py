import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_estimate"
sys.path.insert(0, str(ROOT / "tools"))
import noise_estimate as ne  # noqa: E402

TYPICAL = {"cap_carea": 1.5e-15, "cap_cpara": 1.0}
UNIT = 350e-15
GATE = 10e-15
OTA_CAPACITANCE = {("bp", "inm"): GATE, ("bp", "out"): 0.0, ("lp", "inm"): GATE, ("lp", "out"): 0.0}
QUIET = {"fast": 0.0, "slow": lambda points: np.zeros(len(points))}


def ideal_system(case, range_sel, temp_k=300.0):
    capacitors, _ = ne.filter_capacitors((CASES / case).read_text(), TYPICAL)
    return ne.sampled_system(capacitors, OTA_CAPACITANCE, range_sel, temp_k)


def ideal_transfer(f, range_sel, damping=1):
    """The loop V1(n)(1 + kd) = V1(n-1) + kin Vin - k1 V2, V2 += k2 V1, in closed form."""
    c2 = 31.6 * UNIT * (4 if range_sel else 1)
    kin, kd, k = UNIT / c2, damping * UNIT / c2, 5 * UNIT / c2
    z = np.exp(2j * np.pi * f / ne.FS)
    return kin * (1 - 1 / z) / ((1 + kd) - (2 + kd - k * k) / z + 1 / z ** 2)


def test_white_source_through_fir():
    # |1 + 0.5 z^-1|^2 = 1.25 + cos(w), integrated over the band
    variance = 1e-8
    f = np.linspace(*ne.BAND, 20001)
    z = np.exp(2j * np.pi * f / ne.FS)
    power = ne.band_power(abs(1 + 0.5 / z) ** 2 * ne.white_psd(variance), f)
    low, high = ne.BAND
    w = 2 * np.pi / ne.FS
    exact = 2 * variance / ne.FS * (1.25 * (high - low) + (np.sin(w * high) - np.sin(w * low)) / w)
    assert power == pytest.approx(exact, rel=1e-6)

    # a white sequence over the whole of 0 to fs/2 keeps its variance
    f = np.linspace(0, ne.FS / 2, 20001)
    assert ne.band_power(np.full(len(f), ne.white_psd(variance)), f) == pytest.approx(variance)


@pytest.mark.parametrize("range_sel, f0, gain_db", [(0, 1000.5, 0.0268), (1, 251.35, 0.0017)])
def test_loop_is_the_ideal_filter(range_sel, f0, gain_db):
    f = np.linspace(100, 3000, 29001)
    signal = ne.transfers(ideal_system("ideal.spice", range_sel), f)["x"]
    assert np.allclose(signal, ideal_transfer(f, range_sel), rtol=1e-9, atol=0)
    peak = np.argmax(abs(signal))
    assert f[peak] == pytest.approx(f0, abs=0.2)
    assert 20 * np.log10(abs(signal[peak])) == pytest.approx(gain_db, abs=0.002)


def test_released_node_sees_its_capacitance_with_the_floating_island_in_series():
    # a to ground C1 and to b through C2, b to ground C3; a leaves vcm while b floats
    c1, c2, c3, temp_k = 1e-12, 0.5e-12, 2e-12, 300.0
    nodes = ["a", "b"]
    matrix = np.array([[c1 + c2, -c2], [-c2, c2 + c3]])
    before = [frozenset({"a", "vcm"}), frozenset({"b"})]
    after = [frozenset({"a"}), frozenset({"b"})]
    covariance = ne.frozen_charge_covariance(matrix, nodes, before, after, temp_k)
    kt = ne.BOLTZMANN * temp_k
    assert covariance[0, 0] == pytest.approx(kt * (c1 + c2 * c3 / (c2 + c3)), rel=1e-9)
    assert covariance[1, 1] == pytest.approx(0, abs=1e-12 * covariance[0, 0])

    # a switch between a and b splits their island: the charge sees C2 + C1 C3 / (C1 + C3)
    covariance = ne.frozen_charge_covariance(matrix, nodes, [frozenset({"a", "b"})], after, temp_k)
    assert covariance[0, 0] == pytest.approx(kt * (c2 + c1 * c3 / (c1 + c3)), rel=1e-9)
    assert covariance[0, 1] == pytest.approx(-covariance[0, 0], rel=1e-9)


def sum_reset_expected(range_sel, damping, temp_k=300.0):
    """kT/C of the int_bp sum node enters as an input sample on Cin: x = -q / Cin."""
    seen = (1 + damping + 5) * UNIT + 2 * UNIT * GATE / (2 * UNIT + GATE)
    f = np.linspace(*ne.BAND, 4001)
    centre = np.max(abs(ideal_transfer(np.linspace(0.1, 0.5 * ne.FS, 20001), range_sel, damping)))
    density = ne.BOLTZMANN * temp_k * seen * 2 / ne.FS / UNIT ** 2
    return np.sqrt(np.trapezoid(abs(ideal_transfer(f, range_sel, damping)) ** 2 * density, f)) / centre, seen


@pytest.mark.parametrize("range_sel", [0, 1])
def test_doubled_cd_moves_the_sum_reset_noise_as_the_transfer_does(range_sel):
    ota = {phase: QUIET for phase in ne.OTA_PHASES}
    results = {}
    for case, damping in (("ideal.spice", 1), ("cd_doubled.spice", 2)):
        system = ideal_system(case, range_sel)
        contributions, _ = ne.estimate(system, ota)
        expected, seen = sum_reset_expected(range_sel, damping)
        assert system["seen"]["bp_sum_reset"] == pytest.approx(seen, rel=1e-9)
        assert contributions["bp_sum_reset"] == pytest.approx(expected, rel=1e-6)
        results[damping] = contributions["bp_sum_reset"]

    # twice the damping halves Q, which doubles the noise bandwidth referred to the centre gain,
    # and the sum node carries one unit more
    ratio = sum_reset_expected(range_sel, 2)[0] / sum_reset_expected(range_sel, 1)[0]
    assert results[2] / results[1] == pytest.approx(ratio, rel=1e-6)
    assert ratio == pytest.approx(np.sqrt(2 * 8 / 7), abs=0.1)


def test_plate_switches_leave_nothing_and_every_hold_switch_counts():
    ota = {phase: QUIET for phase in ne.OTA_PHASES}
    contributions, _ = ne.estimate(ideal_system("ideal.spice", 0), ota)
    total = np.sqrt(sum(value ** 2 for value in contributions.values()))
    assert contributions["bp_branches"] < 1e-9 * total
    assert contributions["lp_branch"] < 1e-9 * total
    # C4 of int_bp only sets out_bp in p1, which nothing samples
    assert contributions["bp_c4_reset"] < 1e-9 * total
    for name in ("bp_c4_hold", "bp_c2_connect", "lp_c4_hold", "lp_c2_connect", "lp_c4_reset"):
        assert contributions[name] > 0.05 * total


def test_missing_capacitor_fails():
    capacitors, _ = ne.filter_capacitors((CASES / "no_cd.spice").read_text(), TYPICAL)
    with pytest.raises(ne.EstimateError, match="Cd of int_bp"):
        ne.check_capacitors(capacitors, 0)


def test_flat_extracted_cell_is_read_from_the_netlist():
    capacitors, sources = ne.filter_capacitors((CASES / "flat_int_bp.spice").read_text(), TYPICAL)
    assert "int_bp" in sources["netlist"] and "int_lp" in sources["spice"]
    unit = 1.5e-15 * 15.275 ** 2 + 40e-18 * 2 * 2 * 15.275

    def between(a, b):
        return sum(c["value"] for c in capacitors if {c["plus"], c["minus"]} == {a, b})

    assert between("xband_sum", "xband_inm") == pytest.approx(2 * unit + 2.5e-15, rel=1e-9)
    assert between("bp_c2l", "xband_c4a") == pytest.approx(7e-15)
    assert between("xband_xbranches_in_plate", "xband_sum") == pytest.approx(unit, rel=1e-9)


def test_capacitor_values_follow_the_corner(tmp_path):
    lib = CASES / "corner_cap.lib"
    assert ne.capacitor_corner(f".lib {lib} cap_typ\n") == TYPICAL
    best = ne.capacitor_corner(f".temp 70\n.lib {lib} cap_bcs\n")
    assert best["cap_carea"] == pytest.approx(1.35e-15) and best["cap_cpara"] == pytest.approx(0.9)
    assert ne.capacitor_value("cap_cmim", {"w": "15.275u", "l": "15.275u"}, TYPICAL) == pytest.approx(352.44e-15,
                                                                                                      rel=1e-4)
    assert ne.capacitor_value("cparasitic", {"c": "30f"}, best) == pytest.approx(27e-15)
    with pytest.raises(ne.EstimateError, match="cap_wcs"):
        ne.capacitor_corner(f".lib {lib} cap_wcs\n")
    with pytest.raises(ne.EstimateError):
        ne.capacitor_corner(".lib /nokit/models/cornerMOSlv.lib mos_tt\n")


def test_slow_density_takes_the_larger_phase_in_both_orders():
    points = np.array([10.0, 100.0, 1000.0])
    low = {"fast": 0.0, "slow": lambda f: np.array([1.0, 4.0, 2.0])}
    high = {"fast": 0.0, "slow": lambda f: np.array([3.0, 1.0, 5.0])}
    for first, second in ((low, high), (high, low)):
        ota = {"bp_hold": first, "bp_integration": second}
        assert list(ne.slow_density(ota, "bp")(points)) == [3.0, 4.0, 5.0]


def test_centre_gain_is_the_peak_in_both_orders():
    transfer = np.array([0.5, 1.2 + 0.5j, 0.9])
    assert ne.peak_gain(transfer) == pytest.approx(1.3)
    assert ne.peak_gain(transfer[::-1]) == pytest.approx(1.3)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(ne.EstimateError, match="no noise spectrum"):
        ne.read_spectrum(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise\n1 2\n")
    with pytest.raises(ne.EstimateError):
        ne.read_spectrum(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{f:g} 1e-7\n" for f in np.logspace(0, 9, 20)))
    with pytest.raises(ne.EstimateError, match="20 points"):
        ne.read_spectrum(str(short))
    negative = tmp_path / "negative.txt"
    negative.write_text("".join(f"{f:g} {-1e-7 if f > 1e3 else 1e-7}\n" for f in np.logspace(0, 9, 200)))
    with pytest.raises(ne.EstimateError, match="not positive"):
        ne.read_spectrum(str(negative))


def test_range_sel_from_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RANGE_SEL", raising=False)
    assert ne.range_setting(".temp 27\n.param range_sel=1\n") == 1
    with pytest.raises(ne.EstimateError):
        ne.range_setting(".temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_RANGE_SEL", "2")
    with pytest.raises(ne.EstimateError):
        ne.range_setting("")


AMPLIFIERS = (".subckt ota inp inm out vbp vbpc vbnc vbn vdd vss\n.ends ota\n"
              ".subckt ota_bp inp inm out vbp vbpc vbnc vbn vdd vss\n.ends ota_bp\n")
BIAS = ".subckt bias iref vbp vbpc vbnc vbn vdd vss\n.ends bias\n"


def run_command(tmp_path, netlist_text=AMPLIFIERS + BIAS, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(f".lib {CASES / 'corner_cap.lib'} cap_typ\n.temp 27\n.param vdd=1.2\n"
                      ".param vcm=0.65\n.param range_sel=0\n")
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27", SIGNOFF_RANGE_SEL="0")
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "tools/noise_estimate.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    result = run_command(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    assert result.returncode != 0 and result.stdout == ""
    assert "absent.spice" in result.stderr


def test_missing_header_fails(tmp_path):
    result = run_command(tmp_path, SIGNOFF_HEADER=None)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr


def test_netlist_without_bias_fails(tmp_path):
    result = run_command(tmp_path, netlist_text=AMPLIFIERS)
    assert result.returncode != 0 and result.stdout == ""
    assert "bias" in result.stderr


def test_netlist_without_int_bp_amplifier_fails(tmp_path):
    result = run_command(tmp_path, netlist_text=".subckt ota inp inm out vbp vbpc vbnc vbn vdd vss\n.ends ota\n" + BIAS)
    assert result.returncode != 0 and result.stdout == ""
    assert "ota_bp" in result.stderr


def test_netlist_missing_a_capacitor_fails(tmp_path):
    result = run_command(tmp_path, netlist_text=AMPLIFIERS + BIAS + (CASES / "no_cd.spice").read_text())
    assert result.returncode != 0 and result.stdout == ""
    assert "Cd of int_bp" in result.stderr


def run_with_fake_ngspice(tmp_path, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    ngspice = fake / "ngspice"
    ngspice.write_text(f"#!/bin/sh\n{script}\n")
    ngspice.chmod(0o755)
    return run_command(tmp_path, PATH=f"{fake}:{os.environ['PATH']}")


def test_failed_simulation_fails(tmp_path):
    result = run_with_fake_ngspice(tmp_path, "echo 'Error: simulation interrupted'\nexit 1")
    assert result.returncode != 0 and result.stdout == ""
    assert "ngspice failed" in result.stderr


def test_simulation_without_figures_fails(tmp_path):
    result = run_with_fake_ngspice(tmp_path, "echo 'No. of Data Rows : 1'\nexit 0")
    assert result.returncode != 0 and result.stdout == ""
    assert "no capacitance at inm" in result.stderr
