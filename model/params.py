import math

import numpy as np

from model.loop import BOLTZMANN, OSR, VREF, Comparator, Integrator, Loop

CUNIT_NOMINAL_FF = 125.0      # one 7.75 x 7.75 um MIM unit
CS1, CG, CS2, CD2 = 8, 13.0 / 125.0, 2, 1      # sampling capacitors, in units


class ParameterError(Exception):
    pass


# COEFFICIENTS FROM PER-CLOCK STEPS

def least_squares(columns, target):
    x = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(x, target, rcond=None)
    if rank < x.shape[1]:
        raise ParameterError("the block run's sequence does not separate the coefficients")
    residual = target - x @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def integrator_steps(y1, y2, u, v, pole1=1.0, pole2=1.0):
    """Coefficients with their signs from y1 and y2 read once a clock, the input u and the bits v (+-1):

        y1[n+1] - p1 y1[n] = a1 u[n] - a1d VREF v[n] + m1 VREF v[n-1] - g y2[n] + c1
        y2[n+1] - p2 y2[n] = a2 y1[n] - ba2 VREF v[n] + m2 VREF v[n-1] + c2

    m is the share of the previous clock's reference that the sampled input still holds: Cs1's bottom
    plate leaves last clock's reference on the input line's capacitor, which the source has not quite
    restored when P1 ends. The first clock serves only as v[n-1].
    """
    y1, y2, u, v = (np.asarray(x, dtype=float) for x in (y1, y2, u, v))
    if not len(y1) == len(y2) == len(u) == len(v) or len(y1) < 12:
        raise ParameterError(f"sequences of {len(y1)}, {len(y2)}, {len(u)} and {len(v)} clocks")
    now, before, after = slice(1, -1), slice(0, -2), slice(2, None)
    step1 = y1[after] - pole1 * y1[now]
    step2 = y2[after] - pole2 * y2[now]
    ones = np.ones(len(step1))
    (a1, a1d, m1, g, c1), r1 = least_squares(
        (u[now], -VREF * v[now], VREF * v[before], -y2[now], ones), step1)
    (a2, ba2, m2, c2), r2 = least_squares((y1[now], -VREF * v[now], VREF * v[before], ones), step2)
    return {"a1": a1, "a1_dac": a1d, "memory1": m1, "g": g, "offset1": c1, "residual1": r1,
            "a2": a2, "ba2": ba2, "memory2": m2, "offset2": c2, "residual2": r2}


# COMPARATOR

def threshold(levels, decisions):
    """Offset and hysteresis from a staircase that rises, then falls, and the decisions (1/0) on it."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    top = int(np.argmax(levels))
    rising, falling = slice(0, top + 1), slice(top, len(levels))

    def crossing(part, to):
        lv, dv = levels[part], decisions[part]
        flips = [k for k in range(1, len(dv)) if dv[k] == to and dv[k - 1] != to]
        if len(flips) != 1 or not np.all(dv[flips[0]:] == to):
            raise ParameterError(f"the comparator does not switch once to {to} within the staircase")
        k = flips[0]
        return 0.5 * (lv[k - 1] + lv[k])

    up, down = crossing(rising, 1), crossing(falling, 0)
    return 0.5 * (up + down), up - down


# SETTLING

def settling_tau(crossover_hz, margin_deg):
    """Time constant of the slower part of the closed loop's step response, for a loop of one integrator
    and one pole, with the given crossover and phase margin (its envelope, when the poles are complex)."""
    if not (crossover_hz > 0 and 0 < margin_deg < 90):
        raise ParameterError(f"crossover {crossover_hz} Hz, margin {margin_deg} deg")
    wc = 2 * math.pi * crossover_hz
    pole = wc / math.tan(math.radians(90 - margin_deg))
    k = wc * math.sqrt(1 + (wc / pole) ** 2)
    # s^2 + pole s + k pole = 0
    disc = pole ** 2 - 4 * k * pole
    if disc < 0:
        return 2.0 / pole
    return 2.0 / (pole - math.sqrt(disc))


def max_slope(time, y, start, direction=0.0, span=20e-9, width=0.5e-9):
    """Largest slope over windows of `width` from `start` for `span` (V/s): in the direction of the sign
    of `direction`, or either way when it is 0."""
    t = np.arange(start, start + span - width, width / 2)
    rise = (np.interp(t + width, time, y) - np.interp(t, time, y)) / width
    if direction:
        return float(np.max(math.copysign(1.0, direction) * rise))
    return float(np.max(np.abs(rise)))


# NOISE

def ktc(capacitance_f, temperature_c):
    """Differential kT/C of one sampling pair over both phases: 2 kT/C a side, two phases."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / capacitance_f


def state_noise(parts):
    """rms of a sum of independent per-clock noises, given as (coefficient, rms) pairs."""
    return math.sqrt(sum((c * x) ** 2 for c, x in parts))


# THE LOOP

def build(steps, amp1, amp2, noise, comparator, cunit_ff, temperature_c, window_s, slew1, slew2):
    """The model's loop from the block runs' figures.

    steps: integrator_steps(); amp1, amp2: gain_db, crossover_hz and pm_deg of each amplifier in its
    integrating phase; noise: x1_sampled_uv, x2_sampled_uv and y1_hold_sampled_uv (estimates from .noise);
    comparator: (offset, hysteresis) in V; cunit_ff: one MIM unit at the corner; window_s: the integrating
    phase; slew1, slew2: V/s.
    """
    scale = cunit_ff * 1e-15 / (CUNIT_NOMINAL_FF * 1e-15)
    unit = CUNIT_NOMINAL_FF * 1e-15 * scale
    gain1, gain2 = 10 ** (amp1["gain_db"] / 20), 10 ** (amp2["gain_db"] / 20)
    a1, g, a2, ba2 = steps["a1"], steps["g"], steps["a2"], steps["ba2"]

    # finite gain: each clock the integrator keeps 1 - (Cs/Ci)/A of its state
    pole1 = 1 - (a1 + abs(g)) / gain1
    pole2 = 1 - (a2 + ba2) / gain2

    # per-clock charge noise as V on each output: kT/C of every sampling capacitor, and the amplifier's
    # sampled virtual-ground noise times the capacitors that leave with it
    x1, x2, y1h = (noise[k] * 1e-6 for k in ("x1_sampled_uv", "x2_sampled_uv", "y1_hold_sampled_uv"))

    # the amplifier's in-band input-referred noise, mostly flicker, which the per-clock samples above spread
    # over fs/2: added at the input, white, with that much in the band
    inband = noise["x1_inband_uv"] * 1e-6 * (a1 + abs(g)) / a1 * math.sqrt(OSR)
    noise1 = state_noise([(a1, math.sqrt(ktc(CS1 * unit, temperature_c))),
                          (g, math.sqrt(ktc(CG * unit, temperature_c))),
                          (a1 + abs(g), x1)])
    noise2 = state_noise([(a2, math.sqrt(ktc(CS2 * unit, temperature_c))),
                          (ba2, math.sqrt(ktc(CD2 * unit, temperature_c))),
                          (a2 + ba2, x2), (a2, y1h)])

    int1 = Integrator(gain=a1, dac=steps["a1_dac"], feedback=g, pole=pole1, offset=steps["offset1"],
                      memory=steps["memory1"],
                      tau=settling_tau(amp1["crossover_hz"], amp1["pm_deg"]), slew=slew1, window=window_s,
                      noise=noise1, input_noise=inband)
    int2 = Integrator(gain=a2, dac=ba2, pole=pole2, offset=steps["offset2"], memory=steps["memory2"],
                      tau=settling_tau(amp2["crossover_hz"], amp2["pm_deg"]), slew=slew2, window=window_s,
                      noise=noise2)
    return Loop(int1=int1, int2=int2, comparator=Comparator(*comparator))
