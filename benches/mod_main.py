#!/usr/bin/env python3
import glob
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mod_post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WARMUP, WINDOW, REPORT_EVERY = 128, 512, 64
CLOCKS = WARMUP + WINDOW
INPUTS = (("a", 0.4), ("b", -0.4))
SAVED = ("v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) "
         "v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) v(vdd)")

# The modulator powers up in PD, which falls with the clock's first edge (t0): each run wakes up from PD.
DRIVERS_TEXT = """brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
xin   sigp sign inp inn 0 src_input
xref  rp rn refp refn src_ref
vddx  vddx 0 pwl(0 0 1u {{vdd}})
vck   ck 0 pulse(0 {{vdd}} {{t0}} 0.5n 0.5n '0.5*tclk-0.5n' {{tclk}})
xck   ck clk vddx 0 src_clock
vpdi  pdi 0 pwl(0 0 1u {{vdd}} {{t0}} {{vdd}} {{t0+0.5e-9}} 0)
xpd   pdi pd vddx 0 src_logic
vlpi  lpi 0 pwl(0 0 1u {{{lp}*vdd}})
xlp   lpi lp vddx 0 src_logic
cdo   dout 0 50f
cdob  doutb 0 50f
xdut  vdd 0 inp inn refp refn clk dout doutb pd lp shamod
"""


def drivers(lp=False):
    return DRIVERS_TEXT.format(lp=1 if lp else 0)


DRIVERS = drivers()

DECK = """shamod: the modulator on a {vin:+.1f} V differential DC input, {mode}
{header}
.include {root}/src/shamod.spice
.param tclk = {tclk_ns}n
.param t0 = '16*tclk'

* SOURCES
* VDD ramps in 1 us; the input and the reference follow it about VDD/2, each through its driver in
* benches/sources.spice. The clock starts at 16 T, as PD falls.
.include {root}/benches/sources.spice
vdd   vdd 0 pwl(0 0 1u {{vdd}})
bramp ramp 0 v = 'min(max(v(vdd)/{{vdd}}, 0), 1)'
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*({vin})/2'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*({vin})/2'
{drivers}
.control
set num_threads=1
save {saved} i(vdd)
let tclk = {tclk_ns}e-9
let t0 = 16*tclk
let tstopv = t0 + {clocks}*tclk

* RUN IN STEPS OF {every} CLOCKS
* ngspice prints nothing while a transient runs, so the run stops every {every} clocks to say how far it is.
let done = {every}
let tnext = t0 + done*tclk
stop when time > $&tnext
tran {step_ns}e-9 $&tstopv
while done < {clocks}
  echo "clocks done: $&done"
  delete all
  let done = done + {every}
  let tnext = t0 + done*tclk
  if done < {clocks}
    stop when time > $&tnext
  end
  resume
end
echo "clocks done: $&done"

* POWER AND SAMPLES OF THE WINDOW
let tw = t0 + {warmup}*tclk
let tend = tw + {window}*tclk
meas tran iw avg i(vdd) from=$&tw to=$&tend
let pw = -iw*v(vdd)[length(v(vdd))-1]*1000
echo "power_mw = $&pw"
linearize {saved}
set wr_singlescale
set wr_vecnames
wrdata {data} {saved}
.endc
.end
"""


def period_ns(lp):
    """The clock period: 12.8 MHz, or 6.4 MHz in the low-power mode."""
    return 156.25 if lp else 78.125


def fail(message):
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(1)


def tt_header():
    """The kit's combined library at tt and the cells' schematics, for the main job outside signoff."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(lib):
        fail(f"no combined library at {lib}")
    return "\n".join([f".lib {lib} tt", ".option reltol=1e-3", ".temp 27", ".param vdd = 1.8"] +
                     [f".include {c}" for c in cell_netlists()])


def cell_netlists():
    cells = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
    if not cells:
        fail("no cell netlists in cells/")
    return cells


def write_deck(folder, vin, header, lp=False):
    os.makedirs(folder, exist_ok=True)
    period = period_ns(lp)
    deck = DECK.format(vin=vin, header=header, root=ROOT, drivers=drivers(lp), saved=SAVED, clocks=CLOCKS,
                       warmup=WARMUP, window=WINDOW, every=REPORT_EVERY, data=os.path.join(folder, "window.dat"),
                       mode="LP at 6.4 MHz" if lp else "12.8 MHz", tclk_ns=f"{period:.6g}",
                       step_ns=f"{period / mod_post.STEPS:.8g}")
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write(deck)
    return path


def start(folder, deck):
    command = ["ngspice", "-b", deck]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    # the kit's models read nf and W in ngspice's HSPICE mode, which only a start-up file can set; the
    # project's root on the source path lets src/shamod.spice find src/integrator.spice
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    log = open(os.path.join(folder, "run.log"), "w")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment), log


def clocks_done(folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as f:
        counts = re.findall(r"^clocks done: (\d+)", f.read(), flags=re.M)
    return int(counts[-1]) if counts else 0


def power_mw(folder, vin):
    with open(os.path.join(folder, "run.log"), errors="replace") as f:
        power = re.findall(r"^power_mw = (\S+)", f.read(), flags=re.M)
    if len(power) != 1:
        fail(f"the {vin:+.1f} V run printed no power: see {folder}/run.log")
    return float(power[0])


def run_windows(base, header, progress, lp=False):
    """Both DC runs at once, one thread each: their figures as mod_post gives them with the mean power, and
    the windows (label, samples, first counted clock, input)."""
    mod_post.set_clock(period_ns(lp) * 1e-9)
    runs = {}
    for label, vin in INPUTS:
        folder = os.path.join(base, label)
        if os.path.exists(folder):
            shutil.rmtree(folder)
        runs[label] = (folder, vin) + start(folder, write_deck(folder, vin, header, lp))

    # PROGRESS
    reported = {label: 0 for label in runs}
    while True:
        running = False
        for label, (folder, vin, process, _) in runs.items():
            done = clocks_done(folder)
            if done > reported[label]:
                if progress:
                    print(f"  {vin:+.1f} V: {done} of {CLOCKS} clocks", flush=True)
                reported[label] = done
            running |= process.poll() is None
        if not running:
            break
        time.sleep(2)

    windows, power = [], []
    for label, (folder, vin, process, log) in runs.items():
        log.close()
        if process.returncode != 0 or clocks_done(folder) < CLOCKS:
            fail(f"the {vin:+.1f} V run stopped after {clocks_done(folder)} clocks (ngspice exit "
                 f"{process.returncode}): see {folder}/run.log")
        power.append(power_mw(folder, vin))
        windows.append((label, mod_post.load(os.path.join(folder, "window.dat")), WARMUP, vin))
    figures = mod_post.dc_window_figures(windows)
    figures["power_mw"] = sum(power) / len(power)
    return figures, windows


def main():
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    base = os.path.join(ROOT, "build", "sim")
    print(f"make sim: shamod at tt (1.8 V, 27 C), DC inputs of +0.4 V and -0.4 V differential: two runs of "
          f"{CLOCKS} clocks ({WARMUP} to settle, then {WINDOW} counted), in {base}", flush=True)
    figures, _ = run_windows(base, tt_header(), progress=True)

    # RESULT
    print()
    for label, vin in INPUTS:
        print(f"sinc2 average at {vin:+.1f} V: {figures[f'avg_{label}_v']:+.5f} V")
    print(f"worse error: {figures['err_pct']:.3f} % of full scale")
    print(f"power while converting: {figures['power_mw']:.2f} mW")
    if "wake_us" in figures:
        print(f"wake-up from PD's fall to the settle check passing: {figures['wake_us']:.2f} us")
    if not figures["settle_ok"]:
        fail("not settled at the start of the counted clocks: the figures above do not count")
    print("bias, VCMI, VCMO and the common modes were settled at the start of both windows")


if __name__ == "__main__":
    main()
