#!/usr/bin/env python3
"""int1's step per clock against its inputs and state, outside CI.

usage: int1_fit.py [RELTOL [CLOCKS]]       (tt; default 1e-4, 200 counted clocks)
       int1_fit.py --fit FILE SEQUENCE     (fit a run already made)
"""
import os
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mod_main  # noqa: E402
import spectrum_main  # noqa: E402

ROOT = mod_main.ROOT
T = 78.125e-9
T0 = 16 * T
FS_V = 0.8
SKIP = 30                   # clocks left out at the start: the bias and the common modes settling
SEED = 1

DECK = """int1 step fit at tt, reltol {reltol}: int1 and int2 on a bounded random sequence of inputs and decisions
{header}
.option reltol={reltol}
.temp 27
.param vdd = 1.8
{cells}
.include {root}/src/integrator.spice
.include {root}/benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'

* SOURCES
* u and D change in mid-P2 and mid-P1, away from the edges that sample them.
vu    uu 0 pwl({u_pwl})
vd    dd 0 pwl({d_pwl})
vdd   vdd 0 pwl(0 0 1u {{vdd}})
bramp ramp 0 v = 'min(max(v(vdd)/{{vdd}}, 0), 1)'
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*v(uu)/2'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*v(uu)/2'
brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
xin   sigp sign inp inn 0 src_input
xref  rp rn refp refn src_ref
vddx  vddx 0 pwl(0 0 1u {{vdd}})
vck   ck 0 pulse(0 {{vdd}} {{t0-tclk}} 0.5n 0.5n '0.5*tclk-0.5n' {{tclk}})
xck   ck clk vddx 0 src_clock
bd    d 0 v = 'v(dd)*v(vdd)'

* INT1 WITH INT2 AS ITS LOAD
xclk  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen
* power-down and low-power controls, both inactive
vpd   pd 0 0
vlp   lp 0 0
xdac  vdd 0 d p2d sp spb sn snb dacsel
xbias vdd 0 ib1 ib2 vcmi vcmo pd lp bias
xint1 vdd 0 inp inn y1p y1n x1p x1n refp refn vcmi vcmo ib1 sp spb sn snb
+ p1 p1b p1d p1db p2 p2b p2d p2db run int_shared CS=8 CI=32
xint2 vdd 0 y1p y1n y2p y2n x2p x2n refp refn vcmi vcmo ib2 sp spb sn snb
+ p1 p1b p1d p1db p2 p2b p2d p2db run int_split CS=2 CI=8 CD=1

.control
set num_threads=1
save v(y1p) v(y1n)
let tstopv = 78.125e-9*({clocks} + 18)
tran 0.1n $&tstopv 0 1n
echo "clocks done: {clocks}"
linearize v(y1p) v(y1n)
set wr_singlescale
set wr_vecnames
wrdata {data} v(y1p) v(y1n)
.endc
.end
"""


def sequence(clocks, seed=SEED):
    """Inputs u (V, differential) and decisions D, with D leaning against y1 so that y1 stays bounded."""
    rng = np.random.default_rng(seed)
    u = rng.uniform(-0.45, 0.45, clocks)
    y, d = 0.0, np.empty(clocks)
    for n in range(clocks):
        d[n] = 1.0 if y > 0 else 0.0
        y += 0.25 * (u[n] - (0.8 if d[n] else -0.8))
    return u, d


def pwl(values, offset):
    points = [f"0 {values[0]:g}"]
    for n in range(1, len(values)):
        t = T0 + n * T + offset
        points.append(f"{t:.6e} {values[n - 1]:g} {t + 0.2e-9:.6e} {values[n]:g}")
    return " ".join(points)


def fit(y1, u, d):
    """Least squares of each clock's step, in full-scale units:
        dy = a_u u - a_v v + e y + c3 u^3 + p u' + q v' + f
    where u' and v' are the previous clock's input and decision (the input's RC still holds part of the
    sampling capacitor's kick from that clock). y1[n] is int1's output held in P1 of clock n, after the P2
    of clock n-1."""
    y = np.asarray(y1, dtype=float) / FS_V
    u = np.asarray(u, dtype=float) / FS_V
    v = np.where(np.asarray(d) > 0, 1.0, -1.0)
    if len(y) != len(u) or len(u) != len(v) or len(y) < SKIP + 20:
        raise ValueError("the sequence and the samples do not match, or there are too few")
    dy = y[SKIP + 1:] - y[SKIP:-1]
    now, before = slice(SKIP, -1), slice(SKIP - 1, -2)
    a = np.c_[u[now], -v[now], y[now], u[now] ** 3, u[before], v[before], np.ones_like(dy)]
    c, *_ = np.linalg.lstsq(a, dy, rcond=None)
    return {"a_u": c[0], "a_v": c[1], "leak": c[2], "c3": c[3], "u_before": c[4], "v_before": c[5],
            "resid": float(np.std(dy - a @ c))}


def samples(path, clocks):
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[1] != 3:
        raise ValueError(f"{path}: {d.shape[1]} columns, not 3")
    t, y = d[:, 0], d[:, 1] - d[:, 2]
    held = T0 + np.arange(clocks) * T + 0.25 * T
    if held[-1] > t[-1]:
        raise ValueError(f"{path} ends before clock {clocks}")
    return np.interp(held, t, y)


def show(result):
    for name, value in result.items():
        print(f"{name} = {value:.4e}")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--fit":
        data = np.loadtxt(sys.argv[3], ndmin=2)
        show(fit(samples(sys.argv[2], len(data)), data[:, 0], data[:, 1]))
        return
    reltol = sys.argv[1] if len(sys.argv) > 1 else "1e-4"
    clocks = (int(sys.argv[2]) if len(sys.argv) > 2 else 200) + SKIP
    u, d = sequence(clocks)
    folder = os.path.join(ROOT, "build", "int1_fit", reltol)
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    np.savetxt(os.path.join(folder, "sequence.txt"), np.c_[u, d])
    header = spectrum_main.header("tt", "nom")
    deck = DECK.format(reltol=reltol, header=header, cells="\n".join(f".include {c}" for c in mod_main.cell_netlists()),
                       root=ROOT, u_pwl=pwl(u, -T / 4), d_pwl=pwl(d, T / 4), clocks=clocks,
                       data=os.path.join(folder, "int1.dat"))
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write(deck)
    print(f"int1 fit at tt, reltol {reltol}, {clocks} clocks, in {folder}", flush=True)
    process, log = mod_main.start(folder, path)
    while process.poll() is None:
        time.sleep(5)
    log.close()
    if process.returncode != 0 or mod_main.clocks_done(folder) < clocks:
        mod_main.fail(f"the run stopped (ngspice exit {process.returncode}): see {folder}/run.log")
    show(fit(samples(os.path.join(folder, "int1.dat"), clocks), u, d))


if __name__ == "__main__":
    main()
