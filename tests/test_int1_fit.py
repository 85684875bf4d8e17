import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import int1_fit  # noqa: E402

CLOCKS = 260


def steps(a_u=0.25, a_v=0.2497, leak=-6e-5, c3=0.0, before=(0.0, 0.0), noise=0.0, seed=2):
    """int1's output, clock by clock, from a known step law on the bench's own sequence (volts)."""
    u, d = int1_fit.sequence(CLOCKS)
    us, v = u / 0.8, np.where(d > 0, 1.0, -1.0)
    rng = np.random.default_rng(seed)
    y = np.zeros(CLOCKS)
    for n in range(1, CLOCKS - 1):
        y[n + 1] = (y[n] + a_u * us[n] - a_v * v[n] + leak * y[n] + c3 * us[n] ** 3 + before[0] * us[n - 1]
                    + before[1] * v[n - 1] + noise * rng.normal())
    return y * 0.8, u, d


@pytest.mark.parametrize("c3", [4e-4, -8e-5])
def test_known_cubic_is_found_with_its_sign(c3):
    y, u, d = steps(c3=c3)
    result = int1_fit.fit(y, u, d)
    assert result["c3"] == pytest.approx(c3, rel=0.02)
    assert result["a_u"] == pytest.approx(0.25, rel=1e-4)
    assert result["a_v"] == pytest.approx(0.2497, rel=1e-4)


def test_the_previous_clock_is_not_taken_for_a_cubic():
    y, u, d = steps(c3=0.0, before=(8e-4, 4.5e-4))
    result = int1_fit.fit(y, u, d)
    assert abs(result["c3"]) < 1e-7
    assert result["u_before"] == pytest.approx(8e-4, rel=1e-3) and result["v_before"] == pytest.approx(4.5e-4, rel=1e-3)


def test_input_and_reference_gains_are_not_swapped():
    y, u, d = steps(a_u=0.2490, a_v=0.2500)
    result = int1_fit.fit(y, u, d)
    assert result["a_u"] == pytest.approx(0.2490, rel=1e-4) and result["a_v"] == pytest.approx(0.2500, rel=1e-4)


def test_noise_shows_in_the_residual():
    quiet = int1_fit.fit(*steps())["resid"]
    noisy = int1_fit.fit(*steps(noise=5e-5))["resid"]
    assert quiet < 1e-9 and noisy == pytest.approx(5e-5, rel=0.3)


def test_mismatched_or_short_input_fails():
    y, u, d = steps()
    with pytest.raises(ValueError):
        int1_fit.fit(y[:-1], u, d)
    with pytest.raises(ValueError):
        int1_fit.fit(y[:40], u[:40], d[:40])


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "int1.dat"
    path.write_text("time v(y1p) v(y1n)\n0 0.9\n")
    with pytest.raises(ValueError):
        int1_fit.samples(path, 10)


def test_samples_ending_early_fail(tmp_path):
    path = tmp_path / "int1.dat"
    path.write_text("time v(y1p) v(y1n)\n0 0.9 0.9\n1e-6 0.9 0.9\n")
    with pytest.raises(ValueError):
        int1_fit.samples(path, 200)
