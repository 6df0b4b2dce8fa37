import math

import numpy as np
import pytest

from gemline import pm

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


# CMFB BROKEN AT THE OUTPUT PMOS GATES
def cmfb_runs(forward, ratio):
    """Voltage and current injection runs at vcp for a loop of gain forward, with the driving side's
    impedance ratio times the gates' impedance; the current run injects 1 A."""
    ones = np.ones_like(forward)
    voltage = {"po": ones, "px": -(forward + ratio)}
    current = {"pj": ones, "pi": -1 / (1 + (forward + 1) / ratio)}
    return voltage, current


def test_cmfb_loop_gives_the_loaded_loop_gain():
    forward = two_pole(30, 1e3, 5e6)
    ratio = 1e-3 + 0.01j * FREQUENCY / 1e6
    loop = pm.cmfb_loop(*cmfb_runs(forward, ratio))
    assert np.allclose(loop, forward / (1 + ratio), rtol=1e-9)


# COMMON MODE
def common_mode_runs(gain, impedance, sense, gate):
    """Closed-loop solutions of o = G s + Z ix, ix = Ys (s - o) + j, i = Ys (s - o) + Yg s."""
    runs = []
    for current_in_sense, current_in_outputs in ((pm.INJECTION["cms"][1], 0.0), (0.0, pm.INJECTION["cmo"][1])):
        node_s, node_o = [], []
        for g, z, ys, yg in zip(gain, impedance, sense, gate):
            matrix = np.array([[ys + yg, -ys], [-g - z * ys, 1 + z * ys]])
            s, o = np.linalg.solve(matrix, [current_in_sense, z * current_in_outputs])
            node_s.append(s)
            node_o.append(o)
        runs.append({"sc": np.array(node_s), "oc": np.array(node_o),
                     "sj": np.full(FREQUENCY.size, current_in_sense), "cj": np.full(FREQUENCY.size, current_in_outputs)})
    return runs


def test_common_mode_loop_broken_at_the_gate():
    gain = -two_pole(300, 1e3, 5e6)
    impedance = 1 / (1e-6 + 2j * math.pi * FREQUENCY * 2e-12)
    sense = 1 / 50e6 + 2j * math.pi * FREQUENCY * 0.4e-12
    gate = 2j * math.pi * FREQUENCY * 20e-15
    loop = pm.common_mode_loop(*common_mode_runs(gain, impedance, sense, gate))
    # the broken loop solved directly: gate driven with 1 V, sense node loaded by the gate alone
    expected = []
    for g, z, ys, yg in zip(gain, impedance, sense, gate):
        o = g / (1 + z * ys * yg / (ys + yg))
        expected.append(-o * ys / (ys + yg))
    assert np.allclose(loop, expected, rtol=1e-6)
    assert abs(loop[0]) > 100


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


CMFB_GAIN = 30     # vcp-break loop of the bench's files: two poles, 1 kHz and 5 MHz


def write_bench(folder, ota1_gain, sense_sign=1, share=0.0):
    """The deck's files of every configuration for loops of known margins; ota1_gain maps the
    configuration to OTA1's gain (stage 1 runs normally in the normal and stage1 ones). Each run
    carries its own injection alone. sense_sign = -1 makes the sense-node loops positive feedback,
    share is the reference node's share of the output common mode in the cmo runs."""
    forward = {"ota2": two_pole(1e3, 10, 2e6)}
    cm = common_mode_runs(-sense_sign * two_pole(300, 1e3, 5e6), 1 / (1e-6 + 2j * math.pi * FREQUENCY * 2e-12),
                          1 / 50e6 + 2j * math.pi * FREQUENCY * 0.4e-12, 2j * math.pi * FREQUENCY * 20e-15)
    cm[1]["rf"] = share * cm[1]["oc"]
    cmfb = cmfb_runs(two_pole(CMFB_GAIN, 1e3, 5e6), 1e-3 * np.ones(FREQUENCY.size))
    ones = np.ones(FREQUENCY.size, complex)
    for mode, band in pm.CONFIGURATIONS:
        dm = {1: differential_runs(two_pole(ota1_gain[mode], 10, 1e6), 0.1 * ones),
              2: differential_runs(forward["ota2"], 0.1 * ones)}
        for number in range(1, 13):
            signals = {}
            for stage in (1, 2):
                kind = pm.KINDS[(number - 1) % len(pm.KINDS)]
                run = {"dmv": dm[stage][0], "dmi": dm[stage][1], "cms": cm[0], "cmo": cm[1],
                       "cpv": cmfb[0], "cpi": cmfb[1]}[kind]
                signals[stage] = {name: run.get(name, ones) for name in SIGNAL_NAMES}
                for own, (name, amplitude) in pm.INJECTION.items():
                    signals[stage][name] = (amplitude if pm.RUNS[stage][own] == number else 0) * ones
            write_run(folder / f"pm_{mode}_{band}_{number}.txt", signals)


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
    # the cm rows are the worse of the vcp break and the sense-node break
    sense = pm.margin(FREQUENCY, pm.common_mode_loop(*common_mode_runs(
        -two_pole(300, 1e3, 5e6), 1 / (1e-6 + 2j * math.pi * FREQUENCY * 2e-12),
        1 / 50e6 + 2j * math.pi * FREQUENCY * 0.4e-12, 2j * math.pi * FREQUENCY * 20e-15)))[0]
    vcp = two_pole_margin(CMFB_GAIN / (1 + 1e-3), 1e3, 5e6)[0]
    assert float(found["cm1_deg"]) == pytest.approx(min(sense, vcp), abs=0.5)
    assert float(found["cm2_hi_normal_deg"]) == pytest.approx(vcp, abs=0.5)


def test_sense_node_break_counts_unless_the_reference_follows_the_outputs(tmp_path):
    # a positive sense-node loop fails the cm rows while the reference stays put...
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3}, sense_sign=-1)
    lines, unstable = pm.figures(tmp_path)
    found = dict(line.split(" = ") for line in lines)
    assert not {"cm1_deg", "cm2_deg"} & set(found)
    assert any("cm1_sense_hi_normal: positive feedback" in text for text in unstable)
    # ...but is no margin, and leaves the vcp break's figure, where the reference follows them
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3}, sense_sign=-1, share=0.5)
    lines, unstable = pm.figures(tmp_path)
    found = dict(line.split(" = ") for line in lines)
    assert float(found["cm1_deg"]) == pytest.approx(two_pole_margin(CMFB_GAIN / (1 + 1e-3), 1e3, 5e6)[0], abs=0.5)
    assert float(found["cm1_hi_settle_reference_share"]) == pytest.approx(0.5)
    assert any("not counted" in text for text in unstable)


def test_second_injection_in_a_run_fails(tmp_path):
    # stage 2's voltage run with 1 A in OTA1's sense node as well, as the four-run deck drove it
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    number = pm.RUNS[2]["dmv"]
    path = tmp_path / f"pm_stage1_hi_{number}.txt"
    frequency, signals = pm.read_ac(path)
    stages = {stage: {name: signals[f"{name}{stage}"] for name in SIGNAL_NAMES} for stage in (1, 2)}
    stages[1]["sj"] = np.ones(FREQUENCY.size, complex)
    write_run(path, stages)
    with pytest.raises(pm.LoopError, match="another injection is not zero: sj1"):
        pm.figures(tmp_path)


def test_run_without_its_own_injection_fails(tmp_path):
    write_bench(tmp_path, {"normal": 1e3, "stage1": 1e3, "settle": 1e3})
    path = tmp_path / "pm_settle_lo_5.txt"
    frequency, signals = pm.read_ac(path)
    stages = {stage: {name: signals[f"{name}{stage}"] for name in SIGNAL_NAMES} for stage in (1, 2)}
    stages[1]["pv"] = 0.5 * stages[1]["pv"]
    write_run(path, stages)
    with pytest.raises(pm.LoopError, match="its own injection is off: pv1"):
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
    (tmp_path / "pm_settle_lo_9.txt").unlink()
    with pytest.raises(pm.LoopError, match="pm_settle_lo_9.txt"):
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


def test_gates_moved_in_both_otas():
    assert pm.gates_moved("gates_moved_1 = 2\ngates_moved_2 = 2\n") == {"gates_moved_1": 2, "gates_moved_2": 2}
    with pytest.raises(pm.LoopError, match="OTA2"):
        pm.gates_moved("gates_moved_1 = 2\ngates_moved_2 = 0\n")
    with pytest.raises(pm.LoopError, match="gates_moved_1"):
        pm.gates_moved("gates_moved_2 = 2\n")


def test_operating_point_missing_or_garbled_fails():
    text = "".join(f"{name} = 1.0e+00\n" for name in pm.OPERATING if name != "op_cm2_mv")
    with pytest.raises(pm.LoopError, match="op_cm2_mv"):
        pm.operating_point(text)
    with pytest.raises(pm.LoopError, match="op_cm2_mv"):
        pm.operating_point(text + "op_cm2_mv = nan\n")
