#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mod_main  # noqa: E402
import mod_post  # noqa: E402


def main():
    given = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    missing = [name for name, value in given.items() if not value or not os.path.exists(value)]
    if missing:
        mod_main.fail(f"no $SIGNOFF_{', $SIGNOFF_'.join(missing)}: this bench runs under signoff")
    header = f'.include "{given["HEADER"]}"\n.include "{given["NETLIST"]}"'
    figures = mod_main.run_windows(given["DIR"], header, progress=False)
    mod_post.show(figures)


if __name__ == "__main__":
    main()
