# shamod

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130, for one I or
Q channel of a narrowband sub-GHz receiver: 12.8 MHz clock, OSR 64, 70 dB SNDR in a 100 kHz band, full scale
+-0.8 V differential, 1.62 to 1.98 V, -40 to 85 C. Its integrators use a fully differential two-stage amplifier
with Miller and negative Miller compensation after Zaidi, Grout and A'ain, "Rail-to-Rail Op-Amp Design
Incorporating Negative Miller and Miller Compensation" (2018), carried to 1.8 V devices: a PMOS pair at a fixed
input common mode into a folded summing circuit, the cross-coupled negative Miller pair, class-AB outputs with
the floating class-AB control, and a switched-capacitor common-mode feedback.

This is the first release: the whole modulator on transistors (xschem leaf cells, SPICE above them), converting
DC and slow sine inputs at typical. Corners, mismatch and the drawn amplifier come next; the model of errors and
noise, the sinc3 decimator and the datasheet after that. What is not met or not built yet is listed, with its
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
| ota | cells/ota.sch | the integrator amplifier (int1 on 20 uA, int2 on 10 uA) |
| tgate | cells/tgate.sch | lvt transmission-gate unit, arrayed with m |
| comparator | cells/comparator.sch | StrongARM latch and NAND SR latch, clocked by P1 |
| clkgen | cells/clkgen.sch | non-overlapping P1/P2, delayed bottom-plate P1D/P2D, complements |
| dacsel | cells/dacsel.sch | both DAC selects from D and P2D |
| bias | cells/bias.sch | beta multiplier with a DC-acting start-up; IB1, IB2; VCMI, VCMO ladder |
| integrators | src/integrator.spice | int_shared (int1) and int_split (int2), MIM unit arrays |
| shamod | src/shamod.spice | the top level, with the resonator |

RESULTS_TABLE

## Running it

A fresh machine of this project's kind (SKY130 under $PDK_ROOT, ngspice, xschem, Python 3 with NumPy) also needs
`signoff`, the project's sign-off tool: it runs every bench at every corner and judges the specification's rows.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending).

The main job, the modulator at tt on DC inputs of +0.4 V and -0.4 V differential, printing the sinc2 averages
(avg_a_v, avg_b_v), their worse error (err_pct, % of full scale) and the power:

    make sim

The tests (fresh netlists for the committed-netlist check, then `signoff run signoff/shamod.toml`, then the
pending list):

    make test

`bash .ci/run` installs what the run uses and then runs `make test`.
