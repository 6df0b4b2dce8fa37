import math

import pytest

from gemline import ngspice, noise

ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
SCALARS = {"temp_c": 27.0, "stage1_gain": 100.0, "cin1_pf": 10.0, "tg_ron_ohm": 400.0, "r_vg_ohm": 50e3,
           "stage2_gain": 10.0, "electrode_nv": 19.0, "drift_in1_mv": -0.4, "drift_in2_mv": 0.01}


def spectrum(frequency, gain, contributions):
    """print all of a one-point noise run: contributions are output densities; one device has parts."""
    total = math.sqrt(sum(value * value for value in contributions.values()))
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {total / gain:.10e}", f"onoise_spectrum = {total:.10e}"]
    for name, value in contributions.items():
        lines.append(f"onoise_{name} = {value:.10e}")
        if name.endswith(".nr1"):
            # OSDI parts are named in words
            lines.append(f"onoise_{name}_body thermal noise = {value * 0.9:.10e}")
            lines.append(f"onoise_{name}_end 1 parasitic shot noise = {0.0:.10e}")
        elif name.startswith("n."):
            lines.append(f"onoise_{name}_flicker = {value * 0.6:.10e}")
            lines.append(f"onoise_{name}_idid = {value * 0.8:.10e}")
    return "\n".join(lines) + "\n"


STAGE1 = {"n.xcore.x12.nsg13_hv_pmos": 300e-9, "n.xcore.x19.nsg13_hv_pmos": 400e-9, "n.xfb1.xmpa1.nsg13_lv_pmos": 100e-9,
          "n.xbias.xm1.nsg13_lv_nmos": 50e-9, "n.xota2.xm1.nsg13_hv_pmos": 1e-9, "n.xlpf.xr1.nr1": 2e-9}
CHANNEL = {"n.xcore.x12.nsg13_hv_pmos": 900e-9, "n.xota2.xm1.nsg13_hv_pmos": 3e-6, "n.xlpf.xr1.nr1": 4e-6}


def write_run(folder, scalars=SCALARS, stage1=STAGE1, channel=CHANNEL, log_extra=""):
    text = ANALYSIS + "".join(f"{name} = {value:.10e}\n" for name, value in scalars.items()) + log_extra
    (folder / "run.log").write_text(text)
    (folder / "noise_stage1_50k.txt").write_text(spectrum(50e3, scalars["stage1_gain"], stage1))
    (folder / "noise_channel_1k.txt").write_text(spectrum(1e3, 1000.0, channel))
    (folder / "expanded.sp").write_text("n.xcore.x19.nsg13_hv_pmos xcore.d2 g1n xcore.tail xcore.tail xcore.x19:sg13g2_hv_pmos_psp w=3.3e-05 l=5e-07 as=1p\n")


def values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_estimate_combines_the_three_terms(tmp_path):
    write_run(tmp_path)
    lines, _ = noise.figures(tmp_path)
    found = values(lines)
    ota1 = math.sqrt(sum(v * v for v in STAGE1.values())) / 100
    # after stage 1: ota2 and lpf at the stage-2 output, through 10 x 100
    stage2 = math.hypot(3e-6, 4e-6) / 10 / 100
    assert found["ota1_50k_nv"] == pytest.approx(ota1 * 1e9, rel=1e-6)
    assert found["stage2_nv"] == pytest.approx(stage2 * 1e9, rel=1e-6)
    assert found["in_nv"] == pytest.approx(math.sqrt((ota1 * 1e9) ** 2 + 19.0 ** 2 + (stage2 * 1e9) ** 2), rel=1e-5)


def test_sampled_term_known_answer():
    # r_in = 1 MOhm, r_th = 10.4 kOhm against 50 kOhm: kappa = 10.4/60.4
    density, share = noise.sampled_term(27.0, 10e-12, 400.0, 50e3)
    assert share == pytest.approx(10.4 / 60.4)
    current = math.sqrt(share * 4 * 1.380649e-23 * 300.15 / 1e6)
    reactance = 1 / (2 * math.pi * 1e3 * 1.7e-9)
    electrode = 10e6 * math.hypot(10e3, reactance) / math.hypot(10.01e6, reactance)
    assert density == pytest.approx(current * 2 * electrode, rel=1e-9)
    assert 10e-9 < density < 20e-9


def test_contributors_ranked_largest_first_in_either_order(tmp_path):
    for order in (list(STAGE1.items()), list(reversed(STAGE1.items()))):
        write_run(tmp_path, stage1=dict(order))
        _, notes = noise.figures(tmp_path)
        assert len(notes) == noise.TOP
        assert "xcore.x19" in notes[0] and "4 nV/rtHz" in notes[0] and "g1n" in notes[0]
        assert "xcore.x12" in notes[1]


def test_groups_sum_their_devices(tmp_path):
    write_run(tmp_path)
    found = values(noise.figures(tmp_path)[0])
    assert found["group_xcore_50k_nv"] == pytest.approx(5.0)
    assert found["group_xfb1_50k_nv"] == pytest.approx(1.0)


def test_fallback_operating_point_fails(tmp_path):
    write_run(tmp_path, log_extra="Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(ngspice.NgspiceError):
        noise.figures(tmp_path)


@pytest.mark.parametrize("name", ["drift_in1_mv", "drift_in2_mv"])
def test_operating_point_far_from_the_settled_transient_fails(tmp_path, name):
    write_run(tmp_path, scalars={**SCALARS, name: -1.5 * ngspice.DRIFT_MV})
    with pytest.raises(noise.NoiseError, match=name):
        noise.figures(tmp_path)
    write_run(tmp_path, scalars={**SCALARS, name: 0.9 * ngspice.DRIFT_MV})
    assert values(noise.figures(tmp_path)[0])["in_nv"] > 0


def test_missing_drift_fails(tmp_path):
    write_run(tmp_path, scalars={name: value for name, value in SCALARS.items() if name != "drift_in2_mv"})
    with pytest.raises(noise.NoiseError, match="drift_in2_mv"):
        noise.figures(tmp_path)


def test_missing_scalar_fails(tmp_path):
    write_run(tmp_path, scalars={name: value for name, value in SCALARS.items() if name != "r_vg_ohm"})
    with pytest.raises(noise.NoiseError, match="r_vg_ohm"):
        noise.figures(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_channel_1k.txt").write_text("frequency = 1e3\nonoise_spectrum = nan\n")
    with pytest.raises(noise.NoiseError):
        noise.figures(tmp_path)


def test_spectrum_at_the_wrong_frequency_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_stage1_50k.txt").write_text(spectrum(1e3, 100.0, STAGE1))
    with pytest.raises(noise.NoiseError, match="not 50000 Hz"):
        noise.figures(tmp_path)


def test_gain_that_disagrees_with_the_ac_run_fails(tmp_path):
    write_run(tmp_path, scalars=dict(SCALARS, stage1_gain=50.0))
    (tmp_path / "noise_stage1_50k.txt").write_text(spectrum(50e3, 100.0, STAGE1))
    with pytest.raises(noise.NoiseError, match="stage-1 gain"):
        noise.figures(tmp_path)


def test_device_totals_leave_out_components_alone():
    values = {"frequency": 1e3, "inoise_spectrum": 1.0, "onoise_spectrum": 2.0, "onoise_n.a.b": 3.0,
              "onoise_n.a.b_flicker": 1.0, "onoise_n.a.bc": 4.0, "onoise_r.x_1": 5.0,
              "onoise_n.x1.nr1": 6.0, "onoise_n.x1.nr1_body thermal noise": 6.0}
    assert noise.devices(values) == {"n.a.b": 3.0, "n.a.bc": 4.0, "r.x_1": 5.0, "n.x1.nr1": 6.0}
