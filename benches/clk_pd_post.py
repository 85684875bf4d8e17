#!/usr/bin/env python3
import os
import sys

import numpy as np

COLUMNS = ["v(vdd)", "v(clk)", "v(pd)", "v(run)", "v(p1)", "v(p1b)", "v(p1d)", "v(p1db)",
           "v(p2)", "v(p2b)", "v(p2d)", "v(p2db)", "v(q)", "v(vd)"]
PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]
ACTIVE_HIGH = {"p1": True, "p1b": False, "p1d": True, "p1db": False,
               "p2": True, "p2b": False, "p2d": True, "p2db": False}
FAMILY = {name: int(name[1]) for name in PHASES}
PD_RISES = 8
EDGE_WINDOW = 12e-9
MIN_PULSES = 1


def fail(message):
    print(f"clk_pd_post: {message}", file=sys.stderr)
    sys.exit(1)


# READING

def load(path):
    if not os.path.exists(path):
        fail(f"{path} is missing: the deck did not finish")
    with open(path) as f:
        header = f.readline().split()
        if header != ["time"] + COLUMNS:
            fail(f"{path}: header {' '.join(header)!r} is not the deck's vectors")
        try:
            data = np.loadtxt(f)
        except ValueError as error:
            fail(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or len(data) < 1000:
        fail(f"{path}: {data.shape} is not a transient of the deck's vectors")
    names = ["time"] + [c[2:-1] for c in COLUMNS]
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t, x, level, start):
    """Times where x crosses level (linear between points) after start, each with +1 rising or -1 falling."""
    d = x - level
    k = np.nonzero((np.sign(d[:-1]) != np.sign(d[1:])) & (d[:-1] != 0) & (t[1:] > start))[0]
    times = t[k] + (t[k + 1] - t[k]) * d[k] / (d[k] - d[k + 1])
    return [(time, 1 if d[i] < 0 else -1) for time, i in zip(times, k)]


def level_at(w, name, time):
    return float(np.interp(time, w["time"], w[name]))


# FIGURES

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    w = load(os.path.join(folder, "clk_pd.dat"))
    t = w["time"]
    vdd = w["vdd"][-1]
    mid = w["vdd"] / 2
    ready = t[np.argmax(w["vdd"] >= 0.9 * vdd)]

    # PD and CLK edges
    pd = crossings(t, w["pd"], mid, ready)
    rises = [time for time, sense in pd if sense > 0]
    falls = [time for time, sense in pd if sense < 0]
    if len(rises) != PD_RISES or len(falls) != PD_RISES + 1 or falls[0] > rises[0]:
        fail(f"PD edges: {len(rises)} rising and {len(falls)} falling, not {PD_RISES} and {PD_RISES + 1}")
    clk = crossings(t, w["clk"], mid, ready)
    clk_rises = [time for time, sense in clk if sense > 0]
    if len(clk_rises) < 10:
        fail("CLK did not run")
    period = float(np.median(np.diff(clk_rises)))

    # phase events: +1 on (switch closing), -1 off
    events = {}
    for name in PHASES:
        sign = 1 if ACTIVE_HIGH[name] else -1
        events[name] = [(time, sense * sign) for time, sense in crossings(t, w[name], mid, ready)]

    # non-overlap at each CLK edge: the family turning off against the one turning on
    gaps = []
    edge_gaps = []
    malformed = 0
    pd_edges = sorted(rises + falls)
    for edge, sense in clk:
        off_family = 1 if sense < 0 else 2
        off = [time for name in PHASES if FAMILY[name] == off_family
               for time, s in events[name] if s < 0 and edge <= time < edge + EDGE_WINDOW]
        on = [time for name in PHASES if FAMILY[name] != off_family
              for time, s in events[name] if s > 0 and edge <= time < edge + EDGE_WINDOW]
        if len(off) not in (0, 4) or len(on) not in (0, 4):
            malformed += 1
            continue
        if off and on:
            gap = (min(on) - max(off), max(on) - min(off))
            gaps.append(gap)
            if any(0 <= edge - e < 2 * period for e in pd_edges):
                edge_gaps.append(gap)
    if not gaps or not edge_gaps:
        fail("no CLK edge where one family turned off and the other on")

    # pulse widths against each phase's own median
    short = []
    narrowest = []
    for name in PHASES:
        widths = []
        start = None
        for time, s in events[name]:
            if s > 0:
                start = time
            elif start is not None:
                widths.append(time - start)
                start = None
        if len(widths) < 10:
            fail(f"{name}: {len(widths)} pulses")
        normal = float(np.median(widths))
        short.append(normal - min(widths))
        if name in ("p1", "p2"):
            narrowest.append(min(widths))

    # quiet in PD: from two clocks after PD's rise (one at power-up) to its fall
    windows = [(ready, falls[0])] + [(r + 2 * period, f) for r, f in zip(rises, falls[1:])]
    toggles = 0
    levels_ok = True
    run_low = 0.0
    for a, b in windows:
        inside = (t >= a) & (t <= b)
        rail = w["vdd"][inside]
        for name in PHASES:
            toggles += sum(1 for time, _ in events[name] if a <= time <= b)
            x = w[name][inside]
            if ACTIVE_HIGH[name]:
                levels_ok &= bool(np.all(x < 0.1 * rail))
            else:
                levels_ok &= bool(np.all(x > 0.9 * rail))
        run_low = max(run_low, float(np.max(w["run"][inside] / rail)))
    quiet_ok = int(toggles == 0 and levels_ok)

    # phases resume after each fall (pulses that start before the next PD rise), with RUN high at every switch closing
    resume_ok = 1
    ends = rises + [t[-1]]
    for f, r in zip(falls, ends):
        for name in ("p1", "p2"):
            starts = [time for time, s in events[name] if s > 0 and f <= time <= r]
            stops = [time for time, s in events[name] if s < 0]
            count = sum(1 for a in starts if any(b > a for b in stops))
            if count < MIN_PULSES:
                resume_ok = 0
    run_high = min(level_at(w, "run", time) for name in PHASES for time, s in events[name] if s > 0)
    run_ok = int(run_low < 0.1 and run_high > 0.9 * vdd)

    # DOUT: held through each PD while the input changes sign, then the new decision after it
    hold_ok = 1
    for r, f in zip(rises, falls[1:]):
        before = level_at(w, "q", r + 2 * period)
        expected = level_at(w, "vd", r + 2 * period) > 0
        after_time = next((time for time, s in events["p1"] if s > 0 and time > f), None)
        if after_time is None:
            hold_ok = 0
            continue
        after = level_at(w, "q", after_time + 10e-9)
        held = level_at(w, "q", f)
        changed = level_at(w, "vd", f) > 0
        if (before > vdd / 2) != expected or (held > vdd / 2) != expected or (after > vdd / 2) != changed:
            hold_ok = 0

    figures = {
        "pd_nov_min_ns": 1e9 * min(g[0] for g in gaps),
        "pd_nov_max_ns": 1e9 * max(g[1] for g in gaps),
        "pd_edge_nov_min_ns": 1e9 * min(g[0] for g in edge_gaps),
        "pd_phase_short_ps": 1e12 * max(short),
        "pd_phase_min_ns": 1e9 * min(narrowest),
        "pd_malformed_edges": malformed,
        "pd_toggles": toggles,
        "pd_quiet_ok": int(quiet_ok and malformed == 0),
        "pd_resume_ok": resume_ok,
        "run_low_pct": 100 * run_low,
        "run_high_v": run_high,
        "run_ok": run_ok,
        "dout_hold_ok": hold_ok,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
