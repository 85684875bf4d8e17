* amp_noise: int1 and int2 with their integrator loads in each phase, .noise (R2)
* ngspice has no periodic noise analysis, so each phase is frozen with its switches held on or off, and
* every figure is an estimate from .noise. What a capacitor keeps when a phase ends is the noise integrated
* over all frequencies (the sampled figures, 1 kHz to 10 GHz), not the in-band density. The switches' noise
* rolls off slowly above 1 GHz. The phase edges (about 0.35 ns) cannot sample faster noise, so the
* integration stops at 10 GHz and the share above 1 GHz is checked.
* The title line is a comment so that another deck can .include this one.
.include cells/bias.spice
.include cells/comparator.spice
.include src/shamod.spice
.include benches/sources.spice
* refresh resistor R = 1/(fs Cr), fs = 12.8 MHz, Cr = 100 fF (the amplifier's CRA/CRB)
.param req = 781.25k

* SUPPLY, BIAS AND REFERENCES
vdd   vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vcmi vcmo pd lp bias
* power-down and low-power controls, both inactive
vpd   pd 0 0
vlp   lp 0 0
vrun  run 0 {vdd}
vrp   rp 0 {vdd/2+0.4}
vrn   rn 0 {vdd/2-0.4}
xref  rp rn vrefp vrefn src_ref
xcref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=80 m=80
vsig  sig 0 {vdd/2}
xin   sig sig inp inn 0 src_input
btk   tk 0 v = temper

* PHASES
* P2 with D = 1 here, turned to P1 by the control section. The comparator stays in reset, since it loads
* only int2's output, which no P1 figure reads.
vp1   p1 0 0
vp1b  p1b 0 {vdd}
vp1d  p1d 0 0
vp1db p1db 0 {vdd}
vp2   p2 0 {vdd}
vp2b  p2b 0 0
vp2d  p2d 0 {vdd}
vp2db p2db 0 0
vsp   sp 0 {vdd}
vspb  spb 0 0
vsn   sn 0 0
vsnb  snb 0 {vdd}
vck   ck 0 0

* INT1
* As int_shared, with the amplifier's inputs brought out to the probes
xs1p  b1p   inp   p1d p1db vdd 0 tgate_wide
xsrpp b1p   vrefp sp  spb  vdd 0 tgate_wide
xsrnp b1p   vrefn sn  snb  vdd 0 tgate_wide
xt1p  t1p   vcmi  p1  0 vcmi_switch
xt2p  t1p   x1n   p2  p2b  vdd 0 tgate_wide
xcs1p t1p   b1p   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xci1p x1n   y1p   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=32 m=32
xs1n  b1n   inn   p1d p1db vdd 0 tgate_wide
xsrpn b1n   vrefn sp  spb  vdd 0 tgate_wide
xsrnn b1n   vrefp sn  snb  vdd 0 tgate_wide
xt1n  t1n   vcmi  p1  0 vcmi_switch
xt2n  t1n   x1p   p2  p2b  vdd 0 tgate_wide
xcs1n t1n   b1n   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xci1n x1p   y1n   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=32 m=32
xamp1 vdd 0 a1p a1n y1p y1n vcmo ib1 p1 p1b p2 p2b run ota
xw1   x1p x1n y1p y1n t1p t1n b1p b1n 0 wire_int_shared CS=8 CI=32

* RESONATOR
xres  vdd 0 y2p y2n x1p x1n vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db resonator

* INT2
* As int_split, with the amplifier's inputs brought out to the probes
xs21pa bs2p y1p   p1d p1db vdd 0 tgate
xs21pb bs2p y1p   p1d p1db vdd 0 tgate
xs22pa bs2p vcmo  p2d p2db vdd 0 tgate
xs22pb bs2p vcmo  p2d p2db vdd 0 tgate
xd21p  bd2p vcmo  p1d p1db vdd 0 tgate
xd2rpp bd2p vrefp sp  spb  vdd 0 tgate
xd2rnp bd2p vrefn sn  snb  vdd 0 tgate
xt21p  t2p  vcmi  p1  0 vcmi_switch
xt22pa t2p  x2n   p2  p2b  vdd 0 tgate
xt22pb t2p  x2n   p2  p2b  vdd 0 tgate
xcs2p  t2p  bs2p  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=2 m=2
xcd2p  t2p  bd2p  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=1 m=1
xci2p  x2n  y2p   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xs21na bs2n y1n   p1d p1db vdd 0 tgate
xs21nb bs2n y1n   p1d p1db vdd 0 tgate
xs22na bs2n vcmo  p2d p2db vdd 0 tgate
xs22nb bs2n vcmo  p2d p2db vdd 0 tgate
xd21n  bd2n vcmo  p1d p1db vdd 0 tgate
xd2rpn bd2n vrefn sp  spb  vdd 0 tgate
xd2rnn bd2n vrefp sn  snb  vdd 0 tgate
xt21n  t2n  vcmi  p1  0 vcmi_switch
xt22na t2n  x2p   p2  p2b  vdd 0 tgate
xt22nb t2n  x2p   p2  p2b  vdd 0 tgate
xcs2n  t2n  bs2n  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=2 m=2
xcd2n  t2n  bd2n  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=1 m=1
xci2n  x2p  y2n   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xamp2  vdd 0 a2p a2n y2p y2n vcmo ib2 p1 p1b p2 p2b run ota
xw2    x2p x2n y2p y2n t2p t2n bs2p bs2n bd2p bd2n 0 wire_int_split CS=2 CI=8 CD=1

* COMPARATOR
xcmp  vdd 0 y2p y2n ck dout doutb comparator
cdo   dout 0 50f
cdob  doutb 0 50f

* WIRES ABOVE THE INTEGRATORS
xw    p1 p1b p1d p1db p2 p2b p2d p2db sp spb sn snb vcmi vcmo ib1 ib2 vrefp vrefn
+ dout doutb y1p y1n y2p y2n x1p x1n 0 wire_top

* PROBES
* Each amplifier's inputs sit behind a differential test source (noiseless VCVS), where its own
* input-referred noise would be; inoise is referred to it. ecs1 reads the voltage across both Cs1.
vtst1 tst1 0 dc 0 ac 1
etp1  a1p x1p tst1 0 0.5
etn1  a1n x1n tst1 0 -0.5
vtst2 tst2 0 dc 0 ac 1
etp2  a2p x2p tst2 0 0.5
etn2  a2n x2n tst2 0 -0.5
ecs1p cs1a 0 t1p b1p 1
ecs1n cs1 cs1a t1n b1n -1

* DC-ONLY BIAS (R8)
* The virtual grounds see only capacitors, so each is held at VCMI through 1 TH from a differential servo
* on the outputs (gain 50 behind a 0.16 nHz low-pass, a VCCS of 1 S into 1e9 F). Inductors and controlled
* sources make no noise, and 1 TH is open from 1 Hz up. The low-pass was first 1 nS into 1 F, which left the
* operating point's matrix so ill-conditioned that Newton failed on some mismatch samples at ss_hot. The
* refresh resistors that bias each CMFB control node (as in amp_loop) do make noise, but only into that node,
* which moves the common mode and not the differential figures. The bias cell's noise reaches both sides
* alike through IB, VCMI and VCMO.
bo1   o1 0 v = v(y1p) - v(y1n)
gl1   0 l1 o1 l1 1
cl1   l1 0 1e9
bs1p  s1p 0 v = v(vcmi) - 50*v(l1)
bs1n  s1n 0 v = v(vcmi) + 50*v(l1)
ls1p  s1p x1p 1e12
ls1n  s1n x1n 1e12
bo2   o2 0 v = v(y2p) - v(y2n)
gl2   0 l2 o2 l2 1
cl2   l2 0 1e9
bs2p  s2p 0 v = v(vcmi) - 50*v(l2)
bs2n  s2n 0 v = v(vcmi) + 50*v(l2)
ls2p  s2p x2p 1e12
ls2n  s2n x2n 1e12
ec1p  y1p rc1p vcmo xamp1.vbc 1
rc1p  rc1p xamp1.vctrl {req}
ec1n  y1n rc1n vcmo xamp1.vbc 1
rc1n  rc1n xamp1.vctrl {req}
ec2p  y2p rc2p vcmo xamp2.vbc 1
rc2p  rc2p xamp2.vctrl {req}
ec2n  y2n rc2n vcmo xamp2.vbc 1
rc2n  rc2n xamp2.vctrl {req}

* Start the operating point's search at the levels the bias and the servos hold, VCMI at the virtual grounds
* and VCMO at the outputs: from zero, Newton failed on some mismatch samples at ss_hot.
.nodeset v(x1p)={0.2778*vdd} v(x1n)={0.2778*vdd} v(x2p)={0.2778*vdd} v(x2n)={0.2778*vdd}
.nodeset v(y1p)={vdd/2} v(y1n)={vdd/2} v(y2p)={vdd/2} v(y2n)={vdd/2}

.control
set num_threads=1
* KLU refuses .noise. A header may ask for it (signoff's does), and the last option given wins, so the
* sparse solver is set here, ahead of every analysis.
option sparse
let vv = @vdd[dc]
set vddval = $&vv
set wr_singlescale
set wr_vecnames

* LOW-POWER MODE
* With amp_noise_lp set (the model's run of the low-power mode) the bias cell halves IB1 and IB2, the refresh
* resistors are 1/(fs Cr) at 6.4 MHz, and the band is 50 kHz.
set band = 100k
if $?amp_noise_lp
  alter vlp dc = $vddval
  alter rc1p = 1.5625e6
  alter rc1n = 1.5625e6
  alter rc2p = 1.5625e6
  alter rc2n = 1.5625e6
  set band = 50k
end

* Each figure starts at -1 and takes the value of a run that gave one. Every run is preceded by destroy
* all, so that a run that fails leaves no older plot for its figure to be read from.
set kelvins = -1
set differential_p1 = 1
set common_p1 = 1
set differential_p2 = 1
set common_p2 = 1
set x1_sampled = -1
set x1_to_1ghz = -1
set x1_inband = -1
set x1_density = -1
set x2_sampled = -1
set x2_to_1ghz = -1
set y1_sampled = -1
set y1_to_1ghz = -1
set cs1_noise = -1
set poly_noise = -1
set diffusion_noise = -1

* P2: INT1 AND INT2 INTEGRATING
destroy all
op
let val = v(tk) + 273.15
set kelvins = $&val
let val = max(abs(v(y1p) - v(y1n)), abs(v(y2p) - v(y2n)))
set differential_p2 = $&val
let val = max(abs((v(y1p) + v(y1n))/2 - v(vcmo)), abs((v(y2p) + v(y2n))/2 - v(vcmo)))
set common_p2 = $&val

destroy all
noise v(x1p,x1n) vtst1 dec 20 1k 10g
let val = 1e6*onoise_total
set x1_sampled = $&val
setplot previous
* input-referred density at 1 MHz (point 60)
let val = 1e9*inoise_spectrum[60]
set x1_density = $&val
wrdata amp_noise_x1.dat inoise_spectrum onoise_spectrum
if $?amp_noise_lean = 0
destroy all
noise v(x1p,x1n) vtst1 dec 20 1k 1g
let val = 1e6*onoise_total
set x1_to_1ghz = $&val
end
* in band: the input-referred density from 1 Hz to the band's edge, the estimate that R2 warns against
destroy all
noise v(x1p,x1n) vtst1 dec 20 1 $band
let val = 1e6*inoise_total
set x1_inband = $&val

destroy all
noise v(x2p,x2n) vtst2 dec 20 1k 10g
let val = 1e6*onoise_total
set x2_sampled = $&val
if $?amp_noise_lean = 0
destroy all
noise v(x2p,x2n) vtst2 dec 20 1k 1g
let val = 1e6*onoise_total
set x2_to_1ghz = $&val
end

if $?amp_noise_lean = 0
* BIAS RESISTORS
* a poly resistor of the VCMI ladder and the diffusion resistor of the beta multiplier
destroy all
noise v(vcmi) vtst1 dec 10 1k 10g 1
let val = 1e6*onoise_total_r.xbias.xrl5.x0.rbody
set poly_noise = $&val
destroy all
noise v(ib1) vtst1 dec 10 1k 10g 1
let val = 1e6*onoise_total_r.xbias.xrs.r0
set diffusion_noise = $&val
end

* P1: INT1 HOLDING, CS2 SAMPLING Y1
alter @vp1[dc] = $vddval
alter @vp1b[dc] = 0
alter @vp1d[dc] = $vddval
alter @vp1db[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $vddval
alter @vp2d[dc] = 0
alter @vp2db[dc] = $vddval
alter @vsp[dc] = 0
alter @vspb[dc] = $vddval
destroy all
op
let val = max(abs(v(y1p) - v(y1n)), abs(v(y2p) - v(y2n)))
set differential_p1 = $&val
let val = max(abs((v(y1p) + v(y1n))/2 - v(vcmo)), abs((v(y2p) + v(y2n))/2 - v(vcmo)))
set common_p1 = $&val

destroy all
noise v(y1p,y1n) vtst1 dec 20 1k 10g
let val = 1e6*onoise_total
set y1_sampled = $&val
if $?amp_noise_lean = 0
destroy all
noise v(y1p,y1n) vtst1 dec 20 1k 1g
let val = 1e6*onoise_total
set y1_to_1ghz = $&val
end

if $?amp_noise_lean = 0
* Cs1 between its switches: kT/C from the switches, or far less if they made none
destroy all
noise v(cs1) vtst1 dec 20 1k 10g
let val = 1e6*onoise_total
set cs1_noise = $&val
end

* CHECKS
* A lean run (the model bench sets amp_noise_lean) makes only the figures the model takes; the checks of
* the share above 1 GHz and of the switches' noise stay with the full run (make noise).
destroy all
let failed = 0
if $?amp_noise_lean
  set figures = ( $x1_sampled $x1_inband $x1_density $x2_sampled $y1_sampled $kelvins )
else
  set figures = ( $x1_sampled $x1_to_1ghz $x1_inband $x1_density $x2_sampled $x2_to_1ghz $y1_sampled $y1_to_1ghz $cs1_noise $poly_noise $diffusion_noise $kelvins )
end
foreach value $figures
  let bad = 1
  if $value > 0
    if $value < 1e6
      let bad = 0
    end
  end
  let failed = failed + bad
end
if failed > 0
  echo "amp_noise: $&failed noise runs gave no figure, nan or zero"
  quit 1
end

let op_dm_mv = 1e3*max($differential_p1, $differential_p2)
let op_cm_mv = 1e3*max($common_p1, $common_p2)
echo "info: estimates from .noise with each phase frozen (ngspice has no periodic noise analysis)"
echo "info: outputs within $&op_dm_mv mV of zero differential, common modes within $&op_cm_mv mV of VCMO"
let failed = 0
if op_dm_mv > 10
  echo "amp_noise: an output is off zero differential by more than 10 mV"
  let failed = 1
end
if op_cm_mv > 20
  echo "amp_noise: an output common mode is off VCMO by more than 20 mV"
  let failed = 1
end
if $?amp_noise_lean
  echo "info: lean run: no share above 1 GHz, switch noise or bias resistor figures"
else
  let x1_above_1ghz_pct = 100*(1 - ($x1_to_1ghz/$x1_sampled)^2)
  let x2_above_1ghz_pct = 100*(1 - ($x2_to_1ghz/$x2_sampled)^2)
  let y1_above_1ghz_pct = 100*(1 - ($y1_to_1ghz/$y1_sampled)^2)
  let above = max(max(x1_above_1ghz_pct, x2_above_1ghz_pct), y1_above_1ghz_pct)
  let cs1_ktc_ratio = $cs1_noise/(1e6*sqrt(2*boltz*$kelvins/1e-12))
  echo "info: share above 1 GHz: x1 $&x1_above_1ghz_pct %, x2 $&x2_above_1ghz_pct %, y1 $&y1_above_1ghz_pct %"
  echo "info: across both Cs1 in P1 $cs1_noise uV, $&cs1_ktc_ratio of sqrt(2kT/1 pF)"
  echo "info: bias ladder poly resistor $poly_noise uV at VCMI, diffusion resistor $diffusion_noise uV at IB1"
  if above > 20
    echo "amp_noise: more than 20 % of a sampled figure lies above 1 GHz"
    let failed = 1
  end
  if cs1_ktc_ratio < 0.7
    echo "amp_noise: the switches make too little noise"
    let failed = 1
  end
  if cs1_ktc_ratio > 1.3
    echo "amp_noise: Cs1 holds more than its switches' noise"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

let x1_sampled_uv = $x1_sampled
let x1_inband_uv = $x1_inband
let x1_density_nv = $x1_density
let y1_hold_sampled_uv = $y1_sampled
let x2_sampled_uv = $x2_sampled
echo "x1_sampled_uv = $&x1_sampled_uv"
echo "x1_inband_uv = $&x1_inband_uv"
echo "x1_density_nv = $&x1_density_nv"
echo "y1_hold_sampled_uv = $&y1_hold_sampled_uv"
echo "x2_sampled_uv = $&x2_sampled_uv"
.endc
.end
