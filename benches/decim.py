#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cases, decimator  # noqa: E402

SOURCES = ["benches/decim_tb.sv", "rtl/sinc3.sv"]
CASES = ["decim_tone", "decim_runs", "decim_random"]
FIGURES = ("failures", "compared", "reset_unknown", "full_pos_words", "full_neg_words")


def fail(message):
    print(f"decim: {message}", file=sys.stderr)
    sys.exit(1)


def read_summary(text):
    """The testbench's SUMMARY lines as counts: every figure exactly once, as a whole number."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "SUMMARY":
            continue
        if len(words) != 3 or words[1] not in FIGURES or not re.fullmatch(r"[0-9]+", words[2]):
            raise ValueError(f"unreadable summary line {line.strip()!r}")
        if words[1] in figures:
            raise ValueError(f"{words[1]} given twice")
        figures[words[1]] = int(words[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the testbench's summary")
    return figures


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}: see {log}")
    return result.stdout


def main():
    folder, netlist = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_NETLIST")
    if not folder or not os.path.isdir(folder):
        fail("no $SIGNOFF_DIR: this bench runs under signoff")
    if not netlist or not os.path.isfile(netlist):
        fail("no $SIGNOFF_NETLIST: this bench runs under signoff")
    folder = Path(folder)

    # With no cell listed, $SIGNOFF_NETLIST is the run's cells.spice with a title line alone. The
    # decimator is logic and runs in Icarus, so a subcircuit there would go unsimulated: fail on one.
    if ".subckt" in Path(netlist).read_text().lower():
        fail(f"{netlist} holds a subcircuit, which this logic bench cannot simulate")

    # COMPILE
    simulation = folder / "decim_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(simulation), *SOURCES], folder / "iverilog.log")

    # CASES
    totals = dict.fromkeys(FIGURES, 0)
    for name in CASES:
        path = ROOT / "tests" / "cases" / f"{name}.bits"
        if not path.is_file():
            fail(f"no {path}: make cases writes it")
        try:
            words = decimator.sinc3(cases.read(path))
        except ValueError as error:
            fail(str(error))
        expected = folder / f"{name}.words"
        expected.write_text("".join(f"{word}\n" for word in words))

        output = run(["vvp", "-n", str(simulation), f"+bits={path}", f"+words={expected}"],
                     folder / f"{name}.log")
        try:
            figures = read_summary(output)
        except ValueError as error:
            fail(f"{name}: {error}")
        print(f"case {name}: " + ", ".join(f"{key} {figures[key]}" for key in FIGURES))
        for key in FIGURES:
            totals[key] += figures[key]

    for key in FIGURES:
        print(f"{key} = {totals[key]}")


if __name__ == "__main__":
    main()
