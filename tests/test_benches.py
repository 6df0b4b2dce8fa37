import numpy as np
import pytest

from gemline import WaveformError, benches
from make_cases import record, tone, wrdata

# KNOWN CHANNEL WAVEFORMS
SOURCE_V = 100e-6


def write(path, columns):
    path.write_text(wrdata(columns))
    # the deck's own log, as `rusage all` ends it
    (path.parent / "run.log").write_text("Accepted timepoints = 12000\nTotal analysis time (seconds) = 95.5\n")


def tone_run(gain_db, vdc_out=0.0, harmonic=0.0, amplitude=SOURCE_V, stop=1.4e-3):
    time = record(stop=stop)
    source = tone(time, amplitude, 1e3, 0)
    out = vdc_out + tone(time, amplitude * 10 ** (gain_db / 20), 1e3, 30) + tone(time, harmonic, 3e3, 0)
    return {"time": time, "vout": out, "vsrc": source, "vpin": 0.9 * source + 1e-3}


def probe_run(r_in, stop=0.32e-3):
    """Probe case: 5 mV held across the pins; the chopped input draws 5 mV / r_in with a ripple
    at the chopper rate; the record holds the integrated charge."""
    time = record(stop=stop, step=0.2e-6)
    current = benches.PROBE_V / r_in + benches.PROBE_V / benches.ELECTRODE_LEAK
    omega = 2 * np.pi / benches.CHOP_PERIOD
    charge = current * time + 0.4 * current * np.sin(omega * time) / omega
    return {"time": time, "vout": 0 * time, "vsrc": 0 * time, "vpin": 0 * time + 5e-3, "qprobe": charge}


def test_input_resistance_from_the_probe(tmp_path):
    for r_in in (0.9e6, 1.2e6):
        write(tmp_path / "tone_rin.txt", probe_run(r_in))
        assert benches.input_resistance(tmp_path) == pytest.approx(r_in, rel=1e-3)


def test_input_resistance_refuses_a_short_probe(tmp_path):
    write(tmp_path / "tone_rin.txt", probe_run(1e6, stop=0.21e-3))
    with pytest.raises(WaveformError):
        benches.input_resistance(tmp_path)


def test_tone_gains_shift_and_thd(tmp_path):
    write(tmp_path / "tone_rin.txt", probe_run(1e6))
    write(tmp_path / "tone_hi.txt", tone_run(60.2))
    write(tmp_path / "tone_dc.txt", tone_run(59.9, vdc_out=0.05))
    write(tmp_path / "tone_lo.txt", tone_run(40.1, harmonic=2e-3 * 100 * 0.01, amplitude=2e-3))
    figures = dict(line.split(" = ") for line in benches.tone(tmp_path))
    assert float(figures["gain_hi_db"]) == pytest.approx(60.2, abs=0.01)
    assert float(figures["gain_lo_db"]) == pytest.approx(40.1, abs=0.01)
    assert float(figures["dc_shift_db"]) == pytest.approx(0.3, abs=0.01)
    # third harmonic at 1% of the fundamental
    assert float(figures["thd_lo_db"]) == pytest.approx(-40.0 - 20 * np.log10(10 ** (40.1 / 20) / 100), abs=0.1)


def test_tone_shift_is_a_magnitude_in_both_orders(tmp_path):
    write(tmp_path / "tone_rin.txt", probe_run(1e6))
    write(tmp_path / "tone_lo.txt", tone_run(40.0, amplitude=2e-3))
    for hi, dc in ((60.0, 59.6), (59.6, 60.0)):
        write(tmp_path / "tone_hi.txt", tone_run(hi))
        write(tmp_path / "tone_dc.txt", tone_run(dc))
        figures = dict(line.split(" = ") for line in benches.tone(tmp_path))
        assert float(figures["dc_shift_db"]) == pytest.approx(0.4, abs=0.01)


def test_tone_on_a_drift_as_large_as_the_tone(tmp_path):
    """The dc case's output drifts by its own tone amplitude over one period; both baselines
    must still give the gain, and their spread is printed."""
    write(tmp_path / "tone_rin.txt", probe_run(1e6))
    write(tmp_path / "tone_lo.txt", tone_run(40.0, amplitude=2e-3))
    write(tmp_path / "tone_hi.txt", tone_run(60.0))
    run = tone_run(59.5)
    swing = SOURCE_V * 10 ** (59.5 / 20)
    run["vout"] = run["vout"] + swing * np.exp(-run["time"] / 1e-3) + swing * 1e3 * run["time"]
    write(tmp_path / "tone_dc.txt", run)
    figures = dict(line.split(" = ") for line in benches.tone(tmp_path))
    assert float(figures["gain_dc_db"]) == pytest.approx(59.5, abs=0.02)
    assert float(figures["dc_shift_db"]) == pytest.approx(0.5, abs=0.02)
    assert float(figures["dc_fit_spread_db"]) > 0.0


def modes_run(gain_hi, gain_lo, power_hi, power_lo):
    time = record(stop=2.4e-3)
    source = tone(time, SOURCE_V, 1e3, 0)
    high = time < 1.3e-3
    gain = np.where(high, 10 ** (gain_hi / 20), 10 ** (gain_lo / 20))
    return {"time": time, "vout": gain * source, "vsrc": source, "psup": np.where(high, power_hi, power_lo)}


@pytest.mark.parametrize("gains, error", [((60.4, 39.9), 0.4), ((59.95, 40.7), 0.7)])
def test_modes_worst_error_of_either_segment(tmp_path, gains, error):
    write(tmp_path / "modes.txt", modes_run(*gains, 240e-6, 238e-6))
    figures = dict(line.split(" = ") for line in benches.modes(tmp_path))
    assert float(figures["gain_err_db"]) == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("powers, larger", [((240e-6, 230e-6), 240.0), ((230e-6, 250e-6), 250.0)])
def test_modes_larger_power_in_both_orders(tmp_path, powers, larger):
    write(tmp_path / "modes.txt", modes_run(60.0, 40.0, *powers))
    figures = dict(line.split(" = ") for line in benches.modes(tmp_path))
    assert float(figures["power_uw"]) == pytest.approx(larger, rel=1e-3)


def test_psr_divides_the_supply_tone_by_the_gain(tmp_path):
    time = record()
    source = tone(time, SOURCE_V, 1e3, 0)
    out = 1000 * source + tone(time, 4e-3, 2e3, 45)
    write(tmp_path / "psr.txt", {"time": time, "vout": out, "vsrc": source})
    figures = dict(line.split(" = ") for line in benches.psr(tmp_path))
    assert float(figures["supply_in_uvpk"]) == pytest.approx(4.0, rel=0.01)


def startup_run(settle_us, start, stop=120e-6, ramp=0.0, ready_v=1.05, cm1=0.02, in2=-1e-3, step=0.1e-6):
    """Bias currents settling with settle_us to 10%, a supply ramping over ramp from 1 us, rdy rising
    once a ramp passes ready_v or 2 us after a pd release, and fixed end levels."""
    time = record(stop=stop, step=step)
    current = 5e-6 * (1 - np.exp(-np.clip(time - start, 0, None) / (settle_us * 1e-6 / np.log(10))))
    supply = np.clip((time - 1e-6) / ramp, 0, 1) * 1.2 if ramp else np.full(time.size, 1.2)
    ready = np.where(supply >= ready_v if ramp else time > start + 2e-6, supply, 0.0)
    running = np.where(time > start + 30e-6, 1.2, 0.0)
    flat = np.zeros(time.size)
    return {"time": time, "i1": current, "i2": 0.4 * current, "vrdy": ready, "vrun": running,
            "vs1": 1.2 - running, "vs2": 1.2 - running, "vsupply": supply, "cm1": flat + cm1,
            "cm2": flat - 0.03, "in1p": flat + 2e-3, "in1n": flat - 2e-3, "in2p": flat + in2, "in2n": flat}


def write_startup(folder, ready=(1.05, 1.04), cm1=0.02):
    write(folder / "startup_pd.txt", startup_run(4.0, 2e-6, cm1=cm1))
    write(folder / "startup_ramp10u.txt", startup_run(9.0, 11e-6, ramp=10e-6, ready_v=ready[0], cm1=cm1, step=0.01e-6))
    write(folder / "startup_ramp1m.txt", startup_run(3.0, 1001e-6, stop=1.1e-3, ramp=1e-3, ready_v=ready[1], cm1=cm1))


def test_startup_latest_time_to_ten_percent(tmp_path):
    write_startup(tmp_path)
    figures = dict(line.split(" = ") for line in benches.startup(tmp_path))
    assert float(figures["t_up_us"]) == pytest.approx(9.0, abs=0.2)
    assert float(figures["run_after_rdy_pd_us"]) == pytest.approx(28.0, abs=0.2)


def test_startup_supply_at_rdy_is_the_lower_in_both_orders(tmp_path):
    for ready in ((1.05, 1.02), (1.02, 1.05)):
        write_startup(tmp_path, ready=ready)
        figures = dict(line.split(" = ") for line in benches.startup(tmp_path))
        assert float(figures["rdy_vdd_v"]) == pytest.approx(1.02, abs=2e-3)
        assert float(figures["rdy_vdd_ramp1m_v"]) == pytest.approx(ready[1], abs=2e-3)


def test_startup_supply_at_rdy_catches_an_early_rdy(tmp_path):
    """rdy high at 0.65 V of supply on the slow ramp: the figure is that supply, not the final one."""
    write_startup(tmp_path, ready=(1.05, 0.65))
    run = startup_run(3.0, 1001e-6, stop=1.1e-3, ramp=1e-3)
    run["vrdy"] = np.where(run["vsupply"] >= 0.65, run["vsupply"], 0.0)
    write(tmp_path / "startup_ramp1m.txt", run)
    figures = dict(line.split(" = ") for line in benches.startup(tmp_path))
    assert float(figures["rdy_vdd_v"]) == pytest.approx(0.65, abs=2e-3)


def test_startup_end_levels_in_millivolts_with_their_signs(tmp_path):
    write_startup(tmp_path, cm1=-0.045)
    figures = dict(line.split(" = ") for line in benches.startup(tmp_path))
    for run in ("pd", "ramp10u", "ramp1m"):
        assert float(figures[f"cm1_{run}_mv"]) == pytest.approx(-45.0, abs=1e-6)
        assert float(figures[f"cm2_{run}_mv"]) == pytest.approx(-30.0, abs=1e-6)
        assert float(figures[f"in1p_{run}_mv"]) == pytest.approx(2.0, abs=1e-6)
        assert float(figures[f"in1n_{run}_mv"]) == pytest.approx(-2.0, abs=1e-6)
        assert float(figures[f"in2p_{run}_mv"]) == pytest.approx(-1.0, abs=1e-6)


def _no_rdy(run):
    run["vrdy"] = np.zeros(run["time"].size)


def _no_level_column(run):
    del run["in2n"]


def _no_current(run):
    run["i1"] = np.zeros(run["time"].size)


@pytest.mark.parametrize("case, garble, says", [
    ("ramp1m", _no_rdy, "vrdy never reaches"),
    ("pd", _no_level_column, "in2n"),
    ("pd", _no_current, "no bias current"),
])
def test_startup_garbled_record_fails(tmp_path, case, garble, says):
    write_startup(tmp_path)
    run = startup_run(3.0, 1001e-6, stop=1.1e-3, ramp=1e-3) if case == "ramp1m" else startup_run(4.0, 2e-6)
    garble(run)
    write(tmp_path / f"startup_{case}.txt", run)
    with pytest.raises(WaveformError, match=says):
        benches.startup(tmp_path)


def test_missing_waveform_names_the_file(tmp_path):
    with pytest.raises(WaveformError, match="tone_hi.txt"):
        benches.tone(tmp_path)


def test_run_facts_come_from_the_log(tmp_path):
    write(tmp_path / "modes.txt", modes_run(60.0, 40.0, 240e-6, 230e-6))
    figures = dict(line.split(" = ") for line in benches.modes(tmp_path))
    assert float(figures["accepted_points"]) == 12000
    assert float(figures["analysis_s"]) == pytest.approx(95.5)


def test_run_log_without_rusage_fails(tmp_path):
    write(tmp_path / "psr.txt", {"time": record(), "vout": tone(record(), 0.1, 1e3, 0), "vsrc": tone(record(), SOURCE_V, 1e3, 0)})
    (tmp_path / "run.log").write_text("No. of Data Rows : 6001\n")
    with pytest.raises(WaveformError, match="rusage"):
        benches.psr(tmp_path)
