# Crossings

The five corners of the specification hold process, supply and temperature together. We also ran each
block's shortest bench once at the crossings that the ranges allow, with `make crossings`
(`signoff run crossings/crossings.toml`, a configuration kept outside signoff/ so that CI does not run it).
The rows are those of signoff/shamod.toml on the same figures, with the same bounds.

| crossing | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 V | -40 C | high |
| ff_lv_hot | ff | 1.62 V | 85 C | low |
| ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| ff_highrc_hot | ff | 1.98 V | 85 C | high |
| sf_cold | sf | 1.62 V | -40 C | nominal |
| fs_cold | fs | 1.62 V | -40 C | nominal |

## Results

Schematic, amplifier rows on amp_loop and amp2_loop with the bias cell: `make crossings` on commit 77c127c
(SIGNOFF PASS, 21 of 21 rows at every crossing). The design changed after that run: vcmi_switch at the top
plates, nulling resistors of 1.5 kOhm, and the wire estimates in the amplifier benches. The crossing that
needed mending is rerun on every CI run with the current design, on the extracted amplifier
(signoff/crossing.toml); the rest wait for the next `make crossings`.

| row | bound | ss_hv_cold | ff_lv_hot | ss_lowrc_cold | ff_highrc_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| amp_gain, dB | >= 60 | 72.7 | 65.2 | 71.6 | 66.9 | 70.8 | 71.1 |
| amp_ugf, MHz | >= 60 | 113 | 114 | 124 | 99.8 | 95.7 | 106 |
| amp_pm, deg | >= 55 | 75.6 | 71.7 | 58.8 | 84.3 | 60.6 | 70.8 |
| amp_cm_pm, deg | >= 45 | 79.1 | 57.6 | 49.9 | 80.4 | 64.3 | 67.5 |
| amp_op_ok, amp_cm_negative | = 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| amp2_pm, deg | >= 45 | 76.7 | 77.6 | 58.9 | 87.7 | 62.2 | 74.8 |
| amp2_cm_pm, deg | >= 45 | 78.4 | 59.7 | 55.1 | 77.6 | 66.4 | 69.3 |
| amp2_op_ok | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sw_ron, Ohm | <= 500 | 100 | 131 | 478 | 74.9 | 185 | 252 |
| comp_polarity | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comp_delay, ns | <= 5 | 0.68 | 0.85 | 1.69 | 0.53 | 1.41 | 1.58 |
| clk_nov_min, ns | >= 1 | 1.86 | 1.76 | 2.11 | 1.88 | 2.03 | 2.18 |
| clk_nov_max, ns | <= 4 | 2.52 | 2.64 | 3.25 | 2.49 | 3.14 | 3.12 |
| td_top_bottom, ns | >= 0.2 | 0.45 | 0.66 | 0.82 | 0.44 | 0.80 | 0.70 |
| clk_logic | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| startup, us | <= 5 | 1.01 | 1.15 | 1.98 | 1.01 | 2.00 | 1.25 |
| bias_branch, % | <= 1 | 0.20 | 0.05 | 0.002 | 0.51 | 0.002 | 0.004 |
| int1_step_d1 | 0.95 to 1.05 | 0.999 | 0.999 | 1.000 | 0.998 | 0.999 | 0.999 |
| int2_step_d0 | 0.95 to 1.05 | 0.997 | 0.998 | 0.997 | 0.999 | 0.996 | 0.998 |
| res_step | 0.8 to 1.25 | 1.05 | 0.95 | 0.95 | 1.05 | 0.99 | 1.00 |

The smallest operating margins were amp_loop's bias margin at sf_cold, 35.6 mV, and amp2_loop's fold margin
at fs_cold, 7.6 mV. Both are positive, so op_ok holds.

## What the crossings changed

Before the compensation was mended, slow devices with low R and C at 1.62 V and -40 C gave 54.5 deg of
differential phase margin and 43.6 deg of common-mode margin, under amp_pm and amp_cm_pm. The nulling
resistors went from 0.97 to 1.2 kOhm (1.5 kOhm since) and the CMFB control capacitor from 3 to 4 pF (see Design failures, "phase margins at the crossing of slow devices with low R and C"), which
gives the 58.8 and 49.9 deg above. That crossing is kept as the corner of signoff/crossing.toml, which CI
runs on amp_loop and amp2_loop alone.

The figures here are from the schematic. The extracted amplifier is judged at the five corners of the
specification and at the mended crossing.
