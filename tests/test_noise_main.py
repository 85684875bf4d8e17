import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_main  # noqa: E402

STEP = 50e-12
POINTS = 2 ** 15
BAND = 2e9
FREQUENCY = np.geomspace(1e3, 1e10, 141)


def flat(level):
    return np.full_like(FREQUENCY, level)


def waveform(values, step, over=8):
    """The linear interpolation that the PWL source makes, sampled `over` times a step."""
    t = np.arange(len(values) * over) * step / over
    return np.interp(t, np.arange(len(values)) * step, values, period=len(values) * step)


def density(x, step):
    """One-sided periodogram (V^2/Hz) and its frequencies."""
    spectrum = np.fft.rfft(x)
    return np.fft.rfftfreq(len(x), step), 2 * step * np.abs(spectrum) ** 2 / len(x)


# SEEDED SOURCE

def test_the_same_seed_gives_the_same_samples():
    a = noise_main.shaped_noise(FREQUENCY, flat(10e-9), STEP, POINTS, BAND, seed=1)
    b = noise_main.shaped_noise(FREQUENCY, flat(10e-9), STEP, POINTS, BAND, seed=1)
    c = noise_main.shaped_noise(FREQUENCY, flat(10e-9), STEP, POINTS, BAND, seed=2)
    assert np.array_equal(a, b)
    assert not np.allclose(a, c)


def test_the_interpolated_source_has_the_asked_density_and_rms():
    level = 10e-9
    x = waveform(noise_main.shaped_noise(FREQUENCY, flat(level), STEP, POINTS, BAND, seed=3), STEP)
    f, power = density(x, STEP / 8)
    inside = (f > 0.1 * BAND) & (f < 0.9 * BAND)
    assert np.mean(power[inside]) == pytest.approx(level ** 2, rel=0.03)
    assert np.std(x) == pytest.approx(level * math.sqrt(BAND), rel=0.02)


def test_nothing_lies_above_the_band_up_to_its_image():
    x = waveform(noise_main.shaped_noise(FREQUENCY, flat(10e-9), STEP, POINTS, BAND, seed=4), STEP)
    f, power = density(x, STEP / 8)
    inside = (f > 0) & (f < BAND)
    outside = (f > 1.1 * BAND) & (f < 1 / STEP - 1.1 * BAND)
    assert np.mean(power[outside]) < 1e-6 * np.mean(power[inside])


def test_a_rising_density_is_followed():
    # 3 nV/rtHz at 100 MHz rising to 30 nV/rtHz at 1 GHz: the power in each region keeps a ratio of 100
    shape = np.where(FREQUENCY < 100e6, 3e-9, np.where(FREQUENCY > 1e9, 30e-9, 3e-9 * FREQUENCY / 100e6))
    x = waveform(noise_main.shaped_noise(FREQUENCY, shape, STEP, 8 * POINTS, BAND, seed=5), STEP)
    f, power = density(x, STEP / 8)
    low = np.mean(power[(f > 10e6) & (f < 90e6)])
    high = np.mean(power[(f > 1.1e9) & (f < 1.9e9)])
    assert high / low == pytest.approx(100, rel=0.1)


def test_a_band_outside_the_spectrum_fails():
    with pytest.raises(ValueError):
        noise_main.shaped_noise(FREQUENCY[:80], flat(1e-9)[:80], STEP, POINTS, BAND, seed=1)


def test_pwl_lines():
    text = noise_main.pwl_source("vtst1", "tst1 0", [1e-3, -2e-3, 0.5e-3], 1e-10)
    lines = text.splitlines()
    assert lines[0] == "vtst1 tst1 0 pwl("
    assert [float(v) for v in lines[2].split()[1:]] == [1e-10, -2e-3]
    assert lines[-1] == "+ )"


# EXPECTED OUTPUT

def test_white_through_unit_gain():
    level = 10e-9
    values = noise_main.shaped_noise(FREQUENCY, flat(level), STEP, POINTS, BAND, seed=6)
    realized, expected, spread = noise_main.expected_rms(values, STEP, BAND, FREQUENCY, flat(level), flat(level))
    assert expected == pytest.approx(level * math.sqrt(BAND), rel=1e-3)
    assert realized == pytest.approx(np.std(waveform(values, STEP)), rel=0.01)
    bins = int(BAND * POINTS * STEP)
    assert spread == pytest.approx(0.5 * expected / math.sqrt(bins), rel=0.01)


def test_a_first_order_roll_off():
    # output density D / sqrt(1 + (f/fc)^2): rms D sqrt(fc atan(band/fc))
    level, corner = 16e-9, 130e6
    outputs = level / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    values = noise_main.shaped_noise(FREQUENCY, flat(level), STEP, POINTS, BAND, seed=7)
    _, expected, _ = noise_main.expected_rms(values, STEP, BAND, FREQUENCY, flat(level), outputs)
    assert expected == pytest.approx(level * math.sqrt(corner * math.atan(BAND / corner)), rel=0.01)
    assert noise_main.band_rms(FREQUENCY, outputs, 1e3, BAND) == pytest.approx(expected, rel=0.01)


def test_band_rms_of_a_flat_density():
    assert noise_main.band_rms(FREQUENCY, flat(4e-9), 1e6, 1e9) == pytest.approx(4e-9 * math.sqrt(1e9 - 1e6), rel=1e-3)


def test_model_terms():
    values = {"x1_sampled_uv": 200.0, "x2_sampled_uv": 100.0}
    terms = noise_main.model_terms(values, FREQUENCY, flat(10e-9))
    assert terms["int1_step_uv"] == pytest.approx(200 * 1.013 / 4)
    assert terms["int2_step_uv"] == pytest.approx(100 * 3 / 8)
    assert terms["int1_input_inband_uv"] == pytest.approx(200 * 1.013 / 8)
    assert terms["x1_inband_from_1khz_uv"] == pytest.approx(10e-3 * math.sqrt(99e3), rel=1e-3)


# THE RUN'S PRINTED FIGURES

GOOD = """Circuit: * amp_noise
info: share above 1 GHz: x1 9.7 %
x1_sampled_uv = 232.738
x1_inband_uv = 19.8303
"""


def test_figures_are_read():
    assert noise_main.figures(GOOD, ("x1_sampled_uv", "x1_inband_uv")) == {"x1_sampled_uv": 232.738,
                                                                          "x1_inband_uv": 19.8303}


@pytest.mark.parametrize("text", [
    GOOD.replace("x1_inband_uv = 19.8303", ""),
    GOOD.replace("19.8303", "nan"),
    GOOD.replace("19.8303", ""),
    GOOD.replace("19.8303", "-19.8303"),
    GOOD.replace("19.8303", "0"),
    GOOD.replace("19.8303", "19.8e"),
    GOOD + "x1_inband_uv = 19.8303\n",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        noise_main.figures(text, ("x1_sampled_uv", "x1_inband_uv"))


TOTALS = """inoise_total = 1.0e-03
onoise_total = 5.000000e-05
onoise_total.m.xamp1.x7.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-05
onoise_total.m.xamp1.x7.msky130_fd_pr__nfet_01v8_lvt.id = 2.990000e-05
onoise_total.m.xamp1.x7.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.000000e-06
onoise_total.m.xt2p.x0.msky130_fd_pr__nfet_01v8_lvt = 2.400000e-05
onoise_total_r.xamp1.x69.x0.rbody = 3.200000e-05
onoise_total_r.xamp1.x69.x0.rbody_thermal = 3.200000e-05
onoise_total_r.xamp1.x69.x0.rbody_1overf = 0.000000e+00
"""


def test_contributions_by_device_and_group():
    total, devices, groups = noise_main.contributions(TOTALS)
    assert total == pytest.approx(50)
    assert devices == pytest.approx({"xamp1.x7": 30, "xt2p.x0": 24, "xamp1.x69.x0.rbody": 32})
    assert groups["amplifier"] == pytest.approx(math.hypot(30, 32))
    assert groups["top-plate switches"] == pytest.approx(24)


@pytest.mark.parametrize("text", [
    TOTALS.replace("onoise_total.m.xt2p.x0.msky130_fd_pr__nfet_01v8_lvt = 2.400000e-05\n", ""),
    TOTALS.replace("onoise_total = 5.000000e-05\n", ""),
    "onoise_total = 5.000000e-05\n",
])
def test_contributions_that_do_not_add_up_fail(text):
    with pytest.raises(ValueError):
        noise_main.contributions(text)


def test_spectrum_file(tmp_path):
    path = tmp_path / "x1.dat"
    path.write_text("frequency inoise_spectrum onoise_spectrum\n" +
                    "".join(f"{f:e} {2e-8:e} {1e-8:e}\n" for f in FREQUENCY))
    frequency, inputs, outputs = noise_main.spectrum(path)
    assert len(frequency) == len(FREQUENCY) and inputs[0] == 2e-8 and outputs[-1] == 1e-8


@pytest.mark.parametrize("rows", [
    "".join(f"{f:e} {2e-8:e}\n" for f in FREQUENCY),
    "".join(f"{f:e} {2e-8:e} {1e-8:e}\n" for f in FREQUENCY[::-1]),
    "".join(f"{f:e} nan {1e-8:e}\n" for f in FREQUENCY),
    "",
])
def test_a_garbled_spectrum_fails(tmp_path, rows):
    path = tmp_path / "x1.dat"
    path.write_text("frequency inoise_spectrum onoise_spectrum\n" + rows)
    with pytest.raises(ValueError):
        noise_main.spectrum(path)


def test_record_rms(tmp_path):
    t = np.arange(20000) * STEP
    v = 0.5 + np.where(t < 200e-9, 0.1, 1e-4 * np.sin(2 * np.pi * 50e6 * t))
    path = tmp_path / "transient.dat"
    np.savetxt(path, np.c_[t, v], header="time vd", comments="")
    rms, count = noise_main.record_rms(path, 200e-9)
    assert rms == pytest.approx(1e-4 / math.sqrt(2), rel=1e-3)
    assert count == 20000 - 4000
    with pytest.raises(ValueError):
        noise_main.record_rms(path, t[-500])


# THE DECK

def test_the_breakdown_deck_keeps_the_circuit_and_prints_the_totals():
    body = "vdd vdd 0 1.8\nvtst1 tst1 0 dc 0 ac 1\n.control\nnoise v(x1p,x1n) vtst1 dec 20 1 100k\n.endc\n.end\n"
    deck = noise_main.breakdown_deck(body)
    assert deck.startswith("vdd vdd 0 1.8\nvtst1 tst1 0 dc 0 ac 1\n.control")
    assert "option sparse" in deck and "dec 20 1k 10g 1" in deck and "print all" in deck and "1 100k" not in deck


def test_the_transient_deck_replaces_the_test_source():
    body = "vdd vdd 0 1.8\nvtst1 tst1 0 dc 0 ac 1\netp1 a1p x1p tst1 0 0.5\n.control\nnoise v(x1p,x1n) vtst1\n.endc\n.end\n"
    deck = noise_main.transient_deck(body, ".include source.inc", 5e-11, 1e-6)
    assert ".include source.inc" in deck and "vtst1 tst1 0 dc" not in deck and "noise" not in deck
    assert "tran 5.000000e-11 1.000000000e-06 0 5.000000e-11" in deck and "option sparse" in deck
    with pytest.raises(ValueError):
        noise_main.transient_deck(body.replace("vtst1 tst1", "vtest tst1"), ".include source.inc", 5e-11, 1e-6)
    with pytest.raises(ValueError):
        noise_main.transient_deck("vtst1 a 0 0\n" + body, ".include source.inc", 5e-11, 1e-6)


def test_the_bench_deck_fits_the_driver():
    title, body = noise_main.split_deck((ROOT / "benches" / "amp_noise.sp").read_text())
    assert title.startswith("*")
    noise_main.transient_deck(body, ".include source.inc", 5e-11, 1e-6)
    for name in noise_main.FIGURES:
        assert body.count(f'echo "{name} = $&{name}"') == 1
    control = body.index(".control")
    assert "\noption sparse\n" in body[control:body.index("\nnoise ", control)]
    with pytest.raises(ValueError):
        noise_main.split_deck(title + "\n" + body[:body.index(".control")])
