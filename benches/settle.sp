settle: int1's settling in P2 after a 0.8 V differential step at Cs1's bottom plates (R5)
* int1 with its amplifier, clkgen, dacsel (D = 1) and the bias cell, all transistors, loaded as in the
* modulator: int2 (its own dacsel toggling D every clock, the idle pattern), the resonator, and the
* estimated wires, on the 12.8 MHz clock, except that the clock stays low from the middle of the step's
* P2 to the end of the run, so that P2 lasts 4.5 T in place of T/2 and int1's output there is the
* settled value. Up to the instant at which the clock would have ended the step's P2, the circuit is the
* modulator's own: the clock buffer's delay, read on the clock before, places that instant.
* Warm-up: u = +0.8 V with D = 1, so that Cs1's bottom plates do not move between the phases. In the
* middle of clock 47's P2 u steps to 0, clock 48 samples it, and P2D of clock 48 puts +0.8 V on the
* bottom plates: the 0.8 V differential step. settle_err_pct = |y1(end of P2) - y1(settled)| over
* |y1(settled) - y1 before|, with y1 at the end of P2 taken where clkgen's input CLK would rise to end
* the step's P2 (before P2 has moved, so no charge injection is counted, and short of the P2 that
* clkgen's delay leaves), y1 settled at the end of the long P2, and y1 before where CLK ends clock
* 47's P2.
* settle_slope_v_us: the largest output slope in the step's direction over 0.5 ns windows, in the
* step's P2. P2D's edge first throws the output the other way through Ci (the virtual grounds jump by
* Cs's share of the step), so this is the amplifier's own pull back, slewing. settle_slope_mean_v_us: the
* mean slope from 10 % to 90 % of the step; settle_t90_ns: the time from P2's rise to 90 % of the step.
.include src/shamod.spice
.include benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
.param tstep = 't0 + 47.75*tclk'
.param thold = 't0 + 48.75*tclk'

* SUPPLIES AND SOURCES
vdd   vdd 0 pwl(0 0 1u {vdd})
vddx  vddx 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
vu    u 0 pwl(0 0.8 {tstep} 0.8 '{tstep}+0.2n' 0)
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*v(u)/2'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*v(u)/2'
brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'

* CLOCKS
* D of int2's dacsel changes 10 ns into P1, as the SR latch's output does
vck   ck 0 pulse(0 {vdd} {t0} 0.5n 0.5n '0.5*tclk-0.5n' {tclk})
vhold hold 0 pwl(0 0 {thold} 0 '{thold}+0.5n' 1)
bckh  ckh 0 v = 'v(ck)*(1 - v(hold))'
vtog  dtog 0 pulse(0 {vdd} '{t0}+10n' 0.5n 0.5n '{tclk}-0.5n' '2*{tclk}')

* INT1 AND ITS LOAD
x vdd vddx ckh sigp sign rp rn dtog y1p y1n p2 int1_loaded

.subckt int1_loaded VDD VDDX CK SIGP SIGN RP RN DTOG Y1P Y1N P2
xck   CK CLK VDDX 0 src_clock
xclk  VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD RUN clkgen
* power-down and low-power controls, both inactive
VPD   PD 0 0
VLP   LP 0 0
xbias VDD 0 IB1 IB2 VCMI VCMO PD LP bias
xin   SIGP SIGN INP INN 0 src_input
xref  RP RN VREFP VREFN src_ref
xcref VREFP VREFN sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=80 m=80
xdac1 VDD 0 VDD P2D SP SPB SN SNB dacsel
xdac2 VDD 0 DTOG P2D SP2 SPB2 SN2 SNB2 dacsel
xint1 VDD 0 INP INN Y1P Y1N X1P X1N VREFP VREFN VCMI VCMO IB1 SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN int_shared CS=8 CI=32
xint2 VDD 0 Y1P Y1N Y2P Y2N X2P X2N VREFP VREFN VCMI VCMO IB2 SP2 SPB2 SN2 SNB2
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN int_split CS=2 CI=8 CD=1
xres  VDD 0 Y2P Y2N X1P X1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB resonator
xw    P1 P1B P1D P1DB P2 P2B P2D P2DB SP SPB SN SNB VCMI VCMO IB1 IB2 VREFP VREFN
+ VDD 0 Y1P Y1N Y2P Y2N X1P X1N 0 wire_top
.ends int1_loaded

.control
set num_threads=1
* a 0.2 mV error is at stake: tighten the tolerance for this run
option reltol=1e-4
save v(y1p) v(y1n) v(p2) v(x.clk) v(vdd)
let tclk = 78.125e-9
let t0 = 16*tclk
let tstopv = t0 + 53*tclk
* steps of at most 0.25 ns: with 0.5 ns the revised amplifier's run stopped at ss_hot with a time step too small
tran 0.1n $&tstopv 0 0.25n
let ya = v(y1p) - v(y1n)
let vh = v(vdd)[length(v(vdd)) - 1]/2
* the step's P2: P2D rises after P2, so P2's rise opens the slope window. CLK's rise that ends clock
* 47's P2 is read; the one that would end the step's P2 comes one period later.
let tw0 = t0 + 48.25*tclk
let tw2 = t0 + 47.9*tclk
meas tran tp2r when v(p2)=$&vh rise=1 td=$&tw0
meas tran tp2f0 when v(x.clk)=$&vh rise=1 td=$&tw2
let tp2f = tp2f0 + tclk
meas tran ya_end find ya at=$&tp2f
meas tran y_before find ya at=$&tp2f0
let tbend = tstopv - 0.5e-9
meas tran yb_end find ya at=$&tbend
meas tran p2_level find v(p2) at=$&tbend
let step = yb_end - y_before
let y10 = y_before + 0.1*step
let y90 = y_before + 0.9*step
meas tran t10 when ya=$&y10 cross=1 td=$&tp2r
meas tran t90 when ya=$&y90 cross=1 td=$&tp2r
let settle_err_pct = 100*abs(ya_end - yb_end)/abs(step)
let settle_slope_mean_v_us = 0.8*abs(step)/(t90 - t10)/1e6
let slope_max = 0
let sgn = step/abs(step)
let ts = tp2r
while ts < tp2r + 20e-9
  let te = ts + 0.5e-9
  meas tran ys find ya at=$&ts
  meas tran ye find ya at=$&te
  let slope = sgn*(ye - ys)/0.5e-9
  if slope > slope_max
    let slope_max = slope
  end
  let ts = ts + 0.25e-9
end
let settle_slope_v_us = slope_max/1e6
let settle_t90_ns = (t90 - tp2r)*1e9
let settle_step_v = step
let p2_long_ok = 0
if p2_level > vh
  let p2_long_ok = 1
end
* no reference, or no step: the figure fails
if p2_long_ok < 1
  let settle_err_pct = 100
end
if abs(step) < 0.1
  let settle_err_pct = 100
end
echo "settle_err_pct = $&settle_err_pct"
echo "settle_slope_v_us = $&settle_slope_v_us"
echo "settle_slope_mean_v_us = $&settle_slope_mean_v_us"
echo "settle_t90_ns = $&settle_t90_ns"
echo "settle_step_v = $&settle_step_v"
echo "settle_p2_long_ok = $&p2_long_ok"
.endc
.end
