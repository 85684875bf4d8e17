# Integrator noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient. Every figure in this
note is therefore an estimate from .noise, taken with the integrators frozen in one phase at a time.

## What the integrators keep

When P2 ends, Cs1's top plate leaves int1's virtual ground with (Cs1 + Cg) vx of charge, where vx is the
differential noise at the amplifier's inputs at that instant. Each clock int1 thus keeps (Cs1 + Cg)/Ci1 times
vx on its output, and int2 keeps (Cs2 + Cd2)/Ci2 times its own. What a capacitor keeps is the noise integrated
over all frequencies (the sampled figure). The density integrated over the 100 kHz band is the estimate that
design review finding R2 rejects, because wideband noise folds into the band. In P1 int1 holds, and Cs2
samples its output y1.

## The bench

benches/amp_noise.sp holds int1, the resonator and int2 as the modulator wires them, on the drawn amplifier
and switch cells. The bias cell, the comparator (in reset), the estimated wires and the references through
their 100 Ohm lines with the IP's decoupling are all in place. The phases are held as DC levels, P2 with D = 1
for x1 and x2 and then P1 for y1. Each amplifier's inputs sit behind a differential test source, to which the
input-referred figures are referred. The virtual grounds are biased at VCMI through 1 TH inductors from a
servo built of controlled sources, so the bias paths make no noise. The refresh resistors at each CMFB control
node and the bias cell do make noise, but it reaches both sides alike and is absent from the differential
figures.

The sampled figures are integrated from 1 kHz to 10 GHz. Above 1 GHz the switches' noise falls off slowly, and
a run to 1 THz gave 242 uV for x1 at tt against 233 uV. The phase edges (about 0.35 ns) cannot sample that
noise, so we stop at 10 GHz, and the deck fails if more than 20 % of a sampled variance lies above 1 GHz (10
%, 13 % and 6 % for x1, x2 and y1 at tt).

The deck also fails when a run gives no figure, nan or zero, or when the operating point is off. It checks
that the switches make noise. The noise across both Cs1 in P1 is 0.89 (tt) and 0.84 (ss_hot) of sqrt(2kT/Cs1),
where silent switches would leave about a fifth of it. The shortfall comes from the kit's transistor models,
since a lone vcmi_switch on 1 pF, integrated to 100 GHz, gave 0.92 of sqrt(kT/C) at tt. A poly resistor of the
VCMI ladder and the beta multiplier's diffusion resistor make 14 and 17 uV at their nodes. The runs to 1 THz
and of the lone switch were made on copies of the bench that are not kept.

The signoff header for signoff/shamod.toml sets `.option klu`, and ngspice refuses .noise under KLU ("Noise
simulation is not (yet) supported with 'option KLU'"), which leaves no figure at all. The last option given
wins, so the deck sets `option sparse` at the top of its control section. With a KLU header and without one,
the figures at tt are identical. With that line removed under a KLU header, the deck prints "amp_noise: 11
noise runs gave no figure, nan or zero" and exits 1. The deck also runs when another deck includes it after a
KLU header, which is why its title line is a comment.

## Results

`make noise` (benches/noise_main.py) on commit 0057d8d, drawn amplifier and switches from `make layout`, 9 min
5 s in all. Each .noise run took 24 s and the transient 520 s. Corners are tt (1.8 V, 27 C) and ss_hot (ss,
1.62 V, 85 C, high R and C). All figures are differential, in uV rms unless named otherwise.

| figure | what it is | tt | ss_hot |
|---|---|---|---|
| x1_sampled_uv | int1's virtual ground in P2, 1 kHz to 10 GHz | 232.7 | 244.3 |
| x1_inband_uv | int1's input-referred density integrated from 1 Hz to 100 kHz | 19.8 | 20.8 |
| x1_density_nv | int1's input-referred density at 1 MHz, nV/rtHz | 16.9 | 19.5 |
| y1_hold_sampled_uv | int1's output in P1, as Cs2 samples it | 312.7 | 324.4 |
| x2_sampled_uv | int2's virtual ground in P2 | 216.8 | 229.4 |
| int1_step_uv | (Cs1 + Cg)/Ci1 x1, kept by int1 each clock | 58.9 | 61.9 |
| int2_step_uv | (Cs2 + Cd2)/Ci2 x2, kept by int2 each clock | 81.3 | 86.0 |
| int1_input_inband_uv | x1 at the modulator's input, spread over fs/2, in band | 29.5 | 30.9 |
| x1_inband_from_1khz_uv | as x1_inband_uv, from 1 kHz | 11.5 | 12.1 |

By the same run's per-device totals, the amplifier makes 92 % of x1's variance at tt, the reference switches 4
% and the top-plate switches 3.5 %. Inside the amplifier the four NMOS current sinks under the folding nodes
(XM11A/B and XM12A/B, extracted X6 to X9) make 52 %, the output NMOS 12 % and the input pair 8 %. The usual
estimate of this term, 2kT gamma beta/(Cc OSR) for an amplifier whose input pair sets the noise, gives about
12 uV. The sinks carry more current than the pair, so their noise referred to its input dominates, and the
folded figure is 29.5 uV at tt and 30.9 uV at ss_hot.

The in-band estimate is not only smaller but also of another kind. The input-referred density is 158 nV/rtHz
at 1 kHz and still 22 nV/rtHz at 100 kHz, so flicker noise makes most of x1_inband_uv (the white part alone is
5.3 uV). That noise lies in the band already and is not spread over fs/2. White charge noise per clock
misses it, so the model adds x1_inband_uv at int1's input as well (between 11.5 and 19.8 uV at tt, depending on
the lowest frequency counted; the model takes the larger). Added to the ideal loop's quantization noise (60 uV in band at -6 dBFS, R1), int1's
kT/C of 4kT/(Cs1 OSR) (18 uV at ss_hot) and 10 uV for int2, the resonator and the comparator, int1's 30.9 uV
folded and 20.8 uV of flicker at ss_hot give 73.5 uV, or 71.7 dB at -6 dBFS, where the specification's 70 dB
row allows 89 uV. The model's own run is what decides.

## Transient cross-check

int1's P2 configuration ran as a transient at tt with the devices silent and a seeded noise source in place of
the test source. Its samples (seed 1, 65536 points 100 ps apart, 20 in the loop's 2 ns settling) come from
numpy, shaped from 153 kHz to 2 GHz to the input-referred density that the tt run wrote, and go in as a PWL
source. The rms of v(x1p, x1n) over the last 63536 samples is set against .noise over the same bins.

| | uV rms |
|---|---|
| transient | 219.8 |
| .noise's gain on the same samples | 218.9 |
| .noise over the same bins, mean over seeds | 225.0 +- 2.5 |
| .noise from 153 kHz to 2 GHz (93.4 % of x1's variance) | 224.9 |
| x1_sampled_uv | 232.7 |

The transient lies 0.4 % from .noise on its own samples and 2.05 standard deviations under the mean over
seeds, within the 3 sigma the driver allows. The remaining 6.6 % of x1's variance lies outside the source's
band, below 153 kHz (set by the 6.6 us record) and above 2 GHz.

A white source at the 1 MHz density read 238.7 uV in a first transient (10 us at 100 ps, on a copy of the
bench), above x1_sampled_uv. A voltage source at the amplifier's pins drives their capacitance straight into
the virtual ground (a gain of 0.15 to 0.2 from 3 to 100 GHz), which the devices' own noise does not do, so the
source follows the input-referred density instead of being white.
