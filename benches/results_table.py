#!/usr/bin/env python3
"""The README's table of results from one signoff run of signoff/shamod.toml.

    results_table.py VALUES_CSV RUN_NAME
    results_table.py --spec-corners|--own-corners VALUES_CSV
    results_table.py --rows ROW,ROW,... VALUES_CSV

VALUES_CSV is the run's spec/values.csv; RUN_NAME names the run in the table (for example "CI of 1a2b3c4").
The first form gives the locked specification's rows, then the project's rows for the modes, each with its
bound, the worst figure with its corner or sample, the margin to the bound, and what was simulated. The
second gives the datasheet's tables, one column a corner, of the locked rows or of the project's own, and the
third the same for the project's rows named.
"""
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODE_ROWS = ("pd_current", "pd_quiet", "wake_up", "wake_up_lp", "mod_dc_lp", "mod_power_lp", "model_lp_sndr")
# benches that hold no drawn cell: the bias cell, comparator and clkgen alone, and the logic
SCHEMATIC_BENCHES = {"bias_start": "schematic", "comp_pol": "schematic", "clk_nov": "schematic", "clk_pd": "schematic",
                     "decim": "logic (Icarus)", "flow": "logic (OpenROAD flow)"}


class TableError(Exception):
    pass


def rows_of(path):
    with open(path, "rb") as f:
        return tomllib.load(f).get("spec", [])


def read_values(path):
    """Figures by row: a list of (where, value) for each row of the run."""
    if not os.path.exists(path):
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: {line['row']} at {line['where']}: not a number: {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def worst(row, figures):
    """The figure nearest its bound (or past it), its place, and the margin (negative when missed)."""
    best = None
    for where, value in figures:
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        if not margins:
            raise TableError(f"{row['name']} has no bound")
        margin = min(margins)
        if best is None or margin < best[2]:
            best = (where, value, margin)
    return best


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def simulated(row):
    bench = row["figure"].split(".")[0]
    if bench.startswith("model"):
        return "model (block runs on the extracted amplifier and switches)"
    if bench in SCHEMATIC_BENCHES:
        return SCHEMATIC_BENCHES[bench]
    return "extracted amplifier and switches, other cells schematic"


def number(x):
    return f"{x:.4g}" if math.isfinite(x) else str(x)


def table(values, run_name):
    locked = rows_of(os.path.join(ROOT, "signoff", "shamod.limits.toml"))
    own = {row["name"]: row for row in rows_of(os.path.join(ROOT, "signoff", "shamod.toml"))}
    missing = [name for name in MODE_ROWS if name not in own]
    if missing:
        raise TableError(f"signoff/shamod.toml has no row {', '.join(missing)}")
    lines = ["| row | limit | worst figure | at | margin | simulated | run |", "|---|---|---|---|---|---|---|"]
    for row in locked + [own[name] for name in MODE_ROWS]:
        figures = values.get(row["name"])
        if not figures:
            lines.append(f"| {row['name']} | {bound(row)} | no figure | - | - | {simulated(row)} | {run_name} |")
            continue
        if row.get("statistic") == "mean" and len(figures) == 1:
            where, value = figures[0]
            margin = worst(row, figures)[2]
        elif row.get("statistic") == "mean":
            value = sum(v for _, v in figures) / len(figures)
            where, margin = f"mean of {len(figures)} samples", worst(row, [("", value)])[2]
        else:
            where, value, margin = worst(row, figures)
            if row["figure"].split(".")[0] in ("decim", "flow"):
                where = "one run"
            if row.get("samples"):
                where = f"{where} (worst of {len(figures)} samples)"
        lines.append(f"| {row['name']} | {bound(row)} | {number(value)} | {where} | {number(margin)} | "
                     f"{simulated(row)} | {run_name} |")
    return "\n".join(lines)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def corner_table(values, own, names=None):
    """The datasheet's form: one column a corner, samples as their range, and the worst margin; names picks
    rows of the project's own in that order."""
    path = "shamod.toml" if own else "shamod.limits.toml"
    rows = rows_of(os.path.join(ROOT, "signoff", path))
    if names is not None:
        by_name = {row["name"]: row for row in rows}
        missing = [name for name in names if name not in by_name]
        if missing:
            raise TableError(f"no row {', '.join(missing)}")
        rows = [by_name[name] for name in names]
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | worst margin | from |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        figures = values.get(row["name"])
        if not figures:
            continue
        cells = []
        for corner in CORNERS:
            # signoff writes a corner, "CORNER sample N" or "CORNER, mean of N samples"
            at = [v for where, v in figures if where == corner]
            samples = [v for where, v in figures if re.match(rf"{corner}[ _]sample", where)]
            means = [(where, v) for where, v in figures if where.startswith(corner + ", mean")]
            if at:
                cells.append(number(at[0]))
            elif means:
                cells.append(f"{number(means[0][1])} ({means[0][0][len(corner) + 2:]})")
            elif samples and row.get("statistic") == "mean":
                cells.append(f"{number(sum(samples) / len(samples))} (mean of {len(samples)})")
            elif samples:
                cells.append(f"{number(min(samples))} to {number(max(samples))} ({len(samples)})")
            else:
                cells.append("-")
        if row.get("statistic") == "mean":
            margin = worst(row, [("", sum(v for _, v in figures) / len(figures))])[2]
        else:
            margin = worst(row, figures)[2]
        lines.append(f"| {row['name']} | {bound(row)} | " + " | ".join(cells) + f" | {number(margin)} | "
                     f"{simulated(row)} |")
    return "\n".join(lines)


def main():
    arguments = sys.argv[1:]
    try:
        if len(arguments) == 2 and arguments[0] in ("--spec-corners", "--own-corners"):
            print(corner_table(read_values(arguments[1]), own=arguments[0] == "--own-corners"))
        elif len(arguments) == 3 and arguments[0] == "--rows":
            print(corner_table(read_values(arguments[2]), own=True, names=arguments[1].split(",")))
        elif len(arguments) == 2:
            print(table(read_values(arguments[0]), arguments[1]))
        else:
            raise SystemExit("usage: results_table.py VALUES_CSV RUN_NAME | --spec-corners|--own-corners VALUES_CSV"
                             " | --rows ROW,ROW,... VALUES_CSV")
    except TableError as error:
        raise SystemExit(f"results_table.py: {error}")


if __name__ == "__main__":
    main()
