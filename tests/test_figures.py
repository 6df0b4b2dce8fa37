import math
from pathlib import Path

import pytest

from gemline import (
    ToneFit,
    WaveformError,
    dc_drift,
    figure_line,
    fit_tones,
    gain_db,
    peak,
    read_wrdata,
    supply_tone_v,
    thd_db,
)

CASES = Path(__file__).resolve().parent / "cases"
IN = "v(inp,inn)"
OUT = "v(outp,outn)"


def wave(name):
    """A known-answer case."""
    return read_wrdata(CASES / name)


def tone_fit(source, amplitude):
    """A 1 kHz fit made by hand."""
    return ToneFit(
        source, 0.0, 1e-3, (1e3,), (amplitude,), (0.0,), 0.0, 0.0, 0.0, None, "none", 0.0
    )


# GAIN
def test_gain_db():
    tone = wave("tone.txt")
    fit_in = fit_tones(tone, IN, [1e3], 0.2e-3)
    fit_out = fit_tones(tone, OUT, [1e3], 0.2e-3)
    assert gain_db(fit_in, fit_out, 1e3) == pytest.approx(20 * math.log10(0.99 / 1e-3), abs=0.01)
    assert gain_db(fit_out, fit_in, 1e3) == pytest.approx(-20 * math.log10(0.99 / 1e-3), abs=0.01)


def test_gain_without_input_tone():
    silent = tone_fit("silent.txt [v(in)]", amplitude=0.0)
    loud = tone_fit("loud.txt [v(out)]", amplitude=1.0)
    with pytest.raises(WaveformError, match=r"silent\.txt.*no input tone"):
        gain_db(silent, loud, 1e3)


# THD
def test_thd_db():
    fit = fit_tones(wave("harmonics.txt"), "v(out)", [1e3], 0.4e-3, harmonics=5)
    five = 20 * math.log10(math.hypot(2.4e-3, 1.6e-3, 0.5e-3, 1.2e-3) / 0.8)  # -48.06 dB
    three = 20 * math.log10(math.hypot(2.4e-3, 1.6e-3) / 0.8)  # -48.86 dB
    assert thd_db(fit, 1e3) == pytest.approx(five, abs=0.1)
    assert thd_db(fit, 1e3, harmonics=3) == pytest.approx(three, abs=0.1)


def test_thd_needs_fitted_harmonics():
    fit = fit_tones(wave("harmonics.txt"), "v(out)", [1e3], 0.4e-3, harmonics=3)
    with pytest.raises(WaveformError, match=r"harmonics\.txt.*4000 Hz not fitted"):
        thd_db(fit, 1e3)


# SUPPLY TONE
def test_supply_tone_v():
    supply = wave("supply.txt")
    fit_in = fit_tones(supply, IN, [1e3, 2e3], 0.4e-3)
    fit_out = fit_tones(supply, OUT, [1e3, 2e3], 0.4e-3)
    expected = 4.2e-3 / (0.97 / 1e-3)  # 4.33 uV
    assert supply_tone_v(fit_in, fit_out, 1e3, 2e3) == pytest.approx(expected, rel=0.01)


# DRIFT
def test_dc_drift_falling():
    fit = fit_tones(wave("step.txt"), "v(out)", [1e3], 0.2e-3)
    start = 0.08 * math.exp(-(0.2e-3 - 100e-6) / 150e-6)
    assert dc_drift(fit) == pytest.approx(start * (math.exp(-1e-3 / 150e-6) - 1), rel=0.01)


def test_dc_drift_rising():
    fit = fit_tones(wave("drift.txt"), "v(out)", [1e3], 0.4e-3)
    assert dc_drift(fit) == pytest.approx(3.0 * 1e-3, rel=0.01)


# PEAK
def test_peak_negative_side_larger():
    assert peak(wave("tone.txt"), IN) == pytest.approx(0.1e-3 + 1e-3, rel=0.005)


def test_peak_positive_side_larger():
    assert peak(wave("tone.txt"), OUT) == pytest.approx(25e-3 + 0.99, rel=0.005)


def test_peak_inside_window():
    # before the step: 0.2 V cos(wt + 40 deg) from 40 to 72 deg, largest at t = 0
    expected = 0.2 * math.cos(math.radians(40))
    assert peak(wave("step.txt"), "v(out)", 0.0, 90e-6) == pytest.approx(expected, abs=0.5e-3)


# FIGURE LINES
def test_figure_line():
    assert figure_line("tone.gain_hi_db", 59.912703891951) == "tone.gain_hi_db = 59.9127"
    for value in (math.nan, math.inf):
        with pytest.raises(WaveformError, match="tone.gain_hi_db"):
            figure_line("tone.gain_hi_db", value)
