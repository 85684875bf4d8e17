#!/usr/bin/env python3
import os
import sys

import numpy as np

T = 78.125e-9
T0 = 16 * T          # the clock's first edge
FS_V = 0.8           # full scale: VREFP - VREFN
STEPS = 8            # samples per clock in the file (T/8 grid)
WINDOW = 512
DC_WINDOWS = (("a", 128, 0.4), ("b", 672, -0.4))
SINE_START, SINE_COUNT = 128, 896
SINE_LAG = 2

LEVELS = ("v(xdut.ib1)", "v(xdut.ib2)", "v(xdut.vcmi)", "v(xdut.vcmo)")
COMMON_MODES = (("y1", "v(xdut.y1p)", "v(xdut.y1n)"), ("y2", "v(xdut.y2p)", "v(xdut.y2n)"),
                ("x1", "v(xdut.x1p)", "v(xdut.x1n)"), ("x2", "v(xdut.x2p)", "v(xdut.x2n)"))
COLUMNS = ("time", "v(dout)", "v(vdd)", "v(inp)", "v(inn)") + LEVELS + tuple(
    node for _, p, m in COMMON_MODES for node in (p, m))
FORMATS = {"avg_": "{:.6f}", "wake_us": "{:.3f}", "vcm_y": "{:.4f}", "vcm_x": "{:.4f}", "err_": "{:.4f}", "vcm_out_error_mv": "{:.2f}",
           "vcm_in_error_mv": "{:.2f}"}


# READING

def load(path):
    """Columns of a wrdata file (single scale, with vector names), by name."""
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: the deck did not write its samples")
    with open(path) as f:
        names = f.readline().split()
        rows = []
        for number, line in enumerate(f, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise SystemExit(f"{path}:{number}: {len(fields)} columns, not the header's {len(names)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a number in {line.strip()!r}")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise SystemExit(f"{path}: no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: a value is not finite")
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


# FILTERS

def sinc2_weights():
    w = np.convolve(np.ones(256), np.ones(256))   # 511 taps, a triangle
    return w / w.sum()


def sinc2_average(b):
    """sinc2 average of one window's bits (+1/-1), in volts."""
    if len(b) < 511:
        raise SystemExit(f"{len(b)} bits: the sinc2 average needs 511")
    return float(np.dot(sinc2_weights(), b[:511])) * FS_V


def sinc3(x):
    k = np.convolve(np.convolve(np.ones(64), np.ones(64)), np.ones(64))
    return np.convolve(x, k / k.sum(), mode="valid")


# SETTLE CHECK

def mean_over(d, n0, n1, k):
    """Mean of every column over clocks n0 .. n1-1 at sample k: the clock-to-clock ripple that follows the
    bit pattern (a few mV on VCMO and the virtual grounds) is not a drift, so settling is judged on means."""
    rows = [at_clock(d, n, k) for n in range(n0, n1)]
    return {key: float(np.mean([r[key] for r in rows])) for key in rows[0]}


def settle(d, n, label, quiet=False):
    """R10: at clock n (a window's start) every monitored node is settled and where it should be: the mean
    of the 16 clocks before n against the mean of the 16 before those, and the levels against their targets.
    Returns the verdict, the common modes and the VCMI and VCMO levels they were held to."""
    now1, now2 = mean_over(d, n - 16, n, 2), mean_over(d, n - 16, n, 6)
    was1, was2 = mean_over(d, n - 32, n - 16, 2), mean_over(d, n - 32, n - 16, 6)
    vdd = now1["v(vdd)"]
    checks = []

    # bias outputs: no drift over the last 16 clocks
    for key in LEVELS:
        checks.append((key, abs(now1[key] - was1[key]) <= 2e-3))
    vcmi, vcmo = now1["v(xdut.vcmi)"], now1["v(xdut.vcmo)"]
    checks.append(("levels VCMI VCMO", abs(vcmo - vdd / 2) < 0.02 and abs(vcmi - 0.2778 * vdd) < 0.03))

    # outputs (sampled in P1): settled, and near VCMO (the CMFB's static offset is the amplifier bench's
    # business); virtual grounds (late in P2): settled at VCMI (design review C2)
    cm = {}
    for tag, p, m in COMMON_MODES:
        now, was = (now1, was1) if tag.startswith("y") else (now2, was2)
        c = 0.5 * (now[p] + now[m])
        c0 = 0.5 * (was[p] + was[m])
        cm[tag] = c
        target, limit = (vcmo, 0.15) if tag.startswith("y") else (vcmi, 0.05)
        checks.append((f"cm {tag}", abs(c - target) < limit and abs(c - c0) < 3e-3))

    ok = True
    for key, good in checks:
        if not good:
            if not quiet:
                print(f"# settle check failed at window {label}: {key}", file=sys.stderr)
            ok = False
    return ok, cm, {"vcmi": vcmi, "vcmo": vcmo}


def wake_clock(d, n0, first=32):
    """The earliest clock from which the settle check passes at every clock up to the window's start n0, or
    None when it fails at n0. The clock starts with PD's fall, so this is the wake-up in clocks."""
    if not settle(d, n0, "wake", quiet=True)[0]:
        return None
    n = n0
    while n > first and settle(d, n - 1, "wake", quiet=True)[0]:
        n -= 1
    return n


def set_clock(period):
    """The clock period of the run to be read (the low-power mode runs at half the rate); the first edge
    stays at 16 clocks."""
    global T, T0
    T, T0 = period, 16 * period


# FIGURES

def dc_figures(d):
    """Both DC windows of one run: see dc_window_figures."""
    return dc_window_figures([(label, d, n0, vin) for label, n0, vin in DC_WINDOWS])


def dc_window_figures(windows):
    """DC windows (label, samples, first counted clock, input): sinc2 averages, the worse error, the settle
    check and the common modes' distances from VCMO (outputs) and VCMI (virtual grounds), the worse over
    the windows."""
    figures = {}
    errors, out_error, in_error, wakes = [], [], [], []
    settled = True
    for label, d, n0, vin in windows:
        ok, cm, levels = settle(d, n0, label)
        settled &= ok
        wakes.append(wake_clock(d, n0))
        b = bits(d, n0, WINDOW)
        avg = sinc2_average(b)
        errors.append(abs(avg - vin) / FS_V * 100)
        figures[f"avg_{label}_v"] = avg
        figures[f"ones_{label}"] = int((b > 0).sum())
        for tag, c in cm.items():
            figures[f"vcm_{tag}_{label}"] = c
        out_error += [abs(cm["y1"] - levels["vcmo"]), abs(cm["y2"] - levels["vcmo"])]
        in_error += [abs(cm["x1"] - levels["vcmi"]), abs(cm["x2"] - levels["vcmi"])]
    figures["err_pct"] = max(errors)
    figures["settle_ok"] = 1 if settled else 0
    # each run starts in PD, which falls with the clock's first edge; no figure when a window never settled
    if all(n is not None for n in wakes):
        figures["wake_clocks"] = max(wakes)
        figures["wake_us"] = max(wakes) * T * 1e6
    figures["vcm_out_error_mv"] = 1e3 * max(out_error)
    figures["vcm_in_error_mv"] = 1e3 * max(in_error)
    return figures


def sine_figures(d):
    """sinc3-by-64 of the bitstream against the same filter of the input, at every clock, % of full scale."""
    n0, count = SINE_START, SINE_COUNT
    ok, _, _ = settle(d, n0, "s")
    b = bits(d, n0, count) * FS_V
    # the input is sampled where P1D opens (the end of P1: sample k = 4 of the clock); the bit of clock n
    # answers the input of clock n-2 (u enters y1 in that clock's P2, y2 one clock on, and the comparator fires
    # at the next P1): a fixed delay of the loop, not fitted
    u = np.array([at_clock(d, n, 4)["v(inp)"] - at_clock(d, n, 4)["v(inn)"] for n in range(n0, n0 + count)])
    e = sinc3(b[SINE_LAG:]) - sinc3(u[:count - SINE_LAG])
    return {
        "lag_clocks": SINE_LAG,
        "compared": len(e),
        "err_rms_pct": float(np.sqrt(np.mean(e ** 2))) / FS_V * 100,
        "err_max_pct": float(np.max(np.abs(e))) / FS_V * 100,
        "settle_ok": 1 if ok else 0,
    }


def show(figures):
    for name, value in figures.items():
        style = next((f for prefix, f in FORMATS.items() if name.startswith(prefix)), "{}")
        print(f"{name} = {style.format(value)}")


def dc(d):
    show(dc_figures(d))


def sine(d):
    show(sine_figures(d))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = {"dc": "mod_dc.dat", "sine": "mod_sine.dat"}.get(mode)
    if name is None:
        raise SystemExit("usage: mod_post.py dc|sine")
    d = load(os.path.join(folder, name))
    {"dc": dc, "sine": sine}[mode](d)


if __name__ == "__main__":
    main()
