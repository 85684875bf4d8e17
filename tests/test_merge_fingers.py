import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
SPEC = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
mf = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mf)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
SCHEMATIC = ".subckt cell A B G VDD VSS\n.ends cell\n"


def extracted(*lines, ports="VSS B A G VDD"):
    return "\n".join(["* extracted", f".subckt cell_flat {ports}", *lines, ".ends"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return dict(w.split("=") for w in words[6:])


def test_fingers_in_either_orientation_join_with_summed_diffusion():
    # three fingers of one device, the middle one drawn turned (drain and source swapped)
    text, fingers, count = mf.merge(extracted(
        f"X0 A G B VSS {NFET} ad=1 pd=10 as=2 ps=20 w=4 l=0.5",
        f"X1 B G A VSS {NFET} ad=3 pd=30 as=5 ps=50 w=4 l=0.5",
        f"X2 A G B VSS {NFET} ad=7 pd=70 as=11 ps=110 w=4 l=0.5",
    ), "cell", ["A", "B", "G", "VDD", "VSS"])
    assert (fingers, count) == (3, 1)
    [words] = devices(text)
    assert words[1:6] == ["A", "G", "B", "VSS", NFET]
    s = sizes(words)
    assert float(s["w"]) == 12 and s["nf"] == "3" and s["l"] == "0.5"
    # drain A: 1 + 5 + 7; source B: 2 + 3 + 11 (the turned finger's as is at A)
    assert float(s["ad"]) == 13 and float(s["as"]) == 16
    assert float(s["pd"]) == 130 and float(s["ps"]) == 160


def test_devices_that_differ_stay_apart():
    text, fingers, count = mf.merge(extracted(
        f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
        f"X1 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.35",   # another length
        f"X2 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=8 l=0.5",    # another finger width
        f"X3 A B B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",    # another gate
        f"X4 A G VDD VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",  # another source
        f"X5 A G B VDD {PFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",    # another model and bulk
    ), "cell", ["A", "B", "G", "VDD", "VSS"])
    assert (fingers, count) == (6, 6)
    assert all(sizes(w)["nf"] == "1" for w in devices(text))


def test_other_devices_pass_and_ports_take_the_schematics_order():
    text, _, _ = mf.merge(extracted(
        f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
        "X1 A B sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85",
        "C0 A VSS 1.5f",
    ), "cell", ["A", "B", "G", "VDD", "VSS"])
    lines = text.splitlines()
    assert ".subckt cell A B G VDD VSS" in lines
    assert "X1 A B sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85" in lines
    assert "C0 A VSS 1.5f" in lines
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("body,ports,message", [
    ([f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 w=4 l=0.5"], "VSS B A G VDD", "no ps"),
    ([f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=x w=4 l=0.5"], "VSS B A G VDD", "unparsed size"),
    ([f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5 m=2"], "VSS B A G VDD", "with m"),
    ([f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5"], "VSS B A G", "not the schematic's"),
])
def test_garbled_extractions_fail(body, ports, message):
    with pytest.raises(mf.MergeError, match=message):
        mf.merge(extracted(*body, ports=ports), "cell", ["A", "B", "G", "VDD", "VSS"])


def test_missing_ends_and_two_subcircuits_fail():
    with pytest.raises(mf.MergeError, match="no .ends"):
        mf.merge("* x\n.subckt cell_flat A\n", "cell", ["A"])
    with pytest.raises(mf.MergeError, match="2 subcircuits"):
        mf.merge(".subckt a A\n.ends\n.subckt b A\n.ends\n", "cell", ["A"])


def test_command_line_writes_the_file_and_fails_without_output(tmp_path):
    sch = tmp_path / "cell.spice"
    sch.write_text(SCHEMATIC)
    ext = tmp_path / "cell_flat.spice"
    ext.write_text(extracted(
        f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
        f"X1 B G A VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
    ))
    out = tmp_path / "cell.out.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), "cell", str(sch), str(ext), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "2 extracted fingers joined into 1 transistors" in run.stdout
    assert "nf=2" in out.read_text()
    ext.write_text("")
    out.unlink()
    run = subprocess.run([sys.executable, str(SCRIPT), "cell", str(sch), str(ext), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and not out.exists()


def test_any_order_of_the_extraction_gives_one_netlist():
    # Magic writes its elements in an order that changes between runs
    body = [
        f"X0 A G B VSS {NFET} ad=1 pd=10 as=2 ps=20 w=4 l=0.5",
        f"X1 B G A VSS {NFET} ad=3 pd=30 as=5 ps=50 w=4 l=0.5",
        f"X2 A B VDD VDD {PFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.35",
        "X3 A B sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85",
        "C0 A VSS 1.5f",
        "C1 B G 0.25f",
        "C2 G VDD 2e-15",
    ]
    ports = ["A", "B", "G", "VDD", "VSS"]
    first, _, _ = mf.merge(extracted(*body), "cell", ports)
    turned = [body[i] for i in (6, 3, 1, 5, 0, 4, 2)]
    turned[2] = f"X9 A G B VSS {NFET} ad=5 pd=50 as=3 ps=30 w=4 l=0.5"   # the same finger, drawn turned
    second, _, _ = mf.merge(extracted(*turned), "cell", ports)
    assert first == second


def test_capacitors_between_one_pair_of_nets_are_summed_in_either_order():
    text, _, _ = mf.merge(extracted("C0 A B 1f", "C1 B A 2.5f", "C2 A VSS 0", "C3 B VSS 1e-15"),
                          "cell", ["A", "B", "G", "VDD", "VSS"])
    caps = [line for line in text.splitlines() if line.startswith("C")]
    assert caps == ["C0 A B 3.5f", "C1 A VSS 0f", "C2 B VSS 1f"]


@pytest.mark.parametrize("line,message", [
    ("C0 A B 1x", "unparsed capacitance"),
    ("C0 A B", "unparsed capacitor line"),
])
def test_garbled_capacitors_fail(line, message):
    with pytest.raises(mf.MergeError, match=message):
        mf.merge(extracted(line), "cell", ["A", "B", "G", "VDD", "VSS"])


def test_inline_comments_are_dropped():
    text, _, _ = mf.merge(extracted("C0 A B 6.5f $ **FLOATING"), "cell", ["A", "B", "G", "VDD", "VSS"])
    assert "C0 A B 6.5f" in text.splitlines()


def test_other_elements_keep_their_letter():
    text, _, _ = mf.merge(extracted("R7 A B 100", "X2 A B sky130_fd_pr__cap_mim_m3_1 l=4 w=4"),
                          "cell", ["A", "B", "G", "VDD", "VSS"])
    lines = text.splitlines()
    assert "R0 A B 100" in lines and "X1 A B sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in lines
