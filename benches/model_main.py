#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import loop_post  # noqa: E402
from blocks import BlockError  # noqa: E402
from model import loop, params, spectrum  # noqa: E402
from model.params import ParameterError  # noqa: E402

RECORD = 1 << 16          # clocks of the model's run
TONE_BIN = 127            # 24.8 kHz, whole cycles in the record
LEVEL = 0.4               # -6 dBFS, V peak differential
SNDR_ROW = 70.0
CM_LIMIT = 0.45           # V, output common mode from VDD/2 in int_seq's fitted clocks


def fail(message):
    print(f"model_main.py: {message}", file=sys.stderr)
    sys.exit(1)


# BLOCK RUNS

# The model takes P2's differential loop alone. Its run keeps the bench's circuit, which starts in P2, and
# replaces the bench's control section with the two probe runs of that phase: the operating point's
# figures, P1 and the CM run each cost an operating point with gmin stepping, and the model reads none.
LEAN_CONTROL = """.control
set num_threads=1
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 10 10g
let vf1 = v(inn)
let ii1 = -i(vtp)
let vod1 = v(outp) - v(outn)
let vid1 = v(inp) - v(inn)
set voltage_run = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 10 10g
let vf2 = v(inn)
let ii2 = -i(vtp)
let vod2 = v(outp) - v(outn)
let vid2 = v(inp) - v(inn)
let vf1 = {$voltage_run}.vf1
let ii1 = {$voltage_run}.ii1
let vod1 = {$voltage_run}.vod1
let vid1 = {$voltage_run}.vid1
set wr_singlescale
set wr_vecnames
wrdata loop_p2.dat vf1 ii1 vod1 vid1 vf2 ii2 vod2 vid2
.endc
.end
"""


def lean_loop(text):
    """An amplifier bench's deck with its control section replaced by LEAN_CONTROL. The decks keep their
    circuit and control section in a body file that they include, which is written in here first."""
    lines = []
    for line in text.splitlines():
        body = re.fullmatch(r"\s*\.include\s+\"?(benches/\w+_body\.spice)\"?\s*", line, flags=re.I)
        if body:
            with open(os.path.join(blocks.ROOT, body.group(1))) as f:
                lines.append(f.read())
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    start = text.find("\n.control\n")
    if start < 0:
        raise BlockError("the amplifier bench has no control section")
    return text[:start + 1] + LEAN_CONTROL


def amplifier(folder, deck, header, netlist):
    """An amplifier bench's circuit in its integrating phase (P2), AC: gain, loop crossover and phase margin."""
    blocks.run(folder, lean_loop(blocks.compose(deck, header, netlist)), "loop")
    path = os.path.join(folder, "loop_p2.dat")
    if not os.path.exists(path):
        raise BlockError(f"{path} is missing: the AC run wrote no loop data")
    p2 = loop_post.dm_figures(*loop_post.load(path, loop_post.DM_VECTORS))
    try:
        fc, pm, gain = loop_post.known(p2["fc"], p2["pm"], p2["gain_db"])
    except loop_post.Unmeasured as reason:
        raise BlockError(f"{deck}: {reason}")
    return {"gain_db": gain, "crossover_hz": fc, "pm_deg": pm}


def noise(folder, header, netlist, low_power=False):
    """The integrators' noise from .noise, the lean run of amp_noise: only the figures the model takes."""
    text = blocks.run(folder, blocks.compose("benches/amp_noise.sp", header, netlist), "noise",
                      extra_init="set amp_noise_lean\n" + ("set amp_noise_lp\n" if low_power else ""))
    return {name: blocks.figure(text, name)
            for name in ("x1_sampled_uv", "x1_inband_uv", "x2_sampled_uv", "y1_hold_sampled_uv")}


def block_runs(base, header, netlist, with_noise=True, low_power=False):
    """Every block run the model takes, at the normal mode's 12.8 MHz or the low-power mode's 6.4 MHz."""
    blocks.set_mode(low_power)
    suffix = "_lp" if low_power else ""
    jobs = {
        "steps": lambda: blocks.int_seq(os.path.join(base, "int_seq"), header, netlist),
        "amp1": lambda: amplifier(os.path.join(base, "amp_loop"), f"benches/amp_loop{suffix}.sp", header, netlist),
        "amp2": lambda: amplifier(os.path.join(base, "amp2_loop"), f"benches/amp2_loop{suffix}.sp", header,
                                  netlist),
    }
    if with_noise:
        jobs["noise"] = lambda: noise(os.path.join(base, "amp_noise"), header, netlist, low_power)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# PARAMETERS

def derive(runs, temperature_c):
    """The model's loop from the block runs, and the figures it was built from."""
    seq = runs["steps"]
    data, u, bits = seq["data"], seq["u"], seq["bits"]
    clocks = len(u)
    p1 = blocks.per_clock(data, clocks, 0.25)
    vdd = p1["v(vdd)"]
    read = (p1["v(d)"] > vdd / 2).astype(int)
    if not np.array_equal(read, bits):
        raise BlockError("the DAC's D does not follow the bitstream the bench drove")
    y1 = p1["v(y1p)"] - p1["v(y1n)"]
    y2 = p1["v(y2p)"] - p1["v(y2n)"]
    v = np.where(bits > 0, 1.0, -1.0)
    first = blocks.WARM

    # SETTLE CHECK
    # Both integrators leave the rail they sit at after the bias comes up before the fitted clocks; at ff_hot
    # the fit starts with the common mode still 0.27 V high and falling, which leaves the differential fit's
    # residual where it is at tt. An integrator still at a rail (0.9 V off) fails the run.
    for name, plus, minus in (("y1", "v(y1p)", "v(y1n)"), ("y2", "v(y2p)", "v(y2n)")):
        off = np.max(np.abs((p1[plus] + p1[minus]) / 2 - vdd / 2)[first:])
        if off > CM_LIMIT:
            raise BlockError(f"{name}'s common mode is {off:.3f} V from VDD/2 in the fitted clocks: not settled")
    amp1, amp2 = runs["amp1"], runs["amp2"]

    # leak first from the ideal ratios, then from the fitted ones
    steps = params.integrator_steps(y1[first:], y2[first:], u[first:], v[first:])
    pole1 = 1 - (steps["a1"] + abs(steps["g"])) / 10 ** (amp1["gain_db"] / 20)
    pole2 = 1 - (steps["a2"] + steps["ba2"]) / 10 ** (amp2["gain_db"] / 20)
    steps = params.integrator_steps(y1[first:], y2[first:], u[first:], v[first:], pole1, pole2)

    # comparator
    span = slice(blocks.STAIR_START, blocks.STAIR_START + 2 * blocks.STAIR_STEPS)
    decided = (p1["v(cq)"] > vdd / 2).astype(int)
    comparator = params.threshold(seq["stairs"][span], decided[span])

    # integrating phase and slew: P2's width, and the steepest output slope of the largest step
    window = phase_width(data)
    slew1 = steepest(data, "v(y1p)", "v(y1n)", y1, first)
    slew2 = steepest(data, "v(y2p)", "v(y2n)", y2, first)

    model = params.build(steps, amp1, amp2, runs.get("noise", NO_NOISE), comparator, seq["cunit_ff"],
                         temperature_c, window, slew1, slew2)
    figures = dict(steps)
    figures.update({
        "gain1_db": amp1["gain_db"], "crossover1_mhz": amp1["crossover_hz"] / 1e6, "pm1_deg": amp1["pm_deg"],
        "gain2_db": amp2["gain_db"], "crossover2_mhz": amp2["crossover_hz"] / 1e6, "pm2_deg": amp2["pm_deg"],
        "tau1_ns": model.int1.tau * 1e9, "tau2_ns": model.int2.tau * 1e9,
        "slew1_v_us": slew1 / 1e6, "slew2_v_us": slew2 / 1e6, "window_ns": window * 1e9,
        "comparator_offset_mv": comparator[0] * 1e3, "comparator_hysteresis_mv": comparator[1] * 1e3,
        "cunit_ff": seq["cunit_ff"], "noise1_uv": model.int1.noise * 1e6, "noise2_uv": model.int2.noise * 1e6,
        "input_noise_uv": model.int1.input_noise * 1e6,
    })
    if "noise" in runs:
        figures.update(runs["noise"])
    return model, figures


NO_NOISE = {"x1_sampled_uv": 0.0, "x1_inband_uv": 0.0, "x2_sampled_uv": 0.0, "y1_hold_sampled_uv": 0.0}


def phase_width(data):
    """Mean width of P2 (half VDD to half VDD) over the fitted clocks: the integrating phase."""
    t, p2, vdd = data["time"], data["v(p2)"], data["v(vdd)"]
    high = p2 > vdd / 2
    start = blocks.T0 + blocks.WARM * blocks.T
    edges = np.flatnonzero(np.diff(high.astype(int)) != 0)
    edges = edges[t[edges] > start]
    rises = [t[k] for k in edges if not high[k]]
    falls = [t[k] for k in edges if high[k]]
    widths = [f - r for r in rises for f in falls if 0 < f - r < blocks.T]
    if len(widths) < 8:
        raise BlockError(f"P2 toggled {len(widths)} times in the fitted clocks")
    return float(np.median(widths))


def steepest(data, plus, minus, y, first):
    """Steepest slope of an integrator's output in the P2 of its largest step (V/s), from P2's rise and in the
    step's direction: when the top plates connect, the output is first thrown the other way through Ci, and
    that throw is not the amplifier slewing."""
    steps = np.diff(y[first:])
    k = int(np.argmax(np.abs(steps)))
    n = first + k
    t, p2, vdd = data["time"], data["v(p2)"], data["v(vdd)"]
    after = np.flatnonzero((t > blocks.T0 + (n + 0.3) * blocks.T) & (p2 > vdd / 2))
    if len(after) == 0 or t[after[0]] > blocks.T0 + (n + 0.7) * blocks.T:
        raise BlockError(f"no P2 rise in clock {n}")
    return params.max_slope(t, data[plus] - data[minus], t[after[0]], direction=steps[k])


# SNDR

def sndr(model, seed=1):
    u = loop.tone(LEVEL, TONE_BIN, RECORD)
    v, _, _ = loop.run(model, u, seed=seed)
    return spectrum.sndr(v * loop.VREF, TONE_BIN)


def main():
    given = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    missing = [name for name, value in given.items() if not value or not os.path.exists(value)]
    if missing:
        fail(f"no $SIGNOFF_{', $SIGNOFF_'.join(missing)}: this bench runs under signoff")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        fail("no $SIGNOFF_TEMP")
    if sys.argv[1:] not in ([], ["lp"]):
        fail(f"unknown mode {' '.join(sys.argv[1:])}: give none or lp")
    # the low-power mode: the same loop at 6.4 MHz, its band 50 kHz at the same OSR, so the model's equations
    # and its record do not change, only the parameters from the block runs
    try:
        runs = block_runs(given["DIR"], given["HEADER"], given["NETLIST"], low_power=sys.argv[1:] == ["lp"])
        model, figures = derive(runs, temperature)
    except (BlockError, ParameterError) as error:
        fail(str(error))
    value = sndr(model)
    figures["sndr_db"] = value
    figures["sndr_ok"] = 1 if value >= SNDR_ROW else 0
    for name, x in figures.items():
        print(f"{name} = {x:.6g}")


if __name__ == "__main__":
    main()
