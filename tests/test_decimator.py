import importlib.util
import os
import subprocess
import sys
from math import comb
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cases, decimator  # noqa: E402

SPEC = importlib.util.spec_from_file_location("decim", ROOT / "benches" / "decim.py")
decim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decim)

FULL = 262144
CASE_FILES = [ROOT / "tests" / "cases" / f"{name}.bits" for name in cases.CASES]


def closed_form_tap(j, length=64):
    """(1 - z^-64)^3 / (1 - z^-1)^3, expanded: sum over i of (-1)^i C(3, i) C(j - 64 i + 2, 2)."""
    return sum((-1) ** i * comb(3, i) * comb(j - length * i + 2, 2)
               for i in range(4) if j - length * i >= 0)


# ---------------------------------------------------------------- TAPS
def test_taps_against_closed_form():
    assert len(decimator.TAPS) == 190
    assert sum(decimator.TAPS) == FULL
    assert decimator.TAPS == [closed_form_tap(j) for j in range(190)]
    assert decimator.TAPS[0] == 1 and decimator.TAPS[189] == 1
    assert decimator.TAPS == decimator.TAPS[::-1]


# ---------------------------------------------------------------- KNOWN ANSWERS
def test_all_ones_reach_full_scale_once_taps_are_full():
    words = decimator.sinc3([1] * 640)
    assert len(words) == 10
    assert words[0] == comb(66, 3)
    assert words[1] == comb(130, 3) - 3 * comb(66, 3)
    assert words[2:] == [FULL] * 8


def test_all_zeros_reach_negative_full_scale():
    assert decimator.sinc3([0] * 640)[2:] == [-FULL] * 8


def test_single_impulse_against_taps():
    for position in range(128, 192):
        bits = [0] * 384
        bits[position] = 1
        words = decimator.sinc3(bits)
        for k in (2, 3, 4):
            j = 64 * k + 63 - position
            tap = closed_form_tap(j) if j < 190 else 0
            assert words[k] == -FULL + 2 * tap, (position, k)


def test_impulse_on_zero_background():
    x = [0] * 256
    x[5] = 1
    assert decimator.decimate(x) == [closed_form_tap(58), closed_form_tap(122), closed_form_tap(186), 0]


@pytest.mark.parametrize("first", [0, 1])
def test_alternating_bits_give_zero(first):
    bits = [(first + n) % 2 for n in range(1024)]
    words = decimator.sinc3(bits)
    assert len(words) == 16
    assert words[2:] == [0] * 14


def test_hand_computed_short_case():
    # y[63] = -(h[0] + ... + h[63]), y[127] = -(h[0] + ... + h[63]) + (h[64] + ... + h[127])
    assert decimator.sinc3([1] * 64 + [0] * 64) == [45760, -45760 + (220480 - 45760)]
    assert decimator.sinc3([0] * 64 + [1] * 64) == [-45760, 45760 - (220480 - 45760)]


def test_first_word_is_y63():
    assert decimator.sinc3([1] * 63) == []
    late = [0] * 64
    late[63] = 1
    assert decimator.sinc3(late) == [-45760 + 2]
    after = [0] * 65
    after[64] = 1
    assert decimator.sinc3(after) == [-45760]


@pytest.mark.parametrize("bad", [[1, 0, 2], [1, "1"], [0, 1.0], [None]])
def test_bits_other_than_one_and_zero_fail(bad):
    with pytest.raises(ValueError):
        decimator.sinc3(bad)


# ---------------------------------------------------------------- TESTBENCH SUMMARY
SUMMARY = """word 3: dout 5, model 6
SUMMARY failures 1
SUMMARY compared 512
SUMMARY reset_unknown 0
SUMMARY full_pos_words 107
SUMMARY full_neg_words 109
decim_tb.sv:140: $finish called at 1 (100fs)
"""


def test_summary_read():
    assert decim.read_summary(SUMMARY) == {"failures": 1, "compared": 512, "reset_unknown": 0,
                                           "full_pos_words": 107, "full_neg_words": 109}


@pytest.mark.parametrize("name", decim.FIGURES)
def test_summary_missing_line_fails(name):
    text = "".join(line + "\n" for line in SUMMARY.splitlines() if f"SUMMARY {name} " not in line)
    with pytest.raises(ValueError):
        decim.read_summary(text)


@pytest.mark.parametrize("value", ["12a", "-1", "1.5", "x", ""])
def test_summary_garbled_number_fails(value):
    with pytest.raises(ValueError):
        decim.read_summary(SUMMARY.replace("SUMMARY compared 512", f"SUMMARY compared {value}"))


def test_summary_repeated_or_unknown_line_fails():
    with pytest.raises(ValueError):
        decim.read_summary(SUMMARY + "SUMMARY failures 0\n")
    with pytest.raises(ValueError):
        decim.read_summary(SUMMARY + "SUMMARY mismatches 0\n")


def test_empty_output_fails():
    with pytest.raises(ValueError):
        decim.read_summary("")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "decim.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# ---------------------------------------------------------------- CASE FILES
@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_case_file_header_and_contents(path):
    lines = path.read_text().splitlines()
    assert lines[0] == cases.HEADER
    assert "model/cases.py" in lines[0] and "make cases" in lines[0]
    assert path.read_text() == cases.text(cases.CASES[path.stem]())


def runs(bits):
    lengths = []
    for bit in bits:
        if lengths and lengths[-1][0] == bit:
            lengths[-1][1] += 1
        else:
            lengths.append([bit, 1])
    return lengths


def test_runs_case_has_long_runs_of_both_levels():
    bits = cases.read(ROOT / "tests" / "cases" / "decim_runs.bits")
    whole = runs(bits)[:-1]
    ones = [length for bit, length in whole if bit == 1]
    zeros = [length for bit, length in whole if bit == 0]
    assert min(ones + zeros) >= 256
    assert len(set(ones)) >= 10 and len(set(zeros)) >= 10
    words = decimator.sinc3(bits)
    assert FULL in words and -FULL in words


def test_cases_hold_over_1000_words():
    assert sum(len(cases.read(path)) // 64 for path in CASE_FILES) >= 1000


@pytest.mark.parametrize("text", ["", "0101\n", "# header\n01x1\n"])
def test_case_reader_fails_on_missing_header_or_garble(tmp_path, text):
    path = tmp_path / "case.bits"
    path.write_text(text)
    with pytest.raises(ValueError):
        cases.read(path)
