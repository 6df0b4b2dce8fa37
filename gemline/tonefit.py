import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from .waveform import WaveformError

# MODEL
# Over the window t0 <= t < t1, t1 = t0 + whole periods of the lowest frequency:
#   x(t) = dc + slope (t - t0) + E exp(-(t - t0) / tau)
#          + sum_k [ a_k cos(2 pi f_k t) + b_k sin(2 pi f_k t) ]
#   A_k = sqrt(a_k^2 + b_k^2), phase_k = atan2(-b_k, a_k)
# so each tone is A_k cos(2 pi f_k t + phase_k), with phase referred to t = 0.
# All unknowns but tau are linear. With tau free, tau is found by variable
# projection: for each tau the linear problem is solved in closed form,
#   r(tau)^2 = |P y|^2 - (P e . P y)^2 / |P e|^2,   e = exp(-(t - t0) / tau),
# P the projection off the tones, dc and slope; tau is the least r(tau).

# LIMITS
TAU_RANGE = (20e-6, 20e-3)
TAU_GRID = 41  # log-spaced points before the bounded refinement
SAME_FREQUENCY = 1e-6  # relative
WHOLE_PERIOD = 1e-9  # relative slack on the window length


@dataclass(frozen=True)
class ToneFit:
    """Result of fit_tones: tones, dc, slope and exponential over the window t0 to t1."""

    source: str
    t0: float
    t1: float
    frequencies: tuple
    amplitudes: tuple
    phases: tuple
    dc: float
    slope: float
    exp_amplitude: float
    tau: float | None
    tau_source: str  # "fitted", "given" or "none"
    rms_residual: float

    def _find(self, frequency):
        """Index of a fitted frequency; fail if it was not fitted."""
        for index, known in enumerate(self.frequencies):
            if abs(known - frequency) <= SAME_FREQUENCY * known:
                return index
        fitted = ", ".join(f"{known:.6g}" for known in self.frequencies)
        raise WaveformError(f"{self.source}: {frequency:.6g} Hz not fitted (fitted: {fitted} Hz)")

    def amplitude(self, frequency):
        """Peak amplitude A_k of the tone at frequency, in V."""
        return self.amplitudes[self._find(frequency)]

    def phase(self, frequency):
        """Phase of the tone at frequency, in rad, for A cos(2 pi f t + phase)."""
        return self.phases[self._find(frequency)]

    def baseline(self, time):
        """Fitted dc + slope (t - t0) + E exp(-(t - t0) / tau) at time."""
        value = self.dc + self.slope * (time - self.t0)
        if self.tau is not None:
            value = value + self.exp_amplitude * np.exp(-(time - self.t0) / self.tau)
        return value


def _tones(frequencies, harmonics):
    """Sorted distinct frequencies k f, k = 1..harmonics."""
    tones = []
    for frequency in frequencies:
        for k in range(1, harmonics + 1):
            if not any(abs(k * frequency - known) <= SAME_FREQUENCY * known for known in tones):
                tones.append(k * frequency)
    return sorted(tones)


def fit_tones(
    wave,
    name,
    frequencies,
    t0=None,
    t1=None,
    harmonics=1,
    tau=None,
    tau_range=TAU_RANGE,
    exponential=True,
):
    """Least-squares fit of column name at k f, k = 1..harmonics, over whole periods in [t0, t1];
    tau None searches tau_range, a number fixes tau, exponential=False drops the term."""
    source = f"{wave.path} [{name}]"
    signal = wave.column(name)
    frequencies = [float(frequency) for frequency in np.atleast_1d(frequencies)]
    if not frequencies or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise WaveformError(f"{source}: frequencies must be positive, got {frequencies}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise WaveformError(f"{source}: harmonics must be a whole number >= 1, got {harmonics}")
    tones = _tones(frequencies, int(harmonics))
    nyquist = 0.5 / wave.step
    if tones[-1] >= nyquist:
        raise WaveformError(
            f"{source}: {tones[-1]:.6g} Hz is above the Nyquist frequency {nyquist:.6g} Hz"
        )

    # WINDOW
    # Whole periods of the lowest frequency, so also of its integer multiples.
    start, end = wave.bounds(t0, t1)
    first = wave.index(start)
    start = wave.time[first]
    lowest = min(frequencies)
    periods = math.floor((end - start) * lowest * (1 + WHOLE_PERIOD))
    if periods < 1:
        raise WaveformError(
            f"{source}: window {start:.6g} s to {end:.6g} s holds no whole period "
            f"of {lowest:.6g} Hz ({1 / lowest:.6g} s)"
        )
    length = periods / lowest
    count = round(length / wave.step)
    time = wave.time[first:first + count]
    y = signal[first:first + count]
    unknowns = 2 * len(tones) + 3
    if len(y) < count or count < 2 * unknowns:
        raise WaveformError(
            f"{source}: {len(y)} samples in the window, too few for {unknowns} unknowns"
        )

    # LINEAR PART
    phase = 2 * math.pi * np.outer(time, tones)
    fixed = np.empty((count, 2 * len(tones) + 2))
    fixed[:, 0:-2:2] = np.cos(phase)
    fixed[:, 1:-2:2] = np.sin(phase)
    fixed[:, -2] = 1.0
    fixed[:, -1] = (time - start) / length  # slope column scaled to 0..1

    def decay(tau):
        """Exponential column exp(-(t - t0) / tau)."""
        return np.exp(-(time - start) / tau)

    # TAU
    if not exponential:
        tau_source = "none"
        tau = None
    elif tau is not None:
        if not (math.isfinite(tau) and tau > 0):
            raise WaveformError(f"{source}: tau must be positive, got {tau}")
        tau_source = "given"
    else:
        tau_source = "fitted"
        low, high = tau_range
        if not (0 < low < high):
            raise WaveformError(f"{source}: tau range {tau_range} is not 0 < low < high")
        basis, _ = np.linalg.qr(fixed)
        y_off = y - basis @ (basis.T @ y)

        def residual(log_tau):
            """r(tau)^2 of the linear fit with this tau."""
            e = decay(math.exp(log_tau))
            e_off = e - basis @ (basis.T @ e)
            energy = e_off @ e_off
            if energy <= 1e-24 * (e @ e):
                return y_off @ y_off
            return y_off @ y_off - (e_off @ y_off) ** 2 / energy

        grid = np.linspace(math.log(low), math.log(high), TAU_GRID)
        values = [residual(log_tau) for log_tau in grid]
        best = int(np.argmin(values))
        bracket = (grid[max(best - 1, 0)], grid[min(best + 1, TAU_GRID - 1)])
        refined = minimize_scalar(
            residual, bounds=bracket, method="bounded", options={"xatol": 1e-6}
        )
        log_tau = refined.x if refined.fun < values[best] else grid[best]
        tau = min(max(math.exp(log_tau), low), high)  # exp(log) may round past a bound

    # SOLUTION
    design = fixed if tau is None else np.column_stack([fixed, decay(tau)])
    coefficients, *_ = np.linalg.lstsq(design, y, rcond=None)
    residue = y - design @ coefficients
    a = coefficients[0:2 * len(tones):2]
    b = coefficients[1:2 * len(tones):2]
    return ToneFit(
        source=source,
        t0=float(start),
        t1=float(start + length),
        frequencies=tuple(float(f) for f in tones),
        amplitudes=tuple(float(v) for v in np.hypot(a, b)),
        phases=tuple(float(v) for v in np.arctan2(-b, a)),
        dc=float(coefficients[2 * len(tones)]),
        slope=float(coefficients[2 * len(tones) + 1] / length),
        exp_amplitude=0.0 if tau is None else float(coefficients[-1]),
        tau=None if tau is None else float(tau),
        tau_source=tau_source,
        rms_residual=float(math.sqrt(np.mean(residue**2))),
    )
