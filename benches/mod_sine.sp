* mod_sine: the whole modulator on transistors with a slow sine at -6 dBFS (0.4 V peak differential,
* fs/512 = 25 kHz, 1.75 periods in the 896 counted clocks), at tt (R12: at most 1024 clocks). VDD ramps in
* 1 us and the sources follow it about VDD/2 through their drivers (benches/sources.spice); the clock
* starts at 16 T; 128 warm-up clocks, then 896 counted: 1024 clocks in all. The post script
* (benches/mod_post.py sine) compares the sinc3-by-64 of the bitstream with the same filter of the input
* and prints the error (row mod_sine_err, the project's own).
.include src/shamod.spice
.include benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
.param fin = '1/(512*tclk)'

vdd   vdd 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
vdif  dif 0 sin(0 0.4 {fin} {t0})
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
cdo   dout 0 50f
cdob  doutb 0 50f
xdut  vdd 0 inp inn refp refn clk dout doutb pd lp shamod

.control
set num_threads=1
save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) v(vdd)
let tclk = 78.125e-9
let t0 = 16*tclk
let tstopv = t0 + 1024*tclk
tran 9.765625e-9 $&tstopv
linearize v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata mod_sine.dat v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) v(vdd)
.endc
.end
