"""Figures of the channel's transient benches, read from the waveforms their decks write.

Run as `python3 -m gemline.benches BENCH` with SIGNOFF_DIR naming the run folder.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .figures import dc_drift, figure_line, gain_db, peak, supply_tone_v, thd_db
from .tonefit import fit_tones
from .waveform import WaveformError, read_wrdata

SIGNAL_HZ = 1e3
SUPPLY_HZ = 2e3
WINDOW = (0.2e-3, 1.2e-3)
SWING_V = 0.6                 # differential swing of stage 2, +/-0.3 V per output
TARGET_DB = {"hi": 60.0, "lo": 40.0}
PROBE_V = 5e-3                # probe case: DC held across the pins
PROBE_WINDOW = (0.2e-3, 0.3e-3)
CHOP_PERIOD = 20e-6
ELECTRODE_LEAK = 20e6         # the two electrodes' 10 MOhm in series


def fit_case(folder, run, harmonics=1, window=WINDOW):
    """The waveform of the tone bench's case run and the fits of its source and output at the tone."""
    wave = read_wrdata(folder / f"tone_{run}.txt")
    source = fit_tones(wave, "vsrc", SIGNAL_HZ, *window, exponential=False)
    output = fit_tones(wave, "vout", SIGNAL_HZ, *window, harmonics=harmonics)
    return wave, source, output


def input_resistance(folder):
    """Chopped input resistance between the pins, in Ohm, from the charge that the probe case's
    source delivers over whole chopper periods, less the electrodes' own leak."""
    wave = read_wrdata(folder / "tone_rin.txt")
    t0, t1 = PROBE_WINDOW
    periods = math.floor((t1 - t0) / CHOP_PERIOD + 1e-9)
    if periods < 1:
        raise WaveformError("probe window holds no whole chopper period")
    charge = wave.column("qprobe")
    start, end = wave.index(t0), wave.index(t0 + periods * CHOP_PERIOD)
    if end >= len(wave.time) or end - start < 10 * periods:
        raise wave.fault(f"the probe record does not hold {periods} chopper periods from {t0:g} s")
    current = (charge[end] - charge[start]) / (wave.time[end] - wave.time[start]) - PROBE_V / ELECTRODE_LEAK
    if not current > 0:
        raise wave.fault(f"probe current {current:g} A is not positive")
    return PROBE_V / current


def tone(folder):
    """Gain in both ranges, the shift under electrode DC, low-range THD, pin drift and output peaks."""
    lines = []
    gains = {}
    for run in ("hi", "dc", "lo"):
        wave, source, output = fit_case(folder, run, harmonics=5 if run == "lo" else 1)
        gains[run] = gain_db(source, output, SIGNAL_HZ)
        if run == "dc":
            # the same record with a plain baseline (dc and slope), against the exponential one
            plain = gain_db(source, fit_tones(wave, "vout", SIGNAL_HZ, *WINDOW, exponential=False), SIGNAL_HZ)
            lines.append(figure_line("gain_dc_plain_db", plain))
            lines.append(figure_line("dc_fit_spread_db", abs(plain - gains[run])))
        pins = fit_tones(wave, "vpin", SIGNAL_HZ, *WINDOW)
        lines.append(figure_line(f"pins_drift_{run}_uv", 1e6 * dc_drift(pins)))
        lines.append(figure_line(f"out_peak_{run}_swing", peak(wave, "vout", *WINDOW) / SWING_V))
        lines.append(figure_line(f"out_tau_{run}_us", 1e6 * output.tau))
        if run == "lo":
            lines.append(figure_line("thd_lo_db", thd_db(output, SIGNAL_HZ, 5)))
    lines.append(figure_line("rin_kohm", 1e-3 * input_resistance(folder)))
    lines.append(figure_line("gain_hi_db", gains["hi"]))
    lines.append(figure_line("gain_lo_db", gains["lo"]))
    lines.append(figure_line("gain_dc_db", gains["dc"]))
    lines.append(figure_line("dc_shift_db", abs(gains["dc"] - gains["hi"])))
    return lines


def _run_facts(folder):
    """Accepted time points and analysis seconds of the deck's run, from its log."""
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"{log}: missing")
    found = ngspice.facts(log.read_text(errors="replace"))
    if not found["accepted_points"]:
        raise WaveformError(f"{log}: no 'Accepted timepoints' line from rusage all")
    return [figure_line(name, value) for name, value in found.items()]


def modes(folder):
    """Worst gain error of the high- and low-range segments of one run, and the larger mean supply power."""
    wave = read_wrdata(folder / "modes.txt")
    lines = []
    errors = []
    powers = []
    for segment, window in (("hi", WINDOW), ("lo", (1.4e-3, 2.4e-3))):
        source = fit_tones(wave, "vsrc", SIGNAL_HZ, *window, exponential=False)
        output = fit_tones(wave, "vout", SIGNAL_HZ, *window)
        gain = gain_db(source, output, SIGNAL_HZ)
        errors.append(abs(gain - TARGET_DB[segment]))
        span = wave.span(*window)
        power = float(np.mean(wave.column("psup")[span]))
        powers.append(power)
        lines.append(figure_line(f"gain_{segment}_db", gain))
        lines.append(figure_line(f"power_{segment}_uw", 1e6 * power))
    lines.append(figure_line("gain_err_db", max(errors)))
    lines.append(figure_line("power_uw", 1e6 * max(powers)))
    return lines + _run_facts(folder)


def psr(folder):
    """The 2 kHz supply tone at the output divided by the 1 kHz gain, in uV."""
    wave = read_wrdata(folder / "psr.txt")
    source = fit_tones(wave, "vsrc", SIGNAL_HZ, *WINDOW, exponential=False)
    output = fit_tones(wave, "vout", SIGNAL_HZ, *WINDOW, harmonics=2)
    return [figure_line("gain_hi_db", gain_db(source, output, SIGNAL_HZ)),
            figure_line("supply_in_uvpk", 1e6 * supply_tone_v(source, output, SIGNAL_HZ, SUPPLY_HZ))] + _run_facts(folder)


STARTS = {"pd": 2e-6, "ramp10u": 11e-6, "ramp1m": 1001e-6}   # pd release or end of the supply ramp
RAMPS = ("ramp10u", "ramp1m")
SETTLE_BAND = 0.1
END_WINDOW = 2e-6             # end-of-run levels are means over the last 2 us
LEVELS = ("cm1", "cm2", "in1p", "in1n", "in2p", "in2n")   # against vcm1, vcm2 and the output common modes


def _first_rise(wave, name, level):
    """Time of the first sample at or above level, or a WaveformError if there is none."""
    above = np.flatnonzero(wave.column(name) >= level)
    if above.size == 0:
        raise wave.fault(f"{name} never reaches {level:g} V")
    return float(wave.time[above[0]])


def rdy_supply(wave, level):
    """Lowest supply at which rdy stands at or above level (the logic's threshold), in V."""
    high = wave.column("vrdy") >= level
    if not high.any():
        raise wave.fault(f"vrdy never reaches {level:g} V")
    return float(np.min(wave.column("vsupply")[high]))


def startup(folder):
    """Latest time for the OTA bias currents to stay within 10% of final, the logic's start after rdy,
    the supply at which rdy rises, and each OTA's common modes at the end of each run."""
    lines = []
    latest = 0.0
    lowest = None
    for run, start in STARTS.items():
        wave = read_wrdata(folder / f"startup_{run}.txt")
        tail = wave.span(wave.time[-1] - 5e-6, None)
        for name in ("i1", "i2"):
            current = wave.column(name)
            final = float(np.mean(current[tail]))
            if final <= 0:
                raise wave.fault(f"{name} ends at {final:g} A, with no bias current")
            outside = np.flatnonzero(np.abs(current - final) > SETTLE_BAND * final)
            settled = float(wave.time[outside[-1]]) if outside.size else 0.0
            late = max(settled - start, 0.0)
            latest = max(latest, late)
            lines.append(figure_line(f"t_up_{run}_{name}_us", 1e6 * late))
            lines.append(figure_line(f"{name}_{run}_ua", 1e6 * final))
        half = 0.5 * float(np.mean(wave.column("vsupply")[tail]))
        ready = _first_rise(wave, "vrdy", half)
        running = _first_rise(wave, "vrun", half)
        lines.append(figure_line(f"rdy_{run}_us", 1e6 * (ready - start)))
        lines.append(figure_line(f"run_after_rdy_{run}_us", 1e6 * (running - ready)))
        if run in RAMPS:
            level = rdy_supply(wave, half)
            lowest = level if lowest is None else min(lowest, level)
            lines.append(figure_line(f"rdy_vdd_{run}_v", level))
        end = wave.span(wave.time[-1] - END_WINDOW, None)
        for name in LEVELS:
            lines.append(figure_line(f"{name}_{run}_mv", 1e3 * float(np.mean(wave.column(name)[end]))))
    lines.append(figure_line("t_up_us", 1e6 * latest))
    lines.append(figure_line("rdy_vdd_v", lowest))
    return lines


BENCHES = {"tone": tone, "modes": modes, "psr": psr, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gemline.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[1]](Path(folder))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
