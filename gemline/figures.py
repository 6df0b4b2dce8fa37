import math

import numpy as np

from .waveform import WaveformError


def _positive(fit, frequency, role):
    """Amplitude at frequency; fail if there is no tone to divide by."""
    amplitude = fit.amplitude(frequency)
    if not amplitude > 0:
        raise WaveformError(f"{fit.source}: no {role} tone at {frequency:.6g} Hz")
    return amplitude


def gain_db(input_fit, output_fit, frequency):
    """Gain at frequency, 20 log10(A_out / A_in), from fits over the same window."""
    return 20 * math.log10(
        _positive(output_fit, frequency, "output") / _positive(input_fit, frequency, "input")
    )


def thd_db(fit, frequency, harmonics=5):
    """Total harmonic distortion 20 log10(sqrt(sum_{k=2..N} A_k^2) / A_1), N = harmonics."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise WaveformError(f"{fit.source}: THD needs harmonics >= 2, got {harmonics}")
    fundamental = _positive(fit, frequency, "fundamental")
    power = sum(fit.amplitude(k * frequency) ** 2 for k in range(2, int(harmonics) + 1))
    if not power > 0:
        raise WaveformError(f"{fit.source}: harmonics of {frequency:.6g} Hz are all zero")
    return 20 * math.log10(math.sqrt(power) / fundamental)


def supply_tone_v(input_fit, output_fit, signal_frequency, supply_frequency):
    """Output tone at f_supply over the linear gain at f_signal, in V:
    A_out(f_supply) / (A_out(f_signal) / A_in(f_signal))."""
    gain = _positive(output_fit, signal_frequency, "output") / _positive(
        input_fit, signal_frequency, "input"
    )
    return output_fit.amplitude(supply_frequency) / gain


def dc_drift(fit):
    """Fitted dc + slope + exponential at the window end minus at its start, in V."""
    return float(fit.baseline(fit.t1) - fit.baseline(fit.t0))


def peak(wave, name, t0=None, t1=None):
    """Largest |x| over the samples with t0 <= t <= t1, in V."""
    return float(np.max(np.abs(wave.column(name)[wave.span(t0, t1)])))


def figure_line(name, value):
    """One 'name = number' line for a post script; refuses NaN and inf."""
    if not math.isfinite(value):
        raise WaveformError(f"{name}: {value} is not a finite figure")
    return f"{name} = {value:.6g}"
