"""Model of the GEMLINE-CHOPPER channel: gain per range, band edges, input-referred noise density
and supply rejection, with every parameter from block simulations at the same corner, compared
with the transistors on the high-range gain at 1 kHz.

Run as `python3 -m gemline.model` from the project root, as a signoff command bench. Three
ngspice processes, two at a time, one thread each: benches/model.sp once per range (the blocks
in held phase 1, in place, with the bias cell, the electrodes and the load) and the tone bench's
high-range case (the whole channel, transient). `python3 -m gemline.model --blocks` runs the
high range's block run alone and prints the model's figures of that range without the
transistors' (the model_blocks bench, whose row on the model's high-range gain catches a slip in
a block without the whole-channel transient). `python3 -m gemline.model --records` reads the records that a run left in
SIGNOFF_DIR again and simulates nothing.

EQUATIONS
Signals are differential; an admittance is that of one side, (i_p - i_n)/(v_p - v_n); s = j 2 pi f.

Stage with capacitor feedback (either stage). The input capacitor C_in runs from node c to the OTA
input g, the feedback admittance Y_f = G_f + s C_f (capacitor and pseudo-resistor) from g to the
opposite output; the OTA has the gain A(s) = v_o/v_g and the input admittance Y_p(s) = i_g/v_g
with its own load, and C_w is the wiring capacitance at c:
    T(s)   = A Y_f / (s C_in + Y_f + Y_p)                 loop gain
    H(s)   = (s C_in / Y_f) T / (1 + T)                    gain from c: capacitor ratio, high-pass
                                                            G_f / (2 pi C_f), finite loop gain
    Y_c(s) = s C_w + s C_in (1 - H / A)                    admittance of node c
Stage 1 is charged from the pins through the TG (R_on) and the electrode's series resistance R_s:
    R_ch   = R_on + R_s
    H_1(s) = H / (1 + R_ch Y_c)                            pins to the stage-1 output
    Y_1(s) = Y_c / (1 + R_ch Y_c) / 2                      admittance between the chopper's sides
Choppers: square waves of +/-1 in phase at the input and the demodulator, with the coefficients
c_j = 2 / (j pi j) (j odd, 0 for j even), move a baseband signal at f to f_n = n f_c + f (n odd)
and back. With a held-phase load on stage 1 this would give
    G_1(f)  = sum_{n odd} |c_n|^2 H_1(f_n)                  (charging and settling on the chopped
              square, the stage-1 high-pass on the carrier; G_1 = 1 for H_1 = 1)
    Y_in(f) = sum_{n odd} |c_n|^2 Y_1(f_n), with Y_1 = 1 / (2 R_ch) above the sweep
    R_in    = 1 / Re Y_in(0)                               = 1 / (2 f_c C_in) for an ideal stage
but the demodulator connects the lpf (input admittance Y_L, through its switch) to stage 1's
outputs in turn, so the lpf draws sq (Y_L (sq v_o1)) rather than Y_L v_o1: at baseband its input
follows the demodulated signal and draws next to nothing, and stage 1 runs less loaded than in
held phase. With Z_o stage 1's output impedance in place and X_n its output at f_n for 1 V at the
pins (k even):
    X_n     = H_1(f_n) c_n + Z_o(f_n) I_n
    I_n     = Y_L(f_n) X_n - sum_k c_{n-k} Y_L(f_k) sum_m c_{k-m} X_m
              (the held phase's load current given back, the switched one taken)
    G_1(f)  = sum_n c_{-n} X_n                             (the sum above when Y_L is flat)
    Y_in(f) gains sum_n c_{-n} K(f_n) I_n / 2              K: the chopper's current per current
                                                           into stage 1's output
Electrodes: Z_e = R_leak || (R_s + 1 / (s C_dl)) each. R_s carries each swap's charge and lies
inside the chopped path above; the rest is in series with the pins at baseband:
    D(f)   = 1 / (1 + 2 (Z_e - R_s) Y_in)                  input divider
lpf, loaded by stage 2, from the stage-1 output through the demodulator's switch:
    L(s)   = 1 / (1 + b_1 s + b_2 s^2)
Channel, from the electrodes' far ends to the output:
    G(f)   = D G_1 L H_2                                   H_2: stage 2 from the lpf's output

Noise density at f, referred to the electrodes' far ends (the electrode models noiseless in the
noise runs, their resistors added here):
    e_el^2  = 2 x 4 k T Re Z_e(f)
    e_1^2   = S_o1(f_c) / |H_1(j w_c) D(f)|^2              stage 1 (mostly OTA1) at the carrier
    e_2^2   = S_o2(f) / |G(f)|^2                           the blocks after stage 1 and the bias
    e_in    = sqrt(e_el^2 + e_1^2 + e_2^2)
It leaves out the kT C_in charge that each swap samples onto the electrodes (gemline.noise
estimates it) and the spread of OTA1's noise over the carrier's harmonics.

Supply rejection at f_s (held-phase ac with the tone on the supply): the stage-1 output's part is
chopped onto the carrier and dropped, the pins' part is chopped as a signal, and the rest is
stage 2's own:
    v_out = (v_o2 - L H_2 v_o1) + G_1 L H_2 v_pins,   supply_in = 10 mV |v_out| / |G(1 kHz)|
It leaves out mismatch (the specification's row takes 10 mismatch samples on transistors), the
clock generator and the logic (not in the block runs), the switches' charge injection and clock
feedthrough as the supply moves them, and what the demodulator's ripple folds back.
"""

import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import benches, cases, ngspice, noise
from .figures import figure_line, gain_db
from .waveform import WaveformError, read_ac

# SPECIFICATION
CHOP_HZ = noise.CHOP_HZ                 # 50 kHz chopper
SIGNAL_HZ = benches.SIGNAL_HZ           # gain at 1 kHz
SUPPLY_HZ = benches.SUPPLY_HZ           # supply tone at 2 kHz, 10 mVpk
SUPPLY_VPK = 10e-3
R_LEAK = noise.ELECTRODE_LEAK           # electrode model: 10 MOhm || (10 kOhm + 1.7 nF)
R_SERIES = noise.ELECTRODE_SERIES
C_DL = noise.ELECTRODE_CAP
BOLTZMANN = noise.BOLTZMANN

# RUNS
# deck parameters of each range's run. The low range's holds stage 1 in settle mode: with both
# stages in normal mode its op falls back on the transient op at slow (Design failures, operating
# points), and stage 1, which the range does not touch, comes from the high range's run
RANGES = {"hi": {"rhi": 1, "settle1": 0}, "lo": {"rhi": 0, "settle1": 1}}
DECK = "benches/model.sp"
# the signals of the deck's sweep: voltages at the pins (vi1), into Cin1 (vc1), OTA inputs (vg),
# outputs (vo), the lpf's output (vl2), and the currents into the stages (ic), the OTA gates (ig)
# and the lpf (id1); of the run with a current into stage 1's outputs; of the supply tone
SIGNALS = ("vi1", "vc1", "vg1", "vo1", "ic1", "ig1", "id1", "vl2", "vc2", "vg2", "vo2", "ic2", "ig2")
OUTPUT_SIGNALS = ("vo1", "ic1")
SUPPLY_SIGNALS = ("vi1", "vo1", "vo2")
PRINTED = ("temp_c", "range_hi", "settle_1", "drift_in1_mv", "drift_in2_mv")

# FITS
CAPACITOR_BAND = (10e3, 10e6)           # C_in and C_w: where the loop gain falls from large to small
LPF_BAND = (SIGNAL_HZ / 10, CHOP_HZ / 2)
CAPACITOR_RESIDUAL = 1e-3               # relative: the line into each stage holds two capacitors
LPF_RESIDUAL = 0.01                     # relative, on 1/L - 1 over LPF_BAND
EDGE_GRID = np.logspace(-1, math.log10(CHOP_HZ / 2), 121)   # band edges searched below f_c / 2
HARMONICS = 199                         # harmonic balance over n = -199 ... 199 (odd)
HARMONIC_ROUNDS = 100


class ModelError(Exception):
    """A missing, garbled or inconsistent record, or a fit that does not hold."""


# BLOCK PARAMETERS
def nearest(frequency, target):
    """Index of the sweep point nearest target (in log frequency)."""
    return int(np.argmin(np.abs(np.log(frequency / target))))


def fit_capacitors(frequency, current, node, gate, band=CAPACITOR_BAND):
    """C_in and C_w of the line into a stage: current = s C_w v_c + s C_in (v_c - v_g), both real,
    least squares over band; ModelError if they do not describe the record."""
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise ModelError(f"fewer than three sweep points between {band[0]:g} and {band[1]:g} Hz")
    s = 2j * np.pi * frequency[chosen]
    measured = current[chosen] / (s * node[chosen])             # = C_w + C_in (1 - v_g/v_c)
    share = 1 - gate[chosen] / node[chosen]
    matrix = np.vstack([np.concatenate([np.ones(len(s)), np.zeros(len(s))]),
                        np.concatenate([share.real, share.imag])]).T
    target = np.concatenate([measured.real, measured.imag])
    (c_w, c_in), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ (c_w, c_in) - target)) / np.max(np.abs(target)))
    if not (c_in > 0 and c_w >= 0 and residual <= CAPACITOR_RESIDUAL):
        raise ModelError(f"the line into the stage is not two capacitors: C_in {c_in:.4g} F, C_w {c_w:.4g} F, "
                         f"residual {residual:.2g}")
    return float(c_in), float(c_w)


def feedback_admittance(frequency, current, node, gate_current, gate, output, c_w):
    """Y_f = i_f / (v_g + v_o) at each frequency: i_f is the current into the stage less C_w's and
    the gate's, and the feedback runs from the OTA's input to its opposite output."""
    return (current - 2j * np.pi * frequency * c_w * node - gate_current) / (gate + output)


def fit_lowpass(frequency, source, output, band=LPF_BAND):
    """b_1 and b_2 of L(s) = 1 / (1 + b_1 s + b_2 s^2) from output/source over band, least squares
    on 1/L - 1; ModelError if the lpf is not that over band."""
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise ModelError(f"fewer than three sweep points between {band[0]:g} and {band[1]:g} Hz")
    omega = 2 * np.pi * frequency[chosen]
    excess = source[chosen] / output[chosen] - 1                # = j w b_1 - w^2 b_2
    matrix = np.vstack([np.concatenate([np.zeros(len(omega)), omega]),
                        np.concatenate([-omega ** 2, np.zeros(len(omega))])]).T
    target = np.concatenate([excess.real, excess.imag])
    (b1, b2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ (b1, b2) - target)) / np.max(np.abs(target)))
    if not (b1 > 0 and b2 > 0 and residual <= LPF_RESIDUAL):
        raise ModelError(f"the lpf is not a second-order low-pass: b1 {b1:.4g} s, b2 {b2:.4g} s^2, residual {residual:.2g}")
    return float(b1), float(b2)


class Table:
    """A complex quantity of the sweep, linear in log frequency between its points: log magnitude
    and unwrapped phase (polar: a gain, impedance or admittance that never vanishes) or real and
    imaginary parts (a capacitance, or a coupling that may)."""

    def __init__(self, frequency, values, polar):
        if not (np.all(np.isfinite(values)) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
            raise ModelError("a table needs finite values over a rising frequency sweep")
        if polar and np.any(values == 0):
            raise ModelError("a zero in a table kept in polar form")
        self.log_f = np.log(frequency)
        self.polar = polar
        if polar:
            self.parts = (np.log(np.abs(values)), np.unwrap(np.angle(values)))
        else:
            self.parts = (values.real, values.imag)

    def __call__(self, frequency):
        log_f = np.log(np.asarray(frequency, dtype=float))
        if np.any(log_f < self.log_f[0] - 1e-9) or np.any(log_f > self.log_f[-1] + 1e-9):
            raise ModelError(f"{np.exp(log_f).max():.6g} Hz lies outside the sweep "
                             f"({np.exp(self.log_f[0]):.6g} to {np.exp(self.log_f[-1]):.6g} Hz)")
        first, second = (np.interp(log_f, self.log_f, part) for part in self.parts)
        return np.exp(first + 1j * second) if self.polar else first + 1j * second


@dataclass(frozen=True)
class Stage:
    """A stage with capacitor feedback: C_in, C_w, Y_f = G_f + s C_f, and its OTA's gain A and
    input capacitance Y_p / s in place, over the sweep."""

    c_in: float
    c_w: float
    c_f: float
    g_f: float
    gain: Table
    capacitance: Table

    def respond(self, frequency):
        """Loop gain T, gain H from node c and admittance Y_c of node c (module docstring)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        a = self.gain(frequency)
        y_p = s * self.capacitance(frequency)
        y_f = self.g_f + s * self.c_f
        loop = a * y_f / (s * self.c_in + y_f + y_p)
        h = s * self.c_in / y_f * loop / (1 + loop)
        return loop, h, s * self.c_w + s * self.c_in * (1 - h / a)

    @property
    def high_pass_hz(self):
        return self.g_f / (2 * math.pi * self.c_f)


def electrode(frequency):
    """Z_e of one electrode model: R_leak || (R_s + 1/(s C_dl))."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / R_LEAK + 1 / (R_SERIES + 1 / (s * C_DL)))


def chopped(response, frequency, count, beyond=0.0):
    """sum_{n odd > 0} 4/(pi n)^2 [x(n f_c + f) + conj x(n f_c - f)] over the first count odd n,
    for a response x(f) of the held phase (a gain or an admittance, or an array of such along its
    first axis) at a baseband f below f_c / 2, plus beyond times the weight of every higher n.
    The weights 4/(pi n)^2 are each side's share of the square wave's power at n f_c; over both
    sides and every n they sum to 1."""
    if count < 1 or not 0 <= frequency < CHOP_HZ / 2:
        raise ModelError(f"no chopped response at {frequency:g} Hz from {count} harmonics")
    n = 2 * np.arange(count) + 1
    weight = 4 / (np.pi * n) ** 2
    total = np.sum(weight * (np.asarray(response(n * CHOP_HZ + frequency)) + np.conj(response(n * CHOP_HZ - frequency))), axis=-1)
    return total + np.asarray(beyond) * (1 - 2 * np.sum(weight))


def square(index):
    """Fourier coefficients of the chopper's square wave, +1 in phase 1 and -1 in phase 2:
    2/(j pi j) for odd j, 0 for even j."""
    index = np.asarray(index)
    coefficient = np.zeros(index.shape, dtype=complex)
    odd = index % 2 != 0
    coefficient[odd] = 2 / (1j * np.pi * index[odd])
    return coefficient


def harmonic_balance(frequency, gain, output, load, count=HARMONICS):
    """Stage 1's output X_n at n f_c + f (n odd, |n| <= count) for 1 V at the pins, with the
    demodulator's lpf as a switched load, and the correction current I_n that replaces the held
    phase's load current by the switched one (module docstring); gain, output and load are H_1,
    Z_o and Y_L as functions of a frequency array of either sign. The sums over the square wave's
    coefficients are convolutions, and X follows from X = H_1 c + Z_o I(X) by repeated
    substitution (|Z_o Y_L| is some hundredths); ModelError if that does not settle."""
    n = np.arange(-count, count + 1, 2)
    k = np.arange(-count - 1, count + 2, 2)
    reach = 2 * count + 2
    coefficients = square(np.arange(-reach, reach + 1))
    z_o, y_n, y_k = output(n * CHOP_HZ + frequency), load(n * CHOP_HZ + frequency), load(k * CHOP_HZ + frequency)

    def spread(values, first, wanted):
        """sum_j c_{i - j} values_j at the indices wanted, values given at first, first + 2, ..."""
        grid = np.zeros(2 * (len(values) - 1) + 1, dtype=complex)
        grid[::2] = values
        return np.convolve(grid, coefficients)[wanted - first + reach]

    def correction(x):
        return y_n * x - spread(y_k * spread(x, n[0], k), k[0], n)

    held = gain(n * CHOP_HZ + frequency) * square(n)
    x = held
    for _ in range(HARMONIC_ROUNDS):
        current = correction(x)
        step = held + z_o * current
        if np.max(np.abs(step - x)) <= 1e-12 * np.max(np.abs(step)):
            return n, step, correction(step)
        x = step
    raise ModelError(f"the demodulator's switched load on stage 1 does not settle at {frequency:g} Hz")


@dataclass(frozen=True)
class Channel:
    """The channel in one range: stage 1 with the TG's R_on, the lpf's b_1 and b_2, stage 2, and
    over the sweep stage 1's output impedance Z_o, the coupling K from a current into its output
    to the chopper's current, and the input admittance Y_L of the demodulator with the lpf; the
    temperature of the runs (C) and the span of the sweep (Hz)."""

    stage1: Stage
    r_on: float
    b1: float
    b2: float
    stage2: Stage
    output: Table
    coupling: Table
    lpf_input: Table
    celsius: float
    bottom_hz: float
    top_hz: float

    def stage1_from_pins(self, frequency, r_series=R_SERIES):
        """H_1 and Y_1 with R_ch = R_on + r_series (the electrode's R_s, or 0 with stiff pins)."""
        _, h, y_c = self.stage1.respond(frequency)
        charge = 1 + (self.r_on + r_series) * y_c
        return h / charge, y_c / charge / 2

    def signed(self, response, frequency):
        """response (a function of positive frequencies) at frequencies of either sign, by
        conjugate symmetry; a baseband frequency below the sweep takes its lowest point."""
        frequency = np.asarray(frequency, dtype=float)
        value = response(np.maximum(np.abs(frequency), self.bottom_hz))
        return np.where(frequency >= 0, value, np.conj(value))

    def held(self, frequency):
        """G_1 and Y_in of the held-phase sums alone, the lpf's load taken as in held phase."""
        count = int((self.top_hz - frequency) / CHOP_HZ + 1) // 2
        g1, y_in = chopped(lambda f: np.array(self.stage1_from_pins(f)), frequency, count,
                           np.array([0, 1 / (2 * (self.r_on + R_SERIES))]))
        return complex(g1), complex(y_in)

    def chopped(self, frequency):
        """G_1 and Y_in at a baseband frequency: the held-phase sums, with the demodulator's
        switched load from the harmonic balance; G_1 = sum_n c_{-n} X_n and Y_in gains
        sum_n c_{-n} K_n I_n / 2."""
        _, y_held = self.held(frequency)
        n, x, current = harmonic_balance(frequency, lambda f: self.signed(lambda g: self.stage1_from_pins(g)[0], f),
                                         lambda f: self.signed(self.output, f), lambda f: self.signed(self.lpf_input, f))
        factor = square(-n)
        g1 = np.sum(factor * x)
        y_in = y_held + np.sum(factor * self.signed(self.coupling, n * CHOP_HZ + frequency) * current) / 2
        return complex(g1), complex(y_in)

    def input_resistance(self):
        """R_in = 1 / Re Y_in(0), in Ohm."""
        return 1 / self.chopped(0.0)[1].real

    def divider(self, frequency, y_in=None):
        """D: the pins against the electrodes (module docstring), with Y_in given or found."""
        y_in = self.chopped(frequency)[1] if y_in is None else y_in
        return complex(1 / (1 + 2 * (electrode(frequency) - R_SERIES) * y_in))

    def lpf(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (1 + self.b1 * s + self.b2 * s * s)

    def gain(self, frequency):
        """G from the electrodes' far ends to the output, complex."""
        g1, y_in = self.chopped(frequency)
        return complex(self.divider(frequency, y_in) * g1 * self.lpf(frequency) * self.stage2.respond(frequency)[1])

    def gain_db(self, frequency=SIGNAL_HZ):
        return 20 * math.log10(abs(self.gain(frequency)))


def band_edges(response, grid=EDGE_GRID):
    """Lower and upper frequencies where |response| falls 3 dB below its peak over grid, each the
    nearest to the peak on its side; ModelError if either lies outside grid."""
    magnitude = np.array([abs(response(f)) for f in grid])
    peak = int(np.argmax(magnitude))
    if 0 < peak < len(grid) - 1:
        best = minimize_scalar(lambda x: -abs(response(math.exp(x))), method="bounded",
                               bounds=(math.log(grid[peak - 1]), math.log(grid[peak + 1])), options={"xatol": 1e-9})
        magnitude[peak] = max(magnitude[peak], -best.fun)
    level = magnitude[peak] / math.sqrt(2)

    def crossing(indices):
        for index in indices:
            if magnitude[index] < level:
                inside = index + 1 if index < peak else index - 1
                low, high = sorted((grid[index], grid[inside]))
                return brentq(lambda f: abs(response(f)) - level, low, high, xtol=1e-6 * low)
        raise ModelError(f"the gain stays within 3 dB of its peak from {grid[0]:g} to {grid[-1]:g} Hz")

    return crossing(range(peak - 1, -1, -1)), crossing(range(peak + 1, len(grid)))


# RECORDS
def read_record(path, names):
    """Frequency and the complex signals NAME (columns NAME_re, NAME_im) of a wrdata file of an ac
    run, one point or more; ModelError on any fault."""
    frequency, signals = read_ac(path, ModelError, least=1)
    missing = [name for name in names if name not in signals]
    if missing:
        raise ModelError(f"{path}: no {' '.join(missing)}")
    return frequency, {name: signals[name] for name in names}


def stage_from_sweep(frequency, record, number, at_hz):
    """Stage `number` (1 or 2) from the deck's sweep: C_in and C_w fitted, Y_f at at_hz (the
    stage's working frequency: the carrier for stage 1, the signal for stage 2), A and Y_p / s."""
    current, node, gate, output, gate_current = (record[f"{name}{number}"] for name in ("ic", "vc", "vg", "vo", "ig"))
    c_in, c_w = fit_capacitors(frequency, current, node, gate)
    index = nearest(frequency, at_hz)
    y_f = feedback_admittance(frequency, current, node, gate_current, gate, output, c_w)[index]
    c_f, g_f = y_f.imag / (2 * math.pi * frequency[index]), y_f.real
    if not (c_f > 0 and g_f > 0):
        raise ModelError(f"stage {number}: feedback admittance {y_f:.4g} S at {frequency[index]:g} Hz is no "
                         f"capacitor with a resistor")
    return Stage(c_in, c_w, float(c_f), float(g_f), Table(frequency, output / gate, polar=True),
                 Table(frequency, gate_current / (2j * np.pi * frequency * gate), polar=False))


@dataclass(frozen=True)
class Blocks:
    """One range's model, the run it came from (folder, sweep, op figures) and the run that gave
    its stage 1 (the same, or the high range's)."""

    channel: Channel
    folder: Path
    frequency: np.ndarray
    record: dict
    printed: dict
    stage1_folder: Path


def read_blocks(folder, text, band, high=None):
    """The model of one range from the deck's records in folder and its printed output text;
    stage 1 from this run, or from the high range's Blocks high where this run held it in settle
    mode."""
    folder = Path(folder)
    ngspice.check(text)
    printed = ngspice.printed(text, PRINTED, ModelError)
    ngspice.settled(printed, ("drift_in1_mv", "drift_in2_mv"), ModelError)
    for name, wanted in (("range_hi", RANGES[band]["rhi"]), ("settle_1", RANGES[band]["settle1"])):
        if abs(printed[name] - wanted) > 0.1:
            raise ModelError(f"the {band} range's run held {name} at {printed[name]:g} of vdd, not {wanted}")
    frequency, record = read_record(folder / "blocks.txt", SIGNALS)
    if len(frequency) < 20:
        raise ModelError(f"{folder / 'blocks.txt'}: {len(frequency)} points, too few for the tables")
    stage2 = stage_from_sweep(frequency, record, 2, SIGNAL_HZ)
    b1, b2 = fit_lowpass(frequency, record["vo1"], record["vl2"])
    lpf_input = Table(frequency, record["id1"] / record["vo1"], polar=True)
    if RANGES[band]["settle1"]:
        if high is None:
            raise ModelError(f"the {band} range's run held stage 1 in settle mode: its stage 1 needs the high range's")
        if len(high.frequency) != len(frequency) or not np.allclose(high.frequency, frequency):
            raise ModelError(f"{folder / 'blocks.txt'}: another sweep than the high range's")
        first = high.channel
        channel = Channel(first.stage1, first.r_on, b1, b2, stage2, first.output, first.coupling, lpf_input,
                          printed["temp_c"], first.bottom_hz, first.top_hz)
        return Blocks(channel, folder, frequency, record, printed, high.folder)
    stage1 = stage_from_sweep(frequency, record, 1, CHOP_HZ)
    carrier = nearest(frequency, CHOP_HZ)
    r_on = float(((record["vi1"] - record["vc1"]) / record["ic1"])[carrier].real)
    if not r_on > 0:
        raise ModelError(f"TG on-resistance {r_on:g} Ohm is not positive")
    # 1 A between stage 1's outputs: Z_o = v_o1 / 1 A, K = i_c1 / 2 per A (the current around the
    # pins' loop, as Y_1 counts it)
    found, injected = read_record(folder / "output.txt", OUTPUT_SIGNALS)
    if len(found) != len(frequency) or not np.allclose(found, frequency):
        raise ModelError(f"{folder / 'output.txt'}: another sweep than blocks.txt")
    channel = Channel(stage1, r_on, b1, b2, stage2, Table(frequency, injected["vo1"], polar=True),
                      Table(frequency, injected["ic1"] / 2, polar=False), lpf_input,
                      printed["temp_c"], float(frequency[0]), float(frequency[-1]))
    return Blocks(channel, folder, frequency, record, printed, folder)


def checks(blocks):
    """The model against its own blocks in held phase, in dB: stage 1 from stiff pins at the
    carrier (where the run held it in normal mode), and the lpf with stage 2 from the stage-1
    output at the signal frequency."""
    frequency, record, channel = blocks.frequency, blocks.record, blocks.channel
    carrier, signal = nearest(frequency, CHOP_HZ), nearest(frequency, SIGNAL_HZ)
    model2 = channel.lpf(frequency[signal]) * channel.stage2.respond(frequency[signal])[1]
    found = {"stage2_check_db": 20 * math.log10(abs(model2 / (record["vo2"][signal] / record["vo1"][signal])))}
    if blocks.stage1_folder == blocks.folder:
        model1 = channel.stage1_from_pins(frequency[carrier], r_series=0.0)[0]
        found["stage1_check_db"] = 20 * math.log10(abs(model1 / (record["vo1"][carrier] / record["vi1"][carrier])))
    return found


def noise_terms(blocks, frequency=SIGNAL_HZ):
    """e_el, e_1, e_2 and e_in in V/rtHz at frequency (module docstring); stage 1's noise from the
    run that gave stage 1, the rest from the range's own."""
    channel = blocks.channel
    try:
        stage1 = noise.read_spectrum(blocks.stage1_folder / "noise_stage1.txt", CHOP_HZ)
        whole = noise.read_spectrum(blocks.folder / "noise_channel.txt", frequency)
        after = [value for device, value in noise.devices(whole).items() if noise.group(device) not in noise.STAGE1]
    except noise.NoiseError as error:
        raise ModelError(str(error)) from None
    if not after:
        raise ModelError("the channel's noise run lists no device after stage 1")
    kelvin = channel.celsius + 273.15
    electrode_v = math.sqrt(2 * 4 * BOLTZMANN * kelvin * electrode(frequency).real)
    divider = abs(channel.divider(frequency))
    stage1_v = stage1["onoise_spectrum"] / abs(channel.stage1_from_pins(CHOP_HZ)[0]) / divider
    stage2_v = noise.quadrature(after) / abs(channel.gain(frequency))
    return {"el": electrode_v, "ota1": stage1_v, "stage2": stage2_v,
            "in": math.sqrt(electrode_v ** 2 + stage1_v ** 2 + stage2_v ** 2)}


def supply_tone(blocks):
    """The supply tone referred to the input, in V for SUPPLY_VPK (module docstring)."""
    path = blocks.folder / "supply.txt"
    frequency, record = read_record(path, SUPPLY_SIGNALS)
    if len(frequency) != 1 or not math.isclose(frequency[0], SUPPLY_HZ, rel_tol=1e-6):
        raise ModelError(f"{path}: not one point at {SUPPLY_HZ:g} Hz")
    channel = blocks.channel
    after = channel.lpf(SUPPLY_HZ) * channel.stage2.respond(SUPPLY_HZ)[1]
    g1 = channel.chopped(SUPPLY_HZ)[0]
    out = (record["vo2"][0] - after * record["vo1"][0]) + g1 * after * record["vi1"][0]
    return SUPPLY_VPK * abs(out) / abs(channel.gain(SIGNAL_HZ))


def upper_edge(stage, low=SIGNAL_HZ, high=None):
    """-3 dB frequency of a stage's gain H above low, against its value at low."""
    high = high or float(np.exp(stage.gain.log_f[-1]))
    grid = np.logspace(math.log10(low), math.log10(high), 401)
    magnitude = np.abs(stage.respond(grid)[1])
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        raise ModelError(f"the stage keeps its gain up to {high:g} Hz")
    k = int(below[0])
    return brentq(lambda f: abs(stage.respond(f)[1]) - magnitude[0] / math.sqrt(2), grid[k - 1], grid[k], xtol=1e-6 * grid[k - 1])


def stage1_figures(blocks):
    """Stage 1 and the input, from the high range's model."""
    channel = blocks.channel
    one = channel.stage1
    loop1, h1, _ = one.respond(CHOP_HZ)
    values = {"rin_mohm": 1e-6 * channel.input_resistance(),
              "rin_sc_mohm": 1e-6 / (2 * CHOP_HZ * one.c_in),
              "divider_db": 20 * math.log10(abs(channel.divider(SIGNAL_HZ))),
              "cin1_pf": 1e12 * one.c_in,
              "cw1_ff": 1e15 * one.c_w,
              "cf1_ff": 1e15 * one.c_f,
              "ratio1_db": 20 * math.log10(one.c_in / one.c_f),
              "fhp1_hz": one.high_pass_hz,
              "ron_ohm": channel.r_on,
              "ota1_a0_db": 20 * math.log10(abs(one.gain(np.exp(one.gain.log_f[0])))),
              "ota1_carrier_db": 20 * math.log10(abs(one.gain(CHOP_HZ))),
              "cp1_carrier_pf": 1e12 * float(one.capacitance(CHOP_HZ).real),
              "loop1_carrier": abs(loop1),
              "stage1_carrier_db": 20 * math.log10(abs(h1)),
              "stage1_held_load_db": 20 * math.log10(abs(channel.held(SIGNAL_HZ)[0])),
              "stage1_chopped_db": 20 * math.log10(abs(channel.chopped(SIGNAL_HZ)[0]))}
    values.update({name: value for name, value in checks(blocks).items() if name.startswith("stage1")})
    return values


def range_figures(band, blocks):
    """The figures of one range: gain, band edges, noise, supply tone, the lpf and stage 2."""
    channel = blocks.channel
    two = channel.stage2
    low, high = band_edges(channel.gain)
    terms = noise_terms(blocks)
    loop2, h2, _ = two.respond(SIGNAL_HZ)
    return {f"gain_{band}_db": channel.gain_db(),
            f"f_low_{band}_hz": low,
            f"f_high_{band}_hz": high,
            f"in_{band}_nv": 1e9 * terms["in"],
            f"el_{band}_nv": 1e9 * terms["el"],
            f"ota1_{band}_nv": 1e9 * terms["ota1"],
            f"stage2_{band}_nv": 1e9 * terms["stage2"],
            f"supply_in_{band}_uvpk": 1e6 * supply_tone(blocks),
            f"lpf_{band}_db": 20 * math.log10(abs(channel.lpf(SIGNAL_HZ))),
            f"lpf_b1_{band}_us": 1e6 * channel.b1,
            f"lpf_b2_{band}_us2": 1e12 * channel.b2,
            f"cin2_{band}_pf": 1e12 * two.c_in,
            f"cw2_{band}_ff": 1e15 * two.c_w,
            f"cf2_{band}_ff": 1e15 * two.c_f,
            f"ratio2_{band}_db": 20 * math.log10(two.c_in / two.c_f),
            f"fhp2_{band}_hz": two.high_pass_hz,
            f"ota2_a0_{band}_db": 20 * math.log10(abs(two.gain(np.exp(two.gain.log_f[0])))),
            f"loop2_{band}": abs(loop2),
            f"stage2_{band}_db": 20 * math.log10(abs(h2)),
            f"stage2_bw_{band}_khz": 1e-3 * upper_edge(two),
            f"stage2_check_{band}_db": checks(blocks)["stage2_check_db"]}


# TRANSISTORS
def transistor_gain(folder):
    """High-range gain at 1 kHz of the tone bench's hi case, with the tone bench's fit."""
    _, source, output = benches.fit_case(Path(folder), "hi")
    return gain_db(source, output, SIGNAL_HZ)


# RUNS
def run_blocks(root, folder, band):
    """benches/model.sp in one range, in its own folder and ngspice process; returns its output."""
    work = Path(folder) / f"blocks_{band}"
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("blocks.txt", "output.txt", "supply.txt", "noise_stage1.txt", "noise_channel.txt"):
        (work / stale).unlink(missing_ok=True)
    deck = work / "model.sp"
    deck.write_text(ngspice.compose(Path(root) / DECK, root, RANGES[band],
                                    f"GEMLINE-CHOPPER model bench, {band} range"))
    return ngspice.run(deck, work / "model.log")


ERRORS = (ModelError, ngspice.NgspiceError, cases.CaseError, WaveformError, subprocess.TimeoutExpired, OSError)


def main(argv):
    if argv not in ([], ["--blocks"], ["--records"]):
        print("usage: python3 -m gemline.model [--blocks | --records]", file=sys.stderr)
        return 2
    simulate = argv != ["--records"]
    transistors = argv != ["--blocks"]
    # the block runs' ranges: the high range's alone for --blocks, whose row is the high range's
    bands = tuple(RANGES) if transistors else ("hi",)
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT") if simulate else ("SIGNOFF_DIR",)
    for name in needed:
        if not os.environ.get(name):
            print(f"{name} is not set", file=sys.stderr)
            return 2
    root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
    failures, texts, facts = [], {}, []
    if simulate:
        # one ngspice process (one thread) per run, two at a time: the transient, and the two
        # block runs one after the other beside it
        with ThreadPoolExecutor(max_workers=2) as pool:
            transient = pool.submit(cases.run_case, "tone", "hi", {}, root, folder) if transistors else None
            runs = {band: pool.submit(run_blocks, root, folder, band) for band in bands}
        for band, run in runs.items():
            try:
                texts[band] = run.result()
            except ERRORS as error:
                failures.append(f"{band} range's block run: {error}")
        if transient is not None:
            try:
                facts = transient.result()
            except ERRORS as error:
                failures.append(f"transient: {error}")
    else:
        for band in bands:
            try:
                texts[band] = (folder / f"blocks_{band}" / "model.log").read_text(errors="replace")
            except OSError as error:
                failures.append(f"{band} range's block run: {error}")
    values, models = {}, {}
    for band in bands:
        if band not in texts:
            continue
        try:
            models[band] = read_blocks(folder / f"blocks_{band}", texts[band], band, models.get("hi"))
            values.update(range_figures(band, models[band]))
        except ERRORS as error:
            failures.append(f"{band} range's model: {error}")
    if "hi" in models:
        try:
            values.update(stage1_figures(models["hi"]))
        except ERRORS as error:
            failures.append(f"stage 1's figures: {error}")
    if transistors:
        try:
            values["tran_gain_hi_db"] = transistor_gain(folder)
        except ERRORS as error:
            failures.append(f"transistor gain: {error}")
    lines = []
    if "gain_hi_db" in values and "tran_gain_hi_db" in values:
        lines.append(figure_line("gain_hi_err_db", abs(values["gain_hi_db"] - values["tran_gain_hi_db"])))
    lines += [figure_line(name, value) for name, value in values.items()] + facts
    print("\n".join(lines))
    if simulate:
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    if not transistors:
        return 1 if failures or "gain_hi_db" not in values else 0
    return 1 if failures or not lines or "gain_hi_err_db" not in lines[0] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
