#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

PHASES = ("p1", "p2")
DM_VECTORS = ("vf1", "ii1", "vod1", "vid1", "vf2", "ii2", "vod2", "vid2")
VECTORS = DM_VECTORS + ("vcm", "icm", "idrv")
MIN_POINTS = 10


class Unmeasured(Exception):
    """A figure that the data cannot give, such as a loop that never crosses 0 dB."""


# READING

def load(path, names=VECTORS):
    """Frequency and the complex vectors of one phase, as wrdata writes them (one real and one imaginary
    column a vector, under the vector's name twice)."""
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: the deck did not write its AC vectors")
    with open(path) as f:
        header = f.readline().split()
        lines = [line for line in f if line.strip()]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise SystemExit(f"{path}: header {' '.join(header)!r} is not {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise SystemExit(f"{path}:{number}: {len(fields)} columns, not {len(expected)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < MIN_POINTS:
        raise SystemExit(f"{path}: {len(rows)} frequencies, fewer than {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"{path}: frequencies are not positive and rising")
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


# LOOPS

def dm_loop_gain(v):
    """Tian's loop gain from the voltage run (1) and the current run (2): vf is the pin voltage, ii the
    current from the return side into the pin."""
    return -(v["vf1"] + v["ii2"]) * v["vf1"] / (v["vf1"] ** 2 + v["vf2"] * v["ii1"])


def open_loop_gain(v):
    """vod/vid of the combination of the two runs that carries no current through the break, so that the
    return node floats on its capacitors as in the integrator."""
    weight = -v["ii1"] / v["ii2"]
    return (v["vod1"] + weight * v["vod2"]) / (v["vid1"] + weight * v["vid2"])


def cm_loop_gain(v):
    """The control node released: it would return icm / (idrv + icm) of the driven voltage, with the sign
    of the outputs' coupled current icm."""
    return -v["icm"] / (v["idrv"] + v["icm"])


# MEASURES

def db(x):
    return 20 * np.log10(np.abs(x))


def falling_crossing(frequency, y, level=0.0):
    """First frequency where y falls through level, linear between points."""
    for i in range(1, len(y)):
        if y[i - 1] > level >= y[i]:
            return frequency[i - 1] + (frequency[i] - frequency[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1])
    raise Unmeasured("never falls through 0 dB")


def fold(phase_deg):
    """A loop's phase at its crossover, taken into (-360, 0] deg."""
    return phase_deg - 360 * math.ceil(phase_deg / 360)


def crossover(frequency, loop):
    """Crossover frequency and phase margin of a loop gain."""
    fc = falling_crossing(frequency, db(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return fc, 180 + fold(float(np.interp(fc, frequency, phase)))


def measure(figures, names, function):
    """Figures names from function(), or each the reason it could not be measured."""
    try:
        values = function()
    except Unmeasured as reason:
        for name in names:
            figures[name] = reason
        return
    for name, value in zip(names, values):
        figures[name] = value


def dm_figures(frequency, v):
    """The differential figures of one phase from its two probe runs."""
    figures = {}
    dm = dm_loop_gain(v)
    aol = open_loop_gain(v)
    measure(figures, ("fc", "pm"), lambda: crossover(frequency, dm))
    measure(figures, ("gain_db",), lambda: (float(db(aol[0])),))
    measure(figures, ("ugf",), lambda: (falling_crossing(frequency, db(aol)),))
    return figures


def phase_figures(frequency, v):
    """Every figure of one phase; a figure that cannot be measured holds its reason."""
    figures = dm_figures(frequency, v)
    cm = cm_loop_gain(v)
    measure(figures, ("fcm", "cm_pm"), lambda: crossover(frequency, cm))
    figures["cm_dc_gain_db"] = float(db(cm[0]))
    figures["cm_negative"] = 1 if cm[0].real > 0 else 0
    return figures


def known(*values):
    for value in values:
        if isinstance(value, Unmeasured):
            raise value
    return values


def bench_figures(p1, p2):
    """The bench's figures from both phases: the worse phase, and the UGF with the P2 load."""
    rules = (
        ("gain_db", lambda: min(known(p1["gain_db"], p2["gain_db"]))),
        ("ugf_mhz", lambda: known(p2["ugf"])[0] / 1e6),
        ("pm_deg", lambda: min(known(p1["pm"], p2["pm"]))),
        ("pm_p1_deg", lambda: known(p1["pm"])[0]),
        ("pm_p2_deg", lambda: known(p2["pm"])[0]),
        ("cm_pm_deg", lambda: min(known(p1["cm_pm"], p2["cm_pm"]))),
        ("cm_dc_gain_db", lambda: min(p1["cm_dc_gain_db"], p2["cm_dc_gain_db"])),
        ("cm_loop_negative", lambda: p1["cm_negative"] * p2["cm_negative"]),
    )
    figures, missing = {}, {}
    for name, rule in rules:
        try:
            figures[name] = rule()
        except Unmeasured as reason:
            missing[name] = str(reason)
    return figures, missing


# MAIN

def describe(tag, figures):
    parts = []
    for key, label, scale, unit in (("fc", "loop crossover", 1e-6, "MHz"), ("fcm", "CM crossover", 1e-6, "MHz"),
                                    ("gain_db", "gain", 1, "dB"), ("cm_dc_gain_db", "CM DC loop gain", 1, "dB")):
        value = figures[key]
        parts.append(f"{label} {value * scale:.5g} {unit}" if not isinstance(value, Unmeasured) else f"{label} {value}")
    return f"info: {tag} " + ", ".join(parts)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    phases = {}
    for tag in PHASES:
        frequency, vectors = load(os.path.join(folder, f"loop_{tag}.dat"))
        phases[tag] = (frequency, vectors)
    if not np.array_equal(phases["p1"][0], phases["p2"][0]):
        raise SystemExit("the two phases were not swept over the same frequencies")
    per_phase = {tag: phase_figures(*phases[tag]) for tag in PHASES}
    figures, missing = bench_figures(per_phase["p1"], per_phase["p2"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for tag in PHASES:
        print(describe(tag.upper(), per_phase[tag]))
    for name, reason in missing.items():
        print(f"loop_post: {name} not measured: {reason}", file=sys.stderr)
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
