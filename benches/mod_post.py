#!/usr/bin/env python3
"""Post script of the modulator benches mod_dc and mod_sine.

Reads the sampled nodes that the deck wrote in $SIGNOFF_DIR (wrdata on a T/8 grid from the clock's start
t0 = 16 T) and prints figures as `name = number`:
  dc:   err_pct (worse |sinc2 average - input| of windows A and B, % of the 0.8 V full scale), avg_a_v, avg_b_v,
        settle_ok (R10: bias, VCMI, VCMO, both integrators' output common modes and virtual-ground common modes
        settled at each window's start), and the common modes it checked.
  sine: err_rms_pct and err_max_pct (sinc3-by-64 of the bitstream, at every clock, against the same filter of
        the input delayed by the loop's two clocks, % of full scale), compared (filtered samples compared).
It exits non-zero when the file is missing, short or unparsable: a check that cannot run fails.
"""
import os
import sys

import numpy as np

T = 78.125e-9
T0 = 16 * T
FS_V = 0.8           # full scale: VREFP - VREFN
STEPS = 8            # samples per clock in the file (T/8 grid)


def load(path):
    with open(path) as f:
        names = f.readline().split()
        rows = [list(map(float, line.split())) for line in f if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape} columns do not match the header's {len(names)}")
    return {n: data[:, i] for i, n in enumerate(names)}


def at_clock(d, n, k):
    """Values of every column at clock n, sample k of 8 (k=2: P1, after the decision; k=6: late in P2)."""
    t = T0 + n * T + k * T / STEPS
    i = int(round(d["time"].searchsorted(t - T / 1000)))
    if i >= len(d["time"]) or abs(d["time"][i] - t) > T / 100:
        raise SystemExit(f"no sample at t = {t:.4e} s")
    return {key: v[i] for key, v in d.items()}


def bits(d, n0, count):
    """DOUT of clocks n0 .. n0+count-1 as +1/-1, read in P1 after each decision."""
    vdd = at_clock(d, n0, 2)["v(vdd)"]
    out = []
    for n in range(n0, n0 + count):
        v = at_clock(d, n, 2)["v(dout)"]
        if abs(v - vdd / 2) < 0.3 * vdd:
            raise SystemExit(f"DOUT at clock {n} is {v:.3f} V: not a logic level")
        out.append(1.0 if v > vdd / 2 else -1.0)
    return np.array(out)


def sinc2_weights():
    w = np.convolve(np.ones(256), np.ones(256))   # 511 taps, a triangle
    return w / w.sum()


def mean_over(d, n0, n1, k):
    """Mean of every column over clocks n0 .. n1-1 at sample k: the clock-to-clock ripple that follows the
    bit pattern (a few mV on VCMO and the virtual grounds) is not a drift, so settling is judged on means."""
    rows = [at_clock(d, n, k) for n in range(n0, n1)]
    return {key: float(np.mean([r[key] for r in rows])) for key in rows[0]}


def settle(d, n, label):
    """R10: at clock n (a window's start) every monitored node is settled and where it should be: the mean
    of the 16 clocks before n against the mean of the 16 before those, and the levels against their targets."""
    now1, now2 = mean_over(d, n - 16, n, 2), mean_over(d, n - 16, n, 6)
    was1, was2 = mean_over(d, n - 32, n - 16, 2), mean_over(d, n - 32, n - 16, 6)
    vdd = now1["v(vdd)"]
    ok = True
    checks = []
    def drift(key, a, b, lim):
        return abs(a[key] - b[key]) <= lim
    # bias outputs: no drift over the last 16 clocks
    for key, lim in (("v(xdut.ib1)", 2e-3), ("v(xdut.ib2)", 2e-3), ("v(xdut.vcmi)", 2e-3), ("v(xdut.vcmo)", 2e-3)):
        good = drift(key, now1, was1, lim)
        checks.append((key, good)); ok &= good
    vcmi, vcmo = now1["v(xdut.vcmi)"], now1["v(xdut.vcmo)"]
    good = abs(vcmo - vdd / 2) < 0.02 and abs(vcmi - 0.2778 * vdd) < 0.03
    checks.append(("levels VCMI VCMO", good)); ok &= good
    cm = {}
    for tag, p, m, smp, was in (("y1", "v(xdut.y1p)", "v(xdut.y1n)", now1, was1), ("y2", "v(xdut.y2p)", "v(xdut.y2n)", now1, was1),
                                ("x1", "v(xdut.x1p)", "v(xdut.x1n)", now2, was2), ("x2", "v(xdut.x2p)", "v(xdut.x2n)", now2, was2)):
        c = 0.5 * (smp[p] + smp[m]); c0 = 0.5 * (was[p] + was[m])
        cm[tag] = c
        # outputs: settled, and near VCMO (the CMFB's static offset is the amplifier bench's business);
        # virtual grounds: settled at VCMI (design review C2)
        target = vcmo if tag.startswith("y") else vcmi
        lim = 0.15 if tag.startswith("y") else 0.05
        good = abs(c - target) < lim and abs(c - c0) < 3e-3
        checks.append((f"cm {tag}", good)); ok &= good
    for key, good in checks:
        if not good:
            print(f"# settle check failed at window {label}: {key}", file=sys.stderr)
    return ok, cm


def dc(d):
    w = sinc2_weights()
    res = {}
    ok_all = True
    for label, n0, vin in (("a", 128, 0.4), ("b", 672, -0.4)):
        ok, cm = settle(d, n0, label)
        ok_all &= ok
        b = bits(d, n0, 512)
        avg = float(np.dot(w, b[:511])) * FS_V
        res[label] = (avg, abs(avg - vin) / FS_V * 100)
        print(f"avg_{label}_v = {avg:.6f}")
        print(f"ones_{label} = {int((b > 0).sum())}")
        for tag, c in cm.items():
            print(f"vcm_{tag}_{label} = {c:.4f}")
    print(f"err_pct = {max(res['a'][1], res['b'][1]):.4f}")
    print(f"settle_ok = {1 if ok_all else 0}")


def sinc3(x):
    k = np.convolve(np.convolve(np.ones(64), np.ones(64)), np.ones(64))
    return np.convolve(x, k / k.sum(), mode="valid")


def sine(d):
    n0, count = 128, 896        # 1024 clocks in all (R12)
    ok, _ = settle(d, n0, "s")
    b = bits(d, n0, count) * FS_V
    # the input is sampled where P1D opens (the end of P1: sample k = 4 of the clock); the bit of clock n
    # answers the input of clock n-2 (u enters y1 in that clock's P2, y2 one clock on, and the comparator fires
    # at the next P1): a fixed delay of the loop, not fitted
    u = np.array([at_clock(d, n, 4)["v(inp)"] - at_clock(d, n, 4)["v(inn)"] for n in range(n0, n0 + count)])
    lag = 2
    e = sinc3(b[lag:]) - sinc3(u[:count - lag])
    r = float(np.sqrt(np.mean(e ** 2)))
    print(f"lag_clocks = {lag}")
    print(f"compared = {len(e)}")
    print(f"err_rms_pct = {r / FS_V * 100:.4f}")
    print(f"err_max_pct = {float(np.max(np.abs(e))) / FS_V * 100:.4f}")
    print(f"settle_ok = {1 if ok else 0}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = {"dc": "mod_dc.dat", "sine": "mod_sine.dat"}.get(mode)
    if name is None:
        raise SystemExit("usage: mod_post.py dc|sine")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: the deck did not write its samples")
    d = load(path)
    {"dc": dc, "sine": sine}[mode](d)


if __name__ == "__main__":
    main()
