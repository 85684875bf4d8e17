#!/usr/bin/env python3
"""The integrators' noise bench at tt and ss_hot and a seeded transient-noise run of int1, outside CI.

usage: noise_main.py
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mod_main  # noqa: E402
import spectrum_main  # noqa: E402

ROOT = mod_main.ROOT
DECK = os.path.join(ROOT, "benches", "amp_noise.sp")
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss_hot": ("ss", 1.62, 85, "high")}
FIGURES = ("x1_sampled_uv", "x1_inband_uv", "x1_density_nv", "y1_hold_sampled_uv", "x2_sampled_uv")
# signoff's header for signoff/shamod.toml asks for KLU, which refuses .noise; the figures are made with
# that header's options and compared with a run without KLU
SIGNOFF_OPTIONS = "reltol=1e-3 klu"
PLAIN_OPTIONS = "reltol=1e-3"
SPECTRUM = "amp_noise_x1.dat"

# CAPACITORS (one MIM unit 125 fF; Cg one 2.4 x 2.4 um plate)
UNIT = 125e-15
CS1, CI1, CG = 8 * UNIT, 32 * UNIT, 13e-15
CS2, CI2, CD2 = 2 * UNIT, 8 * UNIT, UNIT
OSR = 64

# TRANSIENT RUN
# int1 in P2 with the devices silent and the input-referred density of the .noise run put in at the
# amplifier's inputs, shaped up to BAND. 2^16 points 100 ps apart (6.6 us); the loop settles in about 2 ns.
# ngspice takes about four steps between PWL corners, so the run takes about 8 minutes.
SEED = 1
STEP = 100e-12
POINTS = 2 ** 16
BAND = 2e9
SKIP = 200e-9
SIGMAS = 3.0
# the transient against .noise's gain on this seed's own samples: numerical agreement only
AGREEMENT = 0.02

BREAKDOWN_CONTROL = """.control
set num_threads=1
option sparse
noise v(x1p,x1n) vtst1 dec 20 1k 10g 1
print all
.endc
.end
"""
GROUPS = ((("xamp1.",), "amplifier"), (("xt2p.", "xt2n."), "top-plate switches"),
          (("xsrpp.", "xsrpn.", "xsrnp.", "xsrnn."), "reference switches"), (("xref.",), "reference lines"),
          (("xres.",), "resonator"), (("xbias.",), "bias cell"))

# KLU stopped this transient at 7 ns (time step too small at VCMO), so it runs on the sparse solver too.
TRANSIENT_CONTROL = """.control
set num_threads=1
option sparse
save v(x1p) v(x1n)
tran {step:.6e} {stop:.9e} 0 {step:.6e}
linearize v(x1p) v(x1n)
let vd = v(x1p) - v(x1n)
set wr_singlescale
set wr_vecnames
wrdata transient.dat vd
.endc
.end
"""


# DECK AND HEADER

def drawn_netlists():
    """The drawn cells as signoff/shamod.toml simulates them, from make layout."""
    with open(os.path.join(ROOT, "signoff", "shamod.toml"), "rb") as f:
        cells = tomllib.load(f).get("cell", [])
    paths = [os.path.join(ROOT, cell["netlist"]) for cell in cells if "netlist" in cell]
    if not paths:
        mod_main.fail("signoff/shamod.toml names no drawn cell netlist")
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        mod_main.fail(f"no {', '.join(os.path.relpath(m, ROOT) for m in missing)}: run make layout first")
    return paths


def header(corner, options):
    process, vdd, temp, rescap = CORNERS[corner]
    lines = [f"* {corner}: {process}, {vdd} V, {temp} C", spectrum_main.header(process, rescap),
             f".option {options}", f".temp {temp}", f".param vdd = {vdd}"]
    return "\n".join(lines + [f".include {path}" for path in drawn_netlists()])


def split_deck(text):
    """The deck's title line and the rest."""
    title, _, body = text.partition("\n")
    if ".control" not in body:
        raise ValueError("the deck has no control section")
    return title, body


def breakdown_deck(body):
    """The deck's circuit with one .noise run of int1 in P2 that prints every device's share."""
    return body[:body.index(".control")] + BREAKDOWN_CONTROL


def transient_deck(body, source, step, stop):
    """The deck's circuit with the test source vtst1 replaced by the lines in `source`, and a transient."""
    netlist = body[:body.index(".control")].split("\n")
    lines = [k for k, line in enumerate(netlist) if line.split()[:1] == ["vtst1"]]
    if len(lines) != 1:
        raise ValueError(f"the deck holds {len(lines)} lines of vtst1, not one")
    netlist[lines[0]] = source
    return "\n".join(netlist) + TRANSIENT_CONTROL.format(step=step, stop=stop)


# FIGURES

def figures(text, names):
    """The figures a run printed as `name = value`, each exactly once, finite and above zero."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", text, flags=re.M):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = value.strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    values = {}
    for name, value in found.items():
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} = {value}")
        values[name] = number
    return values


def contributions(text):
    """Each device's and each group's share of x1's sampled noise (uV), from ngspice's print of the totals."""
    total, devices = None, {}
    for name, value in re.findall(r"^onoise_total(\S*) = (\S+)$", text, flags=re.M):
        if name == "":
            total = float(value)
        elif name.startswith(".m."):
            if not re.search(r"\.m[^.]*$", name):
                continue
            devices[name[3:].rsplit(".m", 1)[0]] = float(value)
        elif name.startswith("_r.") and not name.endswith(("_1overf", "_thermal")):
            devices[name[3:]] = float(value)
    if total is None or not devices:
        raise ValueError("no per-device noise totals")
    groups = {}
    for device, value in devices.items():
        group = next((label for prefixes, label in GROUPS if device.startswith(prefixes)), "other")
        groups[group] = groups.get(group, 0.0) + value ** 2
    if not math.isclose(math.sqrt(sum(groups.values())), total, rel_tol=0.01):
        raise ValueError(f"the devices' shares add to {math.sqrt(sum(groups.values())):.4g} V, not {total:.4g} V")
    return (1e6 * total, {name: 1e6 * value for name, value in devices.items()},
            {name: 1e6 * math.sqrt(value) for name, value in groups.items()})


def spectrum(path):
    """Frequency, input-referred and output density (V/rtHz) of the deck's int1 run."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 10:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    frequency, inputs, outputs = data.T
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(data)) or np.any(inputs <= 0):
        raise ValueError(f"{path}: frequencies not rising, or a density not finite and positive")
    return frequency, inputs, outputs


def log_interp(f, frequency, density):
    if f.min() < frequency[0] or f.max() > frequency[-1]:
        raise ValueError(f"{f.min():.3g} to {f.max():.3g} Hz lies outside the spectrum's "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))


# SEEDED NOISE SOURCE

def bins(points, step):
    return np.fft.rfftfreq(points, step)


def shaped_noise(frequency, density, step, points, band, seed):
    """Samples `step` apart whose linear interpolation has the one-sided density `density` (V/rtHz, at
    `frequency`) from the first bin up to `band`, and none above. Unit white noise has 2 step V^2/Hz; each
    bin is scaled to the density, and lifted by 1/sinc^2 for the interpolation's roll-off."""
    f = bins(points, step)
    inside = (f > 0) & (f <= band)
    gain = np.zeros_like(f)
    gain[inside] = log_interp(f[inside], frequency, density) / math.sqrt(2 * step) / np.sinc(f[inside] * step) ** 2
    white = np.random.default_rng(seed).standard_normal(points)
    return np.fft.irfft(np.fft.rfft(white) * gain, n=points)


def pwl_source(name, nodes, values, step):
    lines = [f"{name} {nodes} pwl("]
    lines += [f"+ {k * step:.9e} {value:.6e}" for k, value in enumerate(values)]
    return "\n".join(lines + ["+ )"]) + "\n"


def expected_rms(values, step, band, frequency, inputs, outputs):
    """The output rms (V) that the .noise run's gain |onoise/inoise| gives for these samples, and the one
    expected over all seeds with its standard deviation, from the same bins."""
    points = len(values)
    f = bins(points, step)
    inside = (f > 0) & (f <= band)
    gain = log_interp(f[inside], frequency, outputs) / log_interp(f[inside], frequency, inputs)
    power = 2 * np.abs(np.fft.rfft(values)[inside]) ** 2 / points ** 2 * np.sinc(f[inside] * step) ** 4
    realized = math.sqrt(np.sum(power * gain ** 2))
    mean = log_interp(f[inside], frequency, outputs) ** 2 / (points * step)
    expected = math.sqrt(np.sum(mean))
    spread = 0.5 * expected * math.sqrt(np.sum(mean ** 2)) / np.sum(mean)
    return realized, expected, spread


def band_rms(frequency, outputs, low, high, points=4000):
    f = np.geomspace(low, high, points)
    return math.sqrt(np.trapezoid(log_interp(f, frequency, outputs) ** 2, f))


def record_rms(path, skip):
    """rms of v(x1p, x1n) about its mean after `skip` seconds."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 or len(data) < 1000:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    t, v = data.T
    kept = v[t >= skip]
    if len(kept) < 1000 or not np.all(np.isfinite(kept)):
        raise ValueError(f"{path}: fewer than 1000 finite samples after {skip:g} s")
    return float(np.std(kept)), len(kept)


def model_terms(values, frequency, inputs):
    """What the loop model takes from a corner's figures (uV): the charge each integrator keeps per clock, as
    V on its output, int1's referred to the modulator's input and spread evenly over fs/2, and int1's
    input-referred density integrated over 1 kHz to 100 kHz."""
    return {"int1_step_uv": (CS1 + CG) / CI1 * values["x1_sampled_uv"],
            "int2_step_uv": (CS2 + CD2) / CI2 * values["x2_sampled_uv"],
            "int1_input_inband_uv": (CS1 + CG) / CS1 * values["x1_sampled_uv"] / math.sqrt(OSR),
            "x1_inband_from_1khz_uv": 1e6 * band_rms(frequency, inputs, 1e3, 1e5)}


# RUNS

class Run:
    def __init__(self, name, folder, text, files=None):
        if os.path.exists(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
        self.name, self.folder = name, folder
        for file, content in dict(files or {}, **{"run.sp": text}).items():
            with open(os.path.join(folder, file), "w") as f:
                f.write(content)
        path = os.path.join(folder, "run.sp")
        self.started = time.time()
        self.process, self.log = mod_main.start(folder, path)
        self.seconds = None

    def done(self):
        if self.process.poll() is None:
            return False
        if self.seconds is None:
            self.seconds = time.time() - self.started
            self.log.close()
        return True

    def output(self):
        with open(os.path.join(self.folder, "run.log"), errors="replace") as f:
            return f.read()

    def check(self):
        if self.process.returncode != 0:
            mod_main.fail(f"{self.name}: ngspice exit {self.process.returncode}: see {self.folder}/run.log")


def wait(*runs):
    while not all([run.done() for run in runs]):
        time.sleep(2)
    for run in runs:
        print(f"  {run.name}: {run.seconds:.0f} s", flush=True)
        run.check()


def noise_run(base, corner, options, title, body):
    folder = os.path.join(base, f"{corner}_{'klu' if 'klu' in options else 'sparse'}")
    return Run(f"amp_noise at {corner}, .option {options}", folder, f"{title}\n{header(corner, options)}\n{body}")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return result.stdout.strip() + (" with local changes" if state.stdout.strip() else "")


def main():
    if shutil.which("ngspice") is None:
        mod_main.fail("ngspice is not on PATH")
    base = os.path.join(ROOT, "build", "noise")
    with open(DECK) as f:
        title, body = split_deck(f.read())
    print(f"make noise: benches/amp_noise.sp at tt and ss_hot, and int1's transient-noise run at tt, in {base} "
          f"(commit {commit()})", flush=True)

    # NOISE AT BOTH CORNERS, WITH SIGNOFF'S OPTIONS
    tt = noise_run(base, "tt", SIGNOFF_OPTIONS, title, body)
    hot = noise_run(base, "ss_hot", SIGNOFF_OPTIONS, title, body)
    wait(tt, hot)
    results, terms = {}, {}
    for corner, run in (("tt", tt), ("ss_hot", hot)):
        try:
            results[corner] = figures(run.output(), FIGURES)
            terms[corner] = model_terms(results[corner], *spectrum(os.path.join(run.folder, SPECTRUM))[:2])
        except ValueError as error:
            mod_main.fail(f"{run.name}: {error}: see {run.folder}")
    frequency, inputs, outputs = spectrum(os.path.join(tt.folder, SPECTRUM))

    # TT WITHOUT KLU, AND THE TRANSIENT RUN
    values = shaped_noise(frequency, inputs, STEP, POINTS, BAND, SEED)
    stop = (POINTS - 1) * STEP
    transient_folder = os.path.join(base, "transient")
    plain = noise_run(base, "tt", PLAIN_OPTIONS, title, body)
    transient = Run("int1 transient at tt", transient_folder,
                    f"{title}\n{header('tt', SIGNOFF_OPTIONS)}\n{transient_deck(body, '.include source.inc', STEP, stop)}",
                    {"source.inc": pwl_source("vtst1", "tst1 0", values, STEP)})
    wait(plain)
    breakdown = Run("int1's noise by device at tt", os.path.join(base, "breakdown"),
                    f"{title}\n{header('tt', SIGNOFF_OPTIONS)}\n{breakdown_deck(body)}")
    wait(breakdown, transient)
    try:
        same = figures(plain.output(), FIGURES)
        total, devices, groups = contributions(breakdown.output())
    except ValueError as error:
        mod_main.fail(f"{error}: see {base}")
    if same != results["tt"]:
        mod_main.fail(f"the figures at tt differ between .option {SIGNOFF_OPTIONS} and .option {PLAIN_OPTIONS}: "
                      f"{results['tt']} against {same}")
    measured, count = record_rms(os.path.join(transient_folder, "transient.dat"), SKIP)
    realized, expected, spread = expected_rms(values, STEP, BAND, frequency, inputs, outputs)
    low = 1 / (POINTS * STEP)
    inside = band_rms(frequency, outputs, low, BAND)

    # RESULT
    print()
    print("| figure | tt | ss_hot |")
    print("|---|---|---|")
    for name in FIGURES:
        print(f"| {name} | {results['tt'][name]:.1f} | {results['ss_hot'][name]:.1f} |")
    for name in terms["tt"]:
        print(f"| {name} | {terms['tt'][name]:.1f} | {terms['ss_hot'][name]:.1f} |")
    print(f"\nThe tt figures with .option {PLAIN_OPTIONS} are the same as with .option {SIGNOFF_OPTIONS}.")
    sampled = results["tt"]["x1_sampled_uv"]
    print(f"\nx1 at tt by source ({total:.1f} uV), share of the variance:")
    for name, value in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"  {name}: {value:.1f} uV, {100 * (value / total) ** 2:.1f} %")
    print("  the amplifier's largest, by extracted device:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        print(f"    {name}: {value:.1f} uV, {100 * (value / total) ** 2:.1f} %")
    deviation = (1e6 * measured - 1e6 * expected) / (1e6 * spread)
    print(f"\nint1 at tt, transient with the input-referred density shaped from {low / 1e3:.0f} kHz to "
          f"{BAND / 1e9:g} GHz (seed {SEED}, {POINTS} points {STEP * 1e12:g} ps apart, {count} read):")
    print(f"  rms of v(x1p, x1n): {1e6 * measured:.1f} uV")
    print(f"  from .noise over the same bins: {1e6 * expected:.1f} +- {1e6 * spread:.1f} uV over seeds "
          f"({deviation:+.2f} sigma), {1e6 * realized:.1f} uV for this seed's samples")
    print(f"  .noise from {low / 1e3:.0f} kHz to {BAND / 1e9:g} GHz: {1e6 * inside:.1f} uV, "
          f"{100 * (1e6 * inside / sampled) ** 2:.1f} % of the variance of x1_sampled_uv ({sampled:.1f} uV)")
    if abs(deviation) > SIGMAS:
        mod_main.fail(f"the transient's rms lies {deviation:+.2f} standard deviations from .noise's")
    if abs(measured / realized - 1) > AGREEMENT:
        mod_main.fail(f"the transient's rms lies {100 * (measured / realized - 1):+.1f} % from .noise's gain on the "
                      f"same samples")


if __name__ == "__main__":
    main()
