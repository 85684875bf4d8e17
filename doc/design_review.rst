Second design review: cases on the plan
=======================================

Cases found by reading the plan and the specification (second review of the plan). Each is entered here
briefly, with what the design does about it and the run that shows it. The first review's findings, R1 to
R12, are in the project's review table (Design review table, in the docs).

1. Resonator polarity
---------------------
The loop needs -g y2 from the resonator. Wired like Cs2 (int2's OUTP sampled, dumped on int1's INN side,
where Ci+ sits) it adds +g y2: the NTF zeros become real and in-band noise rises by about 4.3 dB, while the
DC and short sine runs and the model (which uses -g) stay blind to it.

Held; fixed. The resonator (subcircuit ``resonator`` in the top-level SPICE) dumps the capacitor that samples
int2's OUTP into int1's INP side (where Cs1- and Ci1- meet) and the one from OUTN into the INN side. Bench
int_step drives the resonator with y2 = +0.4 V and -0.4 V into an integrator at rest and reads the
difference of the two y1 drifts over 16 clocks against -g 0.8 V 16 (row res_step: a positive ratio is the
-g sign, its size is Cg/Ci1). Feeding the measured g to the model comes with the model.

2. Int2's virtual-ground common mode
------------------------------------
With Cs2's bottom plates only shorted together in P2 and Cd2's bottom plates undefined in P1, no capacitor
of int2 carries common-mode charge, so int2's virtual ground follows its outputs at power-up and then drifts
with strays and leakage; the PMOS pair can lose headroom while the short DC run passes.

Held; fixed. int2's Cs2 bottom plates go to VCMO in P2 and Cd2's to VCMO in P1 (subcircuit ``int_split``), so
both phases carry the common-mode charge that sets the virtual ground at VCMI. mod_dc's settle check (R10)
now also requires both amplifiers' input common modes, sampled late in P2, at VCMI and no longer moving at
each window's start (row mod_dc_settled).

3. The common-mode phase-margin bench leaves out the refresh capacitors in P2
------------------------------------------------------------------------------
In P2 the refresh capacitors Cr sit across the sense capacitors, which raises the CM loop's sense factor
(0.5 to 0.75 in the example), so a bench that models Cr only as a resistor to the control bias reads the CM
margin about 8 degrees high; the resistor to a fixed bias also gives the loop no DC gain from the outputs,
so its sign check means nothing.

Held; fixed. amp_loop's P2 CM analysis puts Cr across the sense capacitors and the equivalent resistor
1/(fs Cr) between the outputs and the control node in series with a source of (VCMO - control bias); P1 keeps
only the resistor with its source. The worse phase is reported (amp_cm_pm), and the CM loop's DC gain, now
defined, has its sign printed and judged (row amp_cm_negative).

4. Decimator output wraps at positive full scale
------------------------------------------------
Sinc3 by 64 has a gain of 64^3 = 262144; a run of ones (an input at +0.8 V, or overload) gives +262144,
which a signed 19-bit word cannot hold: it reads -262144. A -6 dBFS test tone never reaches it.

Held for the plan; not built yet. The decimator comes with its own issue, under this rule: dout is 20 bits,
two's complement, with din 1/0 meaning +1/-1, and its compared bitstream includes runs of at least 192 ones
and 192 zeros against a model with unbounded integers. The rule stands on the pending list under the
decimator's key.
