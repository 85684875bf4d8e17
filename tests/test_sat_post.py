import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "sat_post.py"

# a sink, a cascode, a CMFB switch, a dummy, the cascode bias's two devices and the PD switch
OTA = """.subckt ota VDD VSS INP INN OUTP OUTN VCMO IB P1 P1B P2 P2B RUN
XM11A F1 BR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=48 nf=12
XM15 B1 VCN F1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35
+ W=32 nf=8
XS1AN RAT P1 VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XDUM TS TS TS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
XMB6A VCN VCN NCN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1
XMB6B NCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1
XMPD VCTRL RUN VBC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XCC OUTP VCTRL sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
.ends
"""


def show(values):
    """ngspice's show table, three devices a block, names cut at 20 characters."""
    names = list(values)
    blocks = []
    for i in range(0, len(names), 3):
        part = names[i:i + 3]
        lines = ["     device " + " ".join(f"{name[:20]:>21}" for name in part)]
        for key in ("vds", "vdsat"):
            lines.append(f"{key:>11} " + " ".join(f"{values[name][key]:>21}" for name in part))
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def values(sink_vds=0.2):
    return {
        "m.xdut.xm11a.msky130_fd_pr__nfet_01v8_lvt": {"vds": sink_vds, "vdsat": 0.1},
        "m.xdut.xm15.msky130_fd_pr__nfet_01v8_lvt": {"vds": -0.4, "vdsat": 0.1},
        "m.xdut.xs1an.msky130_fd_pr__nfet_01v8_lvt": {"vds": 1e-9, "vdsat": 0.2},
        "m.xdut.xdum.msky130_fd_pr__pfet_01v8_lvt": {"vds": 0.0, "vdsat": 0.05},
        "m.xdut.xmb6a.msky130_fd_pr__nfet_01v8_lvt": {"vds": 0.6, "vdsat": 0.1},
        "m.xdut.xmb6b.msky130_fd_pr__nfet_01v8_lvt": {"vds": 0.05, "vdsat": 0.2},
        "m.xdut.xmpd.msky130_fd_pr__pfet_01v8": {"vds": 0.001, "vdsat": 0.3},
        "m.xbench.msky130_fd_pr__nfet_01v8_lvt": {"vds": 0.0, "vdsat": 0.3},
    }


def run(folder, p1, p2, cells=OTA):
    (folder / "cells.spice").write_text(cells)
    if p1 is not None:
        (folder / "sat_p1.txt").write_text(show(p1))
    if p2 is not None:
        (folder / "sat_p2.txt").write_text(show(p2))
    result = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    return result, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))


def test_the_least_margin_over_both_phases(tmp_path):
    result, figures = run(tmp_path, values(0.2), values(0.15))
    assert result.returncode == 0, result.stderr
    assert float(figures["sat_margin_mv"]) == 50.0
    assert figures["sat_ok"] == "1"
    assert "XM11A (d F1, g BR, s VSS) in P2" in result.stdout


def test_a_device_in_triode_fails_the_row(tmp_path):
    result, figures = run(tmp_path, values(0.2), values(0.08))
    assert result.returncode == 0, result.stderr
    assert float(figures["sat_margin_mv"]) < 0
    assert figures["sat_ok"] == "0"


def test_switches_dummies_and_the_triode_device_are_left_out(tmp_path):
    result, figures = run(tmp_path, values(), values())
    assert "3 devices judged, 2 switches and 1 dummies left out" in result.stdout
    assert "XMB6B (d NCN, g VCN, s VSS) triode by design" in result.stdout


def test_a_drawn_cell_is_read_through_its_include(tmp_path):
    (tmp_path / "ota.spice").write_text(OTA)
    result, figures = run(tmp_path, values(), values(), cells='.include "ota.spice"\n')
    assert result.returncode == 0, result.stderr
    assert figures["sat_ok"] == "1"


def test_a_missing_phase_fails(tmp_path):
    result, figures = run(tmp_path, values(), None)
    assert result.returncode != 0
    assert "sat_ok" not in figures


def test_a_device_without_values_fails(tmp_path):
    partial = values()
    del partial["m.xdut.xm15.msky130_fd_pr__nfet_01v8_lvt"]
    result, figures = run(tmp_path, partial, values())
    assert result.returncode != 0
    assert "no operating point for xm15" in result.stderr


def test_a_name_cut_inside_the_instance_fails(tmp_path):
    long = values()
    long["m.xdut.xverylonginstance.msky130_fd_pr__nfet_01v8_lvt"] = {"vds": 0.3, "vdsat": 0.1}
    result, figures = run(tmp_path, long, values())
    assert result.returncode != 0
