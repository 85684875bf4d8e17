import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spectrum_post  # noqa: E402

N = 16384
K = 29                      # 22.7 kHz at 12.8 MHz


def tone(amplitude=0.5, cycles=K, n=N):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n)


# SNDR

def test_white_noise_gives_the_expected_snr():
    # Hann-windowed white noise: each bin holds 6 sigma^2 / N of the tone's squared amplitude scale, the tone
    # 1.5 A^2 over its lobe, so SNR = A^2 N / (4 sigma^2 M) over the M band bins that count
    sigma = 1e-3
    x = tone() + np.random.default_rng(3).normal(0, sigma, N)
    bins = int(100e3 / (12.8e6 / N)) - 2 - 5
    expected = 10 * np.log10(0.25 * N / (4 * sigma ** 2 * bins))
    sndr, _ = spectrum_post.analyse(x, K)
    assert abs(sndr - expected) < 1.0


def test_twice_the_noise_power_reads_3_db_lower():
    rng = np.random.default_rng(5)
    noise = rng.normal(0, 1e-3, N)
    a, _ = spectrum_post.analyse(tone() + noise, K)
    b, _ = spectrum_post.analyse(tone() + np.sqrt(2) * noise, K)
    assert abs((a - b) - 3.01) < 0.1


def test_only_the_band_counts():
    # a spur at 150 kHz lies outside the 100 kHz band, one at 90 kHz inside it
    outside = tone() + 1e-3 * tone(cycles=int(150e3 / (12.8e6 / N)))
    inside = tone() + 1e-3 * tone(cycles=int(90e3 / (12.8e6 / N)))
    clean, _ = spectrum_post.analyse(tone() + 1e-7 * np.random.default_rng(1).normal(size=N), K)
    assert spectrum_post.analyse(outside, K)[0] > 90
    assert abs(spectrum_post.analyse(inside, K)[0] - 60.0) < 0.2
    assert clean > 90


# HARMONICS

@pytest.mark.parametrize("level", [-70.0, -85.0])
def test_third_harmonic_level(level):
    x = tone() + 0.5 * 10 ** (level / 20) * tone(amplitude=1, cycles=3 * K)
    sndr, harmonics = spectrum_post.analyse(x, K)
    assert abs(harmonics[3] - level) < 0.2
    assert harmonics[2] < -120
    assert abs(sndr + level) < 0.2


def test_second_and_third_are_not_swapped():
    x = tone() + 0.5e-3 * tone(amplitude=1, cycles=2 * K) + 0.5e-4 * tone(amplitude=1, cycles=3 * K)
    _, harmonics = spectrum_post.analyse(x, K)
    assert abs(harmonics[2] + 60) < 0.2 and abs(harmonics[3] + 80) < 0.2


def test_a_tone_past_the_record_fails():
    with pytest.raises(ValueError):
        spectrum_post.analyse(tone(cycles=2), 2)


# THE IDEAL LOOP

def test_ideal_loop_with_and_without_the_resonator():
    n, k = 65536, 103
    u = tone(cycles=k, n=n)
    with_resonator, _ = spectrum_post.analyse(spectrum_post.ideal_loop(u), k)
    saved = spectrum_post.G
    try:
        spectrum_post.G = 0.0
        without, _ = spectrum_post.analyse(spectrum_post.ideal_loop(u), k)
    finally:
        spectrum_post.G = saved
    assert abs(without - 69.7) < 0.5
    assert 3.0 < with_resonator - without < 5.0


# INPUTS

def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum_post.py"), str(tmp_path / "none.dat"),
                        "256", "7"], capture_output=True, text=True)
    assert r.returncode != 0 and "sndr_db" not in r.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("time v(dout)\n0 0.1 0.2\nnot numbers\n")
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum_post.py"), str(path), "256", "7"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "sndr_db" not in r.stdout
