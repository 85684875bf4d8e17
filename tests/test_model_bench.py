import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import blocks  # noqa: E402
import mod_model  # noqa: E402
import model_main  # noqa: E402
from model import loop  # noqa: E402
from model.params import ParameterError  # noqa: E402


# BLOCK-RUN OUTPUTS

def test_figure_read_once():
    assert blocks.figure("x = 1\ncunit_ff = 124.8\n", "cunit_ff") == pytest.approx(124.8)


@pytest.mark.parametrize("text", ["", "cunit_ff = nan\n", "cunit_ff = 1\ncunit_ff = 2\n", "cunit_ff = 12x\n",
                                  "cunit_ff =\n"])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.figure(text, "cunit_ff")


def test_samples_file(tmp_path):
    path = tmp_path / "int_seq.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert blocks.load(path, ("time", "v(a)"))["v(a)"].tolist() == [1, 2]
    with pytest.raises(blocks.BlockError):
        blocks.load(tmp_path / "none.dat", ("time",))
    with pytest.raises(blocks.BlockError):
        blocks.load(path, ("time", "v(b)"))
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(blocks.BlockError):
        blocks.load(path, ("time", "v(a)"))
    path.write_text("time v(a)\n0 nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.load(path, ("time", "v(a)"))


def test_failing_simulation_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "a deck that cannot run\nx1 a b nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run(str(tmp_path), deck, "broken")


def test_amplifier_run_without_loop_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda folder, text, name: "")
    monkeypatch.setattr(blocks, "compose", lambda deck, header, netlist: "")
    with pytest.raises(blocks.BlockError):
        model_main.amplifier(str(tmp_path), "benches/amp_loop.sp", "h", "n")


@pytest.mark.parametrize("deck, lp", [("benches/amp_loop.sp", "0"), ("benches/amp2_loop_lp.sp", "1")])
def test_lean_loop_keeps_the_circuit_and_runs_p2_alone(deck, lp):
    text = blocks.compose(deck, "/h.spice", "/n.spice")
    lean = model_main.lean_loop(text)
    with open(os.path.join(ROOT, deck.replace("_lp.sp", ".sp").replace(".sp", "_body.spice"))) as f:
        body = f.read()
    circuit = body[:body.index("\n.control\n") + 1]
    assert circuit in lean and f".param lp = {lp}" in lean
    control = lean[lean.index(circuit) + len(circuit):]
    assert "\n.control\n" not in circuit and control.count("ac dec 20 10 10g") == 2
    assert "wrdata loop_p2.dat" in control and "loop_p1" not in control and "\nop\n" not in control
    with pytest.raises(blocks.BlockError):
        model_main.lean_loop("a deck with no control section\n.end\n")


def test_noise_run_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda folder, text, name, extra_init="": "x1_sampled_uv = 20\n")
    monkeypatch.setattr(blocks, "compose", lambda deck, header, netlist: "")
    with pytest.raises(blocks.BlockError):
        model_main.noise(str(tmp_path), "h", "n")


def test_compose_drops_the_decks_own_cells():
    text = blocks.compose("benches/amp_loop.sp", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert not any(line.lstrip().lower().startswith(".include cells/") for line in lines)


# THE DRIVE

def test_pwl_holds_each_clock():
    line = blocks.pwl("u", [0.0, 0.0, 0.5], 0.75)
    assert line.startswith("vu u 0 pwl(")
    values = [float(x) for x in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, 0.5]
    assert times[1] == pytest.approx(blocks.T0 + 1.75 * blocks.T)


def test_sequence_is_the_ideal_loops():
    u, bits = blocks.sequence()
    v, _, _ = loop.run(loop.ideal(), u)
    assert np.array_equal(bits, (v > 0).astype(int))
    assert np.max(np.abs(np.diff(u))) < 0.061


# DERIVING THE MODEL

def fake_runs(bits_read=None, comparator_switches=True):
    """Block-run results as int_seq and the AC runs give them, made from the ideal loop."""
    u, bits = blocks.sequence()
    stairs = blocks.staircase(len(u))
    _, y1, y2 = loop.run(loop.ideal(), u)
    clocks = len(u)
    t = blocks.T0 + np.arange(-1, clocks + 1) * blocks.T
    fine = np.sort(np.concatenate([t + f * blocks.T for f in (0.0, 0.25, 0.5, 0.55, 0.95)]))
    index = np.clip(np.floor((fine - blocks.T0) / blocks.T).astype(int), 0, clocks - 1)
    phase = (fine - blocks.T0) / blocks.T - np.floor((fine - blocks.T0) / blocks.T)
    read = bits if bits_read is None else bits_read
    decided = (stairs > 0).astype(int) if comparator_switches else np.zeros(clocks, dtype=int)
    data = {"time": fine, "v(y1p)": 0.9 + y1[index] / 2, "v(y1n)": 0.9 - y1[index] / 2,
            "v(y2p)": 0.9 + y2[index] / 2, "v(y2n)": 0.9 - y2[index] / 2, "v(d)": 1.8 * read[index],
            "v(cq)": 1.8 * decided[index], "v(p2)": np.where((phase > 0.52) & (phase < 0.98), 1.8, 0.0),
            "v(vdd)": np.full(len(fine), 1.8)}
    amp = {"gain_db": 70.0, "crossover_hz": 80e6, "pm_deg": 70.0}
    return {"steps": {"u": u, "bits": bits, "stairs": stairs, "data": data, "cunit_ff": 125.0},
            "amp1": amp, "amp2": amp}


def test_derive_from_ideal_blocks():
    model, figures = model_main.derive(fake_runs(), 27.0)
    assert figures["a1"] == pytest.approx(0.25, abs=1e-3)
    assert figures["g"] == pytest.approx(loop.G, rel=0.05)
    assert figures["ba2"] == pytest.approx(0.125, abs=1e-3)


def test_derive_fails_when_the_dac_missed_the_bits():
    runs = fake_runs()
    wrong = runs["steps"]["bits"].copy()
    wrong[blocks.WARM + 3] ^= 1
    with pytest.raises(blocks.BlockError):
        model_main.derive(fake_runs(bits_read=wrong), 27.0)


def test_derive_fails_when_an_integrator_sits_at_a_rail():
    runs = fake_runs()
    data = runs["steps"]["data"]
    data["v(y2p)"] = np.full(len(data["time"]), 1.79)
    data["v(y2n)"] = np.full(len(data["time"]), 1.79)
    with pytest.raises(blocks.BlockError):
        model_main.derive(runs, 27.0)


def test_derive_fails_when_the_comparator_never_switches():
    with pytest.raises(ParameterError):
        model_main.derive(fake_runs(comparator_switches=False), 27.0)


# MODEL AGAINST TRANSISTORS

def transistor_like(offset, clocks=512, vin=0.4):
    """States and bits of a loop (no resonator) whose int1 has a per-clock offset the compared model lacks."""
    model = loop.ideal(resonator=False)
    model.int1.offset = offset
    v, y1, y2 = loop.run(model, np.full(clocks, vin))
    bits = np.concatenate([[1.0], v[:-1]])
    return y1, y2, bits


def test_int1_error_of_a_known_offset():
    # an offset of d a clock the model lacks grows as d k: rms over k = 1..511 of d k, over 2.0 V (without
    # the resonator, which would turn the growing error into a slow oscillation)
    d = 1e-4
    y1, y2, bits = transistor_like(d)
    error = mod_model.int1_error(loop.ideal(resonator=False), y1, y2, bits, 0.4)
    k = np.arange(1, 512)
    assert error == pytest.approx(d * np.sqrt(np.mean(k ** 2)) / 2.0 * 100, rel=0.02)


def test_int1_error_zero_for_the_same_model():
    y1, y2, bits = transistor_like(0.0)
    assert mod_model.int1_error(loop.ideal(resonator=False), y1, y2, bits, 0.4) == pytest.approx(0.0, abs=1e-9)


def test_int1_error_refuses_unequal_lengths():
    y1, y2, bits = transistor_like(0.0)
    with pytest.raises(ValueError):
        mod_model.int1_error(loop.ideal(), y1[:-1], y2, bits, 0.4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worse_window_either_order(monkeypatch, order):
    samples = {"a": transistor_like(2e-5), "b": transistor_like(1e-4, vin=-0.4)}
    monkeypatch.setattr(mod_model, "window_samples", lambda d, n0: samples[d])
    windows = [(label, label, 128, 0.4 if label == "a" else -0.4) for label in order]
    figures = mod_model.figures(loop.ideal(resonator=False), windows)
    assert figures["model_int1_err_pct"] == figures["model_int1_err_b_pct"]
    assert figures["model_int1_err_b_pct"] > figures["model_int1_err_a_pct"]
