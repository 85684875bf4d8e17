#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mod_main  # noqa: E402
import mod_model  # noqa: E402
import mod_post  # noqa: E402
import model_main  # noqa: E402
from blocks import BlockError  # noqa: E402
from model.params import ParameterError  # noqa: E402


def main():
    given = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    missing = [name for name, value in given.items() if not value or not os.path.exists(value)]
    if missing:
        mod_main.fail(f"no $SIGNOFF_{', $SIGNOFF_'.join(missing)}: this bench runs under signoff")
    header = f'.include "{given["HEADER"]}"\n.include "{given["NETLIST"]}"'
    if sys.argv[1:] == ["lp"]:
        # the low-power mode at 6.4 MHz: its error and power, with no model comparison
        figures, _ = mod_main.run_windows(given["DIR"], header, progress=False, lp=True)
        mod_post.show(figures)
        return
    if sys.argv[1:]:
        mod_main.fail(f"unknown mode {' '.join(sys.argv[1:])}: give none or lp")
    # MODEL'S BLOCK RUNS
    # Alongside the windows, the model's integrators get their parameters from their own block runs at this
    # corner, never from the windows they are compared with (R10).
    with ThreadPoolExecutor(1) as pool:
        blocks = pool.submit(model_main.block_runs, os.path.join(given["DIR"], "model"), given["HEADER"],
                             given["NETLIST"], False)
        figures, windows = mod_main.run_windows(given["DIR"], header, progress=False)
        try:
            runs = blocks.result()
            model, _ = model_main.derive(runs, float(os.environ["SIGNOFF_TEMP"]))
        except (BlockError, ParameterError, KeyError, ValueError) as error:
            mod_main.fail(f"the model's block runs: {error}")
    figures.update(mod_model.figures(model, windows))
    mod_post.show(figures)


if __name__ == "__main__":
    main()
