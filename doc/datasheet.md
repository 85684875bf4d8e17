# shamod datasheet

shamod is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for one I or
Q channel of a narrowband sub-GHz receiver, on SKY130 with 1.8 V devices and MIM capacitors. It samples at
12.8 MHz and delivers 70 dB SNDR in a 100 kHz band (OSR 64) from a +-0.8 V differential full scale, over
1.62 to 1.98 V and -40 to 85 C. A sinc3 decimator by 64 (rtl/sinc3.sv) turns its bitstream into 20-bit words
at 200 kS/s. A power-down input stops it between a receiver's bursts, and a low-power mode runs it at 6.4 MHz
on half the bias current for a 50 kHz band.

Every figure below names the run that made it and whether it comes from the schematic, the extracted layout
or the model. The first-integrator amplifier and its switch cells are drawn and every bench that holds them
simulates their extraction (capacitance only); the other cells are schematics with junction areas and
estimated wire loads. The model of errors and noise takes its parameters from block runs on those same
netlists at each corner and mismatch sample.

## Block diagram

```
 INP/INN --Cs1--+--[OTA1 / Ci1]--+--Cs2--+--[OTA2 / Ci2]--+--> comparator (P1) --> SR --> DOUT/DOUTB --> sinc3 --> dout[19:0]
   VREFP/N -----+ (P2D, by D)    |       +--Cd2-- VREFP/N  |
                +------Cg--------|-----------------------<-+  (resonator: -g y2 into int1)
 CLK --> clkgen --> P1 P1D P2 P2D (+ complements)      bias --> IB1 IB2, VCMI, VCMO
```

The loop is a Boser-Wooley pair of delaying integrators with a resonator that moves the two noise-transfer
zeros from DC to +-fB/sqrt(3):

    y1[n+1] = y1[n] + a1 (u[n] - v[n]) - g y2[n]        a1 = Cs1/Ci1 = 1/4,  g = Cg/Ci1 = 13 fF / 4 pF
    y2[n+1] = y2[n] + a2 (y1[n] - b v[n])               a2 = Cs2/Ci2 = 1/4,  b a2 = Cd2/Ci2 = 1/8
    v[n] = +-0.8 V by sign(y2[n])

| block | what it is |
|---|---|
| int1 | Cs1 = 1 pF a side shared by the input and the DAC, Ci1 = 4 pF, int1's amplifier on 20 uA of IB1; switches of 111 Ohm at tt (tgate_wide) |
| int2 | Cs2 = 0.25 pF, Cd2 = 0.125 pF, Ci2 = 1 pF, the same amplifier on 10 uA of IB2 |
| resonator | Cg, one 13 fF plate a side, from y2 into int1's virtual grounds |
| comparator | StrongARM latch and NAND SR latch, fired by P1 |
| clkgen | non-overlapping P1/P2 with delayed bottom-plate phases P1D/P2D |
| dacsel | both DAC selects from D and P2D |
| bias | beta multiplier with a DC-acting start-up; IB1, IB2, VCMI (0.5 V at 1.8 V) and VCMO (VDD/2) |
| decimator | sinc3 by 64, CIC, 20-bit two's complement output |

## Pins

| pin | direction | what the IP expects | bench model (benches/sources.spice) |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | ramped from 0 in 1 us |
| INP, INN | input | common mode VDD/2, +-0.8 V differential full scale, 100 kHz band; at least 20 pF to VSS per pin behind at most 500 Ohm (10 ns), so that Cs1's sampling kick settles within P1D | 100 Ohm + 400 Ohm + 20 pF per side |
| VREFP, VREFN | input | VDD/2 +- 0.4 V, tracking VDD; charge only, up to 0.8 pC per line at each P2D, about 5 uA mean per line; at most 100 Ohm at fs and above (the IP holds 10 pF between the lines) | 100 Ohm per line |
| CLK | input | 12.8 MHz, 50 %, 0/VDD CMOS, edges of 0.5 ns or less | the kit's clkbuf_2 on its own supply, 30 fF of route |
| PD | input | CMOS, 1 = powered down, static while converting; CLK must run for two clocks after PD rises | the kit's buf_2 on the clock driver's supply, 15 fF of route |
| LP | input | CMOS, 1 = low-power mode at 6.4 MHz, static while converting | as PD |
| DOUT, DOUTB | output | at most 50 fF each; 1 = positive, valid from P1 rise + 5 ns to the next P1 rise; held in power-down | 50 fF |

The decimator (module sinc3, rtl/sinc3.sv) takes DOUT on the modulator's clock:

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | the modulator's 12.8 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low; release it from a register on clk |
| din | input | 1 | DOUT: 1 is +1, 0 is -1 |
| dout | output | 20 | two's complement, +262144 and -262144 at full scale (64^3) |
| valid | output | 1 | high for one clock with each new word, every 64 clocks |

The k-th word after reset is the sinc3 (three cascaded boxcars of 64, 190 taps) of the bitstream at input
sample 64 k + 63, with the samples before reset taken as 0.

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process corners judged | tt (1.8 V, 27 C); ss at 1.62 V, -40 C and 85 C, with high R and C; ff at 1.98 V, -40 C and 85 C, with low R and C |
| clock | 12.8 MHz, OSR 64, band 100 kHz; in the low-power mode 6.4 MHz, OSR 64, band 50 kHz |
| input | +-0.8 V differential full scale about VDD/2 |

## Power-down and low-power modes

Two CMOS inputs select the mode. Both are referred to VDD and VSS and must be static while the modulator
converts.

| PD | LP | mode | CLK | bias | phases | DOUT |
|---|---|---|---|---|---|---|
| 0 | 0 | normal | 12.8 MHz, band 100 kHz | IB1, IB2 | running | a decision a clock |
| 0 | 1 | low power | 6.4 MHz, band 50 kHz | IB1, IB2 at half | running | a decision a clock |
| 1 | x | power-down | running or stopped | off; VCMI and VCMO at VDD | every switch open | the last decision |

The bias cell takes PD directly. In power-down its core and start-up are both off with no static path between
them, PB is pulled to VDD and NB, IB1 and IB2 to VSS, and the ladder is opened at its foot, so VCMI and VCMO
float up to VDD. LP turns off one half of each output mirror at its gate, so no switch sits in series with a
current output. clkgen takes PD through two flip-flops on CLK: the first, on CLK's fall, gates the P1 family and
the second, on CLK's rise, the P2 family, each ahead of the cross-coupled non-overlap gates. The last phase
before power-down is a full P2 and the first after it a full P1, both with the normal non-overlap. RUN, high
while converting, closes each amplifier's PD switch (VCTRL held at VBC) and pulls its PMOS bias rails VBP and
VBPT to VDD when low. The loop's coefficients do not depend on the clock, so the noise transfer, the capacitors
and the resonator are those of the normal mode.

Two timing rules follow from the retiming. CLK must keep running for two clocks after PD rises, or the phase in
progress stays on until the next edge. After power-up, or after PD falls, the first P1 comes at the CLK rise
that follows the first CLK fall.

### Figures in each mode

The tables below come from the CI run of a8c1895 (the same run as the Results below): the modulator with the
first-integrator amplifier and its switch cells extracted, the other cells as schematics. pd_current is bounded at
tt; pd_current_corners is a stretch row that prints it at every corner. The low-power modulator (mod_dc_lp) runs
at tt in CI; `make lp-corners` runs it at every corner and was not run on this release (signoff/pending).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst margin | from |
|---|---|---|---|---|---|---|---|---|
| pd_current_corners | <= 1 uA (stretch) | 0.6855 | 1.281 | 0.6381 | 0.6766 | 7.347 | -6.347 | extracted amplifier and switches, other cells schematic |
| pd_quiet | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| wake_up | <= 10 us | 6.641 | 7.812 | 7.812 | 6.016 | 5.078 | 2.188 | extracted amplifier and switches, other cells schematic |
| wake_up_lp | <= 20 us | 9.219 | - | - | - | - | 10.78 | extracted amplifier and switches, other cells schematic |
| mod_dc_lp | <= 1.5 % of full scale | 0.1282 | - | - | - | - | 1.372 | extracted amplifier and switches, other cells schematic |
| mod_dc_lp_settled | >= 1 | 1 | - | - | - | - | 0 | extracted amplifier and switches, other cells schematic |
| mod_power_lp | <= 1.1 mW | 1.03 | - | - | - | - | 0.07045 | extracted amplifier and switches, other cells schematic |
| model_lp_sndr | >= 70 dB | - | - | 71.95 | - | - | 1.945 | model (block runs on the extracted amplifier and switches) |
| bias_lp_ib1 | >= 0.45 and <= 0.55 | 0.5004 | 0.5005 | 0.5004 | 0.5003 | 0.5005 | 0.04952 | schematic |
| bias_lp_ib2 | >= 0.45 and <= 0.55 | 0.5003 | 0.5004 | 0.5004 | 0.5003 | 0.5005 | 0.04954 | schematic |
| bias_pd_restart | <= 5 us | 0.4885 | 1.066 | 0.6489 | 0.3929 | 0.4836 | 3.934 | schematic |
| clk_pd_nov_min | >= 1 ns | 1.881 | 2.677 | 2.715 | 1.318 | 1.496 | 0.3183 | schematic |
| clk_pd_nov_max | <= 4 ns | 2.632 | 3.784 | 3.785 | 1.844 | 2.092 | 0.2153 | schematic |
| clk_pd_phase | <= 100 ps | 4.272 | 8.753 | 2.891 | 4.894 | 5.494 | 91.25 | schematic |
| clk_pd_quiet | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| clk_pd_resume | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| clk_run | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| dout_hold_pd | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |

The power-down current at ff_hot is the devices' leakage at 85 C on fast silicon. At ss_cold it is 1.28 uA, more
than at tt; where the extra current flows at that corner was not traced.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst margin | from |
|---|---|---|---|---|---|---|---|---|
| amp_lp_gain | >= 60 dB | 71.04 | 69.98 | 70.3 | 72.2 | 67.23 | 7.228 | extracted amplifier and switches, other cells schematic |
| amp_lp_ugf | >= 30 MHz | 61.47 | 43.85 | 46.29 | 87.19 | 78.66 | 13.85 | extracted amplifier and switches, other cells schematic |
| amp_lp_pm | >= 55 deg | 68.18 | 57.19 | 66.99 | 68.12 | 72.27 | 2.189 | extracted amplifier and switches, other cells schematic |
| amp_lp_cm_pm | >= 45 deg | 70.12 | 74.12 | 77.68 | 62.23 | 61.51 | 16.51 | extracted amplifier and switches, other cells schematic |
| amp_lp_pm_mismatch | >= 50 deg | - | 50.2 to 64.67 (40) | - | - | - | 0.1953 | extracted amplifier and switches, other cells schematic |
| amp2_lp_pm | >= 45 deg | 73.79 | 59.36 | 71.32 | 74.62 | 79.65 | 14.36 | extracted amplifier and switches, other cells schematic |
| amp2_lp_cm_pm | >= 45 deg | 71.4 | 76.58 | 76.95 | 64.23 | 63.29 | 18.29 | extracted amplifier and switches, other cells schematic |
| amp_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp2_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp_lp_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp2_lp_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |

The least saturation margin (vds - vdsat from the model's own operating point, every transistor of the amplifier
and its bias branches but the switches and MB6B, which is in triode by design), in mV, in the same run:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| amp_loop | 109.1 | 94.1 | 119.5 | 96.3 | 122.8 |
| amp2_loop | 82.5 | 74.8 | 89.5 | 74.7 | 90.1 |
| amp_loop_lp | 82.5 | 74.9 | 89.5 | 74.6 | 90.0 |
| amp2_loop_lp | 66.1 | 62.8 | 71.7 | 60.7 | 70.0 |

The least device is a folded sink in every case (M11A, or the CMFB sink M12A in int2's low-power runs at the
fast corners).

## Results

All figures in this section come from one run, `bash .ci/run` on a clean clone of commit a8c1895 with an empty
HOME on the machine's eight cores (3622 s, 60 minutes). It ended with exit 0: the 262 tests passed,
signoff/crossing.toml and signoff/ota.toml SIGNOFF PASS, and signoff/shamod.toml SIGNOFF OPEN, with only amp_iq
and the planted fault startup_in_pd (both on the pending list) failing. In that run the first-integrator
amplifier and its switch cells (tgate, tgate_wide, vcmi_switch) are simulated from their Magic extraction,
capacitance only, with each transistor's fingers joined into one instance. The comparator, clkgen, dacsel and
bias cells are schematics with junction areas and estimated wire loads. The model's figures come from its own
block runs on those same netlists at each corner and sample.

### The specification's rows

The margin is the distance from the limit at the worst corner or sample. "extracted" marks a bench that holds
the drawn cells' extraction (the other cells as schematics).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst margin | from |
|---|---|---|---|---|---|---|---|---|
| amp_gain | >= 60 dB | 71.31 | 71.22 | 70.54 | 72.58 | 66.69 | 6.691 | extracted amplifier and switches, other cells schematic |
| amp_ugf | >= 60 MHz | 117.4 | 87.38 | 89.2 | 167 | 140.4 | 27.38 | extracted amplifier and switches, other cells schematic |
| amp_pm | >= 55 deg | 75.16 | 68.57 | 76.1 | 70.76 | 75.73 | 13.57 | extracted amplifier and switches, other cells schematic |
| amp_cm_pm | >= 45 deg | 70.95 | 73.19 | 78.54 | 62.95 | 61.73 | 16.73 | extracted amplifier and switches, other cells schematic |
| amp_pm_mismatch | >= 50 deg | - | 62.64 to 74.33 (40) | - | - | - | 12.64 | extracted amplifier and switches, other cells schematic |
| amp2_pm | >= 45 deg | 80.67 | 70.31 | 79.53 | 80.93 | 84.54 | 25.31 | extracted amplifier and switches, other cells schematic |
| amp2_cm_pm | >= 45 deg | 71.17 | 76.62 | 76.61 | 64.38 | 63.26 | 18.26 | extracted amplifier and switches, other cells schematic |
| startup | <= 5 us | 1.11 | 2.068 | 1.633 | 1.01 | 1.01 | 2.932 | schematic |
| mod_dc_typical | <= 1.5 % of full scale | 0.0641 | - | - | - | - | 1.436 | extracted amplifier and switches, other cells schematic |
| mod_dc | <= 1.5 % of full scale | 0.0641 | 0.061 | 0.0732 | 0.058 | 0.0824 | 1.418 | extracted amplifier and switches, other cells schematic |
| mod_power | <= 3.4 mW | 1.874 | - | - | - | - | 1.526 | extracted amplifier and switches, other cells schematic |
| model_sndr | >= 70 dB | - | - | 71.41 | - | - | 1.411 | model (block runs on the extracted amplifier and switches) |
| model_vs_transistors | <= 2 % rms of full swing | 0.2196 | 0.1255 | 0.3051 | 0.5808 | 0.1637 | 1.419 | extracted amplifier and switches, other cells schematic |
| model_sndr_typical | >= 76 dB (stretch) | 72.13 | - | - | - | - | -3.868 | model (block runs on the extracted amplifier and switches) |
| model_yield | >= 0.95 (stretch) | - | - | 0.725 (mean of 40 samples) | - | - | -0.225 | model (block runs on the extracted amplifier and switches) |
| decimator_selfcheck | <= 0 words | 0 | - | - | - | - | 0 | logic (Icarus) |
| decimator_compared | >= 1000 words | 1536 | - | - | - | - | 536 | logic (Icarus) |
| decimator_reset | <= 0 outputs | 0 | - | - | - | - | 0 | logic (Icarus) |
| flow_slack | >= 0 ns | 0.2817 | - | - | - | - | 0.2817 | logic (OpenROAD flow) |
| flow_violations | <= 0 violations | 0 | - | - | - | - | 0 | logic (OpenROAD flow) |

mod_dc, mod_dc_typical and mod_dc_lp (among the project's own rows) are simulated on nominal devices. The
integrators have no offset cancellation, so a part's offsets, the first amplifier's input offset among them, add
to these errors. Neither bench has been run over mismatch samples, and this datasheet gives no input offset.

model_sndr_typical, a stretch row, asks for 76 dB at tt. The ideal loop's quantization noise alone allows
73.5 dB at -6 dBFS (R1), so no circuit of this loop can reach it. It is printed and gates nothing.

### The project's own rows

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst margin | from |
|---|---|---|---|---|---|---|---|---|
| mod_dc_settled | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| mod_sine_err | <= 0.5 % of full scale rms | 0.0339 | - | - | - | - | 0.4661 | extracted amplifier and switches, other cells schematic |
| mod_sine_settled | >= 1 | 1 | - | - | - | - | 0 | extracted amplifier and switches, other cells schematic |
| int1_step_d1 | >= 0.95 and <= 1.05 | 0.9945 | 0.9938 | 0.994 | 0.9952 | 0.9948 | 0.04378 | extracted amplifier and switches, other cells schematic |
| int1_step_d0 | >= 0.95 and <= 1.05 | 0.9943 | 0.9935 | 0.9939 | 0.9949 | 0.9947 | 0.0435 | extracted amplifier and switches, other cells schematic |
| int2_step_d1 | >= 0.95 and <= 1.05 | 1.001 | 1.001 | 1.001 | 1.003 | 1.001 | 0.04725 | extracted amplifier and switches, other cells schematic |
| int2_step_d0 | >= 0.95 and <= 1.05 | 1 | 0.9998 | 1 | 1.001 | 0.9998 | 0.04881 | extracted amplifier and switches, other cells schematic |
| res_step | >= 0.8 and <= 1.25 | 0.9993 | 1.051 | 1.055 | 0.9636 | 0.9481 | 0.1481 | extracted amplifier and switches, other cells schematic |
| sw_ron | <= 500 Ohm | 110.8 | 473.2 | 249.8 | 54.53 | 70.5 | 26.83 | extracted amplifier and switches, other cells schematic |
| bias_branch | <= 1 % | 0.09468 | 0.002921 | 0.0322 | 0.2099 | 0.4037 | 0.5963 | schematic |
| bias_lp_ib1 | >= 0.45 and <= 0.55 | 0.5004 | 0.5005 | 0.5004 | 0.5003 | 0.5005 | 0.04952 | schematic |
| bias_lp_ib2 | >= 0.45 and <= 0.55 | 0.5003 | 0.5004 | 0.5004 | 0.5003 | 0.5005 | 0.04954 | schematic |
| bias_pd_restart | <= 5 us | 0.4885 | 1.066 | 0.6489 | 0.3929 | 0.4836 | 3.934 | schematic |
| comp_polarity | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| comp_delay | <= 5 ns | 0.798 | 1.794 | 1.265 | 0.5469 | 0.5425 | 3.206 | schematic |
| clk_nov_min | >= 1 ns | 1.879 | 2.675 | 2.713 | 1.314 | 1.489 | 0.3136 | schematic |
| clk_nov_max | <= 4 ns | 2.622 | 3.775 | 3.777 | 1.831 | 2.078 | 0.2226 | schematic |
| td_top_bottom | >= 0.2 ns | 0.5738 | 0.8276 | 0.8387 | 0.38 | 0.4542 | 0.18 | schematic |
| clk_logic | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| clk_pd_nov_min | >= 1 ns | 1.881 | 2.677 | 2.715 | 1.318 | 1.496 | 0.3183 | schematic |
| clk_pd_nov_max | <= 4 ns | 2.632 | 3.784 | 3.785 | 1.844 | 2.092 | 0.2153 | schematic |
| clk_pd_phase | <= 100 ps | 4.272 | 8.753 | 2.891 | 4.894 | 5.494 | 91.25 | schematic |
| clk_pd_quiet | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| clk_pd_resume | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| clk_run | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| dout_hold_pd | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | schematic |
| amp_op_ok | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp_cm_negative | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| cm_recovery | <= 32 clocks | 16 | 16 | 16 | 16 | 15 | 16 | extracted amplifier and switches, other cells schematic |
| amp_gain_budget | >= 66 dB | 71.31 | 71.22 | 70.54 | 72.58 | 66.69 | 0.6912 | extracted amplifier and switches, other cells schematic |
| amp_ugf_tt | >= 100 MHz | 117.4 | - | - | - | - | 17.36 | extracted amplifier and switches, other cells schematic |
| amp_ugf_budget | >= 75 MHz | 117.4 | 87.38 | 89.2 | 167 | 140.4 | 12.38 | extracted amplifier and switches, other cells schematic |
| amp_pm_budget | >= 60 deg | 75.16 | 68.57 | 76.1 | 70.76 | 75.73 | 8.568 | extracted amplifier and switches, other cells schematic |
| amp_cm_pm_budget | >= 50 deg | 70.95 | 73.19 | 78.54 | 62.95 | 61.73 | 11.73 | extracted amplifier and switches, other cells schematic |
| amp_iq | >= 45.3 uA and <= 120.9 uA | 71.89 | 38.1 | 62.7 | 81.19 | 109.6 | -7.197 | extracted amplifier and switches, other cells schematic |
| amp_cm_out | <= 20 mV | 1.873 | 1.722 | 2.906 | 0.002 | 5.324 | 14.68 | extracted amplifier and switches, other cells schematic |
| mod_cm_out | <= 20 mV | 1.41 | 2.63 | 0.62 | 9.82 | 10.49 | 9.51 | extracted amplifier and switches, other cells schematic |
| mod_cm_in | <= 20 mV | 3.32 | 4.8 | 3.69 | 2.96 | 6.61 | 13.39 | extracted amplifier and switches, other cells schematic |
| amp_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp2_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp_lp_gain | >= 60 dB | 71.04 | 69.98 | 70.3 | 72.2 | 67.23 | 7.228 | extracted amplifier and switches, other cells schematic |
| amp_lp_ugf | >= 30 MHz | 61.47 | 43.85 | 46.29 | 87.19 | 78.66 | 13.85 | extracted amplifier and switches, other cells schematic |
| amp_lp_pm | >= 55 deg | 68.18 | 57.19 | 66.99 | 68.12 | 72.27 | 2.189 | extracted amplifier and switches, other cells schematic |
| amp_lp_cm_pm | >= 45 deg | 70.12 | 74.12 | 77.68 | 62.23 | 61.51 | 16.51 | extracted amplifier and switches, other cells schematic |
| amp_lp_pm_mismatch | >= 50 deg | - | 50.2 to 64.67 (40) | - | - | - | 0.1953 | extracted amplifier and switches, other cells schematic |
| amp_lp_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp2_lp_pm | >= 45 deg | 73.79 | 59.36 | 71.32 | 74.62 | 79.65 | 14.36 | extracted amplifier and switches, other cells schematic |
| amp2_lp_cm_pm | >= 45 deg | 71.4 | 76.58 | 76.95 | 64.23 | 63.29 | 18.29 | extracted amplifier and switches, other cells schematic |
| amp2_lp_sat | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp2_cm_negative | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| amp2_op_ok | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| settle_err | <= 0.1 % | 0.0008043 | 0.002817 | 0.002967 | 0.0001508 | 0.0002011 | 0.09703 | extracted amplifier and switches, other cells schematic |
| overload_recovery | >= -3 clocks and <= 2 clocks | 0 | 1 | 1 | 0 | 0 | 1 | extracted amplifier and switches, other cells schematic |
| overload_cm | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| model_sndr_corners | >= 70 dB | 72.13 | 72.23 | 71.41 | 72.51 | 70.59 | 0.588 | model (block runs on the extracted amplifier and switches) |
| decim_full_pos | >= 1 words | 107 | - | - | - | - | 106 | logic (Icarus) |
| decim_full_neg | >= 1 words | 109 | - | - | - | - | 108 | logic (Icarus) |
| pd_current | <= 1 uA | 0.6855 | - | - | - | - | 0.3145 | extracted amplifier and switches, other cells schematic |
| pd_current_corners | <= 1 uA (stretch) | 0.6855 | 1.281 | 0.6381 | 0.6766 | 7.347 | -6.347 | extracted amplifier and switches, other cells schematic |
| pd_quiet | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted amplifier and switches, other cells schematic |
| wake_up | <= 10 us | 6.641 | 7.812 | 7.812 | 6.016 | 5.078 | 2.188 | extracted amplifier and switches, other cells schematic |
| wake_up_lp | <= 20 us | 9.219 | - | - | - | - | 10.78 | extracted amplifier and switches, other cells schematic |
| mod_dc_lp | <= 1.5 % of full scale | 0.1282 | - | - | - | - | 1.372 | extracted amplifier and switches, other cells schematic |
| mod_dc_lp_settled | >= 1 | 1 | - | - | - | - | 0 | extracted amplifier and switches, other cells schematic |
| model_lp_sndr | >= 70 dB | - | - | 71.95 | - | - | 1.945 | model (block runs on the extracted amplifier and switches) |
| mod_power_lp | <= 1.1 mW | 1.03 | - | - | - | - | 0.07045 | extracted amplifier and switches, other cells schematic |

### The modulator on transistors (benches mod_dc, mod_sine, overload)

The figures of this subsection come from the third release's CI run of f095648, before the amplifier's revision and the modes; the tables of rows above hold this release's.
The sinc2 figures are on nominal devices and leave out a part's offsets, as noted under the specification's rows.

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sinc2 error, worse of +-0.4 V, % of full scale | mod_dc <= 1.5; mod_dc_typical | 0.061 | 0.082 | 0.073 | 0.058 | 0.082 |
| sinc2 average at +0.4 V / -0.4 V, V | - | 0.3995 / -0.3995 | 0.3993 / -0.3994 | 0.3994 / -0.3994 | 0.3995 / -0.3996 | 0.3993 / -0.3994 |
| power while converting, mW | mod_power <= 3.4 (tt) | 1.87 | 1.21 | 1.55 | 2.24 | 2.70 |
| model's int1 against the transistors, % rms of 2.0 V, worse window | model_vs_transistors <= 2 | 0.187 | 0.082 | 0.195 | 0.193 | 0.199 |
| settle check at both windows (R10) | mod_dc_settled = 1 | 1 | 1 | 1 | 1 | 1 |
| output / virtual-ground common modes from VCMO / VCMI, mV (R8) | mod_cm_out, mod_cm_in <= 20 | 1.9 / 3.4 | 3.1 / 4.2 | 1.0 / 3.2 | 8.9 / 3.2 | 9.9 / 6.8 |
| overload recovery, transistors / ideal loop, clocks (R11) | overload_recovery: excess -3 to 2 | 14 / 14 | 14 / 14 | 14 / 13 | 15 / 14 | 14 / 14 |
| common modes back after overload | overload_cm = 1 | 1 | 1 | 1 | 1 | 1 |
| -6 dBFS 25 kHz sine, sinc3 error, % rms of full scale | mod_sine_err <= 0.5 (tt) | 0.031 | - | - | - | - |

### The amplifiers (benches amp_loop, amp2_loop, cm_step), schematic / extracted

The figures of this subsection come from the third release's CI run of f095648, before the amplifier's revision and the modes; the tables of rows above hold this release's.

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

Over 40 mismatch samples at ss_cold the extracted amplifier's phase margin ran from 58.3 to 71.1 deg
(row amp_pm_mismatch, 50 deg). The same amplifier on signoff's own extraction, with the fingers apart, is held to
the same bounds in signoff/ota.toml; at the crossing of slow devices with low R and C at 1.62 V and -40 C
(signoff/crossing.toml) it keeps 56.8 deg of differential and 49.2 deg of common-mode margin (CI run of
9f98799; Crossings has the other crossings).

![int1's amplifier: loop gain and phase in P2](amp_loop.png)

![phase margin over 40 mismatch samples](pm_mismatch.png)

### The block runs

The figures of this subsection come from the third release's CI run of f095648, before the amplifier's revision and the modes; the tables of rows above hold this release's.

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| int1 settling error at the end of P2, % (R5) | settle_err <= 0.1 | 0.00075 | 0.0029 | 0.0035 | 0.00015 | 0.0004 |
| int1 one-clock step / expected, D = 1, D = 0 (R4) | int1_step_* 0.95 to 1.05 | 0.995, 0.994 | 0.994, 0.993 | 0.994, 0.994 | 0.995, 0.995 | 0.994, 0.994 |
| int2 one-clock step / expected, D = 1, D = 0 (R4) | int2_step_* 0.95 to 1.05 | 1.003, 1.001 | 1.000, 1.000 | 1.001, 1.000 | 1.003, 1.001 | 1.002, 1.001 |
| resonator y2-to-y1 step / -g (C1) | res_step 0.8 to 1.25 | 1.005 | 1.048 | 1.055 | 0.958 | 0.953 |
| comparator: +-1 mV right (R4); delay, ns | comp_polarity = 1; comp_delay <= 5 | 1; 0.80 | 1; 1.79 | 1; 1.26 | 1; 0.55 | 1; 0.54 |
| clock non-overlap, least / largest, ns | clk_nov_min >= 1, clk_nov_max <= 4 | 1.85 / 2.59 | 2.63 / 3.73 | 2.67 / 3.73 | 1.30 / 1.81 | 1.47 / 2.06 |
| top plates open before bottom plates, ns | td_top_bottom >= 0.2 | 0.57 | 0.83 | 0.84 | 0.38 | 0.45 |
| int1 switch on-resistance at VDD/2, Ohm (R5) | sw_ron <= 500 | 111 | 473 | 250 | 55 | 71 |
| bias start-up, worst of three starts, us (R9) | startup <= 5 | 1.09 | 2.00 | 2.00 | 1.01 | 1.01 |
| start-up branch after start, % of core (R9) | bias_branch <= 1 | 0.094 | 0.003 | 0.030 | 0.210 | 0.365 |

## The model of errors and noise

The model (model/loop.py) runs the loop's equations clock by clock with each integrator's errors, and
model/params.py derives its parameters from block runs on transistors, made by the bench itself at the corner
and mismatch sample being judged (bench model, benches/model_main.py):

| mechanism | in the model | from |
|---|---|---|
| coefficients a1, a1 of the DAC, g, a2, b a2, with their signs | per-clock steps fitted by least squares | int_seq: int1, the resonator and int2 as in the modulator, with the bitstream forced to the ideal loop's on a slow sine, 24 clocks fitted after 36 |
| memory of the previous bit | int1's step carries 0.2 to 0.5 mV times the previous bit, because the input line's 20 pF still holds part of Cs1's kick when P1D opens | int_seq, the same fit |
| offset | a step at zero input | int_seq, the same fit |
| finite gain | each integrator keeps 1 - (Cs/Ci)/A of its state | DC gain A of amp_loop and amp2_loop |
| incomplete settling and slew | the step reached by the end of P2: exponential with the closed loop's envelope time constant, after slewing where the step asks for more than the slew rate | loop crossover and margin of the AC runs; slope of int_seq's largest step from P2's rise; P2's width |
| kT/C | 4kT/C of every sampling capacitor (both phases, both sides), at the corner's temperature and MIM capacitance | one MIM unit charged from a known current in int_seq |
| amplifier noise | the sampled noise at each virtual ground (.noise from 1 kHz to 10 GHz, each phase frozen) times the capacitors that leave it with their charge; int1's held output noise into Cs2 | amp_noise |
| comparator | offset and hysteresis of the decision threshold | a second comparator in int_seq on a staircase up and down |

ngspice has no periodic noise analysis, so every noise figure here is an estimate from .noise with the
switches frozen in one phase. The kT/C term counts both phases' switch noise and the .noise figure at the
virtual ground also holds part of P2's, so the estimate is pessimistic by at most about 0.5 dB. Seeded
random sequences carry both into the loop, which then runs 65536 clocks of a -6 dBFS tone at 24.8 kHz. The
SNDR is taken in 0 to 100 kHz with a Blackman-Harris window, leaving out four bins at DC and counting four bins
either side of the tone as signal.

The model's integrators were compared with the transistors on mod_dc's own windows at every corner: row
model_vs_transistors, with parameters from block runs inside mod_dc's run (benches/mod_model.py).

### The model at each corner (bench model)

The figures of this subsection come from the third release's CI run of f095648, before the amplifier's revision and the modes; the tables of rows above hold this release's.

The model's SNDR and the parameters it took from its block runs, and the agreement of its integrators with the
transistors on mod_dc's windows:

| figure | row, limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 100 kHz, dB | model_sndr >= 70 (ss_hot); model_sndr_corners >= 70; stretch 76 (tt) | 72.5 | 72.1 | 72.1 | 72.3 | 71.7 |
| a1 (input) / a1 (DAC) | - | 0.2497 / 0.2498 | 0.2493 / 0.2497 | 0.2494 / 0.2497 | 0.2493 / 0.2494 | 0.2497 / 0.2497 |
| a2 / b a2 | - | 0.2498 / 0.1250 | 0.2495 / 0.1247 | 0.2503 / 0.1251 | 0.2500 / 0.1250 | 0.2493 / 0.1249 |
| g (positive: -g y2 into int1) | - | 0.00305 | 0.00339 | 0.00334 | 0.00310 | 0.00379 |
| int1's step per previous bit (memory), mV | - | 0.35 | 0.46 | 0.44 | 0.30 | 0.20 |
| fit residual int1 / int2, uV a clock | - | 118 / 26 | 17 / 114 | 69 / 30 | 326 / 70 | 154 / 37 |
| amplifier gain int1 / int2, dB | - | 71.4 / 70.8 | 71.2 / 69.3 | 70.5 / 70.0 | 72.7 / 72.0 | 66.6 / 67.1 |
| settling time constant int1 / int2, ns | - | 1.20 / 2.32 | 2.25 / 3.80 | 1.51 / 2.37 | 0.93 / 1.71 | 0.94 / 2.49 |
| slope in the largest step int1 / int2, V/us | - | 714 / 96 | 678 / 84 | 595 / 74 | 879 / 129 | 690 / 100 |
| comparator offset / hysteresis, mV | - | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| MIM unit, fF | - | 124.8 | 142.6 | 142.6 | 108.4 | 108.4 |
| int1 virtual ground, sampled, uV (.noise estimate) | - | 233 | 178 | 244 | 210 | 278 |
| int1 input-referred, in band, uV (.noise estimate) | - | 19.8 | 17.0 | 20.8 | 17.9 | 22.3 |
| int2 virtual ground, sampled, uV (.noise estimate) | - | 217 | 173 | 229 | 193 | 255 |
| int1 held output into Cs2, sampled, uV (.noise estimate) | - | 313 | 234 | 324 | 285 | 383 |
| noise kept per clock on y1 / y2, uV | - | 67 / 138 | 52 / 109 | 70 / 143 | 61 / 126 | 80 / 164 |

The yield at ss_hot (1.62 V, 85 C), over the 40 fixed-seed mismatch samples of row model_yield: 40 of 40 samples
at or above 70 dB, a yield of 100 % (stretch row, 95 %). Their SNDR ran from 70.74 to 72.96 dB (mean 71.89);
across the samples g ran from 0.00291 to 0.00402, a1 from 0.2492 to 0.2495, and the comparator's offset from
-7.0 to 10.4 mV.

### Noise budget

Input-referred, differential, in 100 kHz, at -6 dBFS (signal 283 mV rms). The amplifier's terms are estimates
from .noise with each phase frozen (`make noise` on commit 0057d8d, whose figures the model bench read again in
the CI run of f095648; Integrator noise has the bench and its transient cross-check). kT/C is 4kT/(Cs1 OSR) with
that run's MIM unit. int2's line is the model's int2 noise alone run through the ideal loop at 10 and 20 times
its level over four tones and scaled back, a run of model/loop.py made for this table and not kept. The model
adds these terms as seeded random sequences and reads the SNDR from its own bitstream; the sum below is the
budget's arithmetic, not the model's figure.

| source | tt, uV | ss_hot, uV | from |
|---|---|---|---|
| quantization, ideal loop with the resonator | 60 | 60 | R1, 73.5 dB |
| kT/C of int1, 4kT/(Cs1 OSR) | 16.1 | 16.5 | the corner's MIM unit and temperature |
| int1's amplifier, sampled at the end of P2 and folded | 29.5 | 30.9 | x1_sampled / sqrt(OSR), .noise estimate |
| int1's amplifier, in band (mostly flicker) | 19.8 | 20.8 | x1_inband, .noise estimate |
| int2: its kT/C, its amplifier and int1's held output into Cs2 | 7.7 | 8.0 | the model's int2 noise (138 and 143 uV a clock), run alone through the ideal loop |
| total | 72.0 | 73.0 | |
| SNDR by this budget, dB | 71.9 | 71.8 | |

The folded amplifier noise is 2.5 times the first budget's estimate (12 uV), because the current sinks under
the folding nodes make half of it. Design failures has the note; the sinks are where noise would be cut if more
margin were wanted.

## Records outside CI

These runs are too long for CI. They are make targets, made on the model with parameters from block runs
outside signoff (benches/model_records.py, build/records/): `make model-versus` on commit 3bbe5c3, `make
model-level` and `make model-spectrum` on commit 9c517ca, whose model and benches are this release's.

SNDR against input level, tone at 24.8 kHz, 65536 clocks, extracted cells (`make model-level`). The level in
dBFS is 20 log10 of the peak over 0.8 V, so -6 dBFS here is 0.401 V.

| input, dBFS | SNDR tt, dB | SNDR ss_hot, dB |
|---|---|---|
| -80 | -2.9 | -1.9 |
| -70 | 6.7 | 7.2 |
| -60 | 17.8 | 16.8 |
| -50 | 28.2 | 27.5 |
| -40 | 37.3 | 37.6 |
| -30 | 48.7 | 49.3 |
| -20 | 60.0 | 59.8 |
| -14 | 65.9 | 65.6 |
| -10 | 69.6 | 68.9 |
| -8 | 71.0 | 70.8 |
| -6 | 72.7 | 71.6 |
| -4 | 73.2 | 72.7 |
| -3 | 71.7 | 72.4 |
| -2 | 70.8 | 72.2 |
| -1 | 66.6 | 67.7 |
| 0 | 46.0 | 47.1 |

![SNDR against input level](sndr_level.png)

The model's output spectrum at -6 dBFS, tt and ss_hot (`make model-spectrum`):

![model output spectrum](model_spectrum.png)

The model with its noise off against the transistors (`make model-versus`). `make spectrum` ran the whole
modulator on transistors (schematic cells, no device noise, reltol 1e-4) for 2048 clocks after 128 of warm-up,
-6 dBFS, four periods of 25 kHz, on commit 64f662a; the model, with parameters from block runs on the
same schematic cells, ran the same sampled input through the same warm-up. The transistors' reading of the ideal
loop on that input (benches/spectrum_post.py) was 77.2 dB at tt and 74.1 dB at ss_hot.

| corner | SNDR transistors, dB | SNDR model, dB (over 40 starting states) | H2 transistors / model, dBc | H3 transistors / model, dBc |
|---|---|---|---|---|
| tt | 68.4 | 74.2 (69.2 to 79.3, median 73.8; 0 of 40 at or below the transistors) | -79.6 / -76.1 | -79.3 / -78.4 |
| ss_hot | 73.1 | 72.9 (69.7 to 78.7, median 74.4; 13 of 40 at or below the transistors) | -75.8 / -76.1 | -76.8 / -74.3 |

At ss_hot the two agree: SNDR within 0.2 dB and each harmonic within 3 dB. At tt they do not: the model reads
5.8 dB above the transistors and its second harmonic 3.5 dB above theirs, both outside the 1 dB and 3 dB we
hold this comparison to. A record of 2048 clocks holds 16 bins in the band, and the model's own reading moves
by about 10 dB with its starting state alone, so one such record cannot settle a 1 dB comparison. The
transistors' 68.4 dB at tt lies below every one of the model's 40 readings, though, and the excess sits in the
two bins at the band edge. We cannot rule out a mechanism at tt that the model lacks, and a longer transistor
record (over three hours at this tolerance) is what would show it. The harmonics of both lie at the
quantization floor of this record length, where the ideal loop reads -76.8 and -82.3 dBc (tt).

## The decimator

rtl/sinc3.sv is a CIC of three integrators at the modulator's clock and three combs at the output rate, in
20-bit modulo arithmetic: every word the filter can produce fits 20 bits, so the integrators may wrap. Its bench
(decim) runs an Icarus testbench (benches/decim_tb.sv) on three bitstreams that the model wrote into
tests/cases/ (the ideal loop on a -6 dBFS tone, runs of 256 to 400 ones and zeros, and a seeded random stream)
and compares every word with the model's sinc3 in unbounded integers (model/decimator.py). Every output bit is
checked for x or z at both clock edges from reset on.

| figure | value | row |
|---|---|---|
| words that differ from the model's | 0 | decimator_selfcheck = 0 |
| words compared | 1536 | decimator_compared >= 1000 |
| output bits unknown after reset | 0 | decimator_reset = 0 |
| +262144 / -262144 words compared | 107 / 109 | decim_full_pos, decim_full_neg >= 1 (S3) |

The flow (bench flow, benches/flow.py, `make flow`) takes the RTL through the stock OpenROAD flow for sky130hd
once, with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty and a 5 % derate in the SDC
(flow/). The kit has no 1.98 V fast library, so the fast corner uses the nearest, 1.95 V. The slow corner is
taken cold because the kit's flip-flops and small inverters are slower there than at 100 C.

| figure | slow | fast |
|---|---|---|
| worst setup slack with the 5 % derate (without), ns | 41.25 (42.32) | 56.92 (57.21) |
| worst hold slack with the 5 % derate (without), ns | 0.935 (0.979) | 0.282 (0.296) |

flow.slack_ns = 0.282 (row flow_slack, at least 0); flow.violations = 0: 0 detailed-routing DRC violations and 0
unrouted nets (row flow_violations, 0). 1427 cells (fill excluded, taps included), 23683 um2 of core; the flow
took 3.3 minutes on 6 cores in that run.

![the decimator's routed layout](sinc3_layout.png)

## Layout

The first-integrator amplifier (layout/ota.tcl) is drawn by one Magic Tcl script with a common-centroid input
pair, interdigitated folded and output devices, MIM arrays with dummies and guard rings; the switch cells by
layout/tgate.tcl. The fourth release redrew the amplifier with its triode-stacked cascode bias (MB6A over MB6B in
the old diode's column), the PD switch MPD and the pull-ups MPU1 and MPU2 in the CMFB switch row on one RUN
track, and longer nulling resistors. signoff/ota.toml holds them DRC-clean and LVS-matched in every CI run.

![the first-integrator amplifier's layout](ota_layout.png)

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy; the row named must fail.

| fault | slip | caught by |
|---|---|---|
| no_startup | the bias cell's start-up branch removed | startup (bias_start) |
| no_pd_switch | the amplifier's PD switch left out, in schematic and layout | pd_current: 8.2 uA at tt |
| startup_in_pd | the bias cell's start-up left enabled in power-down, so it pulls PB down against the PD pull-up | a listed miss: the modulator's transient stops 2 ns after PD rises, so pd_current gets no figure (the cell alone draws 268 to 928 uA in PD, bias_start) |
| resonator_like_cs2 | the resonator's capacitors wired like Cs2, so that it adds +g y2 | model_sndr (the model measures g with its sign): 65.7 dB at ss_hot |
| no_cmfb_inversion | the CMFB's added inversion dropped in the schematic | LVS of the drawn amplifier (signoff/ota.toml) |
| cnm_uncrossed | the negative Miller pair drawn uncrossed | LVS of the drawn amplifier (signoff/ota.toml) |
| sinc3_short_comb | one comb register a bit short | decimator_selfcheck |

## Changes from the published amplifier

The integrators' amplifier follows "Rail-to-Rail Op-Amp Design Incorporating Negative Miller and Miller
Compensation" (Zaidi, Grout and A'ain, 2018): a differential input stage into a folded summing circuit, the
negative Miller pair across the first stage, Miller capacitors around a class-AB output stage with its
floating class-AB control and floating current source. We carried it from the paper's 3.3 V, 0.35 um process
to SKY130's 1.8 V devices and to the job of a switched-capacitor integrator, which changed the following.

| change | reason |
|---|---|
| The constant-gm complementary input is replaced by one lvt PMOS pair (64/0.35 um, near weak inversion) | A switched-capacitor integrator fixes its own input common mode, so rail-to-rail input range buys nothing. The pair's common mode is set at VCMI, about 0.5 V, so that the pair and its tail stay saturated at 1.62 V, ss, -40 C. |
| A switched-capacitor common-mode feedback holds the outputs at VDD/2 (VCMO) | The paper's amplifier is single-ended in use; a fully differential integrator needs its output common mode defined. The sense and refresh capacitors load the outputs with no resistive path, and the control reaches stage 1 through one added mirror, so that the loop is negative (R3). |
| 1.8 V devices, lvt where the headroom at 1.62 V needs them, and one device flavour and length in every translinear loop | The class-AB stacks must fit 1.62 V at ss, -40 C. Mixed flavours in one loop move the output quiescent current by 0.2 to 2.4 times over the corners (R6). |
| The negative Miller capacitors are 50 fF each, about one input gate | C_NM must stay well under A2 Ci in every instance, or a clipped second stage turns the first stage's loop positive and latches it for a clock (R11). |
| A 1.8 kOhm nulling resistor (res_high_po, 1.5 kOhm before the fourth release) in series with each output's Miller pair, CM1 + CM2 = 1 pF a side | The Miller zero gm2/CM sat only 3 to 5 times above crossover at the cold corners. The resistor moves it into the left half-plane. 1 pF a side keeps the sampled thermal noise low (R2). |
| Tail 140 uA and output stages about 72 uA a side at tt, on the bias cell's 20 uA | UGF at least 100 MHz at tt and 75 MHz at every corner (R7) with the integrator's load, and 140 V/us of differential slew for int1's settling (R5). |
| A PD switch holds VCTRL at VBC, and pull-ups put VBP and VBPT at VDD, while RUN is low (fourth release) | The modulator must draw at most 1 uA in power-down. With IB at VSS the CMFB control kept MCT on at about IB, and the lvt NMOS feeds' leakage was copied by the 224 um PMOS mirrors: 1.24 uA at tt with the switch alone. VBC is left to the switch, so that the CMFB restarts from its balance point. |
| The cascode bias VCN is a triode-stacked pair (MB6A 0.84/0.35 over MB6B 2/1) in place of one diode (fourth release) | The low-power mode halves the currents, so the amplifier runs over 8:1 from int1 at ff_hot to int2 in LP at ss_cold. One diode left the folded sinks 7 mV inside saturation on int2 at ss_cold and would have put them into triode in LP; the stack keeps them 60 to 125 mV above VDSAT over the range. |
