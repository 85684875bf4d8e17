#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop  # noqa: E402

T = 78.125e-9
T0 = 32 * T
LOW_POWER = 0                   # 1: the bias cell's LP on, with set_mode's half-rate clock
WARM, COUNT = 36, 24            # clocks at rest, then clocks fitted
STAIR_START, STAIR_STEPS, STAIR_SPAN = 8, 24, 0.04


class BlockError(Exception):
    pass


def set_mode(low_power):
    """The normal mode at 12.8 MHz, or the low-power mode at 6.4 MHz; the clock still starts at 32 T."""
    global T, T0, LOW_POWER
    T = 156.25e-9 if low_power else 78.125e-9
    T0 = 32 * T
    LOW_POWER = 1 if low_power else 0


# DRIVE OF INT_SEQ

def sequence(warm=WARM, count=COUNT):
    """Input (V differential, one value a clock) and the ideal loop's bits on it: zero input while the bias
    and the common modes settle, then a slow sine that moves u by at most 60 mV a clock."""
    n = np.arange(warm + count)
    u = np.where(n < warm, 0.0, 0.6 * np.sin(2 * np.pi * (n - warm) / 64))
    v, _, _ = loop.run(loop.ideal(), u)
    return u, (v > 0).astype(int)


def staircase(clocks):
    """Comparator input (V differential) per clock: up in STAIR_STEPS steps across +-STAIR_SPAN/2, then down."""
    half = np.linspace(-STAIR_SPAN / 2, STAIR_SPAN / 2, STAIR_STEPS)
    levels = np.concatenate([half, half[::-1]])
    out = np.full(clocks, levels[0])
    out[STAIR_START:STAIR_START + len(levels)] = levels
    out[STAIR_START + len(levels):] = levels[-1]
    return out


def pwl(name, values, change, edge=0.2e-9):
    """A PWL source holding values[n] through clock n, changing at `change` (fraction of T) before it."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = T0 + (k - 1 + change) * T
            points += [(t, values[k - 1]), (t + edge, values[k])]
    body = " ".join(f"{t:.6e} {x:.6g}" for t, x in points)
    return f"v{name} {name} 0 pwl({body})"


def drive_text(u, bits, stairs):
    clocks = len(u)
    # the input changes in the middle of the previous clock's P2, when Cs1 sits on the reference; the bits
    # 2 ns after P1 rises, as the latch gives them; the staircase in the middle of the previous P2
    lines = [pwl("u", u, 0.75), pwl("ds", bits, 1.0 + 2e-9 / T), pwl("cs", stairs, 0.75),
             f".param tclk = {T:.6e}", f".param low_power = {LOW_POWER}",
             f".param t0 = {T0:.6e}", f".csparam tstopv = {T0 + (clocks + 1) * T:.6e}",
             f".csparam nclk = {clocks}"]
    return "\n".join(lines) + "\n"


# RUNS

def compose(title_deck, header, netlist):
    """A bench deck with signoff's header and netlist put in after its title line."""
    with open(os.path.join(ROOT, title_deck)) as f:
        lines = f.read().splitlines()
    # signoff drops a deck's own copies of the cells; so does this
    lines = [line for line in lines if not re.match(r"\s*\.include\s+\"?cells/", line, flags=re.I)]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"


def run(folder, deck_text, name, extra_init=""):
    """ngspice on one deck in its own folder, one thread; the log's text, or BlockError."""
    if shutil.which("ngspice") is None:
        raise BlockError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n{extra_init}")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    with open(log, errors="replace") as f:
        text = f.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice exit {result.returncode} on {deck}: see {log}")
    if re.search(r"^\s*Error", text, flags=re.M | re.I):
        raise BlockError(f"ngspice reported an error on {deck}: see {log}")
    return text


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, flags=re.M)
    if len(found) != 1:
        raise BlockError(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]}: not a number")
    if not np.isfinite(value):
        raise BlockError(f"{name} = {found[0]}")
    return value


def load(path, names):
    if not os.path.exists(path):
        raise BlockError(f"{path} is missing: the deck did not write its samples")
    with open(path) as f:
        header = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as error:
            raise BlockError(f"{path}: {error}")
    missing = [n for n in names if n not in header]
    if missing or data.shape[1] != len(header) or len(data) == 0:
        raise BlockError(f"{path}: columns {header}, {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return {n: data[:, i] for i, n in enumerate(header)}


INT_SEQ_COLUMNS = ("time", "v(y1p)", "v(y1n)", "v(y2p)", "v(y2n)", "v(d)", "v(cq)", "v(p2)", "v(vdd)")


def int_seq(folder, header, netlist):
    """The integrators' block run: samples per clock and the figures model/params.py takes."""
    u, bits = sequence()
    stairs = staircase(len(u))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "int_seq_drive.spice"), "w") as f:
        f.write(drive_text(u, bits, stairs))
    text = run(folder, compose("benches/int_seq.sp", header, netlist), "int_seq")
    data = load(os.path.join(folder, "int_seq.dat"), INT_SEQ_COLUMNS)
    return {"u": u, "bits": bits, "stairs": stairs, "data": data, "cunit_ff": figure(text, "cunit_ff")}


def at(data, name, times):
    t = data["time"]
    if times.min() < t[0] or times.max() > t[-1]:
        raise BlockError(f"{name}: asked at {times.min():.4e}..{times.max():.4e} s, run covers {t[0]:.4e}..{t[-1]:.4e}")
    return np.interp(times, t, data[name])


def per_clock(data, clocks, fraction):
    """Each column at fraction of every clock (0.25: in P1, after the decision)."""
    times = T0 + (np.arange(clocks) + fraction) * T
    return {name: at(data, name, times) for name in data if name != "time"}
