import sys
from pathlib import Path

import numpy as np

# RECORD
STEP = 1e-6  # 1000 samples a 1 kHz period
STOP = 1.4e-3
SIGNAL = 1e3
SUPPLY = 2e3
FIRST_LINE = "# written by tests/make_cases.py"
CASES = Path(__file__).resolve().parent / "cases"


def record(stop=STOP, step=STEP):
    """Uniform time base 0..stop, as linearize writes it."""
    return np.arange(round(stop / step) + 1) * step


def tone(time, amplitude, frequency, degrees):
    """A cos(2 pi f t + phase)."""
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(degrees))


def wrdata(columns):
    """Text of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [FIRST_LINE, "".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# KNOWN-ANSWER CASES
def case_tone():
    """1 mV in, 0.99 V out at 1 kHz, -30 deg; unequal positive and negative peaks."""
    rng = np.random.default_rng(1)
    time = record()
    vin = -0.1e-3 + tone(time, 1e-3, SIGNAL, 20) + rng.normal(0, 1e-6, time.size)
    vout = 25e-3 + tone(time, 0.99, SIGNAL, -10) + rng.normal(0, 100e-6, time.size)
    return {"time": time, "v(inp,inn)": vin, "v(outp,outn)": vout}


def case_step():
    """0.2 V tone over a 0.3 V step at 100 us settling with 0.08 V, tau 150 us."""
    rng = np.random.default_rng(2)
    time = record()
    after = time >= 100e-6
    settle = np.where(after, 0.3 + 0.08 * np.exp(-(time - 100e-6) / 150e-6), 0.0)
    vout = settle + tone(time, 0.2, SIGNAL, 40) + rng.normal(0, 50e-6, time.size)
    return {"time": time, "v(out)": vout}


def case_drift():
    """0.5 V tone on 5 mV drifting at 3 V/s."""
    rng = np.random.default_rng(3)
    time = record()
    vout = 5e-3 + 3.0 * time + tone(time, 0.5, SIGNAL, -60) + rng.normal(0, 20e-6, time.size)
    return {"time": time, "v(out)": vout}


def case_supply():
    """1 mV in, 0.97 V out at 1 kHz beside a 4.2 mV supply tone at 2 kHz."""
    rng = np.random.default_rng(4)
    time = record()
    vin = tone(time, 1e-3, SIGNAL, 0) + rng.normal(0, 1e-6, time.size)
    vout = (
        tone(time, 0.97, SIGNAL, 10)
        + tone(time, 4.2e-3, SUPPLY, 70)
        + rng.normal(0, 100e-6, time.size)
    )
    return {"time": time, "v(inp,inn)": vin, "v(outp,outn)": vout}


def case_harmonics():
    """0.8 V at 1 kHz with 2.4, 1.6, 0.5 and 1.2 mV at harmonics 2 to 5."""
    rng = np.random.default_rng(5)
    time = record()
    vout = 0.6 + tone(time, 0.8, SIGNAL, 0) + rng.normal(0, 20e-6, time.size)
    harmonics = ((2, 2.4e-3, 30), (3, 1.6e-3, -45), (4, 0.5e-3, 90), (5, 1.2e-3, 150))
    for k, amplitude, degrees in harmonics:
        vout += tone(time, amplitude, k * SIGNAL, degrees)
    return {"time": time, "v(out)": vout}


# FAULT CASES
def short_record(rows=200):
    """Two clean columns over the first rows samples."""
    time = record()[:rows]
    return {"time": time, "v(a)": tone(time, 1.0, SIGNAL, 0), "v(b)": tone(time, 0.5, SIGNAL, 90)}


def fault_truncated():
    """Last row cut inside its second number, no line end."""
    text = wrdata(short_record())
    return text[: text.rstrip("\n").rfind("\n") + 24]


def fault_nan():
    """One NaN in v(b) at 120 us."""
    columns = short_record()
    columns["v(b)"][120] = np.nan
    return wrdata(columns)


def fault_uneven():
    """Step of 1 us, then 2 us: a record written without linearize."""
    columns = short_record()
    time = columns["time"]
    columns["time"] = np.where(time < 100e-6, time, 2 * time - 100e-6)
    return wrdata(columns)


def fault_short():
    """Five samples."""
    return wrdata(short_record(rows=5))


def fault_period():
    """0.6 ms record: no whole 1 kHz period."""
    return wrdata(short_record(rows=601))


CASE_FILES = {
    "tone.txt": lambda: wrdata(case_tone()),
    "step.txt": lambda: wrdata(case_step()),
    "drift.txt": lambda: wrdata(case_drift()),
    "supply.txt": lambda: wrdata(case_supply()),
    "harmonics.txt": lambda: wrdata(case_harmonics()),
    "fault_truncated.txt": fault_truncated,
    "fault_nan.txt": fault_nan,
    "fault_uneven.txt": fault_uneven,
    "fault_short.txt": fault_short,
    "fault_period.txt": fault_period,
}


def write_cases(folder=CASES):
    """Write every case file into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASE_FILES.items():
        (folder / name).write_text(make())


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else CASES)
