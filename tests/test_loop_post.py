import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_post  # noqa: E402

DECK = ROOT / "tests" / "cases" / "fd_two_pole.sp"
POST = ROOT / "benches" / "loop_post.py"
NGSPICE = shutil.which("ngspice")
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "pm_p1_deg", "pm_p2_deg", "cm_pm_deg", "cm_dc_gain_db",
           "cm_loop_negative")


# DECK AND POST

def deck_parameters():
    text = DECK.read_text()
    return {name: value for name, value in re.findall(r"^\.param (\w+) = (\S+)$", text, flags=re.M)}


def spice_number(text):
    scale = {"meg": 1e6, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|k|p|f|n|u|m)?", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1)


def run_deck(folder, **changes):
    """The behavioural deck with some parameters changed, run by ngspice in folder."""
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH: the loop_post tests need it")
    text = DECK.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.M)
        assert count == 1, f"the deck has no single .param {name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_post(folder):
    result = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def parameters(**changes):
    values = {name: spice_number(value) for name, value in deck_parameters().items()}
    values.update({name: spice_number(str(value)) for name, value in changes.items()})
    return values


# ANALYTIC ANSWERS

def two_pole_crossover(gain, pole1, pole2):
    """Frequency where gain/((1 + jf/pole1)(1 + jf/pole2)) has unit magnitude, and the phase margin there."""
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / pole1)) - math.degrees(math.atan(f / pole2))


def expected(p):
    beta = {ph: p["ci"] / (p["ci"] + p[f"cs_{ph}"] + p["cpin"]) for ph in ("p1", "p2")}
    beta_cm = {ph: 2 * p[f"cc_{ph}"] / (2 * p[f"cc_{ph}"] + p["cctl"]) for ph in ("p1", "p2")}
    pm = {ph: two_pole_crossover(p["a0"] * beta[ph], p["f1"], p["f2"])[1] for ph in ("p1", "p2")}
    cm_pm = {ph: two_pole_crossover(p["g0"] * beta_cm[ph], p["u1"], p["u2"])[1] for ph in ("p1", "p2")}
    return {
        "gain_db": 20 * math.log10(p["a0"]),
        "ugf_mhz": two_pole_crossover(p["a0"], p["f1"], p["f2"])[0] / 1e6,
        "pm_p1_deg": pm["p1"],
        "pm_p2_deg": pm["p2"],
        "pm_deg": min(pm.values()),
        "cm_pm_deg": min(cm_pm.values()),
        "cm_dc_gain_db": min(20 * math.log10(p["g0"] * b) for b in beta_cm.values()),
        "cm_loop_negative": 1,
        "cm_pm": cm_pm,
    }


SWAPPED = {"cs_p1": "1p", "cs_p2": "0.2p", "cc_p1": "0.6p", "cc_p2": "0.2p"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The deck as written (P1 worse in the DM loop, P2 in the CM loop) and with the phases' loads swapped."""
    base = tmp_path_factory.mktemp("loop")
    return {
        "as_written": (run_deck(base / "as_written"), {}),
        "swapped": (run_deck(base / "swapped", **SWAPPED), SWAPPED),
    }


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["as_written", "swapped"])
def test_figures_match_the_two_pole_answers(runs, case):
    folder, changes = runs[case]
    code, figures = run_post(folder)
    want = expected(parameters(**changes))
    assert code == 0
    assert set(FIGURES) <= set(figures)
    assert figures["gain_db"] == pytest.approx(want["gain_db"], abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(want["ugf_mhz"], rel=2e-3)
    for name in ("pm_deg", "pm_p1_deg", "pm_p2_deg", "cm_pm_deg"):
        assert figures[name] == pytest.approx(want[name], abs=0.1), name
    assert figures["cm_dc_gain_db"] == pytest.approx(want["cm_dc_gain_db"], abs=0.01)
    assert figures["cm_loop_negative"] == 1


def test_the_worse_phase_is_taken_in_both_orders(runs):
    first = run_post(runs["as_written"][0])[1]
    second = run_post(runs["swapped"][0])[1]
    assert first["pm_p1_deg"] < first["pm_p2_deg"] - 5
    assert first["pm_deg"] == first["pm_p1_deg"]
    assert second["pm_p2_deg"] < second["pm_p1_deg"] - 5
    assert second["pm_deg"] == second["pm_p2_deg"]
    cm_first = expected(parameters())["cm_pm"]
    cm_second = expected(parameters(**SWAPPED))["cm_pm"]
    assert cm_first["p2"] < cm_first["p1"] - 5 and cm_second["p1"] < cm_second["p2"] - 5
    assert first["cm_pm_deg"] == pytest.approx(cm_first["p2"], abs=0.1)
    assert second["cm_pm_deg"] == pytest.approx(cm_second["p1"], abs=0.1)


# SIGNS

def test_a_positive_dm_loop_has_a_negative_margin(tmp_path):
    code, figures = run_post(run_deck(tmp_path, dm_sign=-1))
    want = expected(parameters())
    assert code == 0
    assert figures["pm_p1_deg"] == pytest.approx(want["pm_p1_deg"] - 180, abs=0.1)
    assert figures["pm_deg"] < 0


def test_a_positive_cm_loop_is_flagged(tmp_path):
    code, figures = run_post(run_deck(tmp_path, cm_sign=-1))
    assert code == 0
    assert figures["cm_loop_negative"] == 0
    assert figures["cm_pm_deg"] == pytest.approx(expected(parameters())["cm_pm_deg"] - 180, abs=0.1)


def test_fold_and_falling_edge():
    assert loop_post.fold(-100.0) == -100.0
    assert loop_post.fold(250.0) == -110.0
    assert loop_post.fold(-370.0) == -10.0
    assert loop_post.fold(0.0) == 0.0
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert loop_post.falling_crossing(frequency, np.array([-5.0, 3.0, 6.0, 2.0, -2.0])) == pytest.approx(4.5)


def test_the_open_loop_gain_is_the_current_free_combination():
    # a loaded amplifier whose output also follows the current through the break: vod = A vid + Z ii
    rng = np.random.default_rng(7)
    shape = 5
    gain = rng.normal(size=shape) + 1j * rng.normal(size=shape)
    impedance = rng.normal(size=shape) + 1j * rng.normal(size=shape)
    vectors = {}
    for run in ("1", "2"):
        vectors["vid" + run] = rng.normal(size=shape) + 1j * rng.normal(size=shape)
        vectors["ii" + run] = rng.normal(size=shape) + 1j * rng.normal(size=shape)
        vectors["vod" + run] = gain * vectors["vid" + run] + impedance * vectors["ii" + run]
    assert np.allclose(loop_post.open_loop_gain(vectors), gain, rtol=1e-12)


# FAILURES

def test_no_crossover_prints_no_margin(tmp_path):
    code, figures = run_post(run_deck(tmp_path, a0=1.2))
    assert code != 0
    assert "pm_deg" not in figures and "pm_p2_deg" not in figures


def test_a_missing_file_fails(runs, tmp_path):
    shutil.copy(runs["as_written"][0] / "loop_p2.dat", tmp_path)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("damage", ["word", "nan", "cut_row", "few_rows", "header", "empty"])
def test_a_garbled_file_fails(runs, tmp_path, damage):
    for name in ("loop_p1.dat", "loop_p2.dat"):
        shutil.copy(runs["as_written"][0] / name, tmp_path)
    path = tmp_path / "loop_p2.dat"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "word":
        lines[40] = lines[40].replace(lines[40].split()[3], "abc", 1)
    elif damage == "nan":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan", 1)
    elif damage == "cut_row":
        lines = lines[:200] + [lines[200][:40]]
    elif damage == "few_rows":
        lines = lines[:5]
    elif damage == "header":
        lines[0] = lines[0].replace("vf2", "vf3")
    else:
        lines = []
    path.write_text("".join(lines))
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures
