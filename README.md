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

The figures below come from one run, `bash .ci/run` on a clean clone of commit 7e84206 with an empty HOME, on
8 cores, started 2026-12-25 14:16, unless a row names another run. That run simulates the drawn amplifier and
switch cells from their extraction (capacitance only) in every bench that holds them; the other cells are
schematics with estimated wire loads. Schematic figures for the amplifier come from
`signoff sim signoff/shamod.toml amp_loop --corner C --schematic` (and amp2_loop) on the same circuit.
RESULTS_STATE

The modulator on transistors (benches mod_dc, mod_sine, overload):

MOD_TABLE

The first-integrator amplifier with its integrator load (bench amp_loop), schematic / extracted, and the
second amplifier on its own load (amp2_loop, extracted):

AMP_TABLE

Over 40 mismatch samples at ss_cold the extracted amplifier's lowest phase margin was MM_MIN deg
(amp_pm_mismatch >= 50; the schematic's lowest was 63.2 deg). At the crossing of slow devices with low R
and C at 1.62 V and -40 C (signoff/crossing.toml, extracted) amp_loop gave 56.8 deg and a CM margin of
49.2 deg, amp2_loop 57.2 and 55.2 deg. The other crossings are in Crossings (doc/), and the long spectra and
int1's step fit in Linearity (doc/).

The guarding block runs:

BLOCK_TABLE

The drawn amplifier (signoff/ota.toml, the same run): DRC clean and LVS matched for ota, tgate, tgate_wide
and vcmi_switch; ota 24,171 um2 with 1972 fF of wiring. Its layout is doc/ota_layout.png.

Planted faults, each applied to a copy by signoff: tests/faults/no_startup.patch (the bias start-up removed)
fails startup; tests/faults/no_cmfb_inversion.patch (the CMFB's added inversion dropped in the schematic)
fails LVS of the drawn amplifier; tests/faults/cnm_uncrossed.patch (the negative Miller pair drawn uncrossed)
fails LVS. CI_FAULTS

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
