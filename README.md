# shamod

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130, for one I or
Q channel of a narrowband sub-GHz receiver: 12.8 MHz clock, OSR 64, 70 dB SNDR in a 100 kHz band, full scale
+-0.8 V differential, 1.62 to 1.98 V, -40 to 85 C. Its integrators use a fully differential two-stage amplifier
with Miller and negative Miller compensation after Zaidi, Grout and A'ain, "Rail-to-Rail Op-Amp Design
Incorporating Negative Miller and Miller Compensation" (2018), carried to 1.8 V devices: a PMOS pair at a fixed
input common mode into a folded summing circuit, the cross-coupled negative Miller pair, class-AB outputs with
the floating class-AB control, and a switched-capacitor common-mode feedback. A power-down input stops it
between bursts, and a low-power mode runs it at 6.4 MHz on half the bias current for a 50 kHz channel.

## Block diagram

```
 INP/INN --Cs1--+--[OTA1 / Ci1]--+--Cs2--+--[OTA2 / Ci2]--+--> comparator (P1) --> SR --> DOUT/DOUTB
   VREFP/N -----+ (P2D, by D)    |       +--Cd2-- VREFP/N  |
                +------Cg--------|-----------------------<-+  (resonator: -g y2 into int1)
 CLK, PD --> clkgen --> P1 P1D P2 P2D (+ complements), RUN      PD, LP --> bias --> IB1 IB2, VCMI, VCMO
```

Loop (Boser-Wooley with a resonator; a1 = Cs1/Ci1 = 1/4, a2 = Cs2/Ci2 = 1/4, b a2 = Cd2/Ci2 = 1/8,
g = Cg/Ci1 = 13 fF / 4 pF):

    y1[n+1] = y1[n] + a1 (u[n] - v[n]) - g y2[n]
    y2[n+1] = y2[n] + a2 (y1[n] - b v[n]),     v[n] = sign(y2[n])

## Results

| row | limit | worst figure | at | margin | simulated | run |
|---|---|---|---|---|---|---|
| amp_gain | >= 60 dB | 66.69 | ff_hot | 6.691 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| amp_ugf | >= 60 MHz | 87.38 | ss_cold | 27.38 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| amp_pm | >= 55 deg | 68.57 | ss_cold | 13.57 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| amp_cm_pm | >= 45 deg | 61.73 | ff_hot | 16.73 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| amp_pm_mismatch | >= 50 deg | 62.64 | ss_cold sample 38 (worst of 40 samples) | 12.64 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| amp2_pm | >= 45 deg | 70.31 | ss_cold | 25.31 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| amp2_cm_pm | >= 45 deg | 63.26 | ff_hot | 18.26 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| startup | <= 5 us | 2.068 | ss_cold | 2.932 | schematic | CI of a8c1895 |
| mod_dc_typical | <= 1.5 % of full scale | 0.0641 | tt | 1.436 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| mod_dc | <= 1.5 % of full scale | 0.0824 | ff_hot | 1.418 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| mod_power | <= 3.4 mW | 1.874 | tt | 1.526 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| model_sndr | >= 70 dB | 71.41 | ss_hot | 1.411 | model (block runs on the extracted amplifier and switches) | CI of a8c1895 |
| model_vs_transistors | <= 2 % rms of full swing | 0.5808 | ff_cold | 1.419 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| model_sndr_typical | >= 76 dB (stretch) | 72.13 | tt | -3.868 | model (block runs on the extracted amplifier and switches) | CI of a8c1895 |
| model_yield | >= 0.95 (stretch) | 0.725 | ss_hot, mean of 40 samples | -0.225 | model (block runs on the extracted amplifier and switches) | CI of a8c1895 |
| decimator_selfcheck | <= 0 words | 0 | one run | 0 | logic (Icarus) | CI of a8c1895 |
| decimator_compared | >= 1000 words | 1536 | one run | 536 | logic (Icarus) | CI of a8c1895 |
| decimator_reset | <= 0 outputs | 0 | one run | 0 | logic (Icarus) | CI of a8c1895 |
| flow_slack | >= 0 ns | 0.2817 | one run | 0.2817 | logic (OpenROAD flow) | CI of a8c1895 |
| flow_violations | <= 0 violations | 0 | one run | 0 | logic (OpenROAD flow) | CI of a8c1895 |
| pd_current | <= 1 uA | 0.6855 | tt | 0.3145 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| pd_quiet | >= 1 | 1 | tt | 0 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| wake_up | <= 10 us | 7.812 | ss_cold | 2.188 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| wake_up_lp | <= 20 us | 9.219 | tt | 10.78 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| mod_dc_lp | <= 1.5 % of full scale | 0.1282 | tt | 1.372 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| mod_power_lp | <= 1.1 mW | 1.03 | tt | 0.07045 | extracted amplifier and switches, other cells schematic | CI of a8c1895 |
| model_lp_sndr | >= 70 dB | 71.95 | ss_hot | 1.945 | model (block runs on the extracted amplifier and switches) | CI of a8c1895 |

The table comes from the CI run of a8c1895 (`bash .ci/run` on a clean clone with an empty HOME, on eight cores;
written by benches/results_table.py from that run's values). "worst figure" is the figure nearest its bound over
the corners and samples, and "margin" its distance from the bound. The first-integrator amplifier and its switch
cells are simulated from their extraction; the other cells are schematics with junction areas and estimated wire
loads. mod_dc and mod_dc_lp are simulated on nominal devices. The integrators have no offset cancellation, so a
part's offsets add to their DC errors. The DC error has not been measured over mismatch. The run ended with exit 0:
signoff/crossing.toml and signoff/ota.toml SIGNOFF PASS (DRC 0, LVS matched), signoff/shamod.toml SIGNOFF OPEN.
What fails is on the pending list (signoff/pending) with its figure and reason: amp_iq, the design budget of R6 on
the output stage's quiescent current (38.1 uA at ss_cold against 45.3 uA after four recorded attempts), and the
planted fault startup_in_pd, a listed miss whose transient stops at PD's rise. The two stretch rows are printed and
gate nothing: model_sndr_typical, out of reach by R1's analysis, and model_yield, which fell from 100 % in the
third release to 72.5 % over the 40 samples at ss_hot (model_sndr there from 72.1 to 71.4 dB).

CI's cost: the run took 3622 s (60 minutes) of wall time and 405 CPU-minutes of user time on eight cores, over the
150 CPU-minutes that a two-core machine allows within CI's two hours (on the pending list). A run held to two
cores (`taskset -c 6,7`) was started beside an earlier six-core run of this release and stopped, unfinished, after
72 minutes, when it was still in mod_dc; the two-core wall time of this release was not measured.

## The fourth release

This release adds the power-down (PD) and low-power (LP) modes and revises the amplifier for them. The bias cell
takes both: LP turns off one half of each output mirror at its gate, and PD turns off the core and the start-up
with no static path between them, pulls the bias lines to their rails and opens the VCMI and VCMO ladder.
clkgen takes PD through two flip-flops on CLK, so no phase is cut short or overlaps at either PD edge, and
gives the amplifiers RUN. In each amplifier RUN low closes a PD switch that holds the CMFB control VCTRL at its
balance point VBC and pulls the PMOS bias rails VBP and VBPT to VDD, and the folded sinks' cascode bias is a
triode-stacked pair that tracks their VDSAT over the 8:1 current range from int1 at ff_hot to int2 in LP at
ss_cold. The amplifier is redrawn with all of it (DRC 0, LVS matched). The whole modulator runs on transistors
at five corners, fed through real source impedances with estimated wire loads; the first-integrator amplifier
and its switch cells are simulated from their extraction. A Python model of the loop's errors and noise takes
its parameters from block runs at each corner and mismatch sample, in both modes, and a sinc3 decimator by 64 in
SystemVerilog is self-checked against the model and taken through the stock OpenROAD flow. The datasheet
(doc/datasheet.md) holds the results, the curves, the modes and the changes from the published amplifier.

| block | file | what it is |
|---|---|---|
| ota | cells/ota.sch, layout/ota.tcl | the integrator amplifier (int1 on IB1, int2 on IB2), drawn for int1; PD switch and bias-rail pull-ups on RUN |
| tgate, tgate_wide | cells/tgate.sch, cells/tgate_wide.sch, layout/tgate.tcl | lvt transmission gates: the unit, and int1's four-unit switch |
| vcmi_switch | cells/vcmi_switch.sch, layout/tgate.tcl | standard-Vt NMOS from the top plates to VCMI |
| comparator | cells/comparator.sch | StrongARM latch and NAND SR latch, clocked by P1 |
| clkgen | cells/clkgen.sch | non-overlapping P1/P2, delayed bottom-plate P1D/P2D, complements; PD retimed on CLK, RUN |
| dacsel | cells/dacsel.sch | both DAC selects from D and P2D |
| bias | cells/bias.sch | beta multiplier on an n+ diffusion resistor, with a DC-acting start-up; IB1, IB2 from mirror halves for LP; VCMI, VCMO ladder; PD |
| integrators | src/integrator.spice | int_shared (int1) and int_split (int2), MIM unit arrays |
| shamod | src/shamod.spice | the top level, with the resonator and the reference decoupling (10 pF) |
| wire loads | src/wires.spice | estimated capacitance on every net above the leaves, from a floorplan sketch |
| extraction | layout/extract.tcl, layout/merge_fingers.py | the drawn cells extracted with Magic (capacitance only), each transistor's fingers joined, for the modulator's benches |
| decimator | rtl/sinc3.sv, flow/ | sinc3 by 64 (CIC), 20-bit two's complement words at 200 kS/s; its constraints and settings for the stock OpenROAD flow |
| model | model/loop.py, model/params.py | the loop's equations with each integrator's errors and noise, and their parameters from block runs |

## Interface

What the IP expects of its sources; the benches model each in benches/sources.spice.

| port | the IP expects | bench model |
|---|---|---|
| VDD, VSS | 1.62 to 1.98 V | ramped from 0 in 1 us |
| INP, INN | common mode VDD/2, +-0.8 V differential full scale, 100 kHz band (50 kHz in LP); at least 20 pF to VSS per pin behind at most 500 Ohm (10 ns), so that Cs1's sampling kick settles within P1D | 100 Ohm + 400 Ohm + 20 pF per side |
| VREFP, VREFN | VDD/2 +- 0.4 V, tracking VDD; charge only, up to 0.8 pC per line at each P2D, about 5 uA mean per line; at most 100 Ohm at fs and above (the IP holds 10 pF between the lines) | 100 Ohm per line |
| CLK | 12.8 MHz (6.4 MHz in LP), 50 %, 0/VDD CMOS, edges of 0.5 ns or less; kept running for two clocks after PD rises | the kit's clkbuf_2 on its own supply, 30 fF of route |
| PD | CMOS, 1 = powered down, static while converting; the first P1 comes at the CLK rise after the first CLK fall that follows PD's fall | the kit's buf_2 on the clock driver's supply, 15 fF of route |
| LP | CMOS, 1 = low-power mode (6.4 MHz, 50 kHz), static while converting | as PD |
| DOUT, DOUTB | at most 50 fF each; 1 = positive, valid from P1 rise + 5 ns to the next P1 rise; held in PD | 50 fF |

| PD | LP | mode | bias | phases | DOUT |
|---|---|---|---|---|---|
| 0 | 0 | normal, 12.8 MHz | IB1, IB2 | running | a decision a clock |
| 0 | 1 | low power, 6.4 MHz | IB1, IB2 at half | running | a decision a clock |
| 1 | x | power-down | off, VCMI and VCMO at VDD | every switch open | the last decision |

Planted faults, each a patch in tests/faults/ that signoff applies to a copy: no_startup (the bias start-up
removed) fails startup; no_pd_switch (the amplifier's PD switch left out, in schematic and layout) fails
pd_current; resonator_like_cs2 (the resonator wired like Cs2) fails model_sndr; sinc3_short_comb (one comb register a bit
short) fails decimator_selfcheck; no_cmfb_inversion and cnm_uncrossed (a schematic slip and a layout slip in
the amplifier) fail LVS of the drawn amplifier. startup_in_pd (the bias start-up left enabled in power-down)
is a listed miss: the modulator's transient stops at PD's rise, so pd_current gets no figure.

## Running it

A fresh machine of this project's kind (SKY130 under $PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout, Icarus,
the stock OpenROAD flow under $FLOW_HOME, Python 3 with NumPy, pytest and pydsm) also needs `signoff`, the
project's sign-off tool: it runs every bench at every corner, checks the drawn cells and judges the
specification's rows. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list (signoff/pending).

The main job, the modulator at tt on DC inputs of +0.4 V and -0.4 V differential, as two runs at once that
wake from PD, report the clocks done and then print the two sinc2 averages, the worse error in % of full scale,
the power and the wake-up:

    make sim

The tests: fresh netlists for the committed-netlist check, the measurement scripts' tests (pytest), the
layout and its extraction, then `signoff run` on each configuration in signoff/ (shamod, ota and crossing,
with as many runs at once as the process has cores), then the pending list:

    make test

`bash .ci/run` installs what the run uses and then runs `make test`. Records too long for CI are make
targets whose results are in doc/: `make lp-corners` (the low-power modulator at every corner), `make
crossings` (Crossings), `make spectrum` and `make int1-fit` (Linearity), `make noise` (Integrator noise), and on
the model `make model-level`, `make model-spectrum` and `make model-versus` (the datasheet). `make layout-png`
redraws doc/ota_layout.png from the layout, and `python3 benches/plots.py build/signoff/shamod` the datasheet's
curves from a whole signoff run and the model's records. `python3 benches/results_table.py
build/signoff/shamod/spec/values.csv NAME` writes the table of results above from a run's figures.

`make flow` takes the decimator (rtl/sinc3.sv) through the stock OpenROAD flow on sky130hd in build/flow,
with the constraints and settings in flow/, and prints the worst setup and hold slack at the slow and fast
corners with a 5 % derate, the router's DRC violations and the unrouted nets. signoff runs the same script
as the bench flow. `make flow-png` redraws doc/sinc3_layout.png from the flow's GDS.
