* int_step: one-clock sign and size of each integrator's step, and of the resonator's y2-to-y1 step
* (R4; design review C1). Transistor integrators, clkgen and dacsel with D forced; bias cells
* as in the modulator (one per pair of amplifiers), so that the integrators run on their own currents.
* Each integrator first rests: its input cancels its DAC charge (u - v = 0) for 47 warm-up clocks; the input
* steps in the middle of clock 47's P2 (when the bottom plates are on the reference), so clock 48 samples it
* and the step is read from P1 of clock 48 to P1 of clock 49.
*   A: int1, u 0.8 -> 0.1 V, D = 1: dy1 = a1 (0.1 - 0.8) = -0.175 V     B: u -0.8 -> 0.1 V, D = 0: +0.225 V
*   C: int2, y1 0.4 -> 0.1 V, D = 1: dy2 = a2 0.1 - (Cd2/Ci2) 0.8 = -0.075 V   D: y1 -0.4 -> 0.1, D = 0: +0.125 V
*   E/F: int1 at rest (u = 0.8 V, D = 1) with the resonator fed y2 = +0.4 / -0.4 V: over 16 clocks
*        dy1(E) - dy1(F) = -g 0.8 V 16 with g = Cg/Ci1 = 13 fF/4 pF: -41.6 mV. A positive ratio is the -g sign.
.include src/shamod.spice
.include benches/sources.spice
.param tclk = 78.125n
.param t0 = '16*tclk'
.param tstep = 't0 + 47.75*tclk'

vdd   vdd 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
xref  rp rn refp refn src_ref
* the IP's reference decoupling, as in src/shamod.spice
xcref refp refn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=80 m=80
vddx  vddx 0 pwl(0 0 1u {vdd})
vck   ck 0 pulse(0 {vdd} {t0} 0.5n 0.5n '0.5*tclk-0.5n' {tclk})
xck   ck clk vddx 0 src_clock
xclk  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen
* power-down and low-power controls, both inactive
vpd   pd 0 0
vlp   lp 0 0
vd1   d1 0 pwl(0 0 1u {vdd})
vd0   d0 0 0
xdac1 vdd 0 d1 p2d sp1 spb1 sn1 snb1 dacsel
xdac0 vdd 0 d0 p2d sp0 spb0 sn0 snb0 dacsel
* differential steps (half on each side) about VDD/2
vua   ua 0 pwl(0 0.8 {tstep} 0.8 '{tstep}+0.2n' 0.1)
vub   ub 0 pwl(0 -0.8 {tstep} -0.8 '{tstep}+0.2n' 0.1)
vuc   uc 0 pwl(0 0.4 {tstep} 0.4 '{tstep}+0.2n' 0.1)
vud   ud 0 pwl(0 -0.4 {tstep} -0.4 '{tstep}+0.2n' 0.1)
bap   sap 0 v = 'v(vdd)/2 + v(ramp)*v(ua)/2'
ban   san 0 v = 'v(vdd)/2 - v(ramp)*v(ua)/2'
bbp   sbp 0 v = 'v(vdd)/2 + v(ramp)*v(ub)/2'
bbn   sbn 0 v = 'v(vdd)/2 - v(ramp)*v(ub)/2'
bcp   scp 0 v = 'v(vdd)/2 + v(ramp)*v(uc)/2'
bcn   scn 0 v = 'v(vdd)/2 - v(ramp)*v(uc)/2'
bdp   sdp 0 v = 'v(vdd)/2 + v(ramp)*v(ud)/2'
bdn   sdn 0 v = 'v(vdd)/2 - v(ramp)*v(ud)/2'
bep   sep 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
ben   sen 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
by2p  sy2p 0 v = 'v(vdd)/2 + 0.2*v(ramp)'
by2n  sy2n 0 v = 'v(vdd)/2 - 0.2*v(ramp)'
* int1's inputs come from the baseband's source, int2's and the resonator's from a holding amplifier
xina  sap san ap an 0 src_input
xinb  sbp sbn bp bn 0 src_input
xine  sep sen ep en 0 src_input
xinf  sep sen fp fn 0 src_input
xinc  scp scn cp cn 0 src_hold
xind  sdp sdn dp dn 0 src_hold
xiny  sy2p sy2n y2p y2n 0 src_hold
xinyb sy2n sy2p y2bp y2bn 0 src_hold
xbac  vdd 0 iba ibc vcmi vcmo pd lp bias
xbbd  vdd 0 ibb ibd vcmi2 vcmo2 pd lp bias
xbe   vdd 0 ibe ibe2 vcmi3 vcmo3 pd lp bias
xbf   vdd 0 ibf ibf2 vcmi4 vcmo4 pd lp bias
xle2  ibe2 ibe2 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
xlf2  ibf2 ibf2 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
xa vdd 0 ap an yap yan xap xan refp refn vcmi vcmo iba sp1 spb1 sn1 snb1 p1 p1b p1d p1db p2 p2b p2d p2db run int_shared CS=8 CI=32
xb vdd 0 bp bn ybp ybn xbp xbn refp refn vcmi vcmo ibb sp0 spb0 sn0 snb0 p1 p1b p1d p1db p2 p2b p2d p2db run int_shared CS=8 CI=32
xc vdd 0 cp cn ycp ycn xcp xcn refp refn vcmi vcmo ibc sp1 spb1 sn1 snb1 p1 p1b p1d p1db p2 p2b p2d p2db run int_split CS=2 CI=8 CD=1
xd vdd 0 dp dn ydp ydn xdp xdn refp refn vcmi vcmo ibd sp0 spb0 sn0 snb0 p1 p1b p1d p1db p2 p2b p2d p2db run int_split CS=2 CI=8 CD=1
xe vdd 0 ep en yep yen xep xen refp refn vcmi vcmo ibe sp1 spb1 sn1 snb1 p1 p1b p1d p1db p2 p2b p2d p2db run int_shared CS=8 CI=32
xre vdd 0 y2p y2n xep xen vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db resonator
xf vdd 0 fp fn yfp yfn xfp xfn refp refn vcmi vcmo ibf sp1 spb1 sn1 snb1 p1 p1b p1d p1db p2 p2b p2d p2db run int_shared CS=8 CI=32
xrf vdd 0 y2bp y2bn xfp xfn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db resonator

.control
set num_threads=1
save v(yap) v(yan) v(ybp) v(ybn) v(ycp) v(ycn) v(ydp) v(ydn) v(yep) v(yen) v(yfp) v(yfn)
let tclk = 78.125e-9
let t0 = 16*tclk
let tstopv = t0 + 65*tclk
* steps of at most 2 ns: the ratios are read in P1 after the outputs have settled, and a 0.5 ns limit
* cost 40 % more iterations for the same ratios within 1e-4
tran 0.1n $&tstopv 0 2n
let ya = v(yap) - v(yan)
let yb = v(ybp) - v(ybn)
let yc = v(ycp) - v(ycn)
let yd = v(ydp) - v(ydn)
let ye = v(yep) - v(yen)
let yf = v(yfp) - v(yfn)
let ta = t0 + 48*tclk + 0.25*tclk
let tb = t0 + 49*tclk + 0.25*tclk
let tc = t0 + 64*tclk + 0.25*tclk
meas tran a0 find ya at=$&ta
meas tran a1 find ya at=$&tb
meas tran b0 find yb at=$&ta
meas tran b1 find yb at=$&tb
meas tran c0 find yc at=$&ta
meas tran c1 find yc at=$&tb
meas tran d0 find yd at=$&ta
meas tran d1 find yd at=$&tb
meas tran e0 find ye at=$&ta
meas tran e1 find ye at=$&tc
meas tran f0 find yf at=$&ta
meas tran f1 find yf at=$&tc
let r_a = (a1 - a0)/(-0.175)
let r_b = (b1 - b0)/0.225
let r_c = (c1 - c0)/(-0.075)
let r_d = (d1 - d0)/0.125
let r_res = ((e1 - e0) - (f1 - f0))/(-0.0416)
echo "int1_ratio_d1 = $&r_a"
echo "int1_ratio_d0 = $&r_b"
echo "int2_ratio_d1 = $&r_c"
echo "int2_ratio_d0 = $&r_d"
echo "res_ratio = $&r_res"
.endc
.end
