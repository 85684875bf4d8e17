#!/usr/bin/env python3
"""The datasheet's curves as small PNGs in doc/, from a signoff run and the model's records.

usage: plots.py RUN_FOLDER   (build/signoff/shamod of a whole run; build/records from make model-level and
                              make model-spectrum)
"""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_post  # noqa: E402
from blocks import ROOT  # noqa: E402

DOC = os.path.join(ROOT, "doc")
RECORDS = os.path.join(ROOT, "build", "records")
SIZE, DPI = (6.0, 3.6), 90


def save(figure, name):
    figure.tight_layout()
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def loop_gain(run):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = os.path.join(run, "spec", "amp_loop", corner, "loop_p2.dat")
        frequency, vectors = loop_post.load(path)
        # below a few hundred kHz the bench's DC bias paths shape the broken loop
        keep = frequency >= 3e5
        frequency, loop = frequency[keep], loop_post.dm_loop_gain(vectors)[keep]
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=corner)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=corner)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain, dB")
    gain_axis.legend(fontsize=8)
    phase_axis.set_ylabel("phase, deg")
    phase_axis.set_xlabel("frequency, Hz")
    gain_axis.set_title("int1's amplifier, integrating phase (P2), extracted", fontsize=9)
    save(figure, "amp_loop.png")


def mismatch(run):
    margins = []
    for folder in sorted(glob.glob(os.path.join(run, "spec", "amp_loop", "ss_cold_sample_*"))):
        with open(os.path.join(folder, "post.log")) as f:
            found = re.findall(r"^pm_deg = (\S+)", f.read(), flags=re.M)
        if len(found) != 1:
            raise SystemExit(f"{folder}/post.log: no pm_deg")
        margins.append(float(found[0]))
    if len(margins) != 40:
        raise SystemExit(f"{len(margins)} mismatch samples in {run}, not 40")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(margins, bins=16, color="tab:blue")
    axis.axvline(50, color="tab:red", linewidth=1)
    axis.set_xlabel("differential phase margin, worse phase, deg")
    axis.set_ylabel("samples")
    axis.set_title("40 mismatch samples at ss_cold (1.62 V, -40 C), extracted; row at 50 deg", fontsize=9)
    save(figure, "pm_mismatch.png")


def read_csv(name):
    path = os.path.join(RECORDS, name)
    if not os.path.exists(path):
        raise SystemExit(f"no {path}: run the make target that writes it")
    with open(path) as f:
        names = f.readline().strip().split(",")
    return names, np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)


def level():
    names, data = read_csv("level.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for k, name in enumerate(names[1:], start=1):
        axis.plot(data[:, 0], data[:, k], marker="o", markersize=3, label=name[len("sndr_"):-len("_db")])
    axis.axhline(70, color="tab:red", linewidth=0.8)
    axis.set_xlabel("input, dBFS")
    axis.set_ylabel("SNDR in 100 kHz, dB")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("model, parameters from block runs on the extracted cells", fontsize=9)
    save(figure, "sndr_level.png")


def model_spectrum():
    names, data = read_csv("spectrum.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for k, name in enumerate(names[1:], start=1):
        # 0 dBFS: a full-scale sine, 0.8 V peak
        axis.semilogx(data[1:, 0], 10 * np.log10(data[1:, k] / 0.32 + 1e-30), linewidth=0.6,
                      label=name[len("power_"):-len("_v2")])
    axis.axvline(100e3, color="grey", linewidth=0.8)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("bin power, dBFS")
    axis.legend(fontsize=8)
    axis.set_title("model output, -6 dBFS at 24.8 kHz, 65536 clocks, Blackman-Harris", fontsize=9)
    save(figure, "model_spectrum.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-2].strip())
    run = sys.argv[1]
    loop_gain(run)
    mismatch(run)
    level()
    model_spectrum()


if __name__ == "__main__":
    main()
