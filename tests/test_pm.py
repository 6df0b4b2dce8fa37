import math

import numpy as np
import pytest

from gemline import ngspice, pm
from gemline.waveform import read_ac

FREQUENCY = np.logspace(0, 10, 201)
SIGNAL_NAMES = pm.SIGNALS


def two_pole(gain, first_hz, second_hz):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def two_pole_margin(gain, first_hz, second_hz):
    """Exact phase margin of two_pole and its 0 dB frequency, from |T(fc)|^2 = 1 as a quadratic in fc^2."""
    a, b, c = 1 / (first_hz * second_hz) ** 2, 1 / first_hz ** 2 + 1 / second_hz ** 2, 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / first_hz) + math.atan(fc / second_hz)), fc


# MIDDLEBROOK
def differential_runs(forward, ratio):
    """Voltage and current injection runs of an OTA (gain forward, output impedance ratio x a load
    of 1 Ohm, feedback factor 1) broken at its output."""
    ones = np.ones_like(forward)
    voltage = {"vo": ones, "vx": -(forward + ratio), "vg": -ones, "ia": ones, "ii": -ones}
    current = {"vo": ones, "vx": ones, "vg": -ones, "ia": -(forward + 1) / ratio, "ii": -ones}
    return voltage, current


def test_middlebrook_gives_the_loaded_loop_gain():
    forward = two_pole(1e4, 10, 1e6)
    ratio = 0.3 + 0.2j * FREQUENCY / 1e6
    loop = pm.differential_loop(*differential_runs(forward, ratio))
    assert np.allclose(loop, forward / (1 + ratio), rtol=1e-9)


def test_a_second_excitation_swamps_the_injection_into_minus_one():
    # what a second injection in the same run did: a response far larger than the 1 V injection,
    # common to both sides of the break, takes Tv to -1 and so T to -1 at any frequency
    forward = two_pole(1e4, 10, 1e6)
    voltage, current = differential_runs(forward, 0.1 * np.ones_like(forward))
    swamped = dict(voltage, vx=voltage["vx"] + 1e12, vo=voltage["vo"] + 1e12)
    assert np.allclose(pm.differential_loop(swamped, current), -1, atol=1e-3)


def test_a_zero_at_the_break_has_no_loop_gain():
    forward = two_pole(1e4, 10, 1e6)
    voltage, current = differential_runs(forward, 0.1 * np.ones_like(forward))
    with pytest.raises(pm.LoopError, match="not finite"):
        pm.differential_loop(dict(voltage, vo=0 * voltage["vo"]), current)


# COMMON MODE, BROKEN AT THE DRAINS ON THE OUTPUT NODES
def common_mode_runs(forward, ratio):
    """Middlebrook's in-phase runs at a common-mode break whose drivers' side has gain forward and
    output impedance ratio x the rest of the node (1 Ohm of common mode); 1 V on each side in the
    voltage run, 0.5 A into each in the current run. Mean voltages xc, oc and summed currents ac,
    ic: the drivers' side drives e = -forward oc behind ratio Ohm into x."""
    ones = np.ones_like(forward)
    # voltage run: oc = xc + 1; the current ac = (e - xc)/ratio flows on into the load, oc = -ic
    xc = -(forward + ratio) / (1 + ratio + forward) * ones
    oc = xc + 1
    voltage = {"xc": xc, "oc": oc, "ac": oc, "ic": -oc}
    # current run: one node v, 1 A in; ac = (e - v)/ratio, ic = -v (the load's current, returned)
    node = ratio / (1 + ratio + forward)
    current = {"xc": node, "oc": node, "ac": -(forward + 1) * node / ratio, "ic": -node}
    return voltage, current


def test_common_mode_loop_gives_the_loaded_loop_gain():
    forward = two_pole(300, 1e3, 5e6)
    ratio = 0.05 + 0.3j * FREQUENCY / 1e6
    loop = pm.common_mode_loop(*common_mode_runs(forward, ratio))
    assert np.allclose(loop, forward / (1 + ratio), rtol=1e-9)


def test_common_mode_loop_reads_the_common_mode_signals_alone():
    # the differential signals of the same runs do not enter the common-mode loop
    forward = two_pole(300, 1e3, 5e6)
    voltage, current = common_mode_runs(forward, 0.05 * np.ones_like(forward))
    junk = {"vx": 7.0, "vo": -3.0, "ia": 2.0, "ii": 5.0}
    assert np.allclose(pm.common_mode_loop(dict(voltage, **junk), dict(current, **junk)),
                       pm.common_mode_loop(voltage, current), rtol=1e-12)


def test_common_mode_loop_of_a_garbled_run_fails():
    forward = two_pole(300, 1e3, 5e6)
    voltage, current = common_mode_runs(forward, 0.05 * np.ones_like(forward))
    with pytest.raises(pm.LoopError, match="not finite"):
        pm.common_mode_loop(dict(voltage, oc=0 * voltage["oc"]), current)
    with pytest.raises(pm.LoopError, match="not finite"):
        pm.common_mode_loop(voltage, dict(current, ic=np.full(FREQUENCY.size, np.nan)))
    with pytest.raises(pm.LoopError, match="not finite"):
        pm.common_mode_loop(dict(voltage, xc=voltage["oc"]), dict(current, ac=-current["ic"]))


def test_common_mode_loop_positive_at_low_frequency_has_no_margin():
    loop = pm.common_mode_loop(*common_mode_runs(-two_pole(300, 1e3, 5e6), 0.05 * np.ones(FREQUENCY.size)))
    with pytest.raises(pm.LoopError, match="positive feedback"):
        pm.margin(FREQUENCY, loop)


# MARGINS
def test_margin_of_a_two_pole_loop():
    loop = two_pole(1e3, 10, 1e5)
    degrees, fc, crossings, t0_db = pm.margin(FREQUENCY, loop)
    exact, exact_fc = two_pole_margin(1e3, 10, 1e5)
    assert degrees == pytest.approx(exact, abs=0.5)
    assert fc == pytest.approx(exact_fc, rel=0.02)
    assert crossings == 1
    assert t0_db == pytest.approx(60, abs=0.1)


def test_margin_is_the_worse_of_two_falls_through_0_db():
    # one pole to 0 dB at 100 kHz, then a resonance at 10 MHz that takes |T| back over 1
    s = 1j * FREQUENCY
    loop = 1e3 / (1 + s / 1e2) * (1 + 0.5 * s / 1e7 + (s / 1e7) ** 2) / (1 + 1e-3 * s / 1e7 + (s / 1e7) ** 2)
    degrees, fc, crossings, _ = pm.margin(FREQUENCY, loop)
    first = pm.margin(FREQUENCY[FREQUENCY < 1e6], loop[FREQUENCY < 1e6])[0]
    assert crossings == 3
    assert fc == pytest.approx(1e5, rel=0.02)
    assert first == pytest.approx(90, abs=1)
    assert degrees < first - 10


def test_margin_is_the_distance_to_the_nearer_of_plus_and_minus_180():
    # a loop that leads by 20 deg where it falls through 0 dB is 160 deg from -1, not 200
    falling = 10 / (1 + 1j * FREQUENCY / 100)
    leading = np.abs(falling) * np.exp(1j * math.radians(20))
    assert pm.margin(FREQUENCY, leading)[0] == pytest.approx(160, abs=0.01)
    # and one that lags by 200 deg there has a margin of -20 deg
    s = 1j * FREQUENCY
    lagging = 1e3 / ((1 + s / 10) * (1 + s / 1e3) * (1 + s / 2e3))
    assert pm.margin(FREQUENCY, lagging)[0] < 0


def test_positive_feedback_at_low_frequency_has_no_margin():
    with pytest.raises(pm.LoopError, match="positive feedback"):
        pm.margin(FREQUENCY, -two_pole(1e3, 10, 1e5))


def test_loop_that_never_falls_through_one_has_no_margin():
    with pytest.raises(pm.LoopError, match="never falls"):
        pm.margin(FREQUENCY, two_pole(0.5, 10, 1e5))


def test_bandwidth_of_a_one_pole_gain():
    a0, gbw, unity = pm.bandwidth(FREQUENCY, two_pole(1e4, 100, 1e12))
    assert a0 == pytest.approx(80, abs=0.01)
    assert gbw == pytest.approx(1e6, rel=0.02)
    assert unity == pytest.approx(1e6, rel=0.02)


# FILES
def write_run(path, stage_signals):
    names = [f"{name}{stage}_{part}" for stage in (1, 2) for name in SIGNAL_NAMES for part in ("re", "im")]
    columns = [FREQUENCY]
    for stage in (1, 2):
        for name in SIGNAL_NAMES:
            value = np.broadcast_to(stage_signals[stage][name], FREQUENCY.shape)
            columns += [value.real, value.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(["frequency"] + names), comments="")


CM_GAIN = {1: 300, 2: 100}   # common-mode loops of the bench's files: two poles, 1 kHz and 5 MHz


def write_bench(folder, ota1_gain, cm_sign=1, settle_cm1=None):
    """The deck's files of every configuration for loops of known margins; ota1_gain maps the
    configuration to OTA1's gain (stage 1 runs normally in the normal and stage1 ones). Each run
    carries its own injection alone. cm_sign = -1 makes stage 2's common-mode loop positive
    feedback; settle_cm1 is OTA1's common-mode gain in the settle configuration."""
    ones = np.ones(FREQUENCY.size, complex)
    for mode, band in pm.CONFIGURATIONS:
        dm = {1: differential_runs(two_pole(ota1_gain[mode], 10, 1e6), 0.1 * ones),
              2: differential_runs(two_pole(1e3, 10, 2e6), 0.1 * ones)}
        cm1 = CM_GAIN[1] if mode != "settle" or settle_cm1 is None else settle_cm1
        cm = {1: common_mode_runs(two_pole(cm1, 1e3, 5e6), 0.05 * ones),
              2: common_mode_runs(cm_sign * two_pole(CM_GAIN[2], 1e3, 5e6), 0.05 * ones)}
        for number in range(1, len(pm.KINDS) * 2 + 1):
            signals = {}
            for stage in (1, 2):
                kind = pm.KINDS[(number - 1) % len(pm.KINDS)]
                run = {"dmv": dm[stage][0], "dmi": dm[stage][1], "cmv": cm[stage][0], "cmi": cm[stage][1]}[kind]
                signals[stage] = {name: run.get(name, ones) for name in SIGNAL_NAMES}
                for own, (name, amplitude) in pm.INJECTION.items():
                    signals[stage][name] = (amplitude if pm.RUNS[stage][own] == number else 0) * ones
            write_run(folder / f"pm_{mode}_{band}_{number}.txt", signals)


def cm_margin(gain):
    return two_pole_margin(gain / 1.05, 1e3, 5e6)[0]


@pytest.mark.parametrize("gains", [{"normal": 1e4, "stage1": 1e4, "settle": 1e2},
                                   {"normal": 1e2, "stage1": 1e2, "settle": 1e4}])
def test_ota1_row_is_the_worse_mode_in_both_orders(tmp_path, gains):
    write_bench(tmp_path, gains)
    lines, unstable = pm.figures(tmp_path)
    found = dict(line.split(" = ") for line in lines)
    worse = min(two_pole_margin(gain / 1.1, 10, 1e6)[0] for gain in gains.values())
    assert float(found["ota1_deg"]) == pytest.approx(worse, abs=0.5)
    assert not unstable
    assert {"ota1_deg", "ota2_hi_deg", "ota2_lo_deg", "cm1_deg", "cm2_deg", "ota1_a0_db", "ota1_gbw_mhz"} <= set(found)
    assert float(found["cm1_deg"]) == pytest.approx(cm_margin(CM_GAIN[1]), abs=0.5)
    assert float(found["cm2_deg"]) == pytest.approx(cm_margin(CM_GAIN[2]), abs=0.5)
    assert float(found["cm2_hi_normal_deg"]) == pytest.approx(cm_margin(CM_GAIN[2]), abs=0.5)


def test_cm1_row_is_the_worse_mode(tmp_path):
    # OTA1's common-mode loop with a lower gain in settle mode (a larger margin) and a higher one
    for settle, row in ((30, CM_GAIN[1]), (3000, 3000)):
        write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3}, settle_cm1=settle)
        found = dict(line.split(" = ") for line in pm.figures(tmp_path)[0])
        assert float(found["cm1_hi_settle_deg"]) == pytest.approx(cm_margin(settle), abs=0.5)
        assert float(found["cm1_deg"]) == pytest.approx(cm_margin(row), abs=0.5)


def test_positive_common_mode_loop_leaves_its_row_without_a_figure(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3}, cm_sign=-1)
    lines, unstable = pm.figures(tmp_path)
    found = dict(line.split(" = ") for line in lines)
    assert "cm2_deg" not in found
    assert {"cm1_deg", "ota2_hi_deg", "ota2_lo_deg"} <= set(found)
    assert any("cm2_hi_normal: positive feedback" in text for text in unstable)


def test_garbled_common_mode_run_leaves_its_row_without_a_figure(tmp_path):
    # a common-mode voltage run that read zero at the load side
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / f"pm_settle_lo_{pm.RUNS[1]['cmv']}.txt"
    frequency, signals = read_ac(path, pm.LoopError)
    stages = {stage: {name: signals[f"{name}{stage}"] for name in SIGNAL_NAMES} for stage in (1, 2)}
    stages[1]["oc"] = 0 * stages[1]["oc"]
    write_run(path, stages)
    lines, unstable = pm.figures(tmp_path)
    found = dict(line.split(" = ") for line in lines)
    assert "cm1_deg" not in found and "ota1_deg" in found
    assert any(text.startswith("cm1_lo_settle: ") and "not finite" in text for text in unstable)


def read_stages(path):
    frequency, signals = read_ac(path, pm.LoopError)
    return {stage: {name: signals[f"{name}{stage}"] for name in SIGNAL_NAMES} for stage in (1, 2)}


@pytest.mark.parametrize("kind,stage,change,message", [
    # the common-mode voltage run driven on one side only: half its common mode, and a differential one
    ("cmv", 2, {"cv": 0.5, "dv": 1.0}, "another injection is not zero: dv2"),
    ("cmv", 1, {"cv": 0.5}, "its own injection is off: cv1"),
    # the common-mode current run with one side's source in antiphase
    ("cmi", 1, {"cj": 0.0, "dj": 1.0}, "another injection is not zero: dj1"),
    # the common-mode current run with no injection at all
    ("cmi", 2, {"cj": 0.0}, "its own injection is off: cj2")])
def test_common_mode_run_without_its_own_injection_fails(tmp_path, kind, stage, change, message):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / f"pm_stage1_lo_{pm.RUNS[stage][kind]}.txt"
    stages = read_stages(path)
    for signal, value in change.items():
        stages[stage][signal] = np.full(FREQUENCY.size, value, complex)
    write_run(path, stages)
    with pytest.raises(pm.LoopError, match=message):
        pm.figures(tmp_path)


def test_common_mode_injection_in_a_differential_run_fails(tmp_path):
    # stage 1's differential current run with a common-mode current as well
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / f"pm_normal_hi_{pm.RUNS[1]['dmi']}.txt"
    stages = read_stages(path)
    stages[1]["cj"] = np.full(FREQUENCY.size, 1e-3, complex)
    write_run(path, stages)
    with pytest.raises(pm.LoopError, match="another injection is not zero: cj1"):
        pm.figures(tmp_path)


def test_run_without_a_common_mode_signal_fails(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / "pm_settle_hi_3.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if not name.startswith("xc2_")]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(pm.LoopError, match="missing xc2"):
        pm.figures(tmp_path)


def test_second_injection_in_a_run_fails(tmp_path):
    # stage 2's voltage run with OTA1's common-mode voltage injection as well
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / f"pm_stage1_hi_{pm.RUNS[2]['dmv']}.txt"
    stages = read_stages(path)
    stages[1]["cv"] = np.ones(FREQUENCY.size, complex)
    write_run(path, stages)
    with pytest.raises(pm.LoopError, match="another injection is not zero: cv1"):
        pm.figures(tmp_path)


def test_run_without_its_own_injection_fails(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / f"pm_settle_lo_{pm.RUNS[1]['dmv']}.txt"
    stages = read_stages(path)
    stages[1]["dv"] = 0.5 * stages[1]["dv"]
    write_run(path, stages)
    with pytest.raises(pm.LoopError, match="its own injection is off: dv1"):
        pm.figures(tmp_path)


def test_stage1_normal_loop_comes_from_the_stage1_configuration(tmp_path):
    # a low-gain OTA1 in the fully normal configuration only moves the check figure
    write_bench(tmp_path, {"normal": 1e2, "stage1": 1e4, "settle": 1e4})
    found = dict(line.split(" = ") for line in pm.figures(tmp_path)[0])
    assert float(found["ota1_hi_normal_deg"]) == pytest.approx(two_pole_margin(1e4 / 1.1, 10, 1e6)[0], abs=0.5)
    assert float(found["ota1_hi_normal_check_deg"]) == pytest.approx(two_pole_margin(1e2 / 1.1, 10, 1e6)[0], abs=0.5)


def test_failed_configuration_leaves_its_rows_without_figures(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    for path in tmp_path.glob("pm_normal_lo_*.txt"):
        path.unlink()
    found = dict(line.split(" = ") for line in pm.figures(tmp_path, failed={("normal", "lo")})[0])
    assert {"ota1_deg", "cm1_deg", "ota2_hi_deg"} <= set(found)
    assert not {"ota2_lo_deg", "cm2_deg", "ota1_lo_normal_check_deg"} & set(found)


def test_missing_run_names_the_file(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    (tmp_path / "pm_settle_lo_8.txt").unlink()
    with pytest.raises(pm.LoopError, match="pm_settle_lo_8.txt"):
        pm.figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / "pm_normal_hi_1.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pm.LoopError, match="not a number"):
        pm.figures(tmp_path)
    path.write_text("\n".join(lines[:1] + [line.rsplit(" ", 1)[0] for line in lines[1:3]]) + "\n")
    with pytest.raises(pm.LoopError):
        pm.figures(tmp_path)


# OPERATING POINT OF A CONFIGURATION
def test_operating_point_reads_the_last_printed_values():
    text = "".join(f"{name} = 1.0e+00\n" for name in pm.OPERATING) + "op_in1_mv = -6.5e-01\n"
    values = pm.operating_point(text)
    assert values["op_in1_mv"] == pytest.approx(-0.65)
    assert values["drift_in2_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["drift_in1_mv", "drift_in2_mv"])
def test_operating_point_far_from_the_transient_fails(name):
    text = "".join(f"{key} = 1.0e+00\n" for key in pm.OPERATING) + f"{name} = {-1.5 * ngspice.DRIFT_MV:g}\n"
    with pytest.raises(pm.LoopError, match=name):
        pm.operating_point(text)
    assert pm.operating_point(text + f"{name} = {-0.5 * ngspice.DRIFT_MV:g}\n")[name] == pytest.approx(-0.5 * ngspice.DRIFT_MV)


def test_drains_moved_on_every_output():
    text = "drains_moved_a1p = 4\ndrains_moved_a1n = 4\ndrains_moved_a2p = 4\ndrains_moved_a2n = 4\n"
    assert pm.drains_moved(text) == {f"drains_moved_{pin}": 4 for pin in pm.OUTPUTS}
    # a missing count, a short one, one side unlike the other, and a garbled count all fail
    with pytest.raises(pm.LoopError, match="drains_moved_a2n"):
        pm.drains_moved(text.replace("drains_moved_a2n = 4\n", ""))
    with pytest.raises(pm.LoopError, match="moved 2 drains off a2p, fewer than 3"):
        pm.drains_moved(text.replace("a2n = 4", "a2n = 2").replace("a2p = 4", "a2p = 2"))
    with pytest.raises(pm.LoopError, match="off a2p and 3 off a2n"):
        pm.drains_moved(text.replace("a2n = 4", "a2n = 3"))
    with pytest.raises(pm.LoopError, match="drains_moved_a1p"):
        pm.drains_moved(text.replace("a1p = 4", "a1p = four"))


def test_operating_point_missing_or_garbled_fails():
    text = "".join(f"{name} = 1.0e+00\n" for name in pm.OPERATING if name != "op_cm2_mv")
    with pytest.raises(pm.LoopError, match="op_cm2_mv"):
        pm.operating_point(text)
    with pytest.raises(pm.LoopError, match="op_cm2_mv"):
        pm.operating_point(text + "op_cm2_mv = nan\n")
