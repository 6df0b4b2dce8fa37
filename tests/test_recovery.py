import numpy as np
import pytest

from gemline import WaveformError, recovery
from make_cases import record, tone, wrdata

# KNOWN RECOVERY RECORDS
SOURCE_V = 100e-6
EQ_GAIN_DB = 58.0
PD_FALLS = 2.001e-3
PINS_EQ_V = 2.4e-3
PINS_PD_V = 49e-3
PINS_TAU = 0.83e-3


NODC_GAIN_DB = 60.3


def eq_run(gain=EQ_GAIN_DB, pins=PINS_EQ_V):
    """Equilibrium case: pd falls at 2 us, the gain is gain, the pins sit at pins."""
    time = record(stop=1.2e-3)
    source = tone(time, SOURCE_V, 1e3, 0)
    return {"time": time, "vout": 0.02 + 10 ** (gain / 20) * tone(time, SOURCE_V, 1e3, 25),
            "vsrc": source, "vpin": pins + 0.9 * source, "pdpin": np.where(time < 2e-6, 1.2, 0.0)}


def pd_run(gains, out_dc=0.3, out_tau=2e-3):
    """pd case: pd high to PD_FALLS, then gain gains[k] over period k (k to k + 1 ms after pd
    falls); the pins' DC decays from PINS_PD_V to PINS_EQ_V with PINS_TAU, the output's from
    out_dc with out_tau."""
    time = record(stop=PD_FALLS + len(gains) * 1e-3)
    low = time > PD_FALLS - 1e-9    # the sample at PD_FALLS, whatever its rounding
    after = np.where(low, time - PD_FALLS, 0.0)
    period = np.minimum((after / 1e-3 + 1e-6).astype(int), len(gains) - 1)
    source = tone(time, SOURCE_V, 1e3, 0)
    gain = np.where(low, 10 ** (np.array(gains)[period] / 20), 0.0)
    pins = PINS_EQ_V + (PINS_PD_V - PINS_EQ_V) * np.exp(-after / PINS_TAU)
    out = out_dc * np.exp(-after / out_tau) + gain * tone(time, SOURCE_V, 1e3, 25)
    return {"time": time, "vout": out, "vsrc": source, "vpin": pins + 0.9 * source,
            "pdpin": np.where(time > PD_FALLS + 1e-9, 0.0, 1.2)}   # high on the edge's first sample, as linearize writes it


def write(folder, pd, eq=None):
    (folder / "recovery_eq.txt").write_text(wrdata(eq or eq_run()))
    (folder / "recovery_nodc.txt").write_text(wrdata(eq_run(NODC_GAIN_DB, 0.0)))
    (folder / "recovery_pd.txt").write_text(wrdata(pd))


def read(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in recovery.figures(folder))}


def pins_mean(k):
    """Exact mean of the pins' DC over period k."""
    decay = np.exp(-k * 1e-3 / PINS_TAU) - np.exp(-(k + 1) * 1e-3 / PINS_TAU)
    return PINS_EQ_V + (PINS_PD_V - PINS_EQ_V) * PINS_TAU / 1e-3 * decay


def test_gain_and_pins_per_period_and_the_recovery_time(tmp_path):
    gains = [30.0, 45.0, 56.0, 57.7, 58.2, 57.9, 58.0]
    write(tmp_path, pd_run(gains))
    figures = read(tmp_path)
    assert figures["gain_eq_db"] == pytest.approx(EQ_GAIN_DB, abs=0.01)
    assert figures["pins_dc_eq_mv"] == pytest.approx(1e3 * PINS_EQ_V, abs=1e-3)
    assert figures["gain_nodc_db"] == pytest.approx(NODC_GAIN_DB, abs=0.01)
    assert figures["pd_falls_ms"] == pytest.approx(1e3 * PD_FALLS, abs=1e-6)
    assert figures["pins_dc_at_pd_mv"] == pytest.approx(1e3 * PINS_PD_V, abs=1e-3)
    assert figures["periods_after_pd"] == len(gains)
    for k, gain in enumerate(gains):
        assert figures[f"gain_p{k:02d}_db"] == pytest.approx(gain, abs=0.02)
        assert figures[f"pins_dc_p{k:02d}_mv"] == pytest.approx(1e3 * pins_mean(k), rel=2e-3)
    # the output's DC decays from 300 mV with 2 ms: its mean over the first period
    assert figures["out_dc_p00_mv"] == pytest.approx(300 * 2 * (1 - np.exp(-0.5)), rel=2e-3)
    # within 0.5 dB from period 3 on: recovered by the end of period 3, 4 ms after pd falls
    assert figures["recovered"] == 1
    assert figures["recovery_ms"] == pytest.approx(4.0)


def test_a_gain_that_leaves_the_band_again_counts_from_its_return(tmp_path):
    write(tmp_path, pd_run([40.0, 57.8, 58.1, 56.9, 57.7, 58.0]))
    figures = read(tmp_path)
    assert figures["recovery_ms"] == pytest.approx(5.0)


def test_not_recovered_by_the_end_gives_the_last_gain(tmp_path):
    write(tmp_path, pd_run([30.0, 50.0, 57.8, 58.2, 57.3]))
    figures = read(tmp_path)
    assert figures["recovered"] == 0
    assert "recovery_ms" not in figures
    assert figures["gain_last_db"] == pytest.approx(57.3, abs=0.02)
    assert figures["gain_last_off_db"] == pytest.approx(-0.7, abs=0.02)


@pytest.mark.parametrize("gains, first", [([58.0, 58.4, 57.6], 0), ([50.0, 58.0, 58.4], 1),
                                          ([58.0, 58.6], None), ([], None)])
def test_recovered_counts_the_periods_before_the_last_run_in_band(gains, first):
    assert recovery.recovered(gains, 58.0) == first


def _pd_never_falls(run):
    run["pdpin"] = np.full(run["time"].size, 1.2)


def _pd_rises_again(run):
    run["pdpin"] = np.where((run["time"] > 4e-3) & (run["time"] < 4.5e-3), 1.2, run["pdpin"])


def _no_pins(run):
    del run["vpin"]


def _no_source(run):
    run["vsrc"] = 0 * run["time"]


@pytest.mark.parametrize("garble, says", [
    (_pd_never_falls, "pd changes 0 times"),
    (_pd_rises_again, "pd changes 3 times"),
    (_no_pins, "missing column 'vpin'"),
    (_no_source, "no input tone"),
])
def test_garbled_pd_record_fails(tmp_path, garble, says):
    run = pd_run([40.0, 58.0, 58.0])
    garble(run)
    write(tmp_path, run)
    with pytest.raises(WaveformError, match=says):
        recovery.figures(tmp_path)


def test_a_record_that_ends_before_a_whole_period_after_pd_fails(tmp_path):
    run = pd_run([58.0])
    keep = run["time"] <= PD_FALLS + 0.8e-3
    write(tmp_path, {name: column[keep] for name, column in run.items()})
    with pytest.raises(WaveformError, match="no whole period after pd falls"):
        recovery.figures(tmp_path)


def test_a_cut_or_failed_record_fails(tmp_path):
    write(tmp_path, pd_run([40.0, 58.0]))
    text = (tmp_path / "recovery_pd.txt").read_text()
    (tmp_path / "recovery_pd.txt").write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError, match="truncated"):
        recovery.figures(tmp_path)
    run = pd_run([40.0, 58.0])
    run["vout"][3000] = np.nan
    write(tmp_path, run)
    with pytest.raises(WaveformError, match="NaN"):
        recovery.figures(tmp_path)


@pytest.mark.parametrize("case", ["eq", "nodc"])
def test_missing_short_record_names_the_file(tmp_path, case):
    write(tmp_path, pd_run([58.0, 58.0]))
    (tmp_path / f"recovery_{case}.txt").unlink()
    with pytest.raises(WaveformError, match=f"recovery_{case}.txt"):
        recovery.figures(tmp_path)
