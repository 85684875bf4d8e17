DECIMATION = 64
ORDER = 3
FULL_SCALE = DECIMATION ** ORDER


def convolve(a, b):
    out = [0] * (len(a) + len(b) - 1)
    for i, p in enumerate(a):
        for j, q in enumerate(b):
            out[i + j] += p * q
    return out


def sinc_taps(decimation=DECIMATION, order=ORDER):
    """h = box * box * ... (order boxes of `decimation` ones): order (decimation - 1) + 1 integer taps."""
    h = [1]
    for _ in range(order):
        h = convolve(h, [1] * decimation)
    return h


TAPS = sinc_taps()


def signs(bits):
    """1/0 bits as +1/-1."""
    x = []
    for k, bit in enumerate(bits):
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"bit {k} is {bit!r}, not 1 or 0")
        x.append(1 if bit else -1)
    return x


def decimate(x, taps=TAPS, decimation=DECIMATION):
    """Words y[64 k + 63], y[n] = sum over j of h[j] x[n - j], with x = 0 before x[0]."""
    words = []
    for n in range(decimation - 1, len(x), decimation):
        reach = min(len(taps), n + 1)
        words.append(sum(taps[j] * x[n - j] for j in range(reach)))
    return words


def sinc3(bits):
    return decimate(signs(bits))
