* pd_current: the whole modulator entering power-down from conversion, with CLK left running
.include src/shamod.spice
.include benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
* PD rises a third of a clock into clock 48, after the bias and the loop have run for about 40 clocks
.param tpd = '64.33*tclk'

* SOURCES
vdd   vdd 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*0.1'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*0.1'
brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
xin   sigp sign inp inn 0 src_input
xref  rp rn refp refn src_ref
vddx  vddx 0 pwl(0 0 1u {vdd})
vck   ck 0 pulse(0 {vdd} {t0} 0.5n 0.5n '0.5*tclk-0.5n' {tclk})
xck   ck clk vddx 0 src_clock
vpdi  pdi 0 pwl(0 0 {tpd} 0 {tpd+0.5e-9} {vdd})
xpd   pdi pd vddx 0 src_logic
vlpi  lpi 0 0
xlp   lpi lp vddx 0 src_logic
cdo   dout 0 50f
cdob  doutb 0 50f
xdut  vdd 0 inp inn refp refn clk dout doutb pd lp shamod

.control
set num_threads=1
save i(vdd) v(vdd) v(dout) v(xdut.p1) v(xdut.p2) v(xdut.p1d) v(xdut.p2d) v(xdut.p1b) v(xdut.p2b) v(xdut.p1db)
+ v(xdut.p2db) v(xdut.ib1)
let tclk = 78.125e-9
let tpd = 64.33*tclk
let tstopv = tpd + 80*tclk
tran 9.765625e-9 $&tstopv
let vv = v(vdd)[length(v(vdd))-1]

* CONVERTING BEFORE PD
* The last 16 clocks before PD must hold both decisions, with IB1 up.
let tc0 = tpd - 16*tclk
meas tran dout_low min v(dout) from=$&tc0 to=$&tpd
meas tran dout_high max v(dout) from=$&tc0 to=$&tpd
meas tran ib1_before avg v(xdut.ib1) from=$&tc0 to=$&tpd
let converting = 0
if dout_low < 0.3*vv
  if dout_high > 0.7*vv
    if ib1_before > 0.3
      let converting = 1
    end
  end
end

* QUIET IN PD
* From two clocks after PD (its retiming) to the end: no phase leaves its inactive level, DOUT holds.
let tq0 = tpd + 2*tclk
meas tran p1_max max v(xdut.p1) from=$&tq0 to=$&tstopv
meas tran p2_max max v(xdut.p2) from=$&tq0 to=$&tstopv
meas tran p1d_max max v(xdut.p1d) from=$&tq0 to=$&tstopv
meas tran p2d_max max v(xdut.p2d) from=$&tq0 to=$&tstopv
meas tran p1b_min min v(xdut.p1b) from=$&tq0 to=$&tstopv
meas tran p2b_min min v(xdut.p2b) from=$&tq0 to=$&tstopv
meas tran p1db_min min v(xdut.p1db) from=$&tq0 to=$&tstopv
meas tran p2db_min min v(xdut.p2db) from=$&tq0 to=$&tstopv
meas tran dout_pd_min min v(dout) from=$&tq0 to=$&tstopv
meas tran dout_pd_max max v(dout) from=$&tq0 to=$&tstopv
let high_phase = max(max(p1_max, p2_max), max(p1d_max, p2d_max))
let low_complement = min(min(p1b_min, p2b_min), min(p1db_min, p2db_min))
let dout_swing = dout_pd_max - dout_pd_min
let quiet = 0
if high_phase < 0.1*vv
  if low_complement > 0.9*vv
    if dout_swing < 0.1*vv
      let quiet = 1
    end
  end
end

* SUPPLY CURRENT
* Mean over the 12 whole clocks that end 80 clocks after PD, at least 5 us into PD.
let ti1 = tpd + 68*tclk
meas tran ipd avg i(vdd) from=$&ti1 to=$&tstopv
let pd_current_ua = -1e6*ipd
let pd_ok = converting*quiet
echo "pd_current_ua = $&pd_current_ua"
echo "pd_ok = $&pd_ok"
echo "info: converting before PD $&converting (DOUT $&dout_low to $&dout_high V, IB1 $&ib1_before V); quiet in PD $&quiet (phases at most $&high_phase V, complements at least $&low_complement V, DOUT moved $&dout_swing V)"
.endc
.end
