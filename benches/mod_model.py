#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import mod_post  # noqa: E402
from model import loop  # noqa: E402

SWING = 2.0          # int1's rated differential range, peak to peak


def window_samples(d, n0, count=mod_post.WINDOW):
    """y1 and y2 (differential) in P1 of each counted clock, and the bits (+-1) from the clock before the
    window's first to its last but one: the last clock's bit would only move a state after the window."""
    rows = [mod_post.at_clock(d, n, 2) for n in range(n0, n0 + count)]
    y1 = np.array([r["v(xdut.y1p)"] - r["v(xdut.y1n)"] for r in rows])
    y2 = np.array([r["v(xdut.y2p)"] - r["v(xdut.y2n)"] for r in rows])
    return y1, y2, mod_post.bits(d, n0 - 1, count)


def int1_error(model, y1, y2, bits, vin):
    """rms of the model's y1 against the transistors' over the window, % of the rated swing.

    The model's integrators start from the transistor states at the window's start and take the window's
    input and bits (bits[0] is the clock before the window); y1[k] is the state before clock k, so the last
    transistor sample closes the window.
    """
    previous, bits = bits[0], bits[1:]
    count = len(bits)
    if count < 16 or len(y1) != count + 1 or len(y2) != count + 1:
        raise ValueError(f"{len(y1)} and {len(y2)} states for {count} bits")
    quiet = loop.Loop(int1=model.int1, int2=model.int2, comparator=model.comparator)
    quiet.int1 = _without_noise(model.int1)
    quiet.int2 = _without_noise(model.int2)
    u = np.full(count + 1, vin)
    forced = np.append(np.where(np.asarray(bits) > 0, 1, 0), 0)
    _, model_y1, _ = loop.run(quiet, u, start=(y1[0], y2[0]), bits=forced, previous=previous)
    difference = model_y1[1:] - y1[1:]
    return float(np.sqrt(np.mean(difference ** 2))) / SWING * 100


def _without_noise(integrator):
    copy = loop.Integrator(**vars(integrator))
    copy.noise = 0.0
    return copy


def figures(model, windows):
    """model_int1_err_pct (the worse window) and each window's figure."""
    out = {}
    for label, d, n0, vin in windows:
        y1, y2, bits = window_samples(d, n0)
        out[f"model_int1_err_{label}_pct"] = int1_error(model, y1, y2, bits, vin)
    out["model_int1_err_pct"] = max(out.values())
    return out
