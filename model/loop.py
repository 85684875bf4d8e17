import math
from dataclasses import dataclass, field

import numpy as np

FS = 12.8e6
OSR = 64
BAND = FS / (2 * OSR)
VREF = 0.8
BOLTZMANN = 1.380649e-23

# Ideal coefficients (R1): b = 2 a1 keeps the NTF at (1 - z^-1)^2, g a2 = theta^2 moves its zeros to
# +-BAND/sqrt(3).
A1, A2 = 0.25, 0.25
B = 2 * A1
THETA = 2 * math.pi * (BAND / math.sqrt(3)) / FS
G = THETA ** 2 / A2


@dataclass
class Integrator:
    gain: float                    # coefficient of the input sample
    dac: float                     # coefficient of the reference (v = +-VREF)
    feedback: float = 0.0          # resonator, from y2 (int1 only)
    pole: float = 1.0              # 1 - leak
    offset: float = 0.0            # step at zero input, V per clock
    memory: float = 0.0            # coefficient of the previous clock's reference (input line settling)
    tau: float = 0.0               # linear settling, s (0: settled)
    slew: float = math.inf         # V/s
    window: float = 0.5 / FS       # time to settle in the integrating phase, s
    noise: float = 0.0             # rms charge noise per clock, as V on the output
    input_noise: float = 0.0       # rms per clock added to the input sample, V
    clip: float = math.inf         # output limit, V differential


@dataclass
class Comparator:
    offset: float = 0.0
    hysteresis: float = 0.0


@dataclass
class Loop:
    int1: Integrator = field(default_factory=lambda: Integrator(A1, A1, G))
    int2: Integrator = field(default_factory=lambda: Integrator(A2, B * A2))
    comparator: Comparator = field(default_factory=Comparator)


def ideal(resonator=True):
    return Loop(int1=Integrator(A1, A1, G if resonator else 0.0), int2=Integrator(A2, B * A2))


def settle(step, tau, slew, window):
    """Output step reached by the end of the phase: linear settling, or slewing first."""
    if tau <= 0.0:
        return step if math.isinf(slew) else math.copysign(min(abs(step), slew * window), step)
    size = abs(step)
    if size <= slew * tau:
        return step * (1.0 - math.exp(-window / tau))
    slewing = size / slew - tau
    if slewing >= window:
        return math.copysign(slew * window, step)
    return step - math.copysign(slew * tau * math.exp(-(window - slewing) / tau), step)


def _settled(integrator):
    return integrator.tau <= 0.0 and math.isinf(integrator.slew)


def run(loop, u, start=(0.0, 0.0), bits=None, seed=1, previous=1.0):
    """The loop on input u (V differential, one sample a clock).

    With bits given (1/0) the comparator is replaced by them, as when the integrators are driven by
    another run's bitstream; `previous` is the bit (+-1) of the clock before the first. Returns v (+-1),
    y1 and y2, each y holding the state before each clock.
    """
    u = np.asarray(u, dtype=float)
    n = len(u)
    rng = np.random.default_rng(seed)
    noise1 = rng.standard_normal(n) * loop.int1.noise
    noise2 = rng.standard_normal(n) * loop.int2.noise
    input1 = rng.standard_normal(n) * loop.int1.input_noise
    if bits is not None:
        bits = np.asarray(bits)
        if len(bits) != n:
            raise ValueError(f"{len(bits)} bits for {n} input samples")
        forced = np.where(bits > 0, 1.0, -1.0)
    i1, i2, comparator = loop.int1, loop.int2, loop.comparator
    plain1, plain2 = _settled(i1), _settled(i2)
    v = np.empty(n)
    y1 = np.empty(n)
    y2 = np.empty(n)
    s1, s2 = float(start[0]), float(start[1])
    last = float(previous)
    for k in range(n):
        y1[k], y2[k] = s1, s2

        # QUANTIZER
        if bits is not None:
            out = forced[k]
        else:
            threshold = comparator.offset - math.copysign(comparator.hysteresis / 2, last)
            out = 1.0 if s2 > threshold else -1.0
        v[k] = out

        # INTEGRATORS
        step1 = (i1.gain * (u[k] + input1[k]) - i1.dac * VREF * out + i1.memory * VREF * last - i1.feedback * s2
                 + i1.offset + noise1[k])
        step2 = i2.gain * s1 - i2.dac * VREF * out + i2.memory * VREF * last + i2.offset + noise2[k]
        last = out
        if not plain1:
            step1 = settle(step1, i1.tau, i1.slew, i1.window)
        if not plain2:
            step2 = settle(step2, i2.tau, i2.slew, i2.window)
        s1 = min(max(i1.pole * s1 + step1, -i1.clip), i1.clip)
        s2 = min(max(i2.pole * s2 + step2, -i2.clip), i2.clip)
    return v, y1, y2


def tone(amplitude, cycles, n):
    """A sine of the given peak (V differential) with a whole number of cycles in n clocks."""
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(n) / n)
