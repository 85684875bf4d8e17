Design review
=============

The design was reviewed three times before it was drawn up: the R findings by three reviewers before the first
release, the C cases and the S findings before the second and third releases, and the T findings before the
power-down and low-power modes of the fourth release. S6 and S7 were found at the review of the first release
by simulation. Each entry gives the failing case, its severity, what the design
does about it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The ideal loop gives 69.7 dB SQNR at -6 dBFS in 100 kHz, under the 70 dB row before any circuit noise.
     - high
     - Resonator from y2 into int1 puts the NTF zeros at +-fB/sqrt(3) (73.5 dB ideal).
     - int_step (res_step); the model's test of the ideal loop (69.7 and 73.5 dB); model (model_sndr)
   * - R2
     - Wideband amplifier noise sampled at the end of P2 folds into the band, about 10 dB above the .noise density.
     - medium
     - Miller capacitance 1 pF per output. The model takes the sampled noise.
     - amp_noise and its seeded transient-noise cross-check (make noise, in Integrator noise); model (its noise figures)
   * - R3
     - The passive SC CMFB and two inverting stages make the CM loop positive; the outputs run to a rail.
     - high
     - The control reaches stage 1 through one added mirror.
     - amp_loop (amp_cm_negative), cm_step (cm_recovery) on the drawn amplifier; fault no_cmfb_inversion, caught by LVS
   * - R4
     - With Cs+ on the amplifier's INP both integrators invert and DOUT sticks.
     - high
     - Polarity fixed at the ports: Cs+ and Ci+ at INN, Ci+ to OUTP, comparator Q = 1 for INP > INN.
     - int_step (int1_step_*, int2_step_*), comp_pol (comp_polarity)
   * - R5
     - 2 kOhm switches with Cs1 = 1 pF and 60 V/us of slew need about 35 ns of a 34 ns window.
     - high
     - lvt tgate_wide switches of 500 Ohm at ss_cold; slew at least 120 V/us.
     - sw_ron, settle (settle_err)
   * - R6
     - lvt and standard devices mixed in a translinear loop move the output current by 0.2 to 2.4 times.
     - medium
     - One flavour and one length in every loop.
     - amp_loop (amp_iq)
   * - R7
     - Constant-gm bias and MIM Miller capacitors make UGF go as 1/(RC): 58 MHz at ss_hot from 75 MHz at tt.
     - medium
     - UGF at least 100 MHz at tt and 75 MHz at every corner.
     - amp_loop (amp_ugf, amp_ugf_tt, amp_ugf_budget)
   * - R8
     - The AC bench has no DC operating point; ngspice falls back silently and the pair's tail cuts off.
     - high
     - Inputs biased at VCMI through DC-only paths, a differential DC servo, refresh capacitors as 1/(fs Cr).
     - amp_loop (amp_op_ok and its common-mode rows), mod_dc (its common-mode rows)
   * - R9
     - On a 1 ms ramp or from the zero state the beta multiplier stays off.
     - high
     - A start-up branch that senses the bias node and lets go.
     - bias_start (startup, bias_branch), fault no_startup
   * - R10
     - Bias and CMFB settle inside the 512-clock windows; 31 wrong bits cost 1.5 % of full scale.
     - high
     - Sources ramp with VDD, 128 warm-up clocks and a settle check at each window's start.
     - mod_dc (mod_dc_settled, model_vs_transistors)
   * - R11
     - With stage 2 clipped, the negative Miller pair closes a positive loop around stage 1.
     - medium
     - C_NM well under A2 Ci in every instance.
     - overload (overload_recovery, overload_cm)
   * - R12
     - mod_dc, a model comparison, a long sine run and 40 modulator transients need 2 to 10 hours.
     - medium
     - One mod_dc run serves the DC row and the model comparison; mod_sine at tt only; block runs for the yield;
       the drawn cells simulated with each transistor's fingers joined (Design failures, "CI: the submission
       of 10b9481 did not finish within CI's two hours").
     - CI wall time in the README
   * - C1
     - The resonator wired like Cs2 adds +g y2: the NTF zeros turn real and in-band noise rises 4.3 dB.
     - high
     - Y2P's capacitor dumps into int1's INP side.
     - int_step (res_step)
   * - C2
     - With Cs2's bottom plates only shorted in P2, int2's virtual-ground common mode floats.
     - medium
     - Cs2's bottom plates go to VCMO in P2 and Cd2's in P1.
     - mod_dc (mod_dc_settled)
   * - C3
     - A CM bench with the refresh capacitors only as a resistor reads the CM margin 8 deg high.
     - medium
     - amp_loop puts Cr across the sense capacitors in P2 and reports the worse phase.
     - amp_loop (amp_cm_pm)
   * - C4
     - Sinc3 by 64 reaches +262144, which a 19-bit word reads as -262144.
     - high
     - 20-bit two's complement output, tested with runs of ones and zeros.
     - decim (decimator_selfcheck, decim_full_pos, decim_full_neg), fault sinc3_short_comb
   * - S1
     - A model that reads a1, a2, b and g from capacitor values cannot see a resonator wired like Cs2.
     - high
     - The model measures its coefficients from one-clock steps on transistors.
     - model (model_sndr), fault resonator_like_cs2
   * - S2
     - No loop recovers from overload in 10 clocks: even an ideal clipped loop needs about 11.
     - medium
     - The bound is relative to the ideal loop with the clip levels measured in the same run.
     - overload (overload_recovery)
   * - S3
     - A run of 192 ones reaches full scale in only 3 of 64 decimation phases, so a 19-bit output can pass.
     - medium
     - Runs of at least 256 ones and zeros, and counts of full-scale words compared.
     - decim (decim_full_pos, decim_full_neg)
   * - S4
     - Repeating four tgate instances in int1 adds 24 % of the transistors and 5 minutes to CI.
     - low
     - A wider switch cell, tgate_wide, for int1.
     - CI wall time in the README
   * - S5
     - The second release does not fit one session in series.
     - low
     - The amplifier's sizes freeze first and the layout is drawn alongside the benches.
     - none (planning)
   * - S6
     - An ideal 20 uA source in place of the bias cell hid 30 % of UGF and the output current's fall at ss_cold.
     - high
     - Every block bench takes its bias from the bias cell; the bias resistor is n+ diffusion, whose temperature coefficient flattens IB.
     - amp_loop, amp2_loop, cm_step, int_step at every corner
   * - S7
     - Slow devices with low R and C at 1.62 V, -40 C: PM 53.4 deg and CM PM 43.4 deg.
     - medium
     - Nulling resistors 1.5 kOhm and a 4 pF CMFB control capacitor.
     - signoff/crossing.toml in CI; make crossings, recorded in Crossings
   * - T1
     - In power-down nothing drives the CMFB control VCTRL, so MCT keeps about IB flowing (30 uA in both
       amplifiers) against a 1 uA bound.
     - high
     - A PMOS switch in the amplifier holds VCTRL at VBC while RUN is low, so the CMFB also restarts from its
       balance point. PMOS pull-ups put the bias rails VBP, VBPT and VBC at VDD, since the mirrors otherwise
       copy the NMOS feeds' leakage (1.24 uA in PD at tt without them). The amplifier was redrawn with both.
     - pd_current (pd_current, pd_quiet) at every corner; fault startup_in_pd on the same row
   * - T2
     - In LP at ss_cold int2 runs on a quarter of int1's current, and the single VCN diode puts its folded
       sinks 15 to 25 mV into triode.
     - high
     - A cascode bias that tracks the sinks' VDSAT over the 8:1 current range.
     - amp_loop, amp2_loop and their LP benches at every corner, each with every device's saturation margin
       (the sat rows)
   * - T3
     - At 6.4 MHz the settle check alone needs 32 clocks (5 us), so a 10 us wake-up cannot hold in LP.
     - medium
     - Wake-up bounds per mode, 10 us at 12.8 MHz and 20 us in LP. VCTRL is held at its balance point through
       PD, so the outputs do not run to a rail on every wake-up.
     - mod_dc (wake_up) at every corner; mod_dc_lp (wake_up_lp) at tt in CI and make lp-corners
   * - T4
     - The third release used 225 CPU-minutes (108 minutes on two cores), and the modes add 20 to 30.
     - high
     - CPU time cut in this release with the new rows in it, to at most 150 CPU-minutes. The wake-up is read
       inside mod_dc's own runs, each of which starts in PD.
     - CPU time and a two-core wall time in the README
   * - T5
     - The SPICE above the leaves holds the estimated wire loads, so LVS of a drawn top cannot match it.
     - medium
     - The SPICE above becomes a pure hierarchy and the wire loads move to a file the benches include.
     - none yet: the fifth release draws the top and runs its LVS
