* mod_dc: the whole modulator on transistors, DC inputs of +0.4 V and -0.4 V differential (rows mod_dc,
* mod_power, mod_dc_typical, mod_dc_settled; R10).
* VDD ramps in 1 us and the input, the reference and the clock follow it about VDD/2, each through its
* driver in benches/sources.spice; the clock starts at 16 T. Then 128 warm-up clocks at +0.4 V, window A
* (512 counted clocks at +0.4 V), 32 clocks to re-settle at -0.4 V, window B (512 counted clocks at
* -0.4 V). The post script (benches/mod_post.py dc) reads the sampled bitstream and nodes that this deck
* writes, and prints err_pct, power_mw and the settle check.
.include src/shamod.spice
.include benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
* the input steps from +0.4 V to -0.4 V at the start of clock 640 (after window A)
.param tstep = 't0 + 640*tclk'

vdd   vdd 0 pwl(0 0 1u {vdd})
* ramp share of VDD, 0 to 1, for the sources that follow it
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
vdif  dif 0 pwl(0 0.4 {tstep} 0.4 '{tstep}+0.2n' -0.4)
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
* the DOUT pad's buffer, as a load
cdo   dout 0 50f
cdob  doutb 0 50f
xdut  vdd 0 inp inn refp refn clk dout doutb shamod

.control
set num_threads=1
save v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) i(vdd) v(vdd)
let tclk = 78.125e-9
let t0 = 16*tclk
let tstopv = t0 + 1184*tclk
tran 9.765625e-9 $&tstopv
let tA = t0 + 128*tclk
let tB = t0 + 672*tclk
* power: mean supply current over each 512-clock window only
meas tran iA avg i(vdd) from=$&tA to=$&tA+512*tclk
meas tran iB avg i(vdd) from=$&tB to=$&tB+512*tclk
let pw = -0.5*(iA + iB)*v(vdd)[length(v(vdd))-1]*1000
echo "power_mw = $&pw"
* sampled nodes, on the T/8 grid: the post script picks each clock's P1 and P2 samples
linearize v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata mod_dc.dat v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(inp) v(inn) v(vdd)
.endc
.end
