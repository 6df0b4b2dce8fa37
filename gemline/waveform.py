import math
from pathlib import Path

import numpy as np

# LIMITS
STEP_TOLERANCE = 1e-3  # relative; wrdata prints time to 9 digits
MINIMUM_SAMPLES = 16


class WaveformError(Exception):
    """A waveform file, or a measurement on it, that cannot give a figure."""


class Waveform:
    """Uniformly sampled columns of one ngspice wrdata file, read by name."""

    def __init__(self, path, names, data):
        """Hold names and a rows-by-columns array whose first column is time."""
        self.path = str(path)
        self.names = tuple(names)
        self.data = data
        self.time = data[:, 0]
        self.step = (self.time[-1] - self.time[0]) / (len(self.time) - 1)

    def fault(self, text):
        """An exception whose message names this file."""
        return WaveformError(f"{self.path}: {text}")

    def column(self, name):
        """Samples of the named vector; names match without regard to case."""
        for index, known in enumerate(self.names):
            if known.lower() == name.lower():
                return self.data[:, index]
        raise self.fault(f"missing column '{name}' (columns: {' '.join(self.names)})")

    def bounds(self, t0=None, t1=None):
        """Window [t0, t1] checked against the record; None means the record's edge."""
        slack = self.step * STEP_TOLERANCE
        start = self.time[0] if t0 is None else t0
        end = self.time[-1] if t1 is None else t1
        if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
            raise self.fault(f"window {start:.6g} s to {end:.6g} s is empty")
        if start < self.time[0] - slack or end > self.time[-1] + slack:
            raise self.fault(
                f"window {start:.6g} s to {end:.6g} s runs outside the record "
                f"{self.time[0]:.6g} s to {self.time[-1]:.6g} s (record too short)"
            )
        return start, end

    def index(self, time):
        """First sample at or after time."""
        return max(0, math.ceil((time - self.time[0]) / self.step - STEP_TOLERANCE))

    def span(self, t0=None, t1=None):
        """Slice of the samples with t0 <= t <= t1."""
        start, end = self.bounds(t0, t1)
        last = math.floor((end - self.time[0]) / self.step + STEP_TOLERANCE)
        return slice(self.index(start), min(last, len(self.time) - 1) + 1)


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames, linearized); fail on any fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    # LINES
    # Lines starting with # are comments; wrdata itself writes none.
    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), 1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not lines:
        raise WaveformError(f"{path}: empty file, no header and no data")
    _, names = lines[0]
    rows = lines[1:]
    if names[0].lower() != "time":
        raise WaveformError(
            f"{path}: first column is '{names[0]}', not time "
            "(write with set wr_vecnames and set wr_singlescale)"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(
            f"{path}: column '{repeated[0]}' repeats (write with set wr_singlescale)"
        )
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    # SHAPE
    # A short last row or a missing line end is a file cut while written.
    width = len(names)
    number, fields = rows[-1]
    whole = all(len(other) == width for _, other in rows[:-1])
    if whole and (len(fields) < width or not text.endswith("\n")):
        raise WaveformError(
            f"{path}: truncated file, last row (line {number}) has "
            f"{len(fields)} of {width} columns or no line end"
        )
    for number, fields in rows:
        if len(fields) != width:
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} columns, the header names "
                f"{width} (a vector name with spaces?)"
            )

    # NUMBERS
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for name, field in zip(names, fields):
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(
                        f"{path}: line {number}, column {name}: '{field}' is not a number"
                    ) from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        number, fields = rows[row]
        raise WaveformError(
            f"{path}: line {number}, column {names[column]}: '{fields[column]}' "
            "is NaN or inf (the simulation failed?)"
        )

    # TIME BASE
    if len(rows) < MINIMUM_SAMPLES:
        raise WaveformError(
            f"{path}: record too short, {len(rows)} samples, need {MINIMUM_SAMPLES}"
        )
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise WaveformError(
            f"{path}: time does not increase at line {number} (several plots in one file?)"
        )
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise WaveformError(
            f"{path}: time base not uniform, step from {steps.min():.6g} s to "
            f"{steps.max():.6g} s (linearize before wrdata)"
        )
    return Waveform(path, names, data)


def read_ac(path, error=WaveformError, least=2):
    """Frequency and the complex signals of an ac run that wrdata wrote (columns NAME_re, NAME_im),
    of least points or more; error (an exception class) on any fault."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as fault:
        raise error(f"{path}: cannot read ({fault})") from None
    if len(lines) < least + 1:
        raise error(f"{path}: no ac data (fewer than {least} points)")
    names = [name.lower() for name in lines[0]]
    if names[0] != "frequency":
        raise error(f"{path}: first column is '{names[0]}', not frequency")
    if any(len(row) != len(names) for row in lines[1:]):
        raise error(f"{path}: a row does not have the header's {len(names)} columns")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise error(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: NaN or inf in the data (the simulation failed?)")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise error(f"{path}: frequency does not rise from above 0 Hz")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    signals = {}
    for name in {name.rsplit("_", 1)[0] for name in names[1:]}:
        if f"{name}_re" not in columns or f"{name}_im" not in columns:
            raise error(f"{path}: {name} lacks its real or imaginary column")
        signals[name] = columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    return frequency, signals
