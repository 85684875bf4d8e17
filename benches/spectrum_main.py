#!/usr/bin/env python3
"""A long transistor spectrum of the modulator, outside CI.

usage: spectrum_main.py CORNER [CLOCKS CYCLES RELTOL]   (CORNER: tt or ss_hot)
"""
import os
import shutil
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mod_main  # noqa: E402
import spectrum_post  # noqa: E402

ROOT = mod_main.ROOT
WARMUP, REPORT_EVERY = spectrum_post.START, 256
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss_hot": ("ss", 1.62, 85, "high")}
SAVED = mod_main.SAVED

DECK = """shamod long spectrum at {corner}: -6 dBFS, {cycles} periods in {clocks} clocks
{header}
.option reltol={reltol}
.temp {temp}
.param vdd = {vdd}
{cells}
.include {root}/src/shamod.spice
.include {root}/benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
.param fin = '{cycles}/({clocks}*tclk)'

* SOURCES
* As in bench mod_sine; the tone starts with the counted clocks so that the record holds whole periods.
vdd   vdd 0 pwl(0 0 1u {{vdd}})
bramp ramp 0 v = 'min(max(v(vdd)/{{vdd}}, 0), 1)'
vdif  dif 0 sin(0 0.4 {{fin}} '{{t0}} + {warmup}*{{tclk}}')
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*v(dif)/2'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*v(dif)/2'
{drivers}
.control
set num_threads=1
save {saved}
let tclk = 78.125e-9
let t0 = 16*tclk
let total = {warmup} + {clocks}
let tstopv = t0 + total*tclk

* RUN IN STEPS, SAYING HOW FAR IT IS
let done = {every}
let tnext = t0 + done*tclk
stop when time > $&tnext
tran 9.765625e-9 $&tstopv
while done < total
  echo "clocks done: $&done"
  delete all
  let done = done + {every}
  let tnext = t0 + done*tclk
  if done < total
    stop when time > $&tnext
  end
  resume
end
echo "clocks done: $&total"
linearize {saved}
set wr_singlescale
set wr_vecnames
wrdata {data} {saved}
.endc
.end
"""


def header(process, rescap):
    lib = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined")
    if not os.path.isdir(lib):
        mod_main.fail(f"no combined library under {lib}")
    rc = {"nom": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high")}[rescap]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1", f".include {lib}/continuous/parameters_fet_{process}.spice",
             f".include {lib}/continuous/parameters_res_{rc[0]}.spice",
             f".include {lib}/continuous/parameters_cap_{rc[0]}.spice"]
    lines += [f".include {lib}/continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors",
                                                                      "capacitors")]
    lines += [f".include {lib}/corners/{process}.spice", f".include {lib}/corners/{process}/specialized_cells.spice",
              f".include {lib}/rescap/{rc[1]}.spice", f".include {lib}/rescap/{rc[1]}__lin.spice"]
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (2, 5) or sys.argv[1] not in CORNERS:
        mod_main.fail(__doc__.strip().splitlines()[-1])
    corner = sys.argv[1]
    clocks, cycles, reltol = (int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]) if len(sys.argv) == 5 else (2048, 4, "1e-4")
    process, vdd, temp, rescap = CORNERS[corner]
    folder = os.path.join(ROOT, "build", "spectrum", f"{corner}_{clocks}_{reltol}")
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    cells = mod_main.cell_netlists()
    deck = DECK.format(corner=corner, cycles=cycles, clocks=clocks, header=header(process, rescap), reltol=reltol,
                       temp=temp, vdd=vdd, drivers=mod_main.DRIVERS, cells="\n".join(f".include {c}" for c in cells), root=ROOT, warmup=WARMUP,
                       saved=SAVED, every=REPORT_EVERY, data=os.path.join(folder, "spectrum.dat"))
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write(deck)
    total = WARMUP + clocks
    print(f"spectrum at {corner}: {clocks} clocks after {WARMUP}, {cycles} periods, reltol {reltol}, in {folder}",
          flush=True)
    process_, log = mod_main.start(folder, path)
    reported = 0
    while process_.poll() is None:
        done = mod_main.clocks_done(folder)
        if done > reported:
            print(f"  {corner}: {done} of {total} clocks", flush=True)
            reported = done
        time.sleep(5)
    log.close()
    if process_.returncode != 0 or mod_main.clocks_done(folder) < total:
        mod_main.fail(f"the run stopped (ngspice exit {process_.returncode}): see {folder}/run.log")
    os.execvp(sys.executable, [sys.executable, os.path.join(ROOT, "benches", "spectrum_post.py"),
                               os.path.join(folder, "spectrum.dat"), str(clocks), str(cycles)])


if __name__ == "__main__":
    main()
