# shamod

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130, for one I or
Q channel of a narrowband sub-GHz receiver: 12.8 MHz clock, OSR 64, 70 dB SNDR in a 100 kHz band, full scale
+-0.8 V differential, 1.62 to 1.98 V, -40 to 85 C. Its integrators use a fully differential two-stage amplifier
with Miller and negative Miller compensation after Zaidi, Grout and A'ain, "Rail-to-Rail Op-Amp Design
Incorporating Negative Miller and Miller Compensation" (2018), carried to 1.8 V devices: a PMOS pair at a fixed
input common mode into a folded summing circuit, the cross-coupled negative Miller pair, class-AB outputs with
the floating class-AB control, and a switched-capacitor common-mode feedback.

This is the second release. The whole modulator runs on transistors at five corners of process, supply and
temperature, fed through real source impedances with estimated wire loads, and with every block biased by the
bias cell. The first-integrator amplifier and its switch cells are drawn in Magic Tcl (DRC and LVS clean), and
every bench that holds them simulates their extraction. The model of errors and noise, the sinc3 decimator,
its flow and the datasheet come with the third release. What is not met or not built yet is listed, with its
figure or reason, in signoff/pending.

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

All figures below come from one run: `bash .ci/run` (which runs `signoff run signoff/shamod.toml`) on a clean
clone of commit 54d4ff3, 2026-12-25, with an empty HOME, on 8 cores, verdict SIGNOFF OPEN: every row below is met except the
project's 66 dB gain budget at ff_hot, and the model and decimator rows wait for parts not built yet (see
signoff/pending). The amplifier rows are judged on the schematic (no layout yet). CI wall time: 1402 s on
8 cores (120 CPU-minutes, so about an hour on 2 cores; the slowest single run, mod_dc at ff_cold, took about
21 minutes).

The modulator on transistors (benches mod_dc and mod_sine):

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sinc2 error, worse of +-0.4 V, % of full scale | mod_dc <= 1.5 (all corners); mod_dc_typical | 0.131 | 0.085 | 0.104 | 0.153 | 0.104 |
| sinc2 average at +0.4 V / -0.4 V, V | - | 0.3990 / -0.3990 | 0.3994 / -0.3993 | 0.3992 / -0.3992 | 0.3989 / -0.3988 | 0.3992 / -0.3992 |
| power while converting, mW | mod_power <= 3.4 (tt) | 1.81 | 0.99 | 1.46 | 2.21 | 3.05 |
| settle check at both windows (R10) | mod_dc_settled = 1 | 1 | 1 | 1 | 1 | 1 |
| -6 dBFS 25 kHz sine, sinc3 error, % rms of full scale | mod_sine_err <= 0.5 (tt) | 0.091 | - | - | - | - |

The first-integrator amplifier with its integrator load (bench amp_loop; mismatch: 40 samples at ss_cold):

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC gain, dB | amp_gain >= 60; budget 66 | 72.1 | 73.4 | 71.0 | 73.8 | 64.1 (under the budget) |
| UGF with the P2 load, MHz | amp_ugf >= 60; R7 100 at tt, 75 | 108 | 103 | 85.6 | 148 | 113 |
| differential PM, worse phase, deg | amp_pm >= 55; budget 60 | 70.4 | 67.1 | 71.9 | 68.2 | 70.0 |
| lowest PM of 40 mismatch samples, deg | amp_pm_mismatch >= 50 | - | 61.5 | - | - | - |
| CM loop PM, deg | amp_cm_pm >= 45; budget 50 | 63.7 | 64.5 | 71.5 | 55.1 | 54.3 |
| CM loop DC gain negative; operating point (R3, R8) | amp_cm_negative, amp_op_ok | yes, ok | yes, ok | yes, ok | yes, ok | yes, ok |
| output quiescent current per side, uA (R6) | amp_iq 0.6 to 1.6 x tt | 75.5 | 47.6 | 67.3 | 84.3 | 102.3 |
| amplifier power (int1's), uW | - | 1098 | 834 | 930 | 1291 | 1368 |
| CM recovery from a 0.3 V push, clocks (R3) | cm_recovery <= 32 | 10 | 10 | 9 | 11 | 10 |

The guarding block runs:

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| int1 one-clock step / expected, D = 1 and D = 0 (R4) | int1_step_* 0.95 to 1.05 | 0.999, 0.999 | 0.999, 0.999 | 0.999, 0.999 | 0.998, 0.998 | 0.998, 0.999 |
| int2 one-clock step / expected, D = 1 and D = 0 (R4) | int2_step_* 0.95 to 1.05 | 1.000, 0.999 | 1.000, 0.999 | 1.000, 1.000 | 0.999, 0.999 | 0.999, 1.000 |
| resonator y2-to-y1 step / -g (second review, case 1) | res_step 0.8 to 1.25 | 1.007 | 1.049 | 1.049 | 0.958 | 0.949 |
| comparator: +-1 mV decided right (R4); delay, ns | comp_polarity = 1; comp_delay <= 5 | 1; 0.76 | 1; 1.69 | 1; 1.19 | 1; 0.53 | 1; 0.53 |
| clock non-overlap, least / largest, ns | clk_nov_min >= 1, clk_nov_max <= 4 | 1.82 / 2.59 | 2.58 / 3.72 | 2.62 / 3.72 | 1.27 / 1.81 | 1.44 / 2.05 |
| top plates open before bottom plates, ns | td_top_bottom >= 0.2 | 0.56 | 0.82 | 0.82 | 0.37 | 0.44 |
| int1 switch on-resistance at VDD/2, Ohm (R5) | sw_ron <= 500 | 115 | 492 | 257 | 59 | 75 |
| bias start-up, worst of three starts, us (R9) | bias_settle <= 5 | 1.09 | 2.00 | 1.51 | 1.01 | 0.88 |
| start-up branch after start, % of core (R9) | bias_branch <= 1 | 0.091 | 0.004 | 0.030 | 0.195 | 0.273 |
| IB1, uA (constant gm: follows 1/(mu R^2)) | - | 19.5 | 13.5 | 18.6 | 20.4 | 27.8 |

Planted faults (each applied to a copy by signoff): tests/faults/no_startup.patch (the bias start-up removed)
fails bias_settle; tests/faults/no_cmfb_inversion.patch (the CMFB's added inversion dropped) fails
cm_recovery. Both were caught in the run above.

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
layout, then `signoff run` on each configuration in signoff/ (shamod, ota and crossing), then the pending
list:

    make test

`bash .ci/run` installs what the run uses and then runs `make test`. Records too long for CI are make
targets whose results are in doc/: `make crossings` (Crossings), `make spectrum` and `make int1-fit`
(Linearity). `make layout-png` redraws doc/ota_layout.png from the layout.
