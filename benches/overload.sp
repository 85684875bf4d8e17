overload: the whole modulator at 1.2 times full scale for 20 clocks, then 0 V (R11)
* VDD ramps in 1 us and the sources follow it about VDD/2 through their drivers (benches/sources.spice);
* the clock starts at 16 T. 128 warm-up clocks at 0 V, then +0.96 V differential from the middle of
* clock 127's P2 (clocks 128 to 147 sample it), then 0 V again from the middle of clock 147's P2
* (clock 148 is the first to sample 0 V), and 72 clocks more: 220 clocks in all. The post script
* (benches/overload_post.py) reads the samples written here, runs the ideal loop with the integrators'
* extreme outputs of this run as its clip levels, and prints the recovery figures and the common-mode
* check.
.include src/shamod.spice
.include benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
.param ton = 't0 + 127.75*tclk'
.param toff = 't0 + 147.75*tclk'

vdd   vdd 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
vdif  dif 0 pwl(0 0 {ton} 0 '{ton}+0.2n' 0.96 {toff} 0.96 '{toff}+0.2n' 0)
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*v(dif)/2'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*v(dif)/2'
brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
xin   sigp sign inp inn 0 src_input
xref  rp rn refp refn src_ref

* the clock driver has its own supply, outside the modulator's power
vddx  vddx 0 pwl(0 0 1u {vdd})
vck   ck 0 pulse(0 {vdd} {t0} 0.5n 0.5n '0.5*tclk-0.5n' {tclk})
xck   ck clk vddx 0 src_clock
vpdi  pdi 0 0
xpd   pdi pd vddx 0 src_logic
vlpi  lpi 0 0
xlp   lpi lp vddx 0 src_logic
* the DOUT pad's buffer, as a load
cdo   dout 0 50f
cdob  doutb 0 50f
xdut  vdd 0 inp inn refp refn clk dout doutb pd lp shamod

.control
set num_threads=1
save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(inp) v(inn) v(vdd)
let tclk = 78.125e-9
let t0 = 16*tclk
let tstopv = t0 + 220*tclk
tran 9.765625e-9 $&tstopv
* sampled nodes, on the T/8 grid: the post script picks each clock's P1 and end-of-P1 samples
linearize v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(inp) v(inn) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(inp) v(inn) v(vdd)
.endc
.end
