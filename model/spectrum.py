import math

import numpy as np

from model.loop import BAND, FS


def blackman_harris(n):
    k = 2 * math.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


SIDE = 4          # bins each side of a line that the window spreads it over
DC_BINS = 4       # bins at DC left out of the noise


def power_spectrum(x):
    x = np.asarray(x, dtype=float)
    w = blackman_harris(len(x))
    spectrum = np.abs(np.fft.rfft(x * w)) ** 2
    return spectrum / np.sum(w) ** 2 * 2


def sndr(x, cycles, band=BAND, fs=FS):
    """SNDR in dB of a record holding a tone of `cycles` whole cycles, noise and distortion in 0..band."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 64:
        raise ValueError(f"a record of {n} samples is too short")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds a value that is not finite")
    spectrum = power_spectrum(x)
    edge = int(math.floor(band / fs * n))
    if not DC_BINS + SIDE < cycles < edge - SIDE:
        raise ValueError(f"tone bin {cycles} is not inside the band's bins {DC_BINS}..{edge}")
    signal = spectrum[cycles - SIDE:cycles + SIDE + 1].sum()
    noise = spectrum[DC_BINS:edge + 1].sum() - signal
    return 10 * math.log10(signal / noise)


# BITSTREAM FILES

def write_bits(path, bits, origin, per_line=64):
    """1/0 bits, 64 a line, after a comment line naming where they come from."""
    text = "".join("1" if b else "0" for b in bits)
    with open(path, "w") as f:
        f.write(f"# {origin}\n")
        for k in range(0, len(text), per_line):
            f.write(text[k:k + per_line] + "\n")


def read_bits(path, count):
    """The first `count` bits of a bitstream file as 1/0; a short file or any other character fails."""
    with open(path) as f:
        lines = [line.strip() for line in f if not line.startswith("#")]
    text = "".join(lines)
    bad = set(text) - {"0", "1"}
    if bad:
        raise ValueError(f"{path}: not a bitstream (holds {''.join(sorted(bad))[:10]!r})")
    if len(text) < count:
        raise ValueError(f"{path}: {len(text)} bits, {count} wanted")
    return np.array([1 if c == "1" else 0 for c in text[:count]])
