import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noise_estimate as ne  # noqa: E402


def test_ktc_of_one_picofarad():
    # kT/C of 1 pF at 300 K is 64.4 uVrms
    assert np.sqrt(ne.ktc(1e-12, 300.0)) == pytest.approx(64.36e-6, rel=1e-3)
    assert ne.ktc(2e-12, 300.0) == pytest.approx(ne.ktc(1e-12, 300.0) / 2)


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
    signal, paths = ne.transfers(f, range_sel)
    peak = np.argmax(abs(signal))
    assert f[peak] == pytest.approx(f0, abs=0.2)
    assert 20 * np.log10(abs(signal[peak])) == pytest.approx(gain_db, abs=0.002)

    # a charge on the sum node of int_bp counts exactly as an input sample on Cin
    assert np.allclose(paths["bp_branches"] * ne.C_IN, signal)


def test_branch_ktc_against_the_ideal_transfer():
    temp_k = 300.0
    quiet = {"fast": 0.0, "slow": lambda points: np.zeros(len(points))}
    ota = {phase: quiet for phase in ("bp_hold", "bp_integration", "lp_hold", "lp_integration")}
    contributions, centre = ne.estimate(temp_k, 0, ota)

    # Cin, Cd and Cc1 sampled twice a cycle, referred to the input through Cin
    kin, kd, k = 1 / 31.6, 1 / 31.6, 5 / 31.6
    f = np.linspace(*ne.BAND, 4001)
    z = np.exp(2j * np.pi * f / ne.FS)
    h = kin * (1 - 1 / z) / ((1 + kd) - (2 + kd - k * k) / z + 1 / z ** 2)
    variance = 2 * ne.BOLTZMANN * temp_k * 7 * ne.UNIT / ne.UNIT ** 2
    power = np.trapezoid(abs(h / kin) ** 2 * abs(kin) ** 2 * 2 * variance / ne.FS, f)
    assert contributions["bp_branches"] == pytest.approx(np.sqrt(power) / centre, rel=1e-3)
    assert contributions["bp_branches"] == pytest.approx(48e-6, rel=0.1)
    assert contributions["bp_hold"] == 0.0


def test_range_sel_from_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RANGE_SEL", raising=False)
    assert ne.range_setting(".temp 27\n.param range_sel=1\n") == 1
    with pytest.raises(ne.EstimateError):
        ne.range_setting(".temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_RANGE_SEL", "2")
    with pytest.raises(ne.EstimateError):
        ne.range_setting("")


def run_command(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vcm=0.65\n.param range_sel=0\n")
    netlist.write_text(".subckt ota inp inm out vbp vbpc vbnc vbn vdd vss\n.ends ota\n"
                       ".subckt bias iref vbp vbpc vbnc vbn vdd vss\n.ends bias\n")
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
    netlist = tmp_path / "ota_only.spice"
    netlist.write_text(".subckt ota inp inm out vbp vbpc vbnc vbn vdd vss\n.ends ota\n")
    result = run_command(tmp_path, SIGNOFF_NETLIST=str(netlist))
    assert result.returncode != 0 and result.stdout == ""
    assert "bias" in result.stderr


def test_failed_simulation_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    ngspice = fake / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'Error: simulation interrupted'\nexit 1\n")
    ngspice.chmod(0o755)
    result = run_command(tmp_path, PATH=f"{fake}:{os.environ['PATH']}")
    assert result.returncode != 0 and result.stdout == ""
    assert "ngspice failed" in result.stderr
