#!/usr/bin/env python3
"""Spectrum of the modulator's bitstream: SNDR in the 100 kHz band and the harmonics of the tone.

usage: spectrum_post.py FILE CLOCKS CYCLES   (FILE as written by benches/spectrum.sp)
"""
import sys

import numpy as np

import mod_post

FS = 12.8e6
BAND = 100e3
START = 128                 # warm-up clocks before the counted ones
A1, A2, B, G = 0.25, 0.25, 0.5, 0.0032


def spectrum(x):
    """Power spectrum with a Hann window, one-sided, in units of the signal's squared amplitude."""
    w = np.hanning(len(x))
    s = np.fft.rfft(x * w)
    return np.abs(s) ** 2 / (np.sum(w) ** 2 / 4)


def analyse(x, cycles):
    """SNDR (dB) in the band and the harmonics (dBc) of a tone of `cycles` periods in len(x) samples."""
    n = len(x)
    if cycles < 3 or 3 * cycles + 2 >= n // 2:
        raise ValueError(f"a tone of {cycles} cycles in {n} samples cannot be analysed")
    p = spectrum(np.asarray(x, dtype=float))
    edge = int(BAND / (FS / n))
    tone = p[cycles - 2:cycles + 3].sum()
    if tone <= 0:
        raise ValueError("no tone in the spectrum")
    band = np.arange(3, edge + 1)
    rest = p[band[(band < cycles - 2) | (band > cycles + 2)]].sum()
    harmonics = {}
    for h in (2, 3, 5):
        k = h * cycles
        if k + 2 <= edge:
            harmonics[h] = 10 * np.log10(p[k - 2:k + 3].sum() / tone)
    return 10 * np.log10(tone / rest), harmonics


def ideal_loop(u):
    """The loop's equations on the same input (full-scale units): the reference for the transistors."""
    y1 = y2 = 0.0
    v = np.empty(len(u))
    for i, ui in enumerate(u):
        v[i] = 1.0 if y2 > 0 else -1.0
        y1, y2 = y1 + A1 * (ui - v[i]) - G * y2, y2 + A2 * (y1 - B * v[i])
    return v


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    path, clocks, cycles = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    d = mod_post.load(path)
    bits = mod_post.bits(d, START, clocks)
    u = np.array([mod_post.at_clock(d, n, 4)["v(inp)"] - mod_post.at_clock(d, n, 4)["v(inn)"]
                  for n in range(START, START + clocks)]) / mod_post.FS_V
    sndr, harmonics = analyse(bits, cycles)
    ideal, ideal_harmonics = analyse(ideal_loop(u), cycles)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_ideal_db = {ideal:.2f}")
    # the ideal loop's readings in the same bins are its quantization noise there: the floor of each figure
    for h, level in harmonics.items():
        print(f"h{h}_dbc = {level:.1f}")
        print(f"h{h}_ideal_dbc = {ideal_harmonics[h]:.1f}")


if __name__ == "__main__":
    main()
