#!/usr/bin/env python3
import os

import numpy as np

T = 78.125e-9
T0 = 16 * T
STEPS = 8            # samples per clock in the file
FS_V = 0.8           # full scale: VREFP - VREFN

# loop coefficients: a1 = Cs1/Ci1, a2 = Cs2/Ci2, b = 2 a1, g a2 = theta^2
A1 = 0.25
A2 = 0.25
B = 0.5
G = 0.0283 ** 2 / A2

OVERLOAD_V = 0.96    # 1.2 times full scale
OVERLOAD_CLOCKS = 20
CM_TOLERANCE_V = 5e-3
CM_CLOCKS = 16
NO_RECOVERY = 1000   # printed when the transistors give no opposite bit in the run
COLUMNS = ("time", "v(dout)", "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)",
           "v(inp)", "v(inn)", "v(vdd)")


def load(path):
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: the deck did not write its samples")
    with open(path) as f:
        names = f.readline().split()
        try:
            rows = [list(map(float, line.split())) for line in f if line.strip()]
        except ValueError as err:
            raise SystemExit(f"{path}: unreadable number ({err})")
    for name in COLUMNS:
        if name not in names:
            raise SystemExit(f"{path}: no column {name}")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape} does not match the header's {len(names)} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def clocks(d, k):
    """Every column at sample k of each whole clock in the file (k = 2: P1, after the decision and
    with both integrators holding; k = 4: the end of P1, where the input is sampled)."""
    t = d["time"]
    count = int((t[-1] - T0) / T) - 1
    if count < 1:
        raise SystemExit("the file holds no whole clock")
    want = T0 + np.arange(count) * T + k * T / STEPS
    idx = np.clip(np.searchsorted(t, want - T / 1000), 0, len(t) - 1)
    if np.any(np.abs(t[idx] - want) > T / 100):
        raise SystemExit("the samples are not on the T/8 grid")
    return {key: v[idx] for key, v in d.items()}


def ideal_loop(u, y1, y2, clip1, clip2):
    """Bits (+1/-1) of the ideal loop on input u (V differential), from states y1, y2 (V differential),
    with y1 held within clip1 = (low, high) and y2 within clip2."""
    bits = np.empty(len(u))
    for n, un in enumerate(u):
        v = 1.0 if y2 >= 0 else -1.0
        bits[n] = v
        y1_next = y1 + A1 * (un - FS_V * v) - G * y2
        y2_next = y2 + A2 * (y1 - B * FS_V * v)
        y1 = min(max(y1_next, clip1[0]), clip1[1])
        y2 = min(max(y2_next, clip2[0]), clip2[1])
    return bits


def recovery(bits, release, polarity):
    """Ordinal of the first bit opposite to polarity from index release on (the release clock is 1),
    or None when there is none."""
    opposite = np.nonzero(bits[release:] == -polarity)[0]
    if len(opposite) == 0:
        return None
    return int(opposite[0]) + 1


def overload_span(u):
    """First overload clock and first release clock, found from the sampled input."""
    over = np.nonzero(np.abs(u) > 0.9 * OVERLOAD_V)[0]
    if len(over) == 0:
        raise SystemExit("no clock samples the overload")
    start = int(over[0])
    back = np.nonzero(np.abs(u[start:]) < 0.05 * OVERLOAD_V)[0]
    if len(back) == 0:
        raise SystemExit("the input never returns to 0 V")
    release = start + int(back[0])
    if release - start != OVERLOAD_CLOCKS:
        raise SystemExit(f"the overload lasts {release - start} clocks, not {OVERLOAD_CLOCKS}")
    if start < 2 * CM_CLOCKS:
        raise SystemExit("no warm-up before the overload")
    return start, release


def analyse(d):
    p1 = clocks(d, 2)
    end_p1 = clocks(d, 4)
    vdd = p1["v(vdd)"]
    bits = np.where(p1["v(dout)"] > vdd / 2, 1.0, -1.0)
    if np.any(np.abs(p1["v(dout)"] - vdd / 2) < 0.3 * vdd):
        raise SystemExit("DOUT is not at a logic level in some P1")
    u = end_p1["v(inp)"] - end_p1["v(inn)"]
    y1 = p1["v(xdut.y1p)"] - p1["v(xdut.y1n)"]
    y2 = p1["v(xdut.y2p)"] - p1["v(xdut.y2n)"]
    start, release = overload_span(u)
    polarity = 1.0 if u[start] > 0 else -1.0

    # the bits must be int2's sign wherever y2 is clear of the comparator's offset
    clear = np.abs(y2[start:]) > 0.02
    agree = np.mean(bits[start:][clear] == np.sign(y2[start:][clear])) if np.any(clear) else 0.0
    if agree < 0.95:
        raise SystemExit(f"the bits follow int2's sign in only {100 * agree:.0f} % of the clocks")

    clip1 = (float(y1[start:].min()), float(y1[start:].max()))
    clip2 = (float(y2[start:].min()), float(y2[start:].max()))
    ideal = ideal_loop(u[start:], y1[start], y2[start], clip1, clip2)
    ideal_clocks = recovery(ideal, release - start, polarity)
    if ideal_clocks is None:
        raise SystemExit("the ideal loop does not recover within the run")
    clocks_t = recovery(bits, release, polarity)

    # common modes: the mean of the last 16 clocks against that of the 16 before the overload
    cm_ok = 1
    shifts = {}
    last = len(bits) - CM_CLOCKS
    if clocks_t is None or release + clocks_t > last:
        cm_ok = 0
    for tag in ("y1", "y2"):
        cm = 0.5 * (p1[f"v(xdut.{tag}p)"] + p1[f"v(xdut.{tag}n)"])
        shift = float(np.mean(cm[last:]) - np.mean(cm[start - CM_CLOCKS:start]))
        shifts[tag] = shift
        if abs(shift) > CM_TOLERANCE_V:
            cm_ok = 0

    if clocks_t is None:
        clocks_t = NO_RECOVERY
    return {
        "recovery_clocks": clocks_t,
        "recovery_ideal_clocks": ideal_clocks,
        "recovery_excess_clocks": clocks_t - ideal_clocks,
        "overload_cm_ok": cm_ok,
        "clip_y1_high_v": clip1[1],
        "clip_y1_low_v": clip1[0],
        "clip_y2_high_v": clip2[1],
        "clip_y2_low_v": clip2[0],
        "cm_shift_y1_mv": 1e3 * shifts["y1"],
        "cm_shift_y2_mv": 1e3 * shifts["y2"],
        "overload_first_clock": start,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = analyse(load(os.path.join(folder, "overload.dat")))
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
