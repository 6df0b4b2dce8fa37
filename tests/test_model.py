import math

import numpy as np
import pytest

from gemline import model, ngspice

FREQUENCY = np.logspace(-1, 9, 201)
S = 2j * np.pi * FREQUENCY


def constant(value, polar):
    return model.Table(FREQUENCY, np.full(len(FREQUENCY), value, dtype=complex), polar)


def ideal_stage(c_in=10e-12, c_w=0.0, c_f=0.1e-12, g_f=0.0, gain=1e12):
    return model.Stage(c_in, c_w, c_f, g_f, constant(gain, True), constant(0, False))


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


# STAGE EQUATIONS
def test_infinite_loop_gain_gives_the_capacitor_ratio():
    _, h, y_c = ideal_stage().respond(np.array([1e3, 50e3, 1e6]))
    assert np.allclose(h, 100, rtol=1e-9)
    # the virtual ground holds: node c sees C_in alone
    assert np.allclose(y_c / (2j * np.pi * np.array([1e3, 50e3, 1e6])), 10e-12, rtol=1e-9)


def test_finite_loop_gain_and_gate_capacitance():
    # A = 1000, C_p = 4.9 pF: beta = 0.1 / (10 + 0.1 + 4.9) = 1/150, T = 1000/150
    stage = model.Stage(10e-12, 0.0, 0.1e-12, 0.0, constant(1000, True), constant(4.9e-12, False))
    loop, h, _ = stage.respond(1e3)
    assert loop == pytest.approx(1000 / 150, rel=1e-9)
    assert h == pytest.approx(100 * (1000 / 150) / (1 + 1000 / 150), rel=1e-9)


def test_feedback_resistor_gives_its_high_pass():
    stage = ideal_stage(g_f=2 * math.pi * 3e3 * 0.1e-12)
    assert stage.high_pass_hz == pytest.approx(3e3, rel=1e-12)
    assert abs(stage.respond(3e3)[1]) == pytest.approx(100 / math.sqrt(2), rel=1e-9)


# CHOPPERS
def test_a_flat_response_passes_the_choppers_whole():
    assert model.chopped(lambda f: np.ones(len(f)), 0.0, 200000) == pytest.approx(1, abs=1e-5)


def test_a_single_pole_loses_its_settling_on_the_square():
    # output of 1/(1 + s tau) on a +/-1 square of half-period h, averaged by the demodulator:
    # 1 - (2 tau / h) tanh(h / (2 tau))
    tau, half = 2e-6, 0.5 / model.CHOP_HZ
    gain = model.chopped(lambda f: 1 / (1 + 2j * np.pi * f * tau), 0.0, 400000)
    assert gain.real == pytest.approx(1 - 2 * tau / half * math.tanh(half / (2 * tau)), abs=1e-5)
    assert abs(gain.imag) < 1e-12


def test_chopped_refuses_a_frequency_at_or_above_half_the_carrier():
    with pytest.raises(model.ModelError):
        model.chopped(lambda f: np.ones(len(f)), model.CHOP_HZ / 2, 10)


def channel(stage1=None, r_on=100.0, b1=0.0, b2=1e-30, stage2=None, output=1e-12, load=1e-6):
    """An ideal channel: stage 1 of 100, stage 2 of 10, a stiff stage-1 output and a flat lpf load."""
    return model.Channel(stage1 or ideal_stage(), r_on, b1, b2, stage2 or ideal_stage(1e-12, 0, 0.1e-12),
                         constant(output, True), constant(0, False), constant(load, True),
                         27.0, float(FREQUENCY[0]), float(FREQUENCY[-1]))


def test_ideal_input_resistance_is_the_switched_capacitor():
    found = channel().input_resistance()
    assert found == pytest.approx(1 / (2 * model.CHOP_HZ * 10e-12), rel=1e-3)


def test_divider_of_an_ideal_input_against_the_electrodes():
    # between the pins the chopped input is R_in in parallel with C_in/2, which the baseband
    # signal charges as it moves
    chain = channel()
    r_in = 1 / (2 * model.CHOP_HZ * 10e-12)
    s = 2j * math.pi * 1e3
    z_e = 1 / (1 / 10e6 + 1 / (10e3 + 1 / (s * 1.7e-9)))
    assert chain.divider(1e3) == pytest.approx(1 / (1 + 2 * (z_e - 10e3) * (1 / r_in + s * 5e-12)), rel=2e-3)


def test_ideal_channel_gain_is_the_product_of_ratios_and_divider():
    chain = channel()
    expected = chain.divider(1e3) * chain.chopped(1e3)[0] * 10
    assert chain.gain(1e3) == pytest.approx(expected, rel=1e-9)
    # stage 1's 100, less the charging of C_in through R_on + R_s on the chopped square
    tau, half = (100 + 10e3) * 10e-12, 0.5 / model.CHOP_HZ
    assert abs(chain.chopped(1e3)[0]) == pytest.approx(100 * (1 - 2 * tau / half * math.tanh(half / (2 * tau))), rel=1e-3)


def test_a_flat_load_on_stage_1_leaves_the_held_sums():
    chain = channel(output=30e3, load=1e-6)
    g1, y_in = chain.chopped(1e3)
    held_g1, held_y = chain.held(1e3)
    assert g1 == pytest.approx(held_g1, rel=1e-3)
    assert y_in == pytest.approx(held_y, rel=1e-9)


def test_a_load_that_draws_nothing_at_baseband_unloads_stage_1():
    # the lpf follows the demodulated signal at baseband and draws 1/R elsewhere: the held phase's
    # load Z_o/R is given back, G_1 = G_1,held / (1 - Z_o/R) (to the truncation of the square wave)
    z_o, r = 30e3, 1e6
    gain = lambda f: 100 / (1 + 1j * f / 1e6)
    n, x, _ = model.harmonic_balance(0.0, gain, lambda f: np.full(len(f), z_o, dtype=complex),
                                     lambda f: np.where(f == 0, 0, 1 / r).astype(complex))
    held = np.sum(np.abs(model.square(n)) ** 2 * gain(n * model.CHOP_HZ))
    assert np.sum(model.square(-n) * x) == pytest.approx(held / (1 - z_o / r), rel=1e-2)
    assert abs(np.sum(model.square(-n) * x) / held - 1) > 0.02


def test_lowpass_of_known_corner():
    chain = channel(b1=1 / (2 * math.pi * 5e3), b2=1e-30)
    assert abs(chain.lpf(5e3)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


# FITS
def test_capacitor_fit_splits_the_line():
    gate = 0.01 * np.exp(-S / 1e6) + 0.8 * (1 - 1 / (1 + S / 3e6))
    node = np.ones(len(S), dtype=complex)
    current = S * 0.19e-12 * node + S * 10.4e-12 * (node - gate)
    c_in, c_w = model.fit_capacitors(FREQUENCY, current, node, gate)
    assert c_in == pytest.approx(10.4e-12, rel=1e-9)
    assert c_w == pytest.approx(0.19e-12, rel=1e-9)


def test_capacitor_fit_refuses_a_resistor():
    node = np.ones(len(S), dtype=complex)
    with pytest.raises(model.ModelError, match="two capacitors"):
        model.fit_capacitors(FREQUENCY, node / 1e6, node, 0.01 * node)


def test_lowpass_fit_of_a_two_section_ladder():
    r, c1, c2 = 1e6, 5e-12, 6e-12
    b1, b2 = r * c1 + r * c2 + r * c2, r * c1 * r * c2
    output = 1 / (1 + b1 * S + b2 * S * S)
    assert model.fit_lowpass(FREQUENCY, np.ones(len(S)), output) == pytest.approx((b1, b2), rel=1e-9)


def test_lowpass_fit_refuses_a_third_order():
    output = 1 / ((1 + S * 10e-6) * (1 + S * 20e-6) * (1 + S * 15e-6))
    with pytest.raises(model.ModelError, match="second-order"):
        model.fit_lowpass(FREQUENCY, np.ones(len(S)), output)


def test_table_interpolates_a_gain_between_points():
    table = model.Table(FREQUENCY, two_pole(1000, 50e3, 30e6), polar=True)
    between = np.sqrt(FREQUENCY[100] * FREQUENCY[101])
    assert table(between) == pytest.approx(two_pole(1000, 50e3, 30e6, between), rel=2e-3)


def test_table_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(model.ModelError, match="outside the sweep"):
        constant(1, True)(2e9)


def test_band_edges_of_a_band_pass():
    # |G|^2 = 1 / ((1 + a^2/f^2)(1 + f^2/b^2)), peak 1/(1 + a/b) at sqrt(a b); the edges are the
    # roots of x^2/b^2 + x (1 + a^2/b^2 - 2 (1 + a/b)^2) + a^2 = 0 in x = f^2
    a, b = 100.0, 5e3
    low, high = model.band_edges(lambda f: 1 / ((1 + a / (1j * f)) * (1 + 1j * f / b)))
    roots = np.sort(np.sqrt(np.roots([1 / b ** 2, 1 + a ** 2 / b ** 2 - 2 * (1 + a / b) ** 2, a ** 2]).real))
    assert (low, high) == pytest.approx(tuple(roots), rel=1e-4)


def test_band_edges_fail_without_an_edge():
    with pytest.raises(model.ModelError, match="within 3 dB"):
        model.band_edges(lambda f: 1.0)


# RECORDS OF THE DECK
def write_sweep(path, signals, frequency=FREQUENCY):
    names = ["frequency"] + [f"{name}_{part}" for name in signals for part in ("re", "im")]
    rows = [" ".join(names)]
    for index, value in enumerate(frequency):
        fields = [value] + [x for name in signals for x in (signals[name][index].real, signals[name][index].imag)]
        rows.append(" ".join(f"{x:.12e}" for x in fields))
    path.write_text("\n".join(rows) + "\n")


def synthetic_blocks():
    """The deck's sweep and output-impedance run of a channel with known parameters: two-pole OTAs
    with gate capacitances, C_w at each stage's input, R_on in the TG, an lpf of b_1 = 17 us and
    b_2 = 30 us^2 whose input is 1 MOhm in series with 5 pF, a stage-1 output impedance with a
    pole at 2 MHz."""
    a1, a2 = two_pole(1000, 50e3, 30e6), two_pole(700, 1.5e3, 20e6)
    cp1, cp2 = 7e-12 + 0 * S, 0.2e-12 + 0 * S
    c1, cw1, cf1, g1 = 10.4e-12, 0.19e-12, 66e-15, 1.3e-9
    c2, cw2, cf2, g2 = 1.83e-12, 36e-15, 183e-15, 3.6e-12
    r_on, b1, b2 = 150.0, 17e-6, 30e-12
    z_o = 30e3 / (1 + S / 2e6)
    coupling = 1e-3 / (1 + S / 1e6)
    lpf_input = 1 / (1e6 + 1 / (S * 5e-12))
    vi1 = np.ones(len(S), dtype=complex)
    loop1 = a1 * (g1 + S * cf1) / (S * c1 + g1 + S * cf1 + S * cp1)
    h1 = S * c1 / (g1 + S * cf1) * loop1 / (1 + loop1)
    y1 = S * cw1 + S * c1 * (1 - h1 / a1)
    vc1 = vi1 / (1 + r_on * y1)
    vo1 = h1 * vc1
    vl2 = vo1 / (1 + b1 * S + b2 * S * S)
    loop2 = a2 * (g2 + S * cf2) / (S * c2 + g2 + S * cf2 + S * cp2)
    h2 = S * c2 / (g2 + S * cf2) * loop2 / (1 + loop2)
    vo2 = h2 * vl2
    signals = {"vi1": vi1, "vc1": vc1, "vg1": vo1 / a1, "vo1": vo1, "ic1": y1 * vc1, "ig1": S * cp1 * vo1 / a1,
               "id1": lpf_input * vo1, "vl2": vl2, "vc2": vl2, "vg2": vo2 / a2, "vo2": vo2,
               "ic2": S * cw2 * vl2 + S * c2 * (vl2 - vo2 / a2), "ig2": S * cp2 * vo2 / a2}
    output = {"vo1": z_o, "ic1": 2 * coupling}
    return signals, {"c1": c1, "cw1": cw1, "cf1": cf1, "g1": g1, "c2": c2, "cw2": cw2, "cf2": cf2, "g2": g2,
                     "r_on": r_on, "b1": b1, "b2": b2, "z_o": z_o, "coupling": coupling, "lpf_input": lpf_input,
                     "output": output}


def write_blocks(folder, signals=None, known=None):
    if signals is None:
        signals, known = synthetic_blocks()
    write_sweep(folder / "blocks.txt", signals)
    write_sweep(folder / "output.txt", known["output"])
    return signals, known


LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
       "temp_c = 2.700000e+01\nrange_hi = 1.000162e+00\nsettle_1 = 0.0\ndrift_in1_mv = -8.3e-02\ndrift_in2_mv = 1.7e-02\n")
LOG_LOW = LOG.replace("range_hi = 1.000162e+00", "range_hi = 0.0").replace("settle_1 = 0.0", "settle_1 = 1.0")


def test_blocks_give_back_their_parameters(tmp_path):
    signals, known = write_blocks(tmp_path)
    blocks = model.read_blocks(tmp_path, LOG, "hi")
    one, two, chain = blocks.channel.stage1, blocks.channel.stage2, blocks.channel
    assert (one.c_in, one.c_w, one.c_f, one.g_f) == pytest.approx((known["c1"], known["cw1"], known["cf1"], known["g1"]), rel=1e-6)
    assert (two.c_in, two.c_w, two.c_f, two.g_f) == pytest.approx((known["c2"], known["cw2"], known["cf2"], known["g2"]), rel=1e-6)
    assert (chain.r_on, chain.b1, chain.b2) == pytest.approx((known["r_on"], known["b1"], known["b2"]), rel=1e-6)
    assert chain.celsius == 27.0
    assert chain.output(FREQUENCY[100]) == pytest.approx(known["z_o"][100], rel=1e-9)
    assert chain.coupling(FREQUENCY[100]) == pytest.approx(known["coupling"][100], rel=1e-9)
    assert chain.lpf_input(FREQUENCY[100]) == pytest.approx(known["lpf_input"][100], rel=1e-9)
    # the model gives back its own blocks in held phase
    assert all(abs(value) < 1e-6 for value in model.checks(blocks).values())


def test_low_range_takes_stage_1_from_the_high_range(tmp_path):
    high_folder, low_folder = tmp_path / "hi", tmp_path / "lo"
    high_folder.mkdir()
    low_folder.mkdir()
    write_blocks(high_folder)
    signals, known = synthetic_blocks()
    # the low range's run held stage 1 in settle mode: its stage-1 records are not stage 1's
    write_blocks(low_folder, dict(signals, ic1=0 * signals["ic1"], vg1=signals["vo1"]), known)
    with pytest.raises(model.ModelError, match="settle mode"):
        model.read_blocks(low_folder, LOG_LOW, "lo")
    high = model.read_blocks(high_folder, LOG, "hi")
    low = model.read_blocks(low_folder, LOG_LOW, "lo", high)
    assert low.channel.stage1 is high.channel.stage1
    assert low.stage1_folder == high_folder
    assert list(model.checks(low)) == ["stage2_check_db"]


@pytest.mark.parametrize("change, message", [
    ("drift_in1_mv = -8.3e-02", "drift_in1_mv = 5"),
    ("range_hi = 1.000162e+00", "range_hi = 0.0"),
    ("settle_1 = 0.0", "settle_1 = 1.0"),
    ("temp_c = 2.700000e+01", "temp_c = x"),
])
def test_blocks_refuse_a_bad_operating_point(tmp_path, change, message):
    write_blocks(tmp_path)
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, LOG.replace(change, message), "hi")


def test_blocks_refuse_a_log_with_an_error(tmp_path):
    write_blocks(tmp_path)
    with pytest.raises(ngspice.NgspiceError):
        model.read_blocks(tmp_path, LOG + "Error: no such vector vo2\n", "hi")


def test_record_reads_one_point(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" frequency vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im\n 2.0e+03 1e-10 -2e-10 3e-6 4e-6 5e-3 6e-3\n")
    frequency, signals = model.read_record(path, model.SUPPLY_SIGNALS)
    assert frequency[0] == 2e3
    assert signals["vo2"][0] == pytest.approx(5e-3 + 6e-3j)


@pytest.mark.parametrize("text, message", [
    ("", "no ac data"),
    (" frequency vi1_re vi1_im\n 2.0e+03 1e-10 -2e-10\n", "no vo1"),
    (" frequency vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im\n 2.0e+03 1e-10 -2e-10 x 4e-6 5e-3 6e-3\n", "not a number"),
    (" frequency vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im\n 2.0e+03 1e-10 -2e-10 nan 4e-6 5e-3 6e-3\n", "NaN"),
    (" frequency vi1_re vo1_re vo1_im vo2_re vo2_im\n 2.0e+03 1e-10 3e-6 4e-6 5e-3 6e-3\n", "imaginary"),
    (" time vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im\n 2.0e+03 1e-10 -2e-10 3e-6 4e-6 5e-3 6e-3\n", "frequency"),
])
def test_record_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_record(path, model.SUPPLY_SIGNALS)


def test_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_record(tmp_path / "blocks.txt", model.SIGNALS)


def test_output_record_of_another_sweep_is_refused(tmp_path):
    _, known = write_blocks(tmp_path)
    write_sweep(tmp_path / "output.txt", {name: value[:-1] for name, value in known["output"].items()}, FREQUENCY[:-1])
    with pytest.raises(model.ModelError, match="another sweep"):
        model.read_blocks(tmp_path, LOG, "hi")


def test_truncated_sweep_is_refused(tmp_path):
    signals, _ = synthetic_blocks()
    write_sweep(tmp_path / "blocks.txt", {name: value[:10] for name, value in signals.items()}, FREQUENCY[:10])
    with pytest.raises(model.ModelError, match="too few"):
        model.read_blocks(tmp_path, LOG, "hi")


# NOISE
def spectrum(frequency, output, contributions):
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {output / 100:.10e}", f"onoise_spectrum = {output:.10e}"]
    for name, value in contributions.items():
        lines.append(f"onoise_{name} = {value:.10e}")
        lines.append(f"onoise_{name}_flicker = {value * 0.5:.10e}")
    return "\n".join(lines) + "\n"


def test_noise_terms_refer_each_part_to_the_input(tmp_path):
    write_blocks(tmp_path)
    blocks = model.read_blocks(tmp_path, LOG, "hi")
    (tmp_path / "noise_stage1.txt").write_text(spectrum(50e3, 1.2e-6, {"n.xcore.x1.nsg13_hv_pmos": 1.2e-6}))
    (tmp_path / "noise_channel.txt").write_text(spectrum(1e3, 5e-6, {"n.xcore.x1.nsg13_hv_pmos": 4e-6,
                                                                      "n.xota2.xm1.nsg13_hv_pmos": 3e-6}))
    terms = model.noise_terms(blocks)
    chain = blocks.channel
    electrode = math.sqrt(8 * model.BOLTZMANN * 300.15 * model.electrode(1e3).real)
    assert terms["el"] == pytest.approx(electrode, rel=1e-9)
    assert terms["ota1"] == pytest.approx(1.2e-6 / abs(chain.stage1_from_pins(50e3)[0] * chain.divider(1e3)), rel=1e-9)
    # stage 1's own devices at 1 kHz are chopped away: only OTA2's reaches the estimate
    assert terms["stage2"] == pytest.approx(3e-6 / abs(chain.gain(1e3)), rel=1e-9)
    assert terms["in"] == pytest.approx(math.sqrt(terms["el"] ** 2 + terms["ota1"] ** 2 + terms["stage2"] ** 2))


def test_noise_terms_refuse_a_run_at_another_frequency(tmp_path):
    write_blocks(tmp_path)
    blocks = model.read_blocks(tmp_path, LOG, "hi")
    (tmp_path / "noise_stage1.txt").write_text(spectrum(40e3, 1.2e-6, {"n.xcore.x1.nsg13_hv_pmos": 1.2e-6}))
    (tmp_path / "noise_channel.txt").write_text(spectrum(1e3, 5e-6, {"n.xota2.xm1.nsg13_hv_pmos": 3e-6}))
    with pytest.raises(model.ModelError, match="not 50000 Hz"):
        model.noise_terms(blocks)


# SUPPLY
def test_supply_tone_drops_the_chopped_part_and_keeps_the_pins(tmp_path):
    write_blocks(tmp_path)
    blocks = model.read_blocks(tmp_path, LOG, "hi")
    chain = blocks.channel
    after = chain.lpf(2e3) * chain.stage2.respond(2e3)[1]
    (tmp_path / "supply.txt").write_text(" frequency vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im\n"
                                         f" 2.0e+03 0 0 1e-3 0 {(1e-3 * after).real:.15e} {(1e-3 * after).imag:.15e}\n")
    # stage 1's own supply response alone: chopped onto the carrier, nothing left at 2 kHz
    assert model.supply_tone(blocks) == pytest.approx(0, abs=1e-15)
    (tmp_path / "supply.txt").write_text(" frequency vi1_re vi1_im vo1_re vo1_im vo2_re vo2_im\n 2.0e+03 1e-9 0 0 0 0 0\n")
    expected = 10e-3 * abs(chain.chopped(2e3)[0] * after) * 1e-9 / abs(chain.gain(1e3))
    assert model.supply_tone(blocks) == pytest.approx(expected, rel=1e-9)


# THE BENCH
def test_bench_without_records_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main(["--records"]) == 1
    assert "error" in capsys.readouterr().err


def test_bench_refuses_unknown_arguments():
    assert model.main(["--fast"]) == 2


def test_block_runs_need_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["--blocks"]) == 2
    assert "is not set" in capsys.readouterr().err
