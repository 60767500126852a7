import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import swing  # noqa: E402
from coherent_dft import RecordError, thd_dbc, tone  # noqa: E402
from sampled_fit import FitError  # noqa: E402


def waveform(n, per_period, amplitude, harmonics=(), phase=0.3):
    k = np.arange(n)
    signal = amplitude * np.cos(2 * np.pi * k / per_period + phase)
    for order, relative in harmonics:
        signal += amplitude * relative * np.cos(2 * np.pi * order * k / per_period + 1.1)
    return signal


def test_tone_reads_amplitude_and_harmonic():
    record = waveform(320, 40, 0.15, [(2, 0.01)])
    harmonics = tone(record, 8)
    assert abs(harmonics[1]) == pytest.approx(0.15, rel=1e-9)
    assert np.angle(harmonics[1]) == pytest.approx(0.3, abs=1e-9)
    assert thd_dbc(harmonics) == pytest.approx(-40, abs=1e-6)


def test_harmonics_add_in_power():
    record = waveform(320, 160, 0.15, [(2, 0.01), (3, 0.01)])
    assert thd_dbc(tone(record, 2)) == pytest.approx(-40 + 10 * np.log10(2), abs=1e-6)


def test_record_that_is_no_whole_number_of_periods_fails():
    with pytest.raises(RecordError):
        tone(waveform(321, 40, 0.15), 8)


def cycles(out_amplitude, in_amplitude, range_sel=0, harmonics=(), growth=0.0):
    per_period = 40 if range_sel == 0 else 160
    n = 1000
    envelope = 1 + growth * np.arange(n) / n
    out = 0.65 + envelope * waveform(n, per_period, out_amplitude, harmonics)
    return {"fs": 40e3, "out": out, "vcm": np.full(n, 0.65), "held": out,
            "input": waveform(n, per_period, in_amplitude, phase=0.0), "range_sel": range_sel}


@pytest.mark.parametrize("range_sel", [0, 1])
def test_swing_figures(range_sel):
    figures = swing.swing(cycles(0.15, 0.075, range_sel, [(3, 0.002)]))
    assert figures["out_mvpp"] == pytest.approx(300, rel=1e-6)
    assert figures["in_mvpp"] == pytest.approx(150, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(0.002), abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(20 * np.log10(0.002), abs=1e-3)
    assert figures["settle_pct"] == pytest.approx(0, abs=1e-6)


def test_growing_amplitude_is_reported():
    # the envelope grows by half over 1000 samples, so the last 160 samples hold 1.4% more than
    # the 160 that end 40 samples earlier
    figures = swing.swing(cycles(0.15, 0.15, growth=0.5))
    assert figures["settle_pct"] == pytest.approx(100 * (1 + 0.5 * 919.5 / 1000) / (1 + 0.5 * 879.5 / 1000) - 100, rel=0.02)


def test_short_record_fails():
    short = cycles(0.15, 0.15)
    for key in ("out", "vcm", "input"):
        short[key] = short[key][:199]
    with pytest.raises(FitError):
        swing.swing(short)


def test_missing_file_fails(tmp_path, capsys):
    assert swing.main(["--data", str(tmp_path / "absent.txt")]) != 0
    assert "cannot read" in capsys.readouterr().err
