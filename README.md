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

The datasheet (doc/datasheet.md) has every row at every corner with its margin, the curves, the model's
parameters and noise budget, the decimator and its flow, and the changes from the published amplifier, each
figure with the run that made it. In short, from the CI run of f095648 (`bash .ci/run` on a clean clone with an
empty HOME, 39 minutes on six cores while a second run held the other two): the modulator on transistors
converts +-0.4 V DC within 0.082 % of full scale at every corner and draws 1.87 mW at tt. The extracted
first-integrator amplifier keeps at least 66.6 dB of gain, 81.4 MHz of UGF and 65.1 deg of phase margin at every
corner, and 58.3 deg over 40 mismatch samples at ss_cold. The model gives 72.1 dB SNDR at ss_hot (71.7 to 72.5
dB over the five corners) and a yield of 100 % over 40 mismatch samples there, and its integrators follow the
transistors' within 0.20 % rms of full swing on mod_dc's windows. The decimator matches the model's sinc3 on all
1536 words, and its routed layout has 0.28 ns of worst slack and no violations. signoff/shamod.toml ends SIGNOFF
OPEN with one row on the pending list: amp_iq, the design budget of R6 on the output stage's quiescent current,
38.1 uA at ss_cold against 45.3 uA after three recorded attempts. The same commit's CI run held to two cores
(`taskset -c 6,7`, beside the six-core run) ended with exit 0 and the same figures after 6483 s (108 minutes),
inside CI's two hours but far past its 30-minute aim (R12).

Planted faults, each a patch in tests/faults/ that signoff applies to a copy: no_startup (the bias start-up
removed) fails startup; resonator_like_cs2 (the resonator wired like Cs2) fails model_sndr; sinc3_short_comb
(one comb register a bit short) fails decimator_selfcheck; no_cmfb_inversion and cnm_uncrossed (a schematic
slip and a layout slip in the amplifier) fail LVS of the drawn amplifier.

## Running it

A fresh machine of this project's kind (SKY130 under $PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout, Icarus,
the stock OpenROAD flow under $FLOW_HOME, Python 3 with NumPy, pytest and pydsm) also needs `signoff`, the project's sign-off tool: it runs every bench at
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
(Linearity), `make noise` (Integrator noise), and on the model `make model-level`, `make model-spectrum` and
`make model-versus` (the datasheet). `make layout-png` redraws doc/ota_layout.png from the layout, and
`python3 benches/plots.py build/signoff/shamod` the datasheet's curves from a whole signoff run and the
model's records.

`make flow` takes the decimator (rtl/sinc3.sv) through the stock OpenROAD flow on sky130hd in build/flow,
with the constraints and settings in flow/, and prints the worst setup and hold slack at the slow and fast
corners with a 5 % derate, the router's DRC violations and the unrouted nets. signoff runs the same script
as the bench flow. `make flow-png` redraws doc/sinc3_layout.png from the flow's GDS.
