import math
from pathlib import Path

import pytest

from gemline import WaveformError, fit_tones, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
IN = "v(inp,inn)"
OUT = "v(outp,outn)"


def wave(name):
    """A known-answer case."""
    return read_wrdata(CASES / name)


def fails(call, name, fault):
    """call must raise WaveformError naming the case file and the fault."""
    with pytest.raises(WaveformError) as caught:
        call()
    assert name in str(caught.value)
    assert fault in str(caught.value)


# PURE TONE
# in: -0.1 mV + 1 mV cos(wt + 20 deg); out: 25 mV + 0.99 V cos(wt - 10 deg)
def test_tone_amplitude_and_phase():
    tone = wave("tone.txt")
    fit_in = fit_tones(tone, IN, [1e3], 0.2e-3, 1.4e-3)
    fit_out = fit_tones(tone, OUT, [1e3], 0.2e-3, 1.4e-3)
    assert fit_in.amplitude(1e3) == pytest.approx(1e-3, rel=5e-4)
    assert fit_out.amplitude(1e3) == pytest.approx(0.99, rel=1e-4)
    assert math.degrees(fit_in.phase(1e3)) == pytest.approx(20, abs=0.1)
    assert math.degrees(fit_out.phase(1e3)) == pytest.approx(-10, abs=0.1)
    assert fit_out.rms_residual == pytest.approx(100e-6, rel=0.1)


def test_tone_dc():
    tone = wave("tone.txt")
    assert fit_tones(tone, IN, [1e3], exponential=False).dc == pytest.approx(-0.1e-3, abs=2e-6)
    assert fit_tones(tone, OUT, [1e3], exponential=False).dc == pytest.approx(25e-3, abs=20e-6)


def test_window_trimmed_from_start():
    tone = wave("tone.txt")
    fit = fit_tones(tone, OUT, [1e3], 0.2e-3, 1.4e-3)
    assert (fit.t0, fit.t1) == pytest.approx((0.2e-3, 1.2e-3), abs=1e-12)
    fit = fit_tones(tone, OUT, [2e3], 0.2503e-3, 1.35e-3)
    assert (fit.t0, fit.t1) == pytest.approx((0.251e-3, 1.251e-3), abs=1e-12)


def test_window_ending_at_record_end():
    fit = fit_tones(wave("drift.txt"), "v(out)", [1e3], 0.4e-3, 1.4e-3)
    assert (fit.t0, fit.t1) == pytest.approx((0.4e-3, 1.4e-3), abs=1e-12)


# DC STEP AND EXPONENTIAL
# 0.3 V + 0.08 V exp(-(t - 100 us) / 150 us) + 0.2 V cos(wt + 40 deg) after 100 us
STEP_EXP = 0.08 * math.exp(-(0.2e-3 - 100e-6) / 150e-6)  # at the window start


def test_step_tau_fitted():
    fit = fit_tones(wave("step.txt"), "v(out)", [1e3], 0.2e-3)
    assert fit.tau_source == "fitted"
    assert fit.tau == pytest.approx(150e-6, rel=0.01)
    assert fit.exp_amplitude == pytest.approx(STEP_EXP, rel=0.01)
    assert fit.dc == pytest.approx(0.3, abs=0.2e-3)
    assert fit.amplitude(1e3) == pytest.approx(0.2, rel=1e-4)
    assert math.degrees(fit.phase(1e3)) == pytest.approx(40, abs=0.1)


def test_step_tau_given():
    fit = fit_tones(wave("step.txt"), "v(out)", [1e3], 0.2e-3, tau=150e-6)
    assert fit.tau_source == "given"
    assert fit.tau == 150e-6
    assert fit.exp_amplitude == pytest.approx(STEP_EXP, rel=0.005)
    assert fit.amplitude(1e3) == pytest.approx(0.2, rel=1e-4)


def test_step_needs_exponential():
    fit = fit_tones(wave("step.txt"), "v(out)", [1e3], 0.2e-3, exponential=False)
    assert fit.tau_source == "none"
    assert fit.tau is None and fit.exp_amplitude == 0
    assert abs(fit.amplitude(1e3) / 0.2 - 1) > 0.005


def test_tau_range_bounds_search():
    fit = fit_tones(wave("step.txt"), "v(out)", [1e3], 0.2e-3, tau_range=(20e-6, 100e-6))
    assert 20e-6 <= fit.tau <= 100e-6
    assert fit.tau == pytest.approx(100e-6, rel=0.01)


# SLOW DRIFT
# 5 mV + 3 V/s t + 0.5 V cos(wt - 60 deg)
def test_drift_slope():
    fit = fit_tones(wave("drift.txt"), "v(out)", [1e3], 0.4e-3, exponential=False)
    assert fit.slope == pytest.approx(3.0, rel=0.01)
    assert fit.dc == pytest.approx(5e-3 + 3.0 * 0.4e-3, abs=20e-6)
    assert fit.amplitude(1e3) == pytest.approx(0.5, rel=1e-4)
    assert math.degrees(fit.phase(1e3)) == pytest.approx(-60, abs=0.1)


# SUPPLY TONE BESIDE THE SIGNAL
# out: 0.97 V cos(wt + 10 deg) at 1 kHz + 4.2 mV cos(2wt + 70 deg) at 2 kHz
def test_supply_tone_separated():
    fit = fit_tones(wave("supply.txt"), OUT, [1e3, 2e3], 0.4e-3)
    assert fit.frequencies == (1e3, 2e3)
    assert fit.amplitude(1e3) == pytest.approx(0.97, rel=1e-4)
    assert fit.amplitude(2e3) == pytest.approx(4.2e-3, rel=0.005)
    assert math.degrees(fit.phase(2e3)) == pytest.approx(70, abs=1)


# HARMONICS
# 0.8 V at 1 kHz; 2.4, 1.6, 0.5, 1.2 mV at 2..5 kHz, phases 30, -45, 90, 150 deg
def test_harmonic_levels():
    fit = fit_tones(wave("harmonics.txt"), "v(out)", [1e3], 0.4e-3, harmonics=5)
    assert fit.frequencies == (1e3, 2e3, 3e3, 4e3, 5e3)
    assert fit.amplitude(1e3) == pytest.approx(0.8, rel=1e-4)
    for k, level in ((2, 2.4e-3), (3, 1.6e-3), (4, 0.5e-3), (5, 1.2e-3)):
        assert fit.amplitude(k * 1e3) == pytest.approx(level, abs=20e-6)
    assert math.degrees(fit.phase(2e3)) == pytest.approx(30, abs=1)
    assert math.degrees(fit.phase(5e3)) == pytest.approx(150, abs=2)


def test_harmonics_shared_once():
    fit = fit_tones(wave("supply.txt"), OUT, [1e3, 2e3], 0.4e-3, harmonics=2)
    assert fit.frequencies == (1e3, 2e3, 4e3)


# FAULTS
def test_no_whole_period_in_record():
    period = wave("fault_period.txt")
    fault = "no whole period of 1000 Hz"
    fails(lambda: fit_tones(period, "v(a)", [1e3]), "fault_period.txt", fault)


def test_no_whole_period_in_window():
    tone = wave("tone.txt")
    fails(lambda: fit_tones(tone, OUT, [1e3], 0.5e-3, 1.2e-3), "tone.txt", "no whole period")


def test_window_past_record():
    tone = wave("tone.txt")
    fails(lambda: fit_tones(tone, OUT, [1e3], 0.2e-3, 2e-3), "tone.txt", "outside the record")


def test_missing_column_in_fit():
    tone = wave("tone.txt")
    fails(lambda: fit_tones(tone, "v(nosuch)", [1e3]), "tone.txt", "missing column 'v(nosuch)'")


def test_above_nyquist():
    tone = wave("tone.txt")
    fails(lambda: fit_tones(tone, OUT, [1e3], harmonics=600), "tone.txt", "Nyquist")


def test_frequency_not_fitted():
    fit = fit_tones(wave("tone.txt"), OUT, [1e3])
    fails(lambda: fit.amplitude(3e3), "tone.txt", "3000 Hz not fitted")
