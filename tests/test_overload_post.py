import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("overload_post", ROOT / "benches" / "overload_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

WARM = 40
TOTAL = 120
VDD = 1.8
CM = 0.9


def trajectory(polarity=1.0):
    """The S2 case: the ideal loop clipped at +-1.0 V from rest, 0.96 V for 20 clocks, then 0 V."""
    u = np.zeros(TOTAL)
    u[WARM:WARM + 20] = polarity * post.OVERLOAD_V
    y1 = np.zeros(TOTAL)
    y2 = np.zeros(TOTAL)
    bits = np.where(np.arange(TOTAL) % 2 == 0, 1.0, -1.0)
    a, b = 0.0, 0.0
    for n in range(WARM, TOTAL):
        y1[n], y2[n] = a, b
        v = 1.0 if b >= 0 else -1.0
        bits[n] = v
        a, b = (min(max(a + post.A1 * (u[n] - post.FS_V * v) - post.G * b, -1.0), 1.0),
                min(max(b + post.A2 * (a - post.B * post.FS_V * v), -1.0), 1.0))
    return u, y1, y2, bits


def write(path, u, y1, y2, bits, cm1=None):
    """One file on the deck's T/8 grid, each clock's values held over the whole clock."""
    cm1 = np.full(TOTAL, CM) if cm1 is None else cm1
    lead = 16 * post.STEPS
    rows = []
    for i in range(lead + TOTAL * post.STEPS + 1):
        n = max(min((i - lead) // post.STEPS, TOTAL - 1), 0)
        rows.append((i * post.T / post.STEPS, VDD if bits[n] > 0 else 0.0,
                     cm1[n] + y1[n] / 2, cm1[n] - y1[n] / 2, CM + y2[n] / 2, CM - y2[n] / 2,
                     CM + u[n] / 2, CM - u[n] / 2, VDD))
    with open(path, "w") as f:
        f.write(" ".join(post.COLUMNS) + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_ideal_loop_reproduces_s2_clipped():
    u = np.r_[np.full(20, post.OVERLOAD_V), np.zeros(60)]
    bits = post.ideal_loop(u, 0.0, 0.0, (-1.0, 1.0), (-1.0, 1.0))
    assert post.recovery(bits, 20, 1.0) == 11


def test_ideal_loop_reproduces_s2_unclipped(monkeypatch):
    monkeypatch.setattr(post, "G", 0.0)
    u = np.r_[np.full(20, post.OVERLOAD_V), np.zeros(60)]
    bits = post.ideal_loop(u, 0.0, 0.0, (-1e9, 1e9), (-1e9, 1e9))
    assert post.recovery(bits, 20, 1.0) == 16


def test_recovery_counts_release_clock_as_one():
    bits = np.array([1, 1, 1, 1, -1, 1, 1, 1, 1, 1, -1], dtype=float)
    assert post.recovery(bits, 5, 1.0) == 6
    assert post.recovery(-bits, 5, -1.0) == 6
    assert post.recovery(bits, 5, -1.0) == 1
    assert post.recovery(np.ones(8), 2, 1.0) is None


def test_ideal_run_gives_no_excess(tmp_path):
    write(tmp_path / "overload.dat", *trajectory())
    figures = post.analyse(post.load(tmp_path / "overload.dat"))
    assert figures["recovery_clocks"] == 11
    assert figures["recovery_ideal_clocks"] == 11
    assert figures["recovery_excess_clocks"] == 0
    assert figures["overload_cm_ok"] == 1
    assert figures["overload_first_clock"] == WARM
    assert figures["clip_y2_high_v"] == pytest.approx(1.0)


def test_negative_overload(tmp_path):
    u, y1, y2, bits = trajectory(-1.0)
    write(tmp_path / "overload.dat", u, y1, y2, bits)
    figures = post.analyse(post.load(tmp_path / "overload.dat"))
    assert figures["recovery_clocks"] == 11
    assert figures["recovery_excess_clocks"] == 0


def test_late_recovery_counts_two_clocks(tmp_path):
    u, y1, y2, bits = trajectory()
    first = WARM + 20 + 10
    assert bits[first] < 0 and np.all(bits[WARM + 20:first] > 0)
    y1 = np.r_[y1[:first], y1[first], y1[first], y1[first:-2]]
    y2 = np.r_[y2[:first], 0.05, 0.05, y2[first:-2]]
    bits = np.r_[bits[:first], 1.0, 1.0, bits[first:-2]]
    write(tmp_path / "overload.dat", u, y1, y2, bits)
    figures = post.analyse(post.load(tmp_path / "overload.dat"))
    assert figures["recovery_clocks"] == 13
    assert figures["recovery_ideal_clocks"] == 11
    assert figures["recovery_excess_clocks"] == 2


def test_common_mode_left_off(tmp_path):
    cm1 = np.full(TOTAL, CM)
    cm1[-20:] += 0.01
    write(tmp_path / "overload.dat", *trajectory(), cm1=cm1)
    figures = post.analyse(post.load(tmp_path / "overload.dat"))
    assert figures["overload_cm_ok"] == 0
    assert figures["cm_shift_y1_mv"] == pytest.approx(10.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.load(tmp_path / "overload.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "overload.dat"
    write(path, *trajectory())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        post.load(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "overload.dat"
    path.write_text(" ".join(post.COLUMNS) + "\n")
    with pytest.raises(SystemExit):
        post.load(path)


def test_short_overload_fails(tmp_path):
    u, y1, y2, bits = trajectory()
    u[WARM + 19] = 0.0
    write(tmp_path / "overload.dat", u, y1, y2, bits)
    with pytest.raises(SystemExit):
        post.analyse(post.load(tmp_path / "overload.dat"))
