#!/usr/bin/env python3
"""Records too long for CI, made on the model with parameters from block runs outside signoff.

usage: model_records.py level|spectrum|versus
  level     SNDR against input level, -80 to 0 dBFS, at tt and ss_hot (extracted cells, as in CI)
  spectrum  the model's output spectrum at -6 dBFS, 65536 clocks, at tt and ss_hot
  versus    the model with its noise off against make spectrum's transistor runs (schematic, same tone)
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_main  # noqa: E402
import mod_post  # noqa: E402
import spectrum_main  # noqa: E402
import spectrum_post  # noqa: E402
from blocks import ROOT, BlockError  # noqa: E402
from model import loop, spectrum  # noqa: E402
from model.params import ParameterError  # noqa: E402

CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss_hot": ("ss", 1.62, 85, "high")}
DRAWN = ("ota", "tgate", "tgate_wide", "vcmi_switch")
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -14, -10, -8, -6, -4, -3, -2, -1, 0)
OUT = os.path.join(ROOT, "build", "records")


def fail(message):
    print(f"model_records.py: {message}", file=sys.stderr)
    sys.exit(1)


# BLOCK RUNS OUTSIDE SIGNOFF

def cells(schematic):
    """The leaf cells' netlists: the drawn ones as make layout extracts them, unless schematic."""
    paths = []
    for path in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        if not path.endswith(".spice"):
            continue
        name = path[:-len(".spice")]
        drawn = os.path.join(ROOT, "build", "layout", f"{name}.spice")
        if name in DRAWN and not schematic:
            if not os.path.exists(drawn):
                fail(f"no {drawn}: run make layout first")
            paths.append(drawn)
        else:
            paths.append(os.path.join(ROOT, "cells", path))
    return paths


def parameters(corner, schematic=False):
    """The model at a corner, from its block runs in build/records/CORNER, and the figures they gave."""
    process, vdd, temp, rescap = CORNERS[corner]
    folder = os.path.join(OUT, f"{corner}_{'schematic' if schematic else 'extracted'}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as f:
        f.write(spectrum_main.header(process, rescap) + f"\n.option seed=1 reltol=1e-3\n.temp {temp}\n"
                f".param vdd={vdd}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as f:
        for path in cells(schematic):
            with open(path) as cell:
                f.write(cell.read() + "\n")
    try:
        runs = model_main.block_runs(folder, header, netlist)
        return model_main.derive(runs, temp)
    except (BlockError, ParameterError) as error:
        fail(f"{corner}: {error}")


def both(schematic=False):
    with ThreadPoolExecutor(2) as pool:
        futures = {corner: pool.submit(parameters, corner, schematic) for corner in CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


# RECORDS

def level():
    models = both()
    rows = []
    for dbfs in LEVELS_DBFS:
        amplitude = 0.8 * 10 ** (dbfs / 20)
        u = loop.tone(amplitude, model_main.TONE_BIN, model_main.RECORD)
        row = [dbfs]
        for corner, (model, _) in models.items():
            v, _, _ = loop.run(model, u, seed=1)
            try:
                row.append(spectrum.sndr(v * loop.VREF, model_main.TONE_BIN))
            except ValueError as error:
                fail(f"{corner} at {dbfs} dBFS: {error}")
        rows.append(row)
    path = os.path.join(OUT, "level.csv")
    with open(path, "w") as f:
        f.write("dbfs," + ",".join(f"sndr_{c}_db" for c in models) + "\n")
        for row in rows:
            f.write(",".join(f"{x:.2f}" for x in row) + "\n")
    print("| input, dBFS | " + " | ".join(f"SNDR {c}, dB" for c in models) + " |")
    print("|---" * (len(models) + 1) + "|")
    for row in rows:
        print(f"| {row[0]} | " + " | ".join(f"{x:.1f}" for x in row[1:]) + " |")
    print(f"(written to {path})")


def model_spectrum():
    models = both()
    u = loop.tone(0.4, model_main.TONE_BIN, model_main.RECORD)
    path = os.path.join(OUT, "spectrum.csv")
    columns = {}
    for corner, (model, _) in models.items():
        v, _, _ = loop.run(model, u, seed=1)
        columns[corner] = spectrum.power_spectrum(v * loop.VREF)
        print(f"{corner}: SNDR {spectrum.sndr(v * loop.VREF, model_main.TONE_BIN):.2f} dB")
    frequency = np.arange(len(next(iter(columns.values())))) * loop.FS / model_main.RECORD
    with open(path, "w") as f:
        f.write("frequency_hz," + ",".join(f"power_{c}_v2" for c in columns) + "\n")
        for k in range(len(frequency)):
            f.write(f"{frequency[k]:.1f}," + ",".join(f"{columns[c][k]:.4e}" for c in columns) + "\n")
    print(f"(written to {path})")


def versus():
    models = both(schematic=True)
    print("| corner | SNDR transistors, dB | SNDR model, dB (over 40 starting states) | H2 transistors / model, dBc | "
          "H3 transistors / model, dBc |")
    print("|---|---|---|---|---|")
    for corner, (model, _) in models.items():
        folder = os.path.join(ROOT, "build", "spectrum", f"{corner}_2048_1e-4")
        data = os.path.join(folder, "spectrum.dat")
        if not os.path.exists(data):
            fail(f"no {data}: run make spectrum first")
        d = mod_post.load(data)
        clocks, cycles = 2048, 4
        start = spectrum_post.START
        bits = mod_post.bits(d, start, clocks)
        u = np.array([mod_post.at_clock(d, n, 4)["v(inp)"] - mod_post.at_clock(d, n, 4)["v(inn)"]
                      for n in range(start - spectrum_post.START, start + clocks)])
        y1 = [mod_post.at_clock(d, 0, 2)["v(xdut.y1p)"] - mod_post.at_clock(d, 0, 2)["v(xdut.y1n)"]]
        quiet = loop.Loop(int1=loop.Integrator(**vars(model.int1)), int2=loop.Integrator(**vars(model.int2)),
                          comparator=model.comparator)
        quiet.int1.noise = quiet.int2.noise = 0.0
        # the model runs the warm-up clocks too, so that its states are its own when the record starts
        v, _, _ = loop.run(quiet, u, start=(y1[0], 0.0))
        v = v[start:]
        transistors, harmonics = spectrum_post.analyse(bits, cycles)
        modelled, model_harmonics = spectrum_post.analyse(v, cycles)

        # one record of 2048 clocks holds 16 bins in the band: the spread of the model's own reading over
        # 40 starting states of y1 (-20 to +19 mV) shows how far one record can be read
        spread = []
        for k in range(40):
            w, _, _ = loop.run(quiet, u, start=(1e-3 * (k - 20), 0.0))
            spread.append(spectrum_post.analyse(w[start:], cycles)[0])
        below = sum(x <= transistors for x in spread)
        print(f"| {corner} | {transistors:.1f} | {modelled:.1f} ({min(spread):.1f} to {max(spread):.1f}, median "
              f"{np.median(spread):.1f}; {below} of 40 at or below the transistors) | {harmonics[2]:.1f} / "
              f"{model_harmonics[2]:.1f} | {harmonics[3]:.1f} / {model_harmonics[3]:.1f} |")


def main():
    jobs = {"level": level, "spectrum": model_spectrum, "versus": versus}
    if len(sys.argv) != 2 or sys.argv[1] not in jobs:
        fail(__doc__.strip().splitlines()[2])
    os.makedirs(OUT, exist_ok=True)
    jobs[sys.argv[1]]()


if __name__ == "__main__":
    main()
