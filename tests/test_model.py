import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop, params, spectrum  # noqa: E402

N = 1 << 16
BIN = 127


def ideal_sndr(model, level=0.4, n=N, cycles=BIN, seed=1):
    v, _, _ = loop.run(model, loop.tone(level, cycles, n), seed=seed)
    return spectrum.sndr(v * loop.VREF, cycles)


@pytest.fixture(scope="module")
def reference():
    return ideal_sndr(loop.ideal())


# SNDR CODE

def expected_snr(amplitude, sigma, n):
    edge = int(math.floor(loop.BAND / loop.FS * n))
    bins = edge + 1 - spectrum.DC_BINS - (2 * spectrum.SIDE + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (n / 2)))


def mean_sndr(sigma, band=loop.BAND, seeds=8):
    """SNDR of a tone in white noise, its noise power averaged over seeds (one record's in-band noise
    varies by about 0.3 dB rms)."""
    ratios = []
    for seed in range(seeds):
        rng = np.random.default_rng(seed)
        x = loop.tone(0.4, BIN, N) + sigma * rng.standard_normal(N)
        ratios.append(10 ** (-spectrum.sndr(x, BIN, band=band) / 10))
    return -10 * math.log10(np.mean(ratios))


@pytest.mark.parametrize("sigma", [1e-3, 1e-4])
def test_known_tone(sigma):
    assert mean_sndr(sigma) == pytest.approx(expected_snr(0.4, sigma, N), abs=0.3)


def test_known_tone_catches_power_and_band_errors():
    right = expected_snr(0.4, 1e-3, N)
    # twice the noise power, or twice the band, reads 3 dB lower
    assert mean_sndr(1e-3, band=2 * loop.BAND) == pytest.approx(right - 3.0, abs=0.3)
    assert mean_sndr(math.sqrt(2) * 1e-3) == pytest.approx(right - 3.0, abs=0.3)


def test_garbled_bitstream_reads_far_lower(reference):
    v, _, _ = loop.run(loop.ideal(), loop.tone(0.4, BIN, N))
    rng = np.random.default_rng(5)
    flipped = v.copy()
    picks = rng.choice(N, N // 100, replace=False)
    flipped[picks] *= -1
    assert spectrum.sndr(flipped * loop.VREF, BIN) < reference - 30


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(loop.tone(0.4, 600, N), 600)


def test_record_with_a_bad_value_fails():
    x = loop.tone(0.4, BIN, N)
    x[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr(x, BIN)


def test_bitstream_file(tmp_path):
    v, _, _ = loop.run(loop.ideal(), loop.tone(0.4, BIN, 4096))
    bits = (v > 0).astype(int)
    path = tmp_path / "bits.txt"
    spectrum.write_bits(path, bits, "test stream")
    assert np.array_equal(spectrum.read_bits(path, 4096), bits)
    with pytest.raises(ValueError):
        spectrum.read_bits(path, 4097)                 # truncated
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1] + [text[-1].replace("1", "2", 1)]) + "\n")
    with pytest.raises(ValueError):
        spectrum.read_bits(path, 4096)                 # not binary


# IDEAL LOOP (R1)

def test_ideal_loop_without_resonator():
    assert ideal_sndr(loop.ideal(resonator=False)) == pytest.approx(69.7, abs=0.5)


def test_ideal_loop_with_resonator(reference):
    assert reference == pytest.approx(73.5, abs=0.5)


def test_resonator_sign_fault_lowers_sndr(reference):
    wrong = loop.ideal()
    wrong.int1.feedback = -wrong.int1.feedback
    assert ideal_sndr(wrong) < reference - 4


def noise_transfer(model, quantizer_gain):
    """NTF zeros and poles of the loop's linear equations, the quantizer taken as v = y2 / c + e."""
    i1, i2 = model.int1, model.int2
    a = np.array([[i1.pole, -i1.feedback], [i2.gain, i2.pole]])
    bv = np.array([-i1.dac * loop.VREF, -i2.dac * loop.VREF])
    c = np.array([0.0, 1.0 / quantizer_gain])
    closed = a + np.outer(bv, c)
    return np.linalg.eigvals(a), np.linalg.eigvals(closed)


def test_zeros_against_pydsm():
    from pydsm import delsig
    zeros, _ = noise_transfer(loop.ideal(), loop.A1 * loop.A2 * loop.VREF)
    theirs, _, _ = delsig.synthesizeNTF(2, loop.OSR, 1)
    ours = np.sort(np.abs(np.angle(zeros)))
    assert ours == pytest.approx(np.sort(np.abs(np.angle(theirs))), rel=1e-3)


def test_sqnr_against_pydsm(reference):
    from pydsm import delsig
    zeros, poles = noise_transfer(loop.ideal(), loop.A1 * loop.A2 * loop.VREF)
    u = loop.tone(0.5, BIN, N)
    v = delsig.simulateDSM(u, (zeros, poles, 1))[0]
    assert spectrum.sndr(v, BIN) == pytest.approx(reference, abs=1.0)


# EACH MECHANISM ALONE

def with_int1(**changes):
    model = loop.ideal()
    for name, value in changes.items():
        setattr(model.int1, name, value)
    return model


TONES = (101, 127, 151, 173)


def mean_tone_sndr(model):
    """SNDR with its noise averaged over four tones and noise seeds: one tone's quantization pattern moves it by
    about 1 dB, and one record's in-band noise by about 0.3 dB rms."""
    ratios = [10 ** (-ideal_sndr(model, cycles=k, seed=k) / 10) for k in TONES]
    return -10 * math.log10(np.mean(ratios))


def inband_ntf_power(model, quantizer_gain=loop.A1 * loop.A2 * loop.VREF, points=2000):
    i1, i2 = model.int1, model.int2
    a = np.array([[i1.pole, -i1.feedback], [i2.gain, i2.pole]])
    bv = np.array([-i1.dac * loop.VREF, -i2.dac * loop.VREF])
    c = np.array([0.0, 1.0 / quantizer_gain])
    z = np.exp(2j * np.pi * np.linspace(1.0, loop.BAND, points) / loop.FS)
    h = [1 + c @ np.linalg.solve(k * np.eye(2) - a - np.outer(bv, c), bv) for k in z]
    return float(np.mean(np.abs(h) ** 2))


@pytest.mark.parametrize("gain", [1e4, 30, 10])
def test_finite_gain_moves_sndr_as_the_ntf_says(gain):
    # each integrator keeps 1 - (Cs/Ci)/A of its state: the NTF's zeros move inside the unit circle
    leaky = loop.ideal()
    leaky.int1.pole = 1 - loop.A1 / gain
    leaky.int2.pole = 1 - (loop.A2 + loop.B * loop.A2) / gain
    predicted = -10 * math.log10(inband_ntf_power(leaky) / inband_ntf_power(loop.ideal()))
    assert mean_tone_sndr(leaky) - mean_tone_sndr(loop.ideal()) == pytest.approx(predicted, abs=0.5)


def test_settling_error_lowers_sndr(reference):
    # an exponential short of e^-3 is a gain error of 5 % on every step: tone and noise scale alike,
    # but the loop's coefficients no longer hold b = 2 a1, which raises the noise
    slow = with_int1(tau=loop.Integrator(0, 0).window / 1.0)
    assert ideal_sndr(slow) < reference - 1
    fast = with_int1(tau=1e-9)
    assert ideal_sndr(fast) == pytest.approx(reference, abs=0.1)


def test_slew_limit_lowers_sndr(reference):
    # at 5 V/us int1 moves only 0.195 V in 39 ns, less than its largest steps (about 0.3 V)
    assert ideal_sndr(with_int1(tau=1e-9, slew=5e6)) < reference - 3
    assert ideal_sndr(with_int1(tau=1e-9, slew=1e9)) == pytest.approx(reference, abs=0.1)


def test_state_noise_adds_as_its_equation_says():
    # white state noise of rms s on y1 is input noise of rms s / a1; in 100 kHz it is 1/64 of its power
    s = 4e-4
    model = with_int1(noise=s)
    signal = 0.4 ** 2 / 2
    quantization = signal / 10 ** (mean_tone_sndr(loop.ideal()) / 10)
    added = (s / loop.A1) ** 2 / loop.OSR
    expected = 10 * math.log10(signal / (quantization + added))
    assert mean_tone_sndr(model) == pytest.approx(expected, abs=0.4)


def test_input_noise_in_band_share():
    # white noise of rms s on the input sample puts s^2 / OSR in the band (here twice the quantization noise,
    # so that the quantization pattern's own spread matters little)
    s = 8e-4
    model = loop.ideal()
    model.int1.input_noise = s
    signal = 0.4 ** 2 / 2
    quantization = signal / 10 ** (mean_tone_sndr(loop.ideal()) / 10)
    expected = 10 * math.log10(signal / (quantization + s ** 2 / loop.OSR))
    assert mean_tone_sndr(model) == pytest.approx(expected, abs=0.4)


def test_second_integrator_noise_is_shaped(reference):
    # the same noise on y2 is shaped by int1's gain and the first-order NTF: almost no loss
    model = loop.ideal()
    model.int2.noise = 4e-4
    assert ideal_sndr(model) > reference - 0.5


def test_comparator_offset_is_shaped_away():
    # the integrators ahead of the comparator keep the bits' mean at the input, whatever the offset
    model = loop.ideal()
    model.comparator.offset = 0.02
    v, _, _ = loop.run(model, np.full(1 << 14, 0.1))
    assert np.mean(v) * loop.VREF == pytest.approx(0.1, abs=1e-3)
    assert mean_tone_sndr(model) == pytest.approx(mean_tone_sndr(loop.ideal()), abs=1.0)


def test_comparator_hysteresis_lowers_sndr(reference):
    model = loop.ideal()
    model.comparator.hysteresis = 0.05
    assert ideal_sndr(model) < reference - 1


def test_noise_is_seeded():
    model = with_int1(noise=1e-3)
    u = loop.tone(0.4, BIN, 4096)
    first, _, _ = loop.run(model, u, seed=7)
    again, _, _ = loop.run(model, u, seed=7)
    other, _, _ = loop.run(model, u, seed=8)
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_forced_bits_drive_the_integrators():
    model = loop.ideal()
    u = np.full(8, 0.4)
    bits = np.array([1, 0, 1, 1, 0, 1, 0, 1])
    v, y1, y2 = loop.run(model, u, bits=bits, previous=-1)
    assert np.array_equal(v, np.where(bits > 0, 1.0, -1.0))
    assert y1[1] == pytest.approx(0.25 * (0.4 - 0.8))
    assert y2[2] == pytest.approx(0.25 * y1[1] - 0.125 * 0.8 * v[1] + 0.25 * (0 - 0.5 * 0.8 * v[0]))
    with pytest.raises(ValueError):
        loop.run(model, u, bits=bits[:-1])


def test_memory_term_uses_the_previous_bit():
    model = with_int1(memory=1e-3)
    u = np.zeros(3)
    _, up, _ = loop.run(model, u, bits=[1, 1, 1], previous=1)
    _, down, _ = loop.run(model, u, bits=[1, 1, 1], previous=-1)
    assert up[1] - down[1] == pytest.approx(2 * 1e-3 * loop.VREF)


# PARAMETERS FROM BLOCK RUNS

def synthetic_run(n=60, seed=2, **truth):
    """States of integrators with known coefficients driven by the ideal loop's bits on a slow sine."""
    coefficients = dict(a1=0.2494, a1_dac=0.2498, memory1=4e-4, g=0.0031, offset1=3e-5,
                        a2=0.2497, ba2=0.1249, memory2=-1e-5, offset2=2e-6)
    coefficients.update(truth)
    u = 0.6 * np.sin(2 * np.pi * np.arange(n) / 64)
    v, _, _ = loop.run(loop.ideal(), u)
    model = loop.Loop(
        int1=loop.Integrator(coefficients["a1"], coefficients["a1_dac"], coefficients["g"],
                             offset=coefficients["offset1"], memory=coefficients["memory1"]),
        int2=loop.Integrator(coefficients["a2"], coefficients["ba2"], offset=coefficients["offset2"],
                             memory=coefficients["memory2"]))
    _, y1, y2 = loop.run(model, u, bits=(v > 0).astype(int), previous=v[0])
    rng = np.random.default_rng(seed)
    return coefficients, y1 + 1e-6 * rng.standard_normal(n), y2, u, v


def test_steps_recover_known_coefficients():
    truth, y1, y2, u, v = synthetic_run()
    found = params.integrator_steps(y1, y2, u, v)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=2e-5), name


def test_steps_keep_the_resonator_sign():
    truth, y1, y2, u, v = synthetic_run(g=-0.0031)
    assert params.integrator_steps(y1, y2, u, v)["g"] == pytest.approx(-0.0031, abs=2e-5)


def test_steps_refuse_a_short_or_flat_sequence():
    truth, y1, y2, u, v = synthetic_run()
    with pytest.raises(params.ParameterError):
        params.integrator_steps(y1[:8], y2[:8], u[:8], v[:8])
    with pytest.raises(params.ParameterError):
        params.integrator_steps(y1, y2, np.zeros_like(u), v)


def staircase_decisions(levels, offset, hysteresis):
    out, state = [], 0
    for x in levels:
        state = 1 if x > offset + (hysteresis / 2 if state == 0 else -hysteresis / 2) else 0
        out.append(state)
    return np.array(out)


@pytest.mark.parametrize("offset", [-3e-3, 0.0, 4e-3])
def test_comparator_threshold(offset):
    half = np.linspace(-0.012, 0.012, 25)
    levels = np.concatenate([half, half[::-1]])
    found = params.threshold(levels, staircase_decisions(levels, offset, 2e-3))
    assert found[0] == pytest.approx(offset, abs=0.5e-3)
    assert found[1] == pytest.approx(2e-3, abs=1.0e-3)


def test_comparator_that_never_switches_fails():
    half = np.linspace(-0.012, 0.012, 25)
    levels = np.concatenate([half, half[::-1]])
    with pytest.raises(params.ParameterError):
        params.threshold(levels, np.zeros(len(levels), dtype=int))


def test_settling_time_constant():
    # a 90-degree margin is a single pole at the crossover; lower margins settle on the envelope 2/pole
    assert params.settling_tau(100e6, 89.999) == pytest.approx(1 / (2 * math.pi * 100e6), rel=1e-3)
    wc = 2 * math.pi * 100e6
    assert params.settling_tau(100e6, 60) == pytest.approx(2 / (wc / math.tan(math.radians(30))), rel=1e-9)
    with pytest.raises(params.ParameterError):
        params.settling_tau(100e6, 0)


def test_ktc():
    assert params.ktc(1e-12, 27) == pytest.approx(4 * 1.380649e-23 * 300.15 / 1e-12)


def test_largest_slope_either_order():
    t = np.linspace(0, 40e-9, 4001)
    early = np.where(t < 10e-9, 0, np.minimum((t - 10e-9) * 300e6, 0.3))
    late = np.where(t < 15e-9, 0, np.minimum((t - 15e-9) * 100e6, 0.1)) - early
    assert params.max_slope(t, early, 0) == pytest.approx(300e6, rel=0.02)
    assert params.max_slope(t, -early, 0) == pytest.approx(300e6, rel=0.02)
    assert params.max_slope(t, late, 0) == pytest.approx(300e6, rel=0.02)
    # in a given direction only: the throw the other way is left out
    assert params.max_slope(t, late, 0, direction=1.0) == pytest.approx(100e6, rel=0.02)
    assert params.max_slope(t, late, 0, direction=-1.0) == pytest.approx(300e6, rel=0.02)
