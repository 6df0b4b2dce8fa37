"""Recovery of the high-range gain after a long power-down with 50 mV of electrode DC (outside CI).

The recovery bench (benches/recovery.sp) runs in three ngspice processes: case eq starts the
electrodes at the chopped equilibrium and gives the equilibrium gain, the reference; case nodc gives
the gain with no electrode DC, for comparison; case pd starts the electrodes as a long power-down
leaves them, holds pd high for 2 ms and runs on to the deck's stop time. Period k of the
pd case is the whole tone period from k to k + 1 ms after pd falls; each period's gain comes from
tone fits as in the tone bench, its DC levels from means over the period.

    python3 -m gemline.recovery run       the three cases in $SIGNOFF_DIR, then the figures (a command bench)
    python3 -m gemline.recovery FOLDER    the figures from FOLDER/recovery_eq.txt, _nodc.txt and _pd.txt
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches, cases, ngspice
from .figures import figure_line, gain_db
from .tonefit import fit_tones
from .waveform import WaveformError, read_wrdata

BENCH = "recovery"
# CASES: parameter changes against the deck's defaults (settled = 0, pd until 2.001 ms, stop at 30.001 ms)
SHORT = {"settled": "1", "tpd": "2u", "tstop": "1.2m"}
CASES = {"eq": SHORT, "nodc": {**SHORT, "vdc": "0"}, "pd": {}}
# the pd case took 5612 s of analysis for its 30 ms (this bench at tt, schematic core), each short case about 200 s
TIMEOUT_S = {"eq": 1800, "nodc": 1800, "pd": 4 * 3600}

PERIOD = 1 / benches.SIGNAL_HZ
EQ_WINDOW = benches.WINDOW    # the tone bench's window, one whole period
BAND_DB = 0.5


def pd_fall(wave):
    """Time and index of the last sample at which pd is at or above half its high level: the deck's
    edge starts on a sample and ends within the step after it. pd must fall once and stay low."""
    pd = wave.column("pdpin")
    high = pd >= 0.5 * float(np.max(pd))
    if not high[0]:
        raise wave.fault("pd is not high at the start of the record")
    edges = np.flatnonzero(high[:-1] != high[1:])
    if edges.size != 1:
        raise wave.fault(f"pd changes {edges.size} times, not once (a fall and no rise)")
    return float(wave.time[edges[0]]), int(edges[0])


def _window(wave, first):
    """Samples of the whole period from sample first."""
    count = round(PERIOD / wave.step)
    if first + count >= len(wave.time):
        raise wave.fault(f"no whole period from {wave.time[first]:.6g} s")
    return slice(first, first + count)


def period_gain(wave, first):
    """Gain at the tone over the whole period from sample first, in dB."""
    t0 = float(wave.time[first])
    source = fit_tones(wave, "vsrc", benches.SIGNAL_HZ, t0, t0 + PERIOD, exponential=False)
    output = fit_tones(wave, "vout", benches.SIGNAL_HZ, t0, t0 + PERIOD)
    return gain_db(source, output, benches.SIGNAL_HZ)


def mean(wave, name, first):
    """Mean of column name over the whole period from sample first: its DC, free of the tone."""
    return float(np.mean(wave.column(name)[_window(wave, first)]))


def periods(wave):
    """(gain in dB, pins' DC in V, output DC in V) of each whole period after pd falls."""
    _, fall = pd_fall(wave)
    count = round(PERIOD / wave.step)
    rows = []
    for first in range(fall, len(wave.time) - count, count):
        rows.append((period_gain(wave, first), mean(wave, "vpin", first), mean(wave, "vout", first)))
    if not rows:
        raise wave.fault("no whole period after pd falls (record too short)")
    return rows


def recovered(gains, reference, band=BAND_DB):
    """Number of periods after pd falls until the gain is within band of reference and stays so
    to the end of the record; None if the last period is outside."""
    inside = [abs(gain - reference) <= band for gain in gains]
    if not inside or not inside[-1]:
        return None
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return first


def figures(folder):
    """The equilibrium gain and the gain with no electrode DC, each period's gain, pins' DC and
    output DC after pd falls, and the recovery time: the end of the first period from which every
    period's gain is within 0.5 dB of the equilibrium gain."""
    eq = read_wrdata(folder / f"{BENCH}_eq.txt")
    reference = period_gain(eq, eq.index(EQ_WINDOW[0]))
    nodc = read_wrdata(folder / f"{BENCH}_nodc.txt")
    lines = [figure_line("gain_eq_db", reference),
             figure_line("pins_dc_eq_mv", 1e3 * mean(eq, "vpin", eq.index(EQ_WINDOW[0]))),
             figure_line("gain_nodc_db", period_gain(nodc, nodc.index(EQ_WINDOW[0])))]
    wave = read_wrdata(folder / f"{BENCH}_pd.txt")
    fall, index = pd_fall(wave)
    before = index - round(PERIOD / wave.step)
    if before < 0:
        raise wave.fault("pd falls less than one period into the record")
    lines.append(figure_line("pd_falls_ms", 1e3 * fall))
    lines.append(figure_line("pins_dc_at_pd_mv", 1e3 * mean(wave, "vpin", before)))
    rows = periods(wave)
    for k, (gain, pins, out) in enumerate(rows):
        lines.append(figure_line(f"gain_p{k:02d}_db", gain))
        lines.append(figure_line(f"pins_dc_p{k:02d}_mv", 1e3 * pins))
        lines.append(figure_line(f"out_dc_p{k:02d}_mv", 1e3 * out))
    gains = [gain for gain, _, _ in rows]
    first = recovered(gains, reference)
    lines.append(figure_line("periods_after_pd", len(rows)))
    lines.append(figure_line("recovered", 0 if first is None else 1))
    if first is None:
        lines.append(figure_line("gain_last_db", gains[-1]))
        lines.append(figure_line("gain_last_off_db", gains[-1] - reference))
    else:
        lines.append(figure_line("recovery_ms", 1e3 * (first + 1) * PERIOD))
    return lines


def run(folder, root):
    """The deck's three cases, each in its own ngspice process."""
    for case, changes in CASES.items():
        cases.run_case(BENCH, case, changes, root, folder, timeout=TIMEOUT_S[case])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gemline.recovery run | FOLDER", file=sys.stderr)
        return 2
    try:
        if argv[1] == "run":
            for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
                if not os.environ.get(name):
                    print(f"{name} is not set", file=sys.stderr)
                    return 2
            folder = Path(os.environ["SIGNOFF_DIR"])
            run(folder, Path.cwd())
        else:
            folder = Path(argv[1])
        lines = figures(folder)
    except (cases.CaseError, ngspice.NgspiceError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if argv[1] == "run":
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
