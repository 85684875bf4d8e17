# Design review table

The findings of the design review of the plan (R1 to R12; the review is summarised in the project's
architecture under its design review) and, for each, the run in this project that guards it and its state.
"Here" means the run exists and its row is judged by `signoff run signoff/shamod.toml`; "later" names the
issue that brings it. Figures are in the README's results table, each with the run that made it.

| id | finding | guarding run here | row(s) | state |
|---|---|---|---|---|
| R1 | Quantization noise counted 6 dB low; resonator needed | the resonator is built (-g wiring), and bench int_step checks its sign and size; the ideal-loop SNDR test (69.7 / 73.5 dB) comes with the model | res_step; model_sndr (pending) | resonator here; SNDR test with the model issue |
| R2 | Amplifier noise read from the in-band density | Miller capacitance >= 1 pF per output is in the ota cell; the noise bench (sampled and .noise) and the seeded transient-noise run come with the model issue | - | later (model issue) |
| R3 | CM feedback loop positive | amp_loop prints the CM loop's DC gain sign; cm_step: after 128 clocks a 0.3 V common-mode push, and the clocks until the output common mode is back within 5 mV of its settled level (which must lie within 20 mV of VCMO); planted fault tests/faults/no_cmfb_inversion.patch must fail it | amp_cm_negative, cm_recovery | here |
| R4 | Integrator and comparator polarity | int_step: one-clock steps of int1 and int2 with D forced (sign and size); comp_pol: +1 mV gives Q = 1 | int1_step_*, int2_step_*, comp_polarity | here |
| R5 | int1 settling does not fit its phase | sw_ron: int1's switch on-resistance at VDD/2; the settling bench (0.8 V step, ss_cold) comes with the corners issue | sw_ron | on-resistance here; settling later (corners issue) |
| R6 | Mixed flavours in the translinear loops | one flavour and length per loop in the ota cell; amp_loop prints the output quiescent current at every corner, held to 0.6 to 1.6 times tt's figure of this release's CI run | amp_iq | here |
| R7 | UGF target not carried through R and C corners | amp_ugf at every corner | amp_ugf | here (figures in signoff/pending where unmet) |
| R8 | The AC bench has no DC operating point | amp_loop biases its inputs at VCMI through DC-only paths, holds its outputs with a DC servo, breaks each phase's loop, prints its margins and fails when they are off | amp_op_ok | here; the 20 mV common-mode agreement with mod_dc is on the pending list |
| R9 | Bias start-up proven only by a fast ramp | bias_start at every corner from a 1 us ramp, a 1 ms ramp and the zero state; planted fault tests/faults/no_startup.patch must fail it | bias_settle, bias_branch | here |
| R10 | Power-up inside the 512-clock windows | mod_dc: sources ramp with VDD, 128 warm-up clocks, settle check at each window's start (bias, VCMI, VCMO, output and virtual-ground common modes); bitstream and power from the windows only | mod_dc_settled | here; the model's start from the transistor states comes with the model issue |
| R11 | Negative Miller pair when stage 2 clips | C_NM well under A2 Ci in the ota cell; the overload bench (1.2 x full scale for 20 clocks) comes with the corners issue | - | later (corners issue) |
| R12 | Simulation cost exceeds CI | mod_dc serves both the DC row and (later) the model comparison; mod_sine held to 1024 clocks at tt; CI wall time in the README | - | here |
