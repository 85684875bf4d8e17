# Linearity

At the review of the first release a long transistor run (8192 clocks, -6 dBFS near 20 kHz, schematic, no
device noise, reltol 1e-3) gave 70.2 dB SNDR at tt and ss_hot with a third harmonic near -73 dBc, where
the ideal loop gave 72.5 dB. That leaves no room for kT/C and amplifier noise under the 70 dB row, so we
looked for the cause in int1, whose errors are not shaped by the loop.

## int1's step

`make int1-fit` (benches/int1_fit.py) runs int1 with int2 as its load, the bias cell, clkgen, dacsel and the
bench drivers at tt, on a bounded random sequence of inputs u and decisions v (seed 1, 230 clocks, the first
30 left out). Each clock's step is fitted in full-scale units as

    dy = a_u u - a_v v + e y + c3 u^3 + f

A cubic term in u is what makes a third harmonic at the loop's input. The search was made on copies of
this bench with ideal bench sources, in which int1 or its switches were swapped for ideal ones (reltol 1e-4,
170 counted clocks; these copies are not kept in the project):

| int1 as run | c3 | residual |
|---|---|---|
| as in the first release (lvt gates from the top plates to VCMI) | +3.9e-4 | 5.1e-5 |
| ideal switches, real amplifier | -8e-7 | 9e-7 |
| ideal amplifier, real switches | +4.9e-4 | 1.8e-6 |
| ideal switches to VCMI only | -1.4e-4 | 5.4e-5 |
| standard-Vt NMOS to VCMI (vcmi_switch) | -0.8e-4 | 4.5e-5 |

Doubling the clock period or raising the tail current by half left c3 where it was, so the error is not
incomplete settling or slew. It comes from the switches: the gate from each top plate to VCMI is open in
P2, when its plate is the virtual ground and the DAC step kicks it by up to 0.1 V, and an lvt gate's
leakage during that kick depends on the step. The top plates of int1, int2 and the resonator now go to VCMI
through vcmi_switch, a standard-Vt NMOS (225 Ohm at 1.62 V, -40 C), which cut c3 by about five times.
The residual of about 5e-5 with the real amplifier is numerical noise of the transient at that tolerance.

With the project's bench (`make int1-fit` on the circuit of commit 975ac19, the drivers of benches/sources.spice), the fit
also takes the previous clock's input and decision, u' and v': the anti-alias RC (10 ns) still holds part of
the sampling capacitor's kick from that clock when P1D opens, a linear memory of about 1e-3.

| reltol | a_u | a_v | c3 | u' | v' | residual |
|---|---|---|---|---|---|---|
| 1e-4 | 0.24864 | 0.24993 | +1.4e-5 | 8.0e-4 | 4.5e-4 | 1.8e-5 |
| 1e-5 | 0.24864 | 0.24993 | +1.3e-5 | 8.0e-4 | 4.5e-4 | 1.7e-5 |

c3 is now 1.4e-5, 28 times under the first release's. Without u' and v' the same data fit c3 = -7.5e-4 with
a residual of 4.6e-4: the memory, not a cubic, so the fit keeps those terms.

## Long spectra

`make spectrum` runs the whole modulator on transistors (schematic, with the bench drivers and the wire
estimates, no device noise) at tt and ss_hot: -6 dBFS, four periods of 25 kHz in 2048 counted clocks after
128 clocks of warm-up, reltol 1e-4. benches/spectrum_post.py takes a Hann-windowed spectrum of the
bitstream, and also runs the ideal loop on the same sampled input. At 2048 clocks the bins of the second and
third harmonics hold the loop's own quantization noise, so the ideal loop's reading in those bins is the floor
of each figure. The runs were made on the cells of commit d4f6c69, with the nulling resistors still at
1.2 kOhm.

| corner | SNDR, dB | ideal loop, dB | H2, dBc (floor) | H3, dBc (floor) |
|---|---|---|---|---|
| tt | 77.5 | 73.8 | -77.6 (-76.2) | -80.0 (-79.0) |
| ss_hot | 75.6 | 74.3 | -76.3 (-75.8) | -78.5 (-76.8) |

Both harmonics read at their floors, within 1.7 dB. The -73 dBc of the first release would have stood 4 to
6 dB above them. The transistors read higher SNDR than the ideal loop because the band holds only 13 noise
bins at this length, so each figure scatters by a few dB. These records are too short to put a number on
the harmonics below about -78 dBc, and the SNDR row itself is judged on the model.

The same runs on the cells of the third release (commit 64f662a, nulling resistors at 1.5 kOhm), for the
datasheet's comparison with the model:

| corner | SNDR, dB | ideal loop, dB | H2, dBc (floor) | H3, dBc (floor) |
|---|---|---|---|---|
| tt | 68.4 | 77.2 | -79.6 (-76.8) | -79.3 (-82.3) |
| ss_hot | 73.1 | 74.1 | -75.8 (-76.1) | -76.8 (-76.7) |

The harmonics still read at their floors, within 3 dB. At tt the SNDR reads 8.8 dB under the ideal loop on
the same input, nearly all of it in the two bins at the band edge; the datasheet compares it with the model's
own spread at this length.

## Tolerance

reltol 1e-3 adds numerical noise of about 1e-4 of full scale to int1's step (the fit's residual doubles)
and, at the first release's review, moved the third harmonic from -75.9 to -72.4 dBc. The int1 fit above
gives the same coefficients at 1e-4 and 1e-5 to two digits, so 1e-4 is the tolerance of the long runs.
