# shamod

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130, for one I or
Q channel of a narrowband sub-GHz receiver: 12.8 MHz clock, OSR 64, 70 dB SNDR in a 100 kHz band, full scale
+-0.8 V differential, 1.62 to 1.98 V, -40 to 85 C. Its integrators use a fully differential two-stage amplifier
with Miller and negative Miller compensation after Zaidi, Grout and A'ain, "Rail-to-Rail Op-Amp Design
Incorporating Negative Miller and Miller Compensation" (2018), carried to 1.8 V devices: a PMOS pair at a fixed
input common mode into a folded summing circuit, the cross-coupled negative Miller pair, class-AB outputs with
the floating class-AB control, and a switched-capacitor common-mode feedback.

This is the third release. The whole modulator runs on transistors at five corners of process, supply and
temperature, fed through real source impedances with estimated wire loads, and with every block biased by the
bias cell. The first-integrator amplifier and its switch cells are drawn in Magic Tcl (DRC and LVS clean), and
every bench that holds them simulates their extraction. A Python model of the loop's errors and noise takes its
parameters from block runs at each corner and mismatch sample, and a sinc3 decimator by 64 in SystemVerilog is
self-checked against the model and taken through the stock OpenROAD flow. The datasheet (doc/datasheet.md)
holds the results, the curves and the changes from the published amplifier. What is not met is listed, with its
figure and reason, in signoff/pending.

## Block diagram

```
 INP/INN --Cs1--+--[OTA1 / Ci1]--+--Cs2--+--[OTA2 / Ci2]--+--> comparator (P1) --> SR --> DOUT/DOUTB
   VREFP/N -----+ (P2D, by D)    |       +--Cd2-- VREFP/N  |
                +------Cg--------|-----------------------<-+  (resonator: -g y2 into int1)
 CLK --> clkgen --> P1 P1D P2 P2D (+ complements)      bias --> IB1 IB2, VCMI, VCMO
```

Loop (Boser-Wooley with a resonator; a1 = Cs1/Ci1 = 1/4, a2 = Cs2/Ci2 = 1/4, b a2 = Cd2/Ci2 = 1/8,
g = Cg/Ci1 = 13 fF / 4 pF):

    y1[n+1] = y1[n] + a1 (u[n] - v[n]) - g y2[n]
    y2[n+1] = y2[n] + a2 (y1[n] - b v[n]),     v[n] = sign(y2[n])

| block | file | what it is |
|---|---|---|
| ota | cells/ota.sch, layout/ota.tcl | the integrator amplifier (int1 on IB1, int2 on IB2), drawn for int1 |
| tgate, tgate_wide | cells/tgate.sch, cells/tgate_wide.sch, layout/tgate.tcl | lvt transmission gates: the unit, and int1's four-unit switch |
| vcmi_switch | cells/vcmi_switch.sch, layout/tgate.tcl | standard-Vt NMOS from the top plates to VCMI |
| comparator | cells/comparator.sch | StrongARM latch and NAND SR latch, clocked by P1 |
| clkgen | cells/clkgen.sch | non-overlapping P1/P2, delayed bottom-plate P1D/P2D, complements |
| dacsel | cells/dacsel.sch | both DAC selects from D and P2D |
| bias | cells/bias.sch | beta multiplier on an n+ diffusion resistor, with a DC-acting start-up; IB1, IB2; VCMI, VCMO ladder |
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
| INP, INN | common mode VDD/2, +-0.8 V differential full scale, 100 kHz band; at least 20 pF to VSS per pin behind at most 500 Ohm (10 ns), so that Cs1's sampling kick settles within P1D | 100 Ohm + 400 Ohm + 20 pF per side |
| VREFP, VREFN | VDD/2 +- 0.4 V, tracking VDD; charge only, up to 0.8 pC per line at each P2D, about 5 uA mean per line; at most 100 Ohm at fs and above (the IP holds 10 pF between the lines) | 100 Ohm per line |
| CLK | 12.8 MHz, 50 %, 0/VDD CMOS, edges of 0.5 ns or less | the kit's clkbuf_2 on its own supply, 30 fF of route |
| DOUT, DOUTB | at most 50 fF each; 1 = positive, valid from P1 rise + 5 ns to the next P1 rise | 50 fF |

## Results

The figures below come from one run, `bash .ci/run` on a clean clone of commit 9f98799 with an empty HOME, on
the machine's eight cores, started 2026-12-25 20:43: it ended with exit 0 after 1253 s (21 minutes). The 84
tests passed, signoff/crossing.toml and signoff/ota.toml ended SIGNOFF PASS, and signoff/shamod.toml SIGNOFF
OPEN, with only rows on signoff/pending failing (the third release's rows, and amp_iq at ss_cold). Held to two
of the cores (`taskset -c 0,1`, as on a two-core CI machine), the CI runs of b84dc2b and f4beac1, whose
benches are these but for the order of the extracted netlist's lines, took 4395 s and 4775 s (73 and 80
minutes, the second with another run on the other six cores for its first 28 minutes), their longest run
mod_dc at ff_cold (20 minutes with four ngspice runs on the two cores). CI aims at 30 minutes. The run of
9f98799 simulates the drawn amplifier and switch cells from their extraction (capacitance only) in every bench
that holds them; the other cells are schematics with estimated wire loads. In signoff/shamod.toml the
extraction is `make layout`'s, with each transistor's fingers joined into one instance
(layout/merge_fingers.py: 58 transistors in the amplifier in place of the 331 that Magic writes, which makes a
modulator clock about three times cheaper to simulate: Design failures, "CI: the submission of 10b9481 did not
finish within CI's two hours"); signoff/ota.toml and signoff/crossing.toml simulate signoff's own extraction
of the same layouts, fingers apart. Schematic figures for the amplifier come from `signoff sim
signoff/shamod.toml amp_loop --corner C --schematic` (and amp2_loop) on commit eaa899b, whose amplifier, bias
cell and amplifier benches are those of this release.

The modulator on transistors (benches mod_dc, mod_sine, overload):

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sinc2 error, worse of +-0.4 V, % of full scale | mod_dc <= 1.5; mod_dc_typical | 0.061 | 0.082 | 0.073 | 0.058 | 0.082 |
| sinc2 average at +0.4 V / -0.4 V, V | - | 0.3995 / -0.3995 | 0.3993 / -0.3994 | 0.3994 / -0.3994 | 0.3995 / -0.3996 | 0.3993 / -0.3994 |
| power while converting, mW | mod_power <= 3.4 (tt) | 1.87 | 1.21 | 1.55 | 2.24 | 2.70 |
| settle check at both windows (R10) | mod_dc_settled = 1 | 1 | 1 | 1 | 1 | 1 |
| output / virtual-ground common modes from VCMO / VCMI, mV (R8) | mod_cm_out, mod_cm_in <= 20 | 1.9 / 3.4 | 3.1 / 4.2 | 1.0 / 3.2 | 8.9 / 3.2 | 9.9 / 6.8 |
| overload recovery, transistors / ideal loop, clocks (R11) | overload_recovery: excess <= 2 | 14 / 14 | 14 / 14 | 14 / 13 | 15 / 14 | 14 / 14 |
| common modes back after overload | overload_cm = 1 | 1 | 1 | 1 | 1 | 1 |
| -6 dBFS 25 kHz sine, sinc3 error, % rms of full scale | mod_sine_err <= 0.5 (tt) | 0.031 | - | - | - | - |

The first-integrator amplifier with its integrator load (bench amp_loop), schematic / extracted with fingers
joined, and the second amplifier on its own load (amp2_loop, extracted):

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC gain, dB | amp_gain >= 60; budget 66 | 71.3 / 71.4 | 71.1 / 71.2 | 70.5 / 70.5 | 72.6 / 72.7 | 66.6 / 66.6 |
| UGF with the P2 load, MHz | amp_ugf >= 60; R7 100 at tt, 75 | 116.7 / 107.7 | 87.8 / 81.4 | 88.1 / 82.0 | 167.2 / 152.7 | 140.2 / 129.1 |
| differential PM, worse phase, deg | amp_pm >= 55; budget 60 | 76.1 / 72.5 | 68.9 / 65.1 | 76.6 / 73.0 | 74.9 / 71.1 | 77.2 / 74.1 |
| CM loop PM, deg | amp_cm_pm >= 45; budget 50 | 69.1 / 69.5 | 72.3 / 71.5 | 76.8 / 77.0 | 61.0 / 61.6 | 59.6 / 60.4 |
| output quiescent current per side, uA (R6) | amp_iq 45.3 to 120.9 | 72.1 / 71.9 | 38.3 / 38.1 | 62.9 / 62.7 | 81.3 / 81.1 | 109.8 / 109.6 |
| output common mode from VCMO, mV (R8) | amp_cm_out <= 20 | 2.4 | 2.1 | 3.2 | 0.6 | 6.6 |
| int2 amplifier: PM / CM PM, deg | amp2_pm, amp2_cm_pm >= 45 | 77.6 / 70.5 | 66.3 / 75.8 | 76.4 / 75.9 | 77.8 / 63.5 | 81.7 / 62.4 |
| int2 amplifier: UGF, MHz; gain, dB | - | 67.3; 70.8 | 48.6; 69.3 | 50.7; 70.0 | 95.4; 72.0 | 86.1; 67.1 |
| amplifier power (int1's), uW | - | 1100 | 700 | 913 | 1307 | 1575 |
| CM recovery from a 0.3 V push, clocks (R3) | cm_recovery <= 32 | 16 | 16 | 16 | 15 | 15 |

The same amplifier on signoff's own extraction, fingers apart (signoff/ota.toml, the same run), against the
table above. At tt the two agree to the digits printed. At the slow and fast corners they differ by up to 1 %
(0.4 uA of quiescent current at ss_cold): the kit's model scales each corner's threshold shift by the
instance's W, which is the whole device's width when the fingers are joined, as in the schematic, and one
finger's when they are apart.

| figure, fingers joined / apart | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain, dB | 71.35 / 71.35 | 71.15 / 71.13 | 66.62 / 66.54 |
| UGF with the P2 load, MHz | 107.7 / 107.7 | 81.4 / 80.8 | 129.1 / 129.5 |
| differential PM, worse phase, deg | 72.52 / 72.51 | 65.09 / 64.56 | 74.10 / 74.28 |
| CM loop PM, deg | 69.50 / 69.48 | 71.53 / 71.31 | 60.37 / 60.36 |
| output quiescent current per side, uA | 71.89 / 71.89 | 38.14 / 38.54 | 109.60 / 108.66 |

Over 40 mismatch samples at ss_cold the extracted amplifier's lowest phase margin was 58.3 deg
(amp_pm_mismatch >= 50; the schematic's lowest was 63.2 deg). The fingers-apart extraction gave 58.4 deg in
the CI run of 7e84206: there every finger takes its own draw, so its 40 samples are other samples of the same
spread. At the crossing of slow devices with low R and C at 1.62 V and -40 C (signoff/crossing.toml,
extracted, fingers apart) amp_loop gave 56.8 deg and a CM margin of 49.2 deg, amp2_loop 57.2 and 55.2 deg. The
other crossings are in Crossings (doc/), and the long spectra and int1's step fit in Linearity (doc/).

The guarding block runs:

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| int1 settling error at the end of P2, % (R5) | settle_err <= 0.1 | 0.00075 | 0.0029 | 0.0035 | 0.00015 | 0.0004 |
| int1 slope in the step, V/us | - | 396 | 380 | 335 | 484 | 401 |
| int1 one-clock step / expected, D = 1, D = 0 (R4) | int1_step_* 0.95 to 1.05 | 0.995, 0.994 | 0.994, 0.993 | 0.994, 0.994 | 0.995, 0.995 | 0.994, 0.994 |
| int2 one-clock step / expected, D = 1, D = 0 (R4) | int2_step_* 0.95 to 1.05 | 1.003, 1.001 | 1.000, 1.000 | 1.001, 1.000 | 1.003, 1.001 | 1.002, 1.001 |
| resonator y2-to-y1 step / -g (C1) | res_step 0.8 to 1.25 | 1.005 | 1.048 | 1.055 | 0.958 | 0.953 |
| comparator: +-1 mV right (R4); delay, ns | comp_polarity = 1; comp_delay <= 5 | 1; 0.80 | 1; 1.79 | 1; 1.26 | 1; 0.55 | 1; 0.54 |
| clock non-overlap, least / largest, ns | clk_nov_min >= 1, clk_nov_max <= 4 | 1.85 / 2.59 | 2.63 / 3.73 | 2.67 / 3.73 | 1.30 / 1.81 | 1.47 / 2.06 |
| top plates open before bottom plates, ns | td_top_bottom >= 0.2 | 0.57 | 0.83 | 0.84 | 0.38 | 0.45 |
| int1 switch on-resistance at VDD/2, Ohm (R5) | sw_ron <= 500 | 111 | 473 | 250 | 55 | 71 |
| bias start-up, worst of three starts, us (R9) | startup <= 5 | 1.09 | 2.00 | 2.00 | 1.01 | 1.01 |
| start-up branch after start, % of core (R9) | bias_branch <= 1 | 0.094 | 0.003 | 0.030 | 0.210 | 0.365 |
| IB1, uA | - | 19.2 | 15.8 | 18.7 | 19.4 | 22.6 |

The drawn amplifier (signoff/ota.toml, the same run): DRC clean and LVS matched for ota, tgate, tgate_wide
and vcmi_switch; ota 24,171 um2 with 1983 fF of wiring capacitance in signoff's extraction. Its layout is doc/ota_layout.png.

Planted faults, each applied to a copy by signoff: tests/faults/no_startup.patch (the bias start-up removed)
fails startup; tests/faults/no_cmfb_inversion.patch (the CMFB's added inversion dropped in the schematic)
fails LVS of the drawn amplifier; tests/faults/cnm_uncrossed.patch (the negative Miller pair drawn uncrossed)
fails LVS.

## Running it

A fresh machine of this project's kind (SKY130 under $PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout,
Python 3 with NumPy and pytest) also needs `signoff`, the project's sign-off tool: it runs every bench at
every corner, checks the drawn cells and judges the specification's rows. Only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

The main job, the modulator at tt on DC inputs of +0.4 V and -0.4 V differential, as two runs at once that
report the clocks done and then print the two sinc2 averages, the worse error in % of full scale and the
power:

    make sim

The tests: fresh netlists for the committed-netlist check, the measurement scripts' tests (pytest), the
layout and its extraction, then `signoff run` on each configuration in signoff/ (shamod, ota and crossing,
with as many runs at once as the process has cores), then the pending list:

    make test

`bash .ci/run` installs what the run uses and then runs `make test`. Records too long for CI are make
targets whose results are in doc/: `make crossings` (Crossings), `make spectrum` and `make int1-fit`
(Linearity), `make noise` (Integrator noise). `make layout-png` redraws doc/ota_layout.png from the layout.

`make flow` takes the decimator (rtl/sinc3.sv) through the stock OpenROAD flow on sky130hd in build/flow,
with the constraints and settings in flow/, and prints the worst setup and hold slack at the slow and fast
corners with a 5 % derate, the router's DRC violations and the unrouted nets. signoff runs the same script
as the bench flow. `make flow-png` redraws doc/sinc3_layout.png from the flow's GDS.
