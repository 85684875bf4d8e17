import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

LENGTH = 32768
SHORTEST_RUN = 256
LONGEST_RUN = 400
RUNS_SEED = 5
RANDOM_SEED = 11
PER_LINE = 64
HEADER = "# Generated file: written by model/cases.py (make cases). Do not edit."
FOLDER = ROOT / "tests" / "cases"


def tone_bits(length=LENGTH):
    v, _, _ = loop.run(loop.ideal(), loop.tone(0.4, 127, length))
    return [1 if value > 0 else 0 for value in v]


def run_bits(length=LENGTH, seed=RUNS_SEED):
    """Runs of ones and zeros in turn, each 256 to 400 long, cut to length."""
    rng = random.Random(seed)
    bits = []
    level = 1
    while len(bits) < length:
        bits += [level] * rng.randint(SHORTEST_RUN, LONGEST_RUN)
        level = 1 - level
    return bits[:length]


def random_bits(length=LENGTH, seed=RANDOM_SEED):
    rng = random.Random(seed)
    return [rng.getrandbits(1) for _ in range(length)]


CASES = {
    "decim_tone": tone_bits,
    "decim_runs": run_bits,
    "decim_random": random_bits,
}


def text(bits):
    lines = [HEADER]
    for start in range(0, len(bits), PER_LINE):
        lines.append("".join(str(bit) for bit in bits[start:start + PER_LINE]))
    return "\n".join(lines) + "\n"


def read(path):
    """The bits of a case file, after its header line."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: no header line")
    bits = []
    for number, line in enumerate(lines[1:], start=2):
        for char in line.strip():
            if char not in "01":
                raise ValueError(f"{path}:{number}: {char!r} is not a bit")
            bits.append(int(char))
    return bits


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        path = FOLDER / f"{name}.bits"
        path.write_text(text(make()))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
