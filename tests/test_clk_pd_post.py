import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "clk_pd_post.py"
SPEC = importlib.util.spec_from_file_location("clk_pd_post", SCRIPT)
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD = 1.8
T = 78.125e-9
STEP = 0.05e-9
EDGE = 0.2e-9
OFF_DELAY = {"": 0.3e-9, "d": 1.0e-9}
ON_DELAY = {"": 2.5e-9, "d": 2.0e-9}


def pd_schedule():
    """PD high from power-up to the middle of P2 of clock 2, then eight episodes of four clocks."""
    first = 200e-9 + 2 * T + 0.75 * T
    rises = [200e-9 + (5 + 7 * i) * T + 0.1 * T * i for i in range(post.PD_RISES)]
    return first, rises, [r + 4 * T for r in rises]


def ramp(t, edges, start_high):
    """A logic wave with linear 0.2 ns edges at the given times."""
    x = np.full(t.shape, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        x[t >= edge + EDGE] = VDD if level else 0.0
        k = (t >= edge) & (t < edge + EDGE)
        fraction = (t[k] - edge) / EDGE
        x[k] = VDD * (fraction if level else 1 - fraction)
    return x


def write(path, cut_last=False, toggle_in_pd=False):
    """clkgen as the design means it: !PD sampled on CLK's fall enables phase 1, that enable sampled on
    CLK's rise enables phase 2; each phase closes its switches a little after its edge and opens them
    early on the next."""
    t = np.arange(0, 5050e-9, STEP)
    first, rises, falls = pd_schedule()
    pd_edges = [first] + [x for pair in zip(rises, falls) for x in pair]
    clock_rises = [200e-9 + k * T for k in range(64)]
    clock_edges = [e for r in clock_rises for e in (r, r + T / 2)]
    waves = {"vdd": np.minimum(t / 100e-9, 1.0) * VDD, "clk": ramp(t, clock_edges, False), "pd": ramp(t, pd_edges, True)}

    def pd_at(time):
        return sum(1 for e in pd_edges if e <= time) % 2 == 0

    events = {name: [] for name in post.PHASES}
    run_edges = []
    en1 = en2 = False
    for r in clock_rises:
        en2_new = en1
        if en1:
            for kind in ("", "d"):
                events["p1" + kind] += [r + ON_DELAY[kind], r + T / 2 + OFF_DELAY[kind]]
        en1_new = not pd_at(r + T / 2)
        if en2_new:
            for kind in ("", "d"):
                events["p2" + kind] += [r + T / 2 + ON_DELAY[kind], r + T + OFF_DELAY[kind]]
        if (en1 or en2) != (en1_new or en2_new):
            run_edges.append(r + T / 2 + 1e-9)
        en1, en2 = en1_new, en2_new
    if cut_last:
        last = max(i for i, e in enumerate(events["p2"][::2]) if e < rises[0])
        events["p2"][2 * last + 1] -= 10e-9
    if toggle_in_pd:
        events["p1"] += [rises[3] + 2.5 * T, rises[3] + 2.5 * T + 5e-9]
    for kind in ("", "d"):
        for family in ("p1", "p2"):
            name = family + kind
            times = sorted(events[name])
            waves[name] = ramp(t, times, False)
            waves[family + kind + "b"] = VDD - waves[name]
    waves["run"] = ramp(t, sorted(run_edges), False)
    vd_edges = [r + 3 * T for r in rises]
    waves["vd"] = np.where(np.searchsorted(vd_edges, t) % 2 == 0, 0.01, -0.01)
    pulses = list(zip(events["p1"][::2], events["p1"][1::2]))
    decisions = [r for r in clock_rises if any(a <= r + ON_DELAY[""] <= b for a, b in pulses)]
    q = np.zeros(t.shape)
    for r in decisions:
        q[t >= r + 3e-9] = VDD if np.interp(r, t, waves["vd"]) > 0 else 0.0
    waves["q"] = q
    with open(path, "w") as f:
        f.write("time " + " ".join(post.COLUMNS) + "\n")
        columns = [t] + [waves[c[2:-1]] for c in post.COLUMNS]
        np.savetxt(f, np.column_stack(columns), fmt="%.12e")


def run(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_design_as_meant_passes(tmp_path):
    write(tmp_path / "clk_pd.dat")
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["pd_nov_min_ns"] - 1.0) < 0.05
    assert abs(figures["pd_nov_max_ns"] - 2.2) < 0.05
    assert figures["pd_phase_short_ps"] < 20
    assert figures["pd_quiet_ok"] == 1
    assert figures["pd_resume_ok"] == 1
    assert figures["run_ok"] == 1
    assert figures["dout_hold_ok"] == 1


def test_phase_cut_short_at_pd_is_caught(tmp_path):
    write(tmp_path / "clk_pd.dat", cut_last=True)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pd_phase_short_ps"] > 5000


def test_toggle_in_pd_is_caught(tmp_path):
    write(tmp_path / "clk_pd.dat", toggle_in_pd=True)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pd_quiet_ok"] == 0


def test_missing_waveforms_fail(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
