# Design failures

Each design failure met while building shamod, with its cause and its fix, a few lines each. The run named is
the one that showed it.

## tgate: no model for the first PMOS, then 2.5 kOhm at ss_cold (bench sw_ron)
Cause: the first unit had a pfet_01v8_lvt at L = 0.15 um, which the kit does not model (its shortest length is
0.35 um). With PMOS 6/0.35 um and NMOS 2/0.15 um, two units gave 2520 Ohm at VDD/2 at ss_cold (528 at tt): at
1.62 V and -40 C the lvt NMOS has about 0.2 V of overdrive at mid-rail and the PMOS little more.
Fix: unit NMOS 5/0.15 um, PMOS 10/0.35 um, and int1 arrays four (m = 4): 492 Ohm at ss_cold against the 500 Ohm
budget of R5 (115 Ohm at tt).

## mod_dc: the deck's stop time was not a control-section variable
Cause: `tran ... $&tstop` read a `.param`, which the control section does not see: the transient aborted and the
measures failed (the deck printed no figure, so nothing false was judged).
Fix: the stop time is computed with `let` in the control section.

## mod_dc: a 0.5 ns maximum step doubled the run time
Cause: the maximum step forced about 190,000 points over the 1,200 clocks where the clock edges already set the
step; with the ideal stand-ins for the cells not yet drawn, the run took 2 min 13 s, and with the real amplifier
and dacsel still a stand-in, more than 9 minutes against 7 min 48 s without it.
Fix: no maximum step: the truncation-error control follows the edges. The sinc2 error at tt was 0.143 % with it
and 0.137 % without (the same bitstream within a bit or two; signoff sim mod_dc --corner tt).

## mod_sine: the input compared at the wrong instant
Cause: the post script first read the input a quarter clock into P1, while the bottom plates take it where P1D
opens, at the end of P1; on the 25 kHz, 0.4 V tone that is about 1.2 mV of error (0.15 % of full scale) and the
comparison read 0.13 % rms with ideal stand-in cells.
Fix: the input is read at the end of P1 (0.088 % rms with the same stand-ins), and the loop's two-clock delay is
fixed by analysis, not searched.

## mod_dc: the settle check judged the bit pattern's ripple (first CI run, ss_cold and ff_hot)
Cause: the check compared single samples 16 clocks apart; VCMO (ff_hot) and int1's virtual-ground common mode
(ss_cold) move a few mV from clock to clock with the bit pattern, so window B's start read as unsettled while
the trajectories over clocks 100 to 700 showed no drift.
Fix: settling is judged on the mean of the 16 clocks before the window's start against the mean of the 16
before those, with the same limits. Checked against the same run: started at clock 64 the check fails (VCMI,
VCMO and every common mode still move), at clock 96 and 128 it passes, at every corner.

## cm_step: the push came before the common-mode level had settled (first CI run, ff_hot: 200 clocks)
Cause: the 0.3 V push came at clock 40, while the SC CMFB's level, refreshed through 100 fF against the 3 pF
on the control node, still moved (24 mV below VCMO at ff_hot before the push); the bench then counted the
clocks to within 5 mV of VCMO, which at ff_hot the settled level (5.2 mV above) never reaches.
Fix: the push comes after 128 clocks (the modulator's warm-up) and recovery is counted to within 5 mV of the
settled level before the push (10 clocks at ff_hot); the static offset is printed apart (cm_offset_mv).
The first version of that fix let a railed loop pass (0 clocks to its own rail, with the planted fault
no_cmfb_inversion applied): no recovery is now counted unless the settled level lies within 20 mV of VCMO and
the push moved the outputs by at least 0.2 V (the fault then reads 200 clocks at tt).

## bias: start-up too slow at ss_cold with the injector into NB (bias_start, ss_cold: settle 10.7 us > 5 us)
- Cause: the first start-up injected from PB into NB (MS3 W/L = 1/1, source on NB) and its weak pull-up stack had its
  gates on NB. A VDD step couples NB up to 0.47 V through the stack's gate capacitance; that cut MS3's Vgs (SU - NB)
  to about its threshold at -40 C, and MS2 (gate NB) held SU part-way down, so PB crept down for 10 us.
- Fix: MS3 pulls PB to VSS (W/L = 2/1, Vgs = SU, not SU - NB), and CN (0.8 pF MIM, NB to VSS) holds NB near 0 when
  VDD steps. Zero-state settle at ss_cold: 2.0 us.

## bias: a long weak pull-up is slow to charge (bias_start, ss_cold: settle 6.4 us > 5 us)
- Cause: to keep the start-up's own current under 1 % of the core at ff_hot without gating, the pull-up was made
  12 x 0.42/20 um in series with gates on VSS (70 nA at ff_hot). From the zero state (every node at 0) its 240 um
  channel must fill through its own resistance: the transit time 2 L^2 / (mu Vov) is tens of microseconds, and SU
  stayed near 0.15 V for 5 us.
- Fix: 4 x 0.42/20 (L = 80 um, transit about 1 us) with gates on NB: with the core dead (NB = 0) it gives about
  80 nA at ss_cold; with the core running its Vsg falls by NB, so its current is 40 nA at ff_hot, 0.27 % of the core
  branch (injection 0). Needed CN (above) against the coupling from these gates.

## comparator: input offset sigma 5.3 mV with a minimum-size latch
Cause: the first cut had a 6/0.3 um input pair but 2/0.15 um cross-coupled devices; PMOS Avt (5.9 mV um) on
2/0.15 um gives 15 mV of latch mismatch, and 25 mismatch samples at ss_cold (1.62 V, -40 C; 0.5 mV-per-clock
input ramp) gave 5.3 mV input-referred sigma, above the ~5 mV target.
Fix: input pair 12/0.3 um, cross-coupled NMOS and PMOS 4/0.3 um, tail 6 um, reset switches 1.5 um:
40 samples give 3.3 mV sigma (worst 7.0 mV); the 1 mV decision at ss_cold takes 1.69 ns (limit 5 ns).

## comp_pol: decision pattern read wrongly by ngspice
Cause: `compose pat values 1 1 -1 -1 ...` parses "1 -1" as a subtraction, so the vector was shorter than the
ten decisions and indexing past it warned rather than failed.
Fix: the pattern is coded 1/0 (1 = +1 mV), checked against a run with INP and INN swapped (comp_pol_ok = 0).

## comp_pol: transient stopped at its end time at ss_cold ("timestep too small")
Cause: with tstop at 990 ns (or 1000 ns) ngspice's last step collapsed to 2.5e-23 s at tstop itself, with CLK
high and the latch long settled; the same with B sources or linear E sources for the inputs. A numerical
end-of-run effect, not the circuit: 983, 985 and 1100 ns run clean at every corner.
Fix: tstop 985 ns (the power window ends at 981.25 ns); the inputs use linear E sources about VDD/2.

## clk_nov: measurements past the end of the run
Cause: the last measured rising CLK edge (668.75 ns) lay beyond a 600 ns run; every `meas` after it failed.
Fix: tstop 690 ns; a failed `meas` voids the run, so no stale figure can be printed.

## clkgen: 0.11 ns of non-overlap margin at ff_cold
Cause: first cut with an 8 um feedback resistor (7.4 kOhm): nov_min 1.11 ns at ff_cold against the 1 ns row,
while the worst nov_max was 3.39 ns against 4 ns.
Fix: 12 um (11 kOhm): nov_min 1.27 ns (ff_cold), nov_max 3.72 ns (ss_hot), so both margins are near 0.28 ns.

The ota notes below give figures from the benches amp_loop and cm_step (decks as committed, or their
earlier versions) at the corners named, run while designing the cell with `signoff sim` at tt and with ngspice
on the same decks and the kit's corner files at the other corners; the mismatch figures are 40 local seeds at
ss_cold. The comparator's offset figures come from a scratch input-ramp run with mismatch on, not a bench.

## ota: Mirror ratios off by 10 to 33 % from the kit's lvt binning
One 4 um finger against ten, or 2 x 2 um against 20 x 2 um, gave 11 to 33 % more current per finger in the large device. Cause: for fingers under 4 um, or nf = 1, the lvt model takes another bin, so a device's current per finger depends on how many fingers it has. Some sizes have no valid bin at all: nfet_01v8_lvt with 1 to 1.5 um fingers at L = 0.35 or 0.5, or 2 um fingers at L = 1, stops with "Pclm not positive". Fix: every ratioed device is nf >= 2 fingers of >= 4 um, and its ratio is a finger count. Per-finger current was checked constant over nf = 2..20.

## ota: Cascoded top of the summing circuit had no headroom
The PMOS cascodes under the top sources sat in triode at tt (Vsd 30 mV). Cause: the top of each branch is the output PMOS gate, only Vsg(out) below VDD: 0.45 V at tt and about 0.4 V at ff_hot, room for one device. Fix: the top sources are single devices with L = 2 for output resistance. Stage-1 gain comes back from the NMOS cascodes and a wider input pair.

## ota: PMOS class-AB stack did not fit 1.62 V at ss, -40 C
VABP was 85 mV, so the stack's 10 uA sink MB4 fell into triode, the reference current dropped and Iq fell to 0.55 x tt. Cause: two lvt PMOS Vsg in series, each with body effect, plus a sink. Fix: M24 and the devices it matches in the loop (M19A/B, M29) have their bulk on their source, which lowers their Vsg. VABP is now 0.2 V at ss_cold.

## ota: Cascode-bias diode sized for strong inversion
VCN (a W/L = 0.5 diode at 10 uA) put the fold nodes at 0.34 V at ff_hot, which squeezed the cascodes and cut the gain to 59.8 dB. Fix: the VCN diode is W/L = 0.75, so the fold nodes sit 0.16 V (ss_cold) to 0.24 V (ff_hot) up. The tracking is still that of one diode; see open items.

## ota: Phase margin at ss, -40 C (49 deg) and the RHP Miller zero
Cause: UGF stays near 100 MHz when cold while Iq (gm2) drops, and the Miller zero gm2/CM sits only 3 to 5 times above crossover. Fix: a nulling resistor of about 970 Ohm (res_high_po, 1.41 x 3 um) in series with each output's Miller pair puts the zero in the left half-plane. PM is now 67 to 73 deg at every corner, with no second 0 dB crossing and |T| below -35 dB above 1 GHz. This also allowed Iq to drop to 77 uA (power 1.1 mW).

## ota: P1 AC pass ran with every switch off
In the P1 pass the deck altered the phase sources to v(vdd) read from an AC plot, which is 0. Fix: VDD is kept as a control variable from the first op.

## ota: CM loop measured with the wrong sign, with a +360 deg wrap
Driving the control node while the amplifier inputs floated on Ci closed a second, positive CM loop: output CM moves the inputs' CM through Ci, which moves the tail (CLM) and so the summing nodes. Its gain at low frequency was above 1, so the measured forward path changed sign and had a right-half-plane pole. Cause: the bench had no path that held the inputs' CM, although in the switched circuit the Cs1 charge transfer returns it to VCMI every clock. Fix: the bench holds the inputs' CM only, through an ideal CM-only conductance fs Cs1 (78 kOhm a side, no differential action). The phase at each crossover is folded into (-360, 0] deg.

## ota: Output common-mode offset of the SC CMFB
Offsets were 13 to 28 mV systematic and sigma 18 mV under mismatch, so cm_step read 200 clocks even though the 0.3 V step decays in about 9 clocks. Cause: the SC network forces Vocm - VCMO = VCTRL - VBC, and VCTRL has to sit where MCT carries the current that balances the summing branches. MCT was in moderate inversion (gm/Id about 8), so a few % of current imbalance cost 15 mV. The 10 uA replica devices, mirrored 10:1, added mismatch, and MCT's CLM against its diode MCB added corner drift. Fix:

  - MCT/MCB 96/2 near weak inversion at 20 uA, with a 17:4 mirror into the controlled sinks (85 uA a side);
  - replica branch at 20 uA (3:1 into the fixed sinks);
  - L = 2 on MCT/MCB against CLM;
  - CVA = 3 pF on VCTRL, which divides the CM loop gain at high frequency and leaves the SC balance alone.

  Offset is now -2.6 to +5.4 mV over the corners (4.5 mV worst in the cm_step transient, ff_hot), sigma 5.6 mV at ss_cold. A cascode on MCT matched to a diode under MCB was tried and removed: it moved every corner by -16 mV and cost CM phase margin.

The notes below come from the second release. Unless a bench is named otherwise, the figures are amp_loop on
the schematic with the bias cell feeding IB, VCMI and VCMO, run with ngspice on the bench's deck at the
corners named.

## ota: 30 % of UGF and half the output current lost at ss_cold when fed by the bias cell
With an ideal 20 uA source the amplifier met every budget. Fed by the bias cell, ss_cold gave UGF 71.8 MHz
(budget 75), PM 59.5 deg (budget 60) and an output current of 33.9 uA (R6 bound 45.3), and ff_hot 130.7 uA
(bound 120.9). Cause: the beta multiplier's current goes as 1/(mu R^2), and with the high-po resistor
(+0.5e-3/K) mobility's rise at -40 C took IB1 to 0.69 of tt, while ff_hot took it to 1.43.
Fix: the resistor is n+ diffusion (1 x 62 um, +1.4e-3/K, +-10 % over process): IB1 is 0.82 to 1.18 of tt
(bias_start), UGF 80.6 MHz and PM 60.8 deg at ss_cold, ff_hot's output current 109.8 uA.

## ota: output quiescent current at ss_cold still under the R6 bound (three attempts)
Cause: the class-AB loops give Iq near k (I_AB^2 + I_ABN^2)/I9, and at 1.62 V, -40 C the two reference
stacks (two lvt Vsg in series) leave their feeds MB4 and MB5 only 0.25 V and 0.35 V, so I_AB falls to 0.44 of
IB (0.53 at tt) and Iq to 2.5 times IB (3.8 at tt).
- Attempt 1, the n+ diffusion bias resistor above: 33.9 to 38.3 uA.
- Attempt 2, the IB mirrors (MB1, MB2, MB2T, MB4, MB10) at L = 1 with the same W/L: 38.9 uA. The feed's loss is
  not channel-length modulation alone; reverted.
- Attempt 3, the rail-side diodes M23, M25 and the output devices at twice the width (same loop ratio, less
  Vsg): 20.2 uA at ss_cold against 39.6 at tt (0.51 of tt), and 62.4 dB at ff_hot; reverted.
The row stays on the pending list at 38.3 uA against 45.3 uA.

## ota: DC gain at ff_hot under the 66 dB budget (three attempts)
Cause: the top sources M9 and M10 sit only the output PMOS's Vsg (0.43 V at ff_hot) below VDD; at MB3's
density their Vdsat is 0.31 V there, so their gds rose from 5.6 uS (tt) to 21.5 uS and stage 1's output
resistance fell by 3.3 times (63.3 dB).
- Attempt 1, M9 and M10 at 168 um on VBP: their current rose with the mirror ratio; 56.2 dB at ff_hot and the
  fold nodes out of saturation at three corners; reverted.
- Attempt 2, the cascode-bias diode MB6 at 1.2 um: fold margin up, 63.0 dB at ff_hot; reverted, since the fold
  was not the limit.
- Attempt 3, a diode MB3T of its own (64/2 um, fed 20 uA by MB2T) at half MB3's density for M9, M10 (224/2 um)
  and the replica source MR1 (64/2 um): 66.3 dB at ff_hot, every other corner 70.5 to 72.6 dB; kept.

## ota: phase margins at the crossing of slow devices with low R and C (S7)
At ss devices, low R and C, 1.62 V and -40 C the differential PM was 54.5 deg and the CM PM 43.6 deg.
Cause: gm2 falls with the slow output devices while the nulling resistor (low R) and the Miller capacitors
(low C) move the compensation zero and the CM crossover up.
Fix: nulling resistors 1.2 kOhm (res_high_po 1.41 x 4 um) and a 4 pF CMFB control capacitor: 58.8 and
49.9 deg at that crossing, and 66 to 75.6 deg (CM 59 to 75.8 deg) at the five corners.

## amp2_loop: the comparator sat at its balance point in the operating point
With equal inputs and CLK high the StrongARM's operating point put XP = XN = 0.74 V, even with a nodeset, so
the amplifier saw a comparator that no clocked circuit holds. Fix: DC-only 1 GH paths set XP low in P1 and
high in reset, and Q = 1; they carry no current in those states (XP = 0 V and XN = VDD in P1 at every corner).

## loop_post: no margin given for a stable loop (amp2_loop, tt)
The first cut of the post script refused a margin when the loop's low-frequency return was not negative.
For int2 the pin's capacitance below some tens of kHz is about -3.6 pF (the negative Miller pair times
stage 1's gain), more than Ci2, so the broken loop has a right-half-plane pole and a negative return there
while the closed loop is stable. Fix: the margin is read at the crossover, as the deck did before; a loop
that is really positive still reads about PM - 180 deg, and a test holds that case.

## loop_post: five significant digits
At ss_cold pm_p1 printed 64.527 against the deck's 64.5265. Fix: six significant digits, as ngspice prints.

## make sim: "u0 at current temperature is not positive"
ngspice ran without the HSPICE compatibility mode that the kit needs for nf and W, and src/shamod.spice
includes src/integrator.spice by a path from the project's root. Fix: each run folder gets a start-up file
(ngbehavior=hsa, the project's root on the source path) through SPICE_USERINIT_DIR.

## ota layout: the extracted amplifier ran low
The first drawing used 8 um fingers where the schematic has 4 um; in the kit's HSPICE mode the model sees
the finger width, and twelve 4 um NMOS fingers at L = 0.5 carry about 10 % less than six 8 um ones at the
same bias (Iq 62 against 72 uA, 65.9 against 66.7 dB at ff_hot). Fix: devices at L = 0.35 and 0.5 keep the
schematic's finger width, folded into two rows; extracted DC now agrees within 0.3 %.

## ota layout: shorts found by LVS
BR ran over M25's VSS riser in the channel under the sinks, and an MCB source riser used the strip where
the VBC lane runs. Fix: BR risers at +-3.3 um, MB2T's VSS riser on its outer source strip, and the MCB and
MCT source risers chosen clear of the lanes.

## ota layout: MIM spacing errors (capm.11, capm.2b_a)
met3 wires ran alongside the capacitor plates. Fix: bottom plates are reached by a via2 inside the plate's
met3 or by a riser entering under the capacitor, and the top plates' via3s sit 1.6 um clear of the plate.

## ota layout: the planted fault first failed for the wrong reason
The first cnm_uncrossed patch also cut the input lane and a port label. Fix: the lane's via is drawn with
the lane and the input labels sit on the part of the tracks that joins both rows, so the fault shows only
B1 and B2 miswired.

## int1: a cubic error in its step from the top plates' switch to VCMI
A long transistor spectrum at the release review showed a third harmonic near -73 dBc. int1 alone, driven by
a bounded random sequence of inputs and DAC decisions (240 clocks, reltol 1e-4, tt), was fitted per clock as
dy = a_u u - a_v v + e y + c3 u^3: c3 was 3.9e-4 (full-scale units). It did not move with the clock period
doubled or the tail current raised by half, so it was not settling. With ideal switches it vanished
(2e-7), with an ideal amplifier it stayed (4.9e-4), and with ideal switches to VCMI alone it fell to
-1.4e-4. Cause: the lvt transmission gate from each top plate to VCMI is open in P2, when its plate is the
virtual ground and the DAC step kicks it by up to 0.1 V; its leakage during the kick depends on the step.
Fix: vcmi_switch, a standard-Vt NMOS (225 Ohm at ss_cold at VCMI), for the top plates of int1, int2 and
the resonator: c3 -0.8e-4 in the same fit.

## Bench clock: "timestep too small" at the clock source
The first clock-driver deck gave the pulse a 38.56 ns width with 0.5 ns edges, which does not add up to half
the period; the breakpoint it left beside the next period's edge collapsed the step at 88 ns. Fix: the width
is written as 0.5*tclk less the edge time in every deck.

## settle: the error was read on P2's falling edge (1.34 %, then 0.21 % at tt)
Read where P2 crossed VDD/2, and then 90 % of VDD, int1's output already carried the top-plate switches'
charge injection and int2's sampling kick; the waveforms showed the short-P2 and long-P2 copies equal within
10 uV from 15 ns into P2. Fix: the output is read where clkgen's input CLK rises to end P2, before P2 moves:
0.00005 % at tt and 0.0053 % at ss_cold (schematic).

## settle: the first slew figure caught the capacitive throw (2382 V/us at tt)
The largest |dy1/dt| caught P2D's edge throwing the output 0.3 V the wrong way through Ci in 0.2 ns, not the
amplifier's pull. Fix: the largest slope in the step's direction over 0.5 ns windows (453 V/us at tt).

## ota layout: the CMFB's refresh plates took charge from a clock track (cm_step, extracted, tt: 28 mV, 200 clocks)
On the extracted amplifier cm_step gave a 28 mV common-mode offset and never recovered. P1 ran beside each
refresh capacitor's floating plate for 32 um (2.49 fF); each P1 edge left about 4.5 fC there, which P2 put
into VCTRL, against 100 fF of refresh capacitance. Fix: the clock tracks run above the switches between two
VSS shield tracks, and every clock couples at most 0.10 fF into a plate: 0.57 mV and 16 clocks (schematic
-0.72 mV, 16 clocks).

## ota: the extracted amplifier with its wire loads at the edge of the UGF and PM budgets
With the layout's capacitance and the integrators' wire estimates, amp_loop gave 100.0 MHz at tt (budget 100)
and 60.4 deg at ss_cold (budget 60). Fix: nulling resistors 1.5 kOhm (L = 5 um), which move the
compensation zero into the left half-plane near crossover: 107.7 MHz at tt, 80.8 MHz and 64.6 deg at
ss_cold, and 58.4 deg at worst over the 40 mismatch samples (extracted, signoff sim at each corner). A 14 %
larger tail gave about as much UGF for 4 % more power and 1.5 deg less margin, and was not taken.

## no_cmfb_inversion: a schematic slip no longer reaches the benches
Once the amplifier was simulated as drawn, the planted fault (the CMFB's added inversion dropped in the
schematic) left cm_step's extracted circuit unchanged, so spec:cm_recovery could not fail. A matching edit of
the layout script found no free vertical track between the sinks' gates and VCTRL. Fix: the fault is
caught where a schematic slip now shows, by LVS of the drawn amplifier (signoff/ota.toml); cm_step and
amp_cm_negative still judge the drawn amplifier's common-mode loop.

## CI: runs stopped at their time limits (CI run of 7e84206)
With the extracted amplifier (331 devices against the schematic's 70) every bench that holds it runs about
four times slower, and with mod_dc's two windows at once thirteen ngspice runs shared the eight cores. int_step
at tt and ss_cold passed the default 30-minute limit and were stopped, and mod_dc at ff_cold and mod_sine came
near their 60 minutes. Fix: limits of 110 minutes for mod_dc and mod_sine, 100 for int_step, settle and overload
and 60 for cm_step. CI now takes about 100 minutes on 8 cores by that run, over the 30-minute aim.

## CI: the submission of 10b9481 did not finish within CI's two hours
Raising the limits did not make the work smaller: CI's machine may have two cores, and the modulator benches
on the extracted amplifier needed about 390 CPU-minutes (mod_dc 2.15 s a clock, 6,400 clocks over its five
corners; settle's two copies at reltol 1e-4 over an hour a corner). Cause: Magic writes one device per gate
stripe, so the amplifier's 57 transistors and its dummies came out as 331 BSIM4 instances (the modulator 965 against 443 on
the schematic), and ngspice spent three quarters of its time loading them. Fix: `make layout` extracts each
drawn cell itself (layout/extract.tcl, the same capacitance as signoff's extraction, net pair by net pair)
and layout/merge_fingers.py joins each transistor's fingers into one instance with W the sum, nf the count
and the diffusion areas summed, as the schematic writes it; signoff/shamod.toml simulates that netlist
(58 transistors in the amplifier). At tt the amplifier's figures agree with the fingers-apart extraction
to the digits printed (gain 71.35 dB, UGF 107.7 MHz, PM 72.52 deg, CM PM 69.50 deg both ways), and a
modulator clock costs 0.42 s in place of 1.32 s (48-clock runs, one at a time). signoff/ota.toml and
signoff/crossing.toml keep signoff's own extraction, and ota.toml holds it to the UGF and margin bounds too.
The settling bench's second copy was dropped: up to the instant the clock would end the step's P2, the
held-clock copy is the same circuit, and the clock buffer's delay is read on the clock before.
`bash .ci/run` on a clean clone of b84dc2b held to two cores (`taskset -c 0,1`) then ended in 73 minutes;
its longest run was mod_dc at ff_cold, 20 minutes with four ngspice runs on the two cores, so the limits
went back to the default 30 minutes, with 45 for mod_dc and mod_sine.

## Extraction: two runs of one layout gave two netlists (CI runs of b84dc2b and f4beac1)
The same circuits gave mod_dc at ff_cold 0.0458 % in one run and 0.0488 % in the next, and cm_step at
ff_cold 16 clocks against 15. Cause: Magic writes the extracted capacitors in an order that changes from
run to run, and ngspice's rounding follows the order of its equations, which the modulator's loop and a
clock count at a threshold turn into visible differences. Fix: layout/merge_fingers.py writes every
element sorted (transistors by model and nets, capacitors by their two nets, summed where Magic gives
one pair twice), so both runs' extractions now give the same netlist, byte for byte.

## int_seq: the integrators' common mode at the rail for the first 25 clocks (model block run, tt)
Cause: when the bias cell's currents come up, about 1.5 us after VDD starts, both integrators' outputs run to
VDD, and the switched-capacitor CMFB needs about 20 clocks to bring them back to VCMO (0.90 V at clock 36 with
the clock started at 32 T; the same event at the same instant with the clock started at 4 T). The first cut
fitted the integrators' steps from clock 12 and gave a1 = 0.216 and g = 0.44 with a residual of 80 mV a clock.
Fix: the fit starts at clock 36, with the clock started at 32 T, since the clocks before the bias is up cost
run time and show nothing (a1 = 0.2499, g = 0.0032, residual 0.05 mV a clock). The modulator shows the same
power-up, which mod_dc's 128 warm-up clocks and settle check cover (R10).

## int_seq: int1's steps fitted 0.3 mV a clock off without the previous bit (model block run, tt)
Cause: the input line's 20 pF still holds part of Cs1's kick from the previous clock when P1D opens, and that
kick depends on which reference the bottom plate held, so each step carries 0.38 mV times the previous bit.
Left out of the fit, it biased the input and DAC coefficients apart by 4e-5, a DC gain error that builds up
over mod_dc's 512 clocks.
Fix: the model's integrators carry a memory term in the previous bit (model/loop.py), fitted with the others;
int1's residual fell from 0.30 to 0.02 mV a clock. The same term appeared in int1's fit in Linearity.

## int_seq: a 0.1 ns maximum step made the block run 3.5 minutes
Cause: the step limit forced about 63,000 points over 80 clocks, where the switching edges already set the step.
Fix: the transient's print step is T/8 with no maximum step (55 s under the same load). int1's fitted residual
rose from 0.02 to 0.12 mV a clock, far inside what the model's comparison with mod_dc needs (0.05 % against 2 %
at tt).

## amp_noise: the title line became a device when the deck was included
Cause: a title line "amp_noise: ..." is read as an XSPICE instance when another deck includes the file ("MIF-ERROR
- unable to find definition of model title").
Fix: the title line is a comment; included after a KLU header, the deck prints the same figures.

## amp_noise: Cs1's switch-noise check read 2.2 times kT/C (tt)
Cause: the noise across one Cs1 in P1 also carries VCMI's noise, which y1 feeds through int2's Cs2 on the same
node: 144 uV against 64 uV.
Fix: the check reads across both Cs1 (a pair of controlled sources), where VCMI's share cancels: 80.7 uV, 0.89
of sqrt(2kT/1 pF).

## amp_noise: figures lost between plots in the control section
Cause: `let const.x = ...` makes a vector named "const.x" in the current plot, not one in plot const, so figures
set after a noise run were gone at the end; `>` inside `let` is taken as output redirection.
Fix: figures are shell variables that start at -1 and are set from a run's vector; every run follows `destroy
all`, so a failed run leaves no older plot to read, and the checks use `if`.

## noise cross-check: a white source at the 1 MHz density read 2.6 % over x1_sampled_uv (tt)
Cause: a voltage source at the amplifier's pins drives their capacitance straight into the virtual ground (gain
0.15 to 0.2 from 3 to 100 GHz), which the devices' own noise does not do: 238.7 uV against 232.7 uV.
Fix: the source is shaped to the .noise run's input-referred density up to 2 GHz and compared with .noise over
the same bins: 219.8 uV against 218.9 uV on the same samples.

## noise cross-check: KLU stopped the transient at 7 ns
Cause: with signoff's options (reltol 1e-3, KLU) the transient stopped with "Timestep too small ... trouble
with node vcmo" at 7.3 ns.
Fix: the transient runs on the sparse solver.

## noise cross-check: 50 ps PWL points put the run near half an hour
Cause: ngspice cuts its step at every PWL corner, about 4.4 steps between corners; 2^18 points at 50 ps reached
6 of 13 us in 15 minutes. An XSPICE filesource, with no breakpoints, ran four times faster but read 4 % low
(209.9 against 218.2 uV on the same samples), its corners falling between the solver's steps.
Fix: 2^16 points 100 ps apart (6.6 us): 520 s, 219.8 against 218.9 uV on the same samples.

## The model's noise: int1's sampled noise 2.5 times the budget's estimate (make noise, tt)
Cause: the architecture's budget took OTA1's sampled noise as 2kT gamma beta/(Cc OSR), about 12 uV in band,
as for an amplifier whose input pair sets the noise. The four NMOS sinks under the folding nodes carry more
current than the pair and make 52 % of the virtual ground's variance; the folded figure is 29.5 uV in band at
tt and 30.9 uV at ss_hot, and the flicker noise in band adds 20 uV that white per-clock noise does not carry.
Fix: none to the circuit; the model takes the sampled figure per clock and adds the in-band input-referred
figure at int1's input, and still meets the 70 dB row (bench model at ss_hot). The sinks are where noise
would be cut if more margin were wanted.

## amp_noise: no operating point on 5 of 40 mismatch samples at ss_hot (CI run of 770422d)
Cause: the servo's low-pass that biases the virtual grounds was a VCCS of 1 nS into 1 F, whose node enters the
operating point's matrix with a conductance of 1e-9 S. On five samples Newton failed from zero and through gmin
and source stepping, and the deck stopped with no figure, so the model gave no SNDR for them and model_yield
read 35 samples.
Fix: the same 0.16 nHz low-pass as a VCCS of 1 S into 1e9 F, and nodesets at VCMI and VCMO for the virtual
grounds and outputs. The five samples then converged with no stepping, and the figures of the samples that had
converged before did not change (sample 16: 242.3 uV; tt: unchanged).

## model: the first slew figure read the output's throw (1125 V/us at ss_hot)
Cause: the steepest slope of int1's largest step was read from the middle of the clock, which takes in the
output's throw when the top plates connect: through Ci the output first jumps the wrong way, by 0.55 V in
0.5 ns, before the amplifier answers.
Fix: the slope is read from P2's rise and in the step's own direction (595 V/us at ss_hot).

## int_seq: at ff_hot the fitted clocks begin with the common mode still 0.27 V high (CI run of 84370a5)
Cause: the power-up recovery from the rail (Design failures, "the integrators' common mode at the rail") ends
about five clocks later at ff_hot than at tt, inside int_seq's 36 warm-up clocks at the other corners but not
there. The differential fit is little moved: its residual at ff_hot is 154 uV a clock against 118 at tt, and the
model's integrators follow mod_dc's within 0.20 % there.
Fix, in part: the model bench now fails when an integrator's common mode is more than 0.45 V from VDD/2 in any
fitted clock, which an integrator still at a rail breaks (0.27 V worst over the 50 int_seq runs of that CI run).
A longer warm-up would take the ff_hot case out too; it was not made, since it changes every corner's figures and
needs a CI run this release had no time left for.

## bias_start: the restart after PD read 10 us at tt
Cause: IB1 of the modes instance was read through the zero-volt source in series with its load. After PD's fall
the trapezoidal rule left that branch's capacitor currents ringing from step to step by about 2.5 uA while every
node voltage stood still, until the hold test's breakpoint at 36 us ended it. The supply current in PD rang the
same way, by several uA against a figure of under 1 nA.
Fix: IB1 and IB2 of that instance are read as the output devices' channel currents (restart 0.49 us at tt), and
a breakpoint source ends the supply's ringing before the PD window, where ngspice takes a backward-Euler step.
Gear integration was tried first and stopped with "timestep too small" at PD's rise.

## bias: 50 nA in PD at ff_hot from the PD inverter
Cause: the inverter that makes PDB had a 0.84/0.15 um PMOS, held off with PD high; it leaked 37 nA at ff_hot, of
the cell's 50 nA in PD.
Fix: both control inverters' PMOS at 0.42/1 um: 13 nA in PD at ff_hot, 0.23 nA at tt. The rest is mostly the lvt
output mirrors' leakage into the IB pull-downs.

The notes below come from the fourth release's revision of the amplifier (PD switch, cascode bias, LP). Unless
a bench is named otherwise, the figures are amp_loop and amp2_loop on the schematic, with the margins read from
the model's own vds and vdsat, run with ngspice on the benches' decks at the corners named; LP figures before
the bias cell had its LP came from a scratch copy of the decks with IB halved by a controlled source.

## ota: a wide upper device in the triode-stacked cascode bias put VCN far too low
The first cuts stacked an 8/0.35 diode (the cascodes' length, at half their current density) on an 8/1 to 8/8
triode device. At 10 uA the upper device sits in weak inversion, so VCN came out only a triode drop above one
Vgs: the fold nodes fell to 23 to 206 mV, the sinks left saturation at ss_cold in int1 and int2, and gain fell
to 50 to 64 dB. Fix: MB6A 0.84/0.35, at about six times the cascodes' density, so its Vgs exceeds theirs by a
step that grows with current, over MB6B 2/1. The sinks keep 124 mV above VDSAT on int1 at ff_hot and 63 mV on
int2 in LP at ss_cold, against 160 and 32 mV with the single diode.

## ota: the cascode bias did not lift the ff_hot gain (amp_gain_budget, ff_hot)
The revised bias was expected to raise the tightest row. Every cut tried moved the fold node at ff_hot from
264 to 206 mV and left the gain between 66.61 and 66.68 dB (66.62 before; 66.69 with the sizes kept). Cause:
at ff_hot stage 1's output resistance is set by the top sources M9 and M10, as the earlier gain note found; the
cascodes' own resistance is many times higher, so their bias barely enters it. Not fixed: the row still holds
at 66 dB by a small margin.

## ota: int1 in LP at ss_cold with 57 deg of phase margin (amp_loop_lp, ss_cold)
Halving the current doubles 1/gm2, which moves the nulling resistor's zero up and the margin down: 57.0 deg
against the 55 deg row and the 50 deg mismatch row. Fix: RZA and RZB at L = 6 (about 1.8 kOhm): 60.2 deg in LP
at ss_cold, and in normal mode 72.8 deg (from 68.9) and 95.0 MHz (from 87.8) there. L = 7 cost 7 deg at
ff_cold (67.5).

## ota: output quiescent current at ss_cold, a fourth attempt (amp_iq)
- Attempt 4, the stacks' upper diodes M24 and M26 and the class-AB controls M19 and M20 at twice the width (the
  loops' ratios kept, the stacks' Vsg lower, so the feeds MB4 and MB5 get more room): 39.3 uA at ss_cold,
  74.4 at tt and 114.1 at ff_hot, and the PM at ss_cold fell from 68.9 to 64.1 deg; reverted.
The bounds allow a spread of 1.6 / 0.6 = 2.67 from the lowest corner to the highest, and the current spreads
2.87 times from ss_cold (38.3 uA) to ff_hot (109.8): no centring of the current can meet both bounds, and a fix
has to cut the spread. At ss_cold MB4 gives 0.44 of IB at 0.25 V of drain against 0.58 at ff_hot at 1.28 V,
which, squared in the loops, is over half of the spread (1.74 of 2.87). The row stays on the pending list at 38.3 uA (schematic).

## amp2_loop_lp: no operating point in P1 at ff_hot
With the bias cell's LP on, the P1 operating point failed through gmin and source stepping at ff_hot (IB1 at
6e14 V in the last iteration). Fix: a nodeset puts the LP inverter's output (LPB) at its state; the operating
point then converges directly, and the figures at the other corners do not move.

## ota layout: the triode device beside the bias row shorted two lanes (lvs, nets merged)
MB6B first went left of MB6A, which pushed the bias row's left half 2.3 um out: MB10's VBC riser landed on
M24's VABP gate riser, and the NCN riser on MB5's VABN drain riser. Fix: MB6A and MB6B share the single
diode's column, MB6A at the top of the row and MB6B under it, joined by one riser; the row did not move.

## ota layout: MB2T off the 5 nm grid (lvs, drc m3.1)
Centred between MB6B and MB4, MB2T landed at x = -3.1275 um; its riser rounded to 0.295 um of m3 and its source
strips came apart. Fix: its centre is rounded to 10 nm.

## ota layout: the PD switch's gate and well risers 0.275 um apart (drc m3.2)
Fix: the switch's well bar is drawn 1 um longer on the right and its riser moved out to it.

## ota: LP phase margin over mismatch at ss_cold (amp_lp_pm_mismatch)
One sample of 40 read 46.8 deg against 50 on the extracted amplifier with its fingers joined (the others 50.6 to
65.7, nominal 57.2). That sample's output current is 14.8 uA against 20.9 nominal. In LP the class-AB loops run
in weak inversion, so the threshold mismatch of their small reference diodes moves the output current, and gm2
with it, by about 30 %. LP also loses part of the nulling resistor's lead, since 1/gm2 doubles while RZ stays,
and the normal mode keeps 59.4 deg on the same sample.
- Attempt 1, RZA and RZB at L = 7 alone (schematic): 3 deg more in LP at ss_cold and 7 deg less in normal mode
  at ff_cold. Not enough on its own.
- Attempt 2, the stack diodes M23 to M26 and their feeds MB4 and MB5 at twice the width and twice the fingers, so
  the densities and the nominal output current stay (20.8 uA). On the extraction with those devices scaled, the
  worst sample rose to 49.4 deg and its current to 15.9 uA, which is still short. The worst sample's current is
  also set by the output devices and the class-AB controls, which did not change.
- Attempt 3, attempt 2 with RZA and RZB at L = 7 (about 2.1 kOhm): 55.8 to 70.9 deg on the schematic. Drawn and
  extracted, the 40 samples read 52.1 to 66.9 deg (nominal 59.8), and amp_pm_mismatch in normal mode reads 65.0 to
  77.1 deg. At every corner the four amplifier benches kept their rows. The lowest normal-mode margin was 65.2 deg
  at ff_cold (from 70.8, budget 60), the gain at ff_hot 66.68 dB (from 66.69), and every saturation row held.
  cm_recovery read 15 to 16 clocks. The stacks drew one IB more, about 20 uA at tt. The redraw passed DRC, LVS and
  both planted faults after four slips: M26 grown onto M25 and N25, M26's VSS riser on the VABN lane, the wider
  PMOS row's risers too near the VCTRL capacitor and MB2T's drain riser, and MB8, MB5 and MB3 on separate wells
  0.6 um apart. It then failed settle_err at ss_cold: the transient stopped at 1.95 us (timestep too small), where
  the unchanged amplifier reads 0.0029 % and the attempt's schematic 0.0018 %. Reverted, since a row that cannot
  run fails.
The stop follows the nulling resistor. RZA and RZB at L = 7 alone on the committed extraction stop settle at
1.42 us at ss_cold, and attempt 3's stacks with RZA and RZB at L = 6 settle there (0.0033 %). The row stays on the
pending list at 46.8 deg. Attempt 3 is the nearest, and it needs the cause of the stopped transient first.

## int_seq: int1's fitted offset is not significant (baseline run of the fourth release, third release's cells)
A loop built from tt's printed parameters put a mean of -2.4e-4 in its bitstream, where the transistors' bitstream
has none and mod_dc's two windows show an input offset near 1e-5 V.
Cause: over the 24 fitted clocks the input sine is a rising stretch with a mean of 0.44 V, so the constant term
and a1 trade against each other (correlation -0.85 at tt). Refitting mod_dc's own int_seq runs of that run
(`signoff run` of the unchanged third release on four cores) gives offset1 = -5.1e-5 +- 8.2e-5 V a clock at tt,
-5.5e-5 +- 5.0e-5 at ss_hot, 0.8e-5 +- 1.5e-5 at ss_cold and -5.8e-5 +- 23e-5 at ff_cold: within about one
standard error of zero at every corner, while a1 moves by 1e-4 when the constant is left out.
Fix: none yet. A fitted stretch whose input has zero mean separates the two; a full sine period in 24 clocks
needs an amplitude under 0.23 V to keep steps of 60 mV, which triples a1's error, so the choice of sequence
is open (signoff/pending).

mirrors' leakage into the NB, IB1 and IB2 pull-downs.

## clkgen: the power-down flip-flops never took !PD at ss_cold (clk_nov, ss_cold: no phase at all)
Cause: each latch's keeper was a 0.42/1 um inverter. At 1.62 V and -40 C the master's pass gate, behind the small
inverter that makes !PD, could lift M1 to 0.46 V only, so EN1 stayed at its power-up 0 and no phase ran.
Fix: keepers at 0.42/4 um and the pass gates' PMOS at 0.84 um; the flip-flops switch at every corner.

## clk_pd: "timestep too small" 58 clocks into the run, at every corner
Cause: with the print step of 10 ps as the maximum step, the quiet stretches in PD ran on a grid of exact 10 ps
steps, and one of its points fell beside the CLK source's breakpoint at 4731.25 ns: ngspice cut the step to
1e-23 s and stopped. A 20 ps step ran clean, and so did a 37 ps maximum step, in half the time; the non-overlaps
of the two runs agreed with clk_nov's within 3 ps at tt.
Fix: clk_pd runs with a maximum step of 37 ps.

## clk_pd: the checks first judged the supply ramp and a phase that ends after PD's rise
Cause: the first reading held the complements in PD to 90 % of the final VDD while VDD was still ramping after
power-up, and counted only the phase pulses that ended before the next PD rise, so a full P2 that PD's rise
at CLK's edge let end normally was missed and the resume check failed at tt.
Fix: levels are judged against VDD at each instant, and a pulse counts when it starts before PD's rise and ends.

## pd_current: 1.24 uA in PD at tt with the PD switch alone (bench pd_current, extracted amplifier)
Cause: in PD the bias cell holds IB at VSS, but each amplifier's lvt NMOS feeds (MB2, MB2T, MB10) still leak
about 18 nA into the PMOS diodes MB3, MB3T and MCB, whose gates then sit a weak-inversion step below VDD, and the
224 um and 192 um mirrors copy the leak: 0.43 uA in int1's amplifier and 0.47 uA in int2's, read with a sense
source on each block's supply and CLK stopped after PD (0.93 uA in all); CLK running into clkgen's flip-flops
adds 0.31 uA.
Fix: PMOS pull-ups on VBP and VBPT, gated by RUN, put those gates at VDD in PD: 0.69 uA at tt with CLK running
(extracted amplifier). A third pull-up on VBC (0.48 uA) was taken out again, see the next note.

## int_seq: the common mode still drifting through the fitted clocks with VBC pulled up in PD (tt)
Cause: RUN stays low until clkgen's second CLK rise, so a pull-up on VBC held VCTRL at VDD through the bias
cell's start, and the CMFB then walked VCTRL down through the 100 fF refresh capacitors onto CVA's 4 pF:
y1's common mode fell 4 mV a clock from 0.96 V through clocks 30 to 40, where the fit begins. The fit read g
as 0.0017 (0.0031 before), and mod_dc's model comparison rose to 0.98 % at tt (schematic amplifier).
Fix: no pull-up on VBC; MPD alone holds VCTRL at VBC, which sits at its running level once IB is up. The common
mode then stands at 0.894 V from clock 30.


## comp_pol: the first decision missed after clkgen took PD in through flip-flops (comp_pol, tt)
Cause: clkgen now comes up with its enables off and sets them on the first CLK fall and rise, so its first P1
is at CLK's second rise. comp_pol read its first decision at CLK's first rise (200 ns), where Q had not been
clocked, and comp_pol_ok read 0. The benches that step or read their integrators dozens of clocks in (int_step,
settle, int_seq, cm_step) and the modulator's warm-up only lose one of their early clocks.
Fix: comp_pol's clock starts one period earlier (121.875 ns), so its ten decisions fall where they did
(comp_delay 0.798 ns at tt, as before).

## ota layout: the pull-ups' VBP and VBPT tracks beside OUTN's (amp_loop, ss_cold, extracted)
The first drawing ran VBP and VBPT from MPU1 and MPU2 to their trunks at the right edge on the VCMO and VCTRL
levels, beside OUTN's switch track: 1.1 fF from OUTN onto the two rails, on that side only, and 0.6 fF less to
VSS. CM PM read 73.12 deg against 73.20 before the pull-ups (PM 68.56 against 68.57). Fix: VBPT joins its trunk
on a track under the lower clock shield, and VBP leaves MPU1 at the bottom, under the switch row; VBC joins
MPD's strip there. CM PM 73.19 deg, PM 68.57 deg.

## CI: CPU time over the 150 CPU-minute bound (fourth release)
Cause: the third release's run used 225 CPU-minutes by the review's count, and a `signoff run -j 4` of it on a
loaded machine took 291 (load inflates user time by up to 1.8 times). The modulator transients (mod_dc, int_seq in
the model's 45 block-run sets, overload, mod_sine) take most of it, and each already runs at the fewest steps the
solver takes at reltol 1e-3: about 60 steps of 0.05 to 0.08 ns follow each clock edge, all truncation-error steps.
Cut, with every figure within its own run-to-run spread: the model's amplifier block runs make only P2's two probe
runs (10.0 to 3.3 s a set at tt), and int_step, cm_step and settle take larger maximum steps (2, 2 and 0.5 ns):
about 16 CPU-minutes in all.
Measured and not kept: `option bypass=1` (25 to 37 % faster, but int_seq's fitted g moved 6 % against a 0.2 %
spread), gear integration (51 % more iterations), maximum steps above T/8 on the modulator transients (3 % fewer
points, more iterations), a clock source without breakpoints (steps jump the edges and the comparator's
staircase fails), one ngspice process per block-run set (at most a minute in all), a lean int_seq for mod_dc
(45 s in all) and a 20 ps maximum step in clk_nov (edges move 1.5 ps against a 0.1 ps spread).
Fix: none that meets the bound; it is on the pending list with the figure of this release's CI run.

## amp_lp_pm_mismatch: met in the CI run of 00bddad
The row read 46.8 deg on its worst sample on the amplifier of the first revision and stayed under 50 deg after
three attempts (above). On the amplifier as committed (with the bias rails' pull-ups and no pull-up on VBC) the
CI run of 00bddad read 50.2 to 70.9 deg over the 40 samples at ss_cold in LP: met, by 0.2 deg, so it left the
pending list. The margin is thin; the candidates above are where it would be widened.

## settle: the transient stopped at ss_hot with 0.5 ns steps (CI run of 00bddad)
Cause: settle's maximum step had been raised from 0.25 to 0.5 ns to save time, checked on the third release's
amplifier; on the revised amplifier the run at ss_hot stopped with "timestep too small" at 3.75 us, so settle_err
had no figure there.
Fix: 0.25 ns again: 0.0030 % at ss_hot.

## startup_in_pd: the planted fault stops the modulator's transient (CI run of 00bddad)
Cause: with the bias cell's start-up left enabled in PD, pd_current stops with "timestep too small" at node
xbias.nr 2 ns after PD rises, at tt, so the row gets no figure and signoff counts no catch. Gear integration, a
1e12 Ohm rshunt, the sparse solver and a 0.1 ns maximum step all stop at the same instant.
Fix: none found; the fault stays in as a listed miss, and a second planted fault for the modes, the amplifier's
PD switch left out in schematic and layout (no_pd_switch), fails pd_current with 8.2 uA at tt.

## model: the yield at ss_hot fell from 100 % to 72.5 % (CI run of 00bddad)
Over the 40 mismatch samples at ss_hot the model's SNDR fell below 70 dB on 11 samples, against none in the third
release, and the nominal model_sndr at ss_hot read 71.4 dB (72.1 before); model_sndr_corners still holds at every
corner (70.6 dB at ff_hot). Between the two runs the amplifier was revised (cascode bias, nulling resistor, PD
devices), clkgen gained its PD flip-flops, and int_seq's clock now starts a clock ahead. The fit's residuals at tt
were about twice the third release's on a schematic run of the revised cells.
Fix: none yet; the cause was not traced in this release. The row is a stretch row and gates nothing.

## int_seq: int2 drifted 0.9 V off before the fitted clocks (schematic run at tt, fourth release)
Cause: clkgen now comes up with its phases off and gives its first P1 at CLK's second rise, so the integrators
missed the drive's first clock. The forced bitstream runs open loop, so int1's missed DAC step was integrated by
int2 every clock until y2 sat near -0.9 V, and the fit read g as 0.0022 against 0.0031.
Fix: int_seq (and int1_fit) start CLK one clock ahead of t0, as comp_pol does, so the first P1 falls at t0: y2 then
stays within 0.25 V and g reads 0.0029.
