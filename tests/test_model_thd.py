import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lp_switch_charge  # noqa: E402
import model_params  # noqa: E402
import model_thd  # noqa: E402
from coherent_dft import RecordError, tone  # noqa: E402

VCM = 0.65
VDD = 1.2


def fake_model(gain=1.0, harmonics=(), compression=0.0, growth=0.0, period=25e-6, time_format=".12e"):
    """A stand-in for run_model that writes rows as the model testbench does."""
    def run(folder, name, parameters, plusargs):
        amplitude = float(plusargs["amplitude"])
        frequency = float(plusargs["frequency"])
        cycles = int(plusargs["cycles"])
        level = gain / (1 + compression * amplitude)

        # out_bp changes when p2 opens and holds through the next p1
        n = np.arange(cycles)
        opens = (n + 0.5) * period
        phase = 2 * np.pi * frequency * opens
        envelope = 1 + growth * n / cycles
        out = level * amplitude * envelope * np.sin(phase)
        for order, relative in harmonics:
            out += relative * level * amplitude * np.sin(order * phase + 0.7)

        rows = []
        for k in range(cycles):
            before = out[k - 1] if k else 0.0
            rows += [(k * period, before, VDD), (k * period + 1e-9, before, 0.0),
                     (opens[k], before, 0.0), (opens[k] + 1e-9, out[k], VDD)]
        work = Path(folder) / name
        work.mkdir(parents=True, exist_ok=True)
        path = work / "samples.txt"
        with open(path, "w") as handle:
            handle.write("time v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)\n")
            for time, value, p2 in rows:
                vin = VCM + amplitude * np.sin(2 * np.pi * frequency * time)
                range_level = VDD if int(plusargs["range_sel"]) else 0.0
                handle.write(f"{time:{time_format}} {VCM + value:.12e} {p2:.3f} {vin:.12e} {VCM:.6f} {range_level:.3f}\n")
        return str(path)
    return run


@pytest.mark.parametrize("range_sel", [0, 1])
def test_known_harmonics_give_thd(tmp_path, monkeypatch, range_sel):
    monkeypatch.setattr(model_params, "run_model", fake_model(0.8, [(2, 1e-3), (3, 1e-3)]))
    figures = model_thd.thd(tmp_path, {}, range_sel)
    assert figures["out_mvpp"] == pytest.approx(300, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=1e-3)
    assert figures["thd_dbc"] == pytest.approx(-60 + 10 * np.log10(2), abs=1e-3)


def test_record_that_is_no_whole_number_of_periods_fails(tmp_path, monkeypatch):
    with pytest.raises(RecordError):
        tone(np.sin(2 * np.pi * np.arange(161) / 40), 4)

    # a 26 us clock puts 4.16 periods of 1 kHz into the record
    monkeypatch.setattr(model_params, "run_model", fake_model(period=26e-6))
    with pytest.raises(model_thd.ModelError, match="not a whole number"):
        model_thd.thd(tmp_path, {}, 0)


def test_merged_time_stamps_fail(tmp_path, monkeypatch):
    # six digits of time cannot tell rows 1 ns apart after 10 ms
    monkeypatch.setattr(model_params, "run_model", fake_model(time_format=".6e"))
    with pytest.raises(model_thd.ModelError, match="share a time stamp"):
        model_thd.thd(tmp_path, {}, 0)


def test_unsettled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "run_model", fake_model(growth=0.01))
    with pytest.raises(model_thd.ModelError, match="still moves|grows"):
        model_thd.thd(tmp_path, {}, 0)


def test_amplitude_outside_tolerance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "run_model", fake_model(compression=2.0))
    with pytest.raises(model_thd.ModelError, match="after rescaling"):
        model_thd.thd(tmp_path, {}, 0)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "MODEL", tmp_path / "absent.sv")
    with pytest.raises(model_thd.ModelError):
        model_thd.measure(tmp_path, "sine", {}, 0, 0.15)


def bench(environment):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "model_thd.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def signoff_free_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def test_missing_environment_fails():
    result = bench(signoff_free_environment())
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vcm=0.65\n.param range_sel=0\n")
    environment = signoff_free_environment()
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    result = bench(environment)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert "cannot read" in result.stderr


CHARGE = [(-0.15, -0.82e-15, 1e-18), (0.0, -0.846e-15, 0.0), (0.15, -0.793e-15, 2e-18)]


def corner(tmp_path, monkeypatch, model, name="tt", range_sel=0):
    curve = {"gain_at_vcm_db": 71.7, "swing_gain_db": 70.4}
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    monkeypatch.setattr(model_params, "corner_environment",
                        lambda: (str(tmp_path), "", "", ".param vcm=0.65\n", "", range_sel))
    monkeypatch.setattr(model_params, "block_parameters",
                        lambda *arguments: ({"C2A": 11e-12}, {"bp": curve, "lp": curve}, {}))
    monkeypatch.setattr(lp_switch_charge, "switch_charge", lambda *arguments: CHARGE)
    monkeypatch.setattr(model_params, "run_model", model)


def test_bench_prints_figures_and_parameters(tmp_path, monkeypatch, capsys):
    corner(tmp_path, monkeypatch, fake_model(harmonics=[(2, 1e-3)]))
    assert model_thd.main(["--switch-charge"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-60, abs=1e-3)
    assert float(printed["model_bp_ota_gain_db"]) == pytest.approx(71.7)
    assert float(printed["lp_charge_p150mv_fc"]) == pytest.approx(-0.793)
    assert float(printed["lp_charge_m150mv_fc"]) == pytest.approx(-0.82)
    assert float(printed["lp_charge_spread_fc"]) == pytest.approx(0.002)
    assert float(printed["transistor_record_thd_dbc"]) == pytest.approx(-86.4)
    assert float(printed["thd_minus_record_db"]) == pytest.approx(-60 + 86.4, abs=1e-3)
    assert printed["switch_charge"] == "1"
    record = json.loads((tmp_path / "model_params.json").read_text())
    table = "-0.15000 -0.82000 0.00000 -0.84600 0.15000 -0.79300"
    assert record["parameters"] == {"C2A": 11e-12, "LP_CHARGE_TABLE": table}
    assert record["figures"]["thd_dbc"] == pytest.approx(-60, abs=1e-3)


def test_switch_charge_stays_at_zero_unless_asked(tmp_path, monkeypatch, capsys):
    corner(tmp_path, monkeypatch, fake_model(harmonics=[(2, 1e-3)]))
    monkeypatch.setattr(lp_switch_charge, "switch_charge", lambda *arguments: pytest.fail("block simulation run"))
    assert model_thd.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["switch_charge"] == "0"
    assert "lp_charge_p150mv_fc" not in printed
    record = json.loads((tmp_path / "model_params.json").read_text())
    assert "LP_CHARGE_TABLE" not in record["parameters"]


@pytest.mark.parametrize("name, range_sel, printed", [("tt", 1, True), ("slow", 0, False), ("fast", 1, False)])
def test_transistor_record_is_printed_at_its_own_corner_only(tmp_path, monkeypatch, capsys, name, range_sel, printed):
    corner(tmp_path, monkeypatch, fake_model(harmonics=[(2, 1e-3)]), name, range_sel)
    assert model_thd.main(["--switch-charge"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert ("transistor_record_thd_dbc" in figures) == printed
    if printed:
        assert float(figures["transistor_record_thd_dbc"]) == pytest.approx(-86.8)


def test_failed_run_prints_no_thd(tmp_path, monkeypatch, capsys):
    (tmp_path / "model_params.json").write_text("{}\n")
    corner(tmp_path, monkeypatch, fake_model(growth=0.01))
    assert model_thd.main([]) != 0
    assert "thd_dbc" not in capsys.readouterr().out
    assert not (tmp_path / "model_params.json").exists()
