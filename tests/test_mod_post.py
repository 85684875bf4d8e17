import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "mod_post.py"

T = 78.125e-9
VDD = 1.8
VCMO = 0.9
VCMI = 0.5
NAMES = ("v(dout)", "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "v(xdut.x1p)", "v(xdut.x1n)",
         "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.vcmi)", "v(xdut.vcmo)", "v(xdut.ib1)", "v(xdut.ib2)", "v(inp)",
         "v(inn)", "v(vdd)")
WINDOW_A, WINDOW_B = 128, 672


# SAMPLES AS THE DECKS WRITE THEM

class Run:
    """A modulator run on the T/8 grid from t = 0, the clock starting at 16 T: every node settled where it
    should be, DOUT holding each clock's bit from sample 1 of that clock (sample 0 still holds the bit before),
    outputs at VCMO in P1 but 0.2 V away in P2, virtual grounds at VCMI late in P2 but 0.2 V away in P1,
    and the input taken at the end of P1 but 0.3 V away elsewhere."""

    def __init__(self, clocks, bits, u=None):
        self.clocks = clocks
        count = 8 * (16 + clocks) + 1
        self.time = np.arange(count) * T / 8
        self.columns = {name: np.zeros(count) for name in NAMES}
        self.bits = np.asarray(bits, dtype=float)
        clock = np.arange(count) // 8 - 16
        sample = np.arange(count) % 8
        live = clock >= 0
        held = np.where(sample == 0, clock - 1, clock)
        level = np.where(self.bits[np.clip(held, 0, clocks - 1)] > 0, VDD, 0.0)
        self.columns["v(dout)"] = np.where(live & (held >= 0), level, 0.0)
        p1 = sample < 4
        for node in ("y1p", "y1n", "y2p", "y2n"):
            self.columns[f"v(xdut.{node})"] = np.where(p1, VCMO, VCMO + 0.2)
        for node in ("y1p", "y2p"):
            self.columns[f"v(xdut.{node})"] += np.where(p1, 0.1, 0.0)
        for node in ("y1n", "y2n"):
            self.columns[f"v(xdut.{node})"] -= np.where(p1, 0.1, 0.0)
        for node in ("x1p", "x1n", "x2p", "x2n"):
            self.columns[f"v(xdut.{node})"] = np.where(sample >= 5, VCMI, VCMI + 0.2)
        self.columns["v(xdut.vcmi)"][:] = VCMI
        self.columns["v(xdut.vcmo)"][:] = VCMO
        self.columns["v(xdut.ib1)"][:] = 0.45
        self.columns["v(xdut.ib2)"][:] = 0.42
        self.columns["v(vdd)"][:] = VDD
        u = np.zeros(clocks) if u is None else np.asarray(u, dtype=float)
        ud = np.where(sample == 4, u[np.clip(clock, 0, clocks - 1)], u[np.clip(clock, 0, clocks - 1)] + 0.3)
        self.columns["v(inp)"] = VDD / 2 + ud / 2
        self.columns["v(inn)"] = VDD / 2 - ud / 2
        self.clock, self.sample = clock, sample

    def at(self, clocks, samples):
        return np.isin(self.clock, clocks) & np.isin(self.sample, samples)

    def write(self, path):
        data = np.column_stack([self.time] + [self.columns[name] for name in NAMES])
        header = " time " + " ".join(NAMES)
        np.savetxt(path, data, fmt="% .9e", header=header, comments="")


def run_post(folder, mode):
    result = subprocess.run([sys.executable, str(POST), mode], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


# EXPECTED VALUES, WORKED OUT APART

def triangle_average(window_bits):
    """Each bit k of the first 511 weighted min(k + 1, 511 - k) / 256^2, times 0.8 V."""
    k = np.arange(511)
    return float(np.sum(np.minimum(k + 1, 511 - k) * window_bits[:511])) / 65536 * 0.8


def sinc3_by_sums(x):
    """Three running sums of 64, as a CIC filter computes them, divided by 64^3."""
    y = np.asarray(x, dtype=float)
    for _ in range(3):
        c = np.concatenate([[0.0], np.cumsum(y)])
        y = c[64:] - c[:-64]
    return y / 64 ** 3


def dc_bits(flips_a=(), flips_b=()):
    """1184 clocks: -0.4 V's pattern before window A and between the windows, +0.4 V's (three ones in four)
    in A, -0.4 V's in B, with some bits of a window flipped."""
    bits = np.tile([1.0, -1.0, -1.0, -1.0], 296)
    bits[WINDOW_A:WINDOW_A + 512] = np.tile([1.0, 1.0, -1.0, 1.0], 128)
    for k in flips_a:
        bits[WINDOW_A + k] *= -1
    for k in flips_b:
        bits[WINDOW_B + k] *= -1
    return bits


# DC: SINC2 AVERAGES AND THE WORSE WINDOW

def test_dc_averages_match_the_triangle(tmp_path):
    bits = dc_bits()
    Run(1184, bits).write(tmp_path / "mod_dc.dat")
    code, figures = run_post(tmp_path, "dc")
    avg_a = triangle_average(bits[WINDOW_A:])
    avg_b = triangle_average(bits[WINDOW_B:])
    assert code == 0
    assert figures["avg_a_v"] == pytest.approx(avg_a, abs=2e-6)
    assert figures["avg_b_v"] == pytest.approx(avg_b, abs=2e-6)
    assert avg_a == pytest.approx(0.4, abs=2e-3) and avg_b == pytest.approx(-0.4, abs=2e-3)
    assert figures["ones_a"] == 384 and figures["ones_b"] == 128
    worse = max(abs(avg_a - 0.4), abs(avg_b + 0.4)) / 0.8 * 100
    assert figures["err_pct"] == pytest.approx(worse, abs=1e-3)
    assert figures["settle_ok"] == 1


def test_dc_reads_each_bit_after_its_decision(tmp_path):
    # a window of random bits: read one clock early (sample 0), every weight moves by one bit
    rng = np.random.default_rng(3)
    bits = dc_bits()
    bits[WINDOW_A:WINDOW_A + 512] = np.where(rng.random(512) < 0.75, 1.0, -1.0)
    Run(1184, bits).write(tmp_path / "mod_dc.dat")
    early = triangle_average(bits[WINDOW_A - 1:])
    exact = triangle_average(bits[WINDOW_A:])
    assert abs(early - exact) > 2e-5
    assert run_post(tmp_path, "dc")[1]["avg_a_v"] == pytest.approx(exact, abs=2e-6)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_dc_takes_the_worse_window_in_both_orders(tmp_path, worse):
    flips = list(range(200, 260, 3))
    bits = dc_bits(flips_a=flips if worse == "a" else (), flips_b=flips if worse == "b" else ())
    Run(1184, bits).write(tmp_path / "mod_dc.dat")
    code, figures = run_post(tmp_path, "dc")
    error = {"a": abs(triangle_average(bits[WINDOW_A:]) - 0.4) / 0.8 * 100,
             "b": abs(triangle_average(bits[WINDOW_B:]) + 0.4) / 0.8 * 100}
    other = "b" if worse == "a" else "a"
    assert error[worse] > 5 * error[other]
    assert figures["err_pct"] == pytest.approx(error[worse], abs=1e-3)


def test_dc_sign_of_dout(tmp_path):
    bits = -dc_bits()
    Run(1184, bits).write(tmp_path / "mod_dc.dat")
    figures = run_post(tmp_path, "dc")[1]
    assert figures["avg_a_v"] == pytest.approx(-0.4, abs=2e-3)
    assert figures["err_pct"] == pytest.approx(100, abs=0.3)


# SETTLE CHECK AND COMMON MODES

def shifted(run, node, clocks, samples, step):
    run.columns[node] = run.columns[node] + np.where(run.at(clocks, samples), step, 0.0)
    return run


P1_SAMPLES, P2_SAMPLES = range(0, 4), range(4, 8)
BEFORE_B = range(WINDOW_B - 16, WINDOW_B)


@pytest.mark.parametrize("node, samples, step", [
    ("v(xdut.vcmo)", range(8), 0.005),
    ("v(xdut.ib2)", range(8), 0.005),
    ("v(xdut.y1p)", P1_SAMPLES, 0.01),
    ("v(xdut.x2n)", P2_SAMPLES, 0.01),
])
def test_settle_check_sees_a_drift(tmp_path, node, samples, step):
    run = shifted(Run(1184, dc_bits()), node, BEFORE_B, samples, step)
    run.write(tmp_path / "mod_dc.dat")
    assert run_post(tmp_path, "dc")[1]["settle_ok"] == 0


@pytest.mark.parametrize("node, samples, step, settled", [
    ("v(xdut.y2n)", P1_SAMPLES, 0.4, 0),
    ("v(xdut.y2n)", P2_SAMPLES, 0.4, 1),
    ("v(xdut.x1p)", P2_SAMPLES, 0.12, 0),
    ("v(xdut.x1p)", P1_SAMPLES, 0.12, 1),
    ("v(xdut.vcmi)", range(8), 0.1, 0),
])
def test_settle_check_reads_each_node_in_its_phase(tmp_path, node, samples, step, settled):
    run = shifted(Run(1184, dc_bits()), node, range(0, 1184), samples, step)
    run.write(tmp_path / "mod_dc.dat")
    assert run_post(tmp_path, "dc")[1]["settle_ok"] == settled


@pytest.mark.parametrize("order", ["a_worse", "b_worse"])
def test_common_mode_errors_take_the_worse_window(tmp_path, order):
    small, large = 0.004, 0.009
    run = Run(1184, dc_bits())
    window = {"a": range(WINDOW_A - 32, WINDOW_A), "b": range(WINDOW_B - 32, WINDOW_B)}
    first, second = ("a", "b") if order == "a_worse" else ("b", "a")
    for node in ("v(xdut.y1p)", "v(xdut.y1n)"):
        shifted(run, node, window[first], P1_SAMPLES, large)
    for node in ("v(xdut.y2p)", "v(xdut.y2n)"):
        shifted(run, node, window[second], P1_SAMPLES, -small)
    for node in ("v(xdut.x2p)", "v(xdut.x2n)"):
        shifted(run, node, window[first], P2_SAMPLES, -large - 0.002)
    for node in ("v(xdut.x1p)", "v(xdut.x1n)"):
        shifted(run, node, window[second], P2_SAMPLES, small)
    run.write(tmp_path / "mod_dc.dat")
    figures = run_post(tmp_path, "dc")[1]
    assert figures["vcm_out_error_mv"] == pytest.approx(1e3 * large, abs=0.01)
    assert figures["vcm_in_error_mv"] == pytest.approx(1e3 * (large + 0.002), abs=0.01)


# SINE: SINC3 AGAINST THE INPUT, TWO CLOCKS LATE

def sine_run(scale):
    rng = np.random.default_rng(11)
    bits = np.where(rng.random(1024) < 0.5, 1.0, -1.0)
    u = np.zeros(1024)
    u[:-2] = scale * bits[2:]
    return Run(1024, bits, u), bits


@pytest.mark.parametrize("scale", [0.8, 0.4])
def test_sine_error_is_the_filtered_difference(tmp_path, scale):
    run, bits = sine_run(scale)
    run.write(tmp_path / "mod_sine.dat")
    code, figures = run_post(tmp_path, "sine")
    b = bits[128:1024] * 0.8
    u = scale * bits[130:1024]
    e = sinc3_by_sums(b[2:]) - sinc3_by_sums(u)
    assert code == 0
    assert figures["compared"] == len(e) == 896 - 2 - 189
    assert figures["err_rms_pct"] == pytest.approx(np.sqrt(np.mean(e ** 2)) / 0.8 * 100, abs=1e-3)
    assert figures["err_max_pct"] == pytest.approx(np.max(np.abs(e)) / 0.8 * 100, abs=1e-3)
    if scale == 0.8:
        assert figures["err_rms_pct"] < 1e-3
    else:
        assert figures["err_rms_pct"] > 1


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("mode", ["dc", "sine"])
def test_a_missing_file_fails(tmp_path, mode):
    code, figures = run_post(tmp_path, mode)
    assert code != 0 and not figures


@pytest.mark.parametrize("damage", ["word", "cut_row", "short", "no_column", "mid_level_dout", "empty"])
def test_a_garbled_file_fails(tmp_path, damage):
    run = Run(1184, dc_bits())
    if damage == "mid_level_dout":
        run.columns["v(dout)"][run.at([700], range(8))] = VDD / 2
    if damage == "no_column":
        del run.columns["v(xdut.x2n)"]
        names = [n for n in NAMES if n != "v(xdut.x2n)"]
        data = np.column_stack([run.time] + [run.columns[n] for n in names])
        np.savetxt(tmp_path / "mod_dc.dat", data, fmt="% .9e", header=" time " + " ".join(names), comments="")
    else:
        run.write(tmp_path / "mod_dc.dat")
    path = tmp_path / "mod_dc.dat"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "word":
        lines[5000] = lines[5000].replace(lines[5000].split()[2], "x1.5", 1)
    elif damage == "cut_row":
        lines[3000] = lines[3000][:50] + "\n"
    elif damage == "short":
        lines = lines[:8 * (16 + 1000)]
    elif damage == "empty":
        lines = []
    path.write_text("".join(lines))
    code, figures = run_post(tmp_path, "dc")
    assert code != 0
    assert "err_pct" not in figures


# WAKE-UP FROM PD

def load_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import mod_post
    mod_post.set_clock(T)
    return mod_post


@pytest.mark.parametrize("last_moved, expected", [(39, 72), (19, 52)])
def test_wake_clock_is_the_first_settled_clock(tmp_path, last_moved, expected):
    # VCMO 0.1 V low up to a clock: the check needs 32 clocks past it, as the two 16-clock means compare
    run = shifted(Run(1184, dc_bits()), "v(xdut.vcmo)", range(0, last_moved + 1), range(8), -0.1)
    run.write(tmp_path / "mod_dc.dat")
    mod_post = load_module()
    d = mod_post.load(str(tmp_path / "mod_dc.dat"))
    assert mod_post.wake_clock(d, WINDOW_A) == expected


def test_wake_clock_needs_the_check_to_hold_to_the_window(tmp_path):
    # settled early, then a drift just before the window: no wake-up
    run = shifted(Run(1184, dc_bits()), "v(xdut.ib1)", range(WINDOW_A - 8, WINDOW_A), range(8), 0.01)
    run.write(tmp_path / "mod_dc.dat")
    mod_post = load_module()
    assert mod_post.wake_clock(mod_post.load(str(tmp_path / "mod_dc.dat")), WINDOW_A) is None


@pytest.mark.parametrize("later", ["a", "b"])
def test_wake_up_takes_the_later_window_in_both_orders(tmp_path, later):
    mod_post = load_module()
    runs = {}
    for label, last in (("a", 59 if later == "a" else 29), ("b", 59 if later == "b" else 29)):
        run = shifted(Run(700, dc_bits()[:700]), "v(xdut.vcmi)", range(0, last + 1), range(8), -0.1)
        run.write(tmp_path / f"{label}.dat")
        runs[label] = mod_post.load(str(tmp_path / f"{label}.dat"))
    figures = mod_post.dc_window_figures([("a", runs["a"], WINDOW_A, 0.4), ("b", runs["b"], WINDOW_A, 0.4)])
    assert figures["wake_clocks"] == 92
    assert figures["wake_us"] == pytest.approx(92 * T * 1e6)


def test_wake_up_scales_with_the_clock(tmp_path):
    # the same samples read at half the rate give twice the time
    run = shifted(Run(700, dc_bits()[:700]), "v(xdut.vcmo)", range(0, 40), range(8), -0.1)
    run.time = run.time * 2
    run.write(tmp_path / "lp.dat")
    mod_post = load_module()
    mod_post.set_clock(2 * T)
    try:
        d = mod_post.load(str(tmp_path / "lp.dat"))
        figures = mod_post.dc_window_figures([("a", d, WINDOW_A, 0.4)])
    finally:
        mod_post.set_clock(T)
    assert figures["wake_clocks"] == 72
    assert figures["wake_us"] == pytest.approx(72 * 2 * T * 1e6)
