* bias_start: start-up of the bias cell from three starts, its release, its outputs and power (R9), and its modes
* (a) VDD ramps 0 to {vdd} in 1 us; (b) in 1 ms; (c) the zero state: VDD at {vdd} from t = 0 with every
* node, internal ones included, at 0 (uic: a node without .ic starts at 0, and a capacitor's initial voltage
* is the difference of its nodes' .ic values, so the PMOS gates jump with VDD and the core sits in its
* zero-current state). Each start has its own instance and supply; run 1 (40 us) holds (a), (c) and the
* output hold test, run 2 (1.04 ms, max step 1 us) holds (b).
* settle = from VDD at 99 % of its final value to the last time IB1 is outside 1 % of its final value
* (its value at the run's end); a start whose final IB1 is dead (under 2 uA, or under half the largest of
* the three) prints the run's length after VDD instead. branch = the start-up's current at the end (the
* injector MS3's pull on PB, taken by KCL at PB as id(MP2) - id(MN2) so that it reads 0 when MS3 is removed,
* plus the weak pull-up's current id(MS1a)) over the core branch current id(MN2), in %.
* (d) the modes, in run 1: VDD ramps in 1 us, LP is high from 8 to 14 us and PD from 16 to 26 us, both from the
* chip's control logic (src_logic). lp_ratio_ib1 and lp_ratio_ib2 = each output at 13.9 us (LP) over its value at
* 7.9 us; bias_pd_na = the cell's mean VDD current from 21 to 26 us (5 us into PD onwards), outputs included;
* pd_restart_us = from PD's fall to the last time IB1 is outside 1 % of its value at 40 us (a dead final IB1
* prints the run's length after PD's fall). IB1 and IB2 of (d) are read as the output devices' channel currents.

.include benches/sources.spice

* Each start's IB1 and IB2 feed the ota's bias input, as in the modulator: its diode MB1 and the gates of
* MB2, MB4 and MB10, lumped into one 40 um device whose drain is on a supply of its own (vdl), outside the
* bias cell's power.
vdl vdl 0 {vdd}

* PD and LP of starts (a), (b), (c) and the hold test, held low by the control logic
vlo lo 0 0
xlo lo pdlo vdl 0 src_logic
* ---- (a) 1 us ramp
vdda vdda 0 pwl 0 0 1u {vdd}
xa vdda 0 ib1a ib2a vcmia vcmoa pdlo pdlo bias
vsa1 ib1a la1 0
vsa2 ib2a la2 0
xla1 la1 la1 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xma1 vdl la1 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xla2 la2 la2 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xma2 vdl la2 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
cla1 ib1a 0 0.2p
cla2 ib2a 0 0.2p

* ---- (b) 1 ms ramp
vddb vddb 0 pwl 0 0 1m {vdd}
xb vddb 0 ib1b ib2b vcmib vcmob pdlo pdlo bias
vsb1 ib1b lb1 0
vsb2 ib2b lb2 0
xlb1 lb1 lb1 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmb1 vdl lb1 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xlb2 lb2 lb2 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmb2 vdl lb2 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
clb1 ib1b 0 0.2p
clb2 ib2b 0 0.2p

* ---- (c) zero state: VDD present, every node at 0
vddc vddc 0 {vdd}
xc vddc 0 ib1c ib2c vcmic vcmoc pdlo pdlo bias
vsc1 ib1c lc1 0
vsc2 ib2c lc2 0
xlc1 lc1 lc1 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmc1 vdl lc1 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xlc2 lc2 lc2 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmc2 vdl lc2 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
clc1 ib1c 0 0.2p
clc2 ib2c 0 0.2p
.ic v(ib1c)=0 v(ib2c)=0 v(vcmic)=0 v(vcmoc)=0 v(lc1)=0 v(lc2)=0
.ic v(xc.nb)=0 v(xc.pb)=0 v(xc.nr)=0 v(xc.su)=0

* ---- (d) modes: LP from 8 to 14 us, PD from 16 to 26 us
vddd vddd 0 pwl 0 0 1u {vdd}
vdxd vdxd 0 pwl 0 0 1u {vdd}
vlpd lpa 0 pwl 0 0 8u 0 8.001u {vdd} 14u {vdd} 14.001u 0
vpdd pda 0 pwl 0 0 16u 0 16.001u {vdd} 26u {vdd} 26.001u 0
xlpd lpa lpd vdxd 0 src_logic
xpdd pda pdd vdxd 0 src_logic
xd vddd 0 ib1d ib2d vcmid vcmod pdd lpd bias
vsd1 ib1d ld1 0
vsd2 ib2d ld2 0
xld1 ld1 ld1 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmd1 vdl ld1 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xld2 ld2 ld2 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmd2 vdl ld2 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
cld1 ib1d 0 0.2p
cld2 ib2d 0 0.2p
* Trapezoidal integration leaves capacitor currents ringing from step to step after the PD edges, several uA
* in the supply current at a constant state. The corners of vbrk are breakpoints, where ngspice takes a
* backward-Euler step that ends the ringing, so each reading of (d) starts clean.
vbrk brk 0 pwl 0 0 7.8u 0 13.8u 1 20.9u 0
rbrk brk 0 1k

* ---- output hold: IB1 and IB2 into voltage sources swept 0.4 -> 0.9 V after the start (20 to 36 us)
vddh vddh 0 pwl 0 0 1u {vdd}
xh vddh 0 ib1h ib2h vcmih vcmoh pdlo pdlo bias
vh1 ib1h 0 pwl 0 0 2u 0.4 20u 0.4 36u 0.9
vh2 ib2h 0 pwl 0 0 2u 0.4 20u 0.4 36u 0.9

.control
set num_threads=1
* failing values, kept if a run does not complete
let settle_a = 1e6
let settle_b = 1e6
let settle_c = 1e6
let br_a = 1e6
let br_b = 1e6
let br_c = 1e6
let ib1a_f = 0
let ib1b_f = 0
let ib1c_f = 0
let ib2_f = 0
let vcmi_f = 0
let vcmo_f = 0
let pw_f = 1e6
let hold1 = 1e6
let hold2 = 1e6
let gmr = 0
let vf = 1
let ok1 = 0
let ok2 = 0
let lp1 = 0
let lp2 = 0
let ipd = 1e6
let settle_d = 1e6
let vcmi_err = 1e6
let vcmo_err = 1e6

save time v(vdda) v(vddc) i(vdda) i(vsa1) i(vsa2) i(vsc1) v(vcmia) v(vcmoa) i(vh1) i(vh2) v(xa.nr)
+ @m.xa.xmn1.msky130_fd_pr__nfet_01v8[gm]
+ @m.xa.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xa.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xa.xms1a.msky130_fd_pr__pfet_01v8[id]
+ @m.xc.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xc.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xc.xms1a.msky130_fd_pr__pfet_01v8[id]
+ i(vddd)
+ @m.xd.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd.xmp3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xd.xmp4a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd.xmp4b.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 40u 0 20n uic
let n = length(time)
if time[n-1] > 39.9u
  let ok1 = 1
  let vf = v(vddc)[n-1]
  let ib1a_f = i(vsa1)[n-1]
  let ib1c_f = i(vsc1)[n-1]
  let ib2_f = i(vsa2)[n-1]
  let vcmi_f = v(vcmia)[n-1]
  let vcmo_f = v(vcmoa)[n-1]
  let pw_f = -i(vdda)[n-1] * vf
  * constant gm: gm(MN1) times RS (RS = V(NR) / id(MN2)); 1 for K = 4 in the square law
  let gmr = @m.xa.xmn1.msky130_fd_pr__nfet_01v8[gm][n-1] * v(xa.nr)[n-1] / @m.xa.xmn2.msky130_fd_pr__nfet_01v8[id][n-1]
  * settle of (a): VDD reaches 99 % at 0.99 us
  let ib = i(vsa1)
  let k = n - 1
  while k > 0
    if abs(ib[k] - ib1a_f) > 0.01 * abs(ib1a_f)
      break
    end
    let k = k - 1
  end
  let settle_a = time[k] - 0.99u
  if settle_a < 0
    let settle_a = 0
  end
  * settle of (c): VDD is final from t = 0
  let ib = i(vsc1)
  let k = n - 1
  while k > 0
    if abs(ib[k] - ib1c_f) > 0.01 * abs(ib1c_f)
      break
    end
    let k = k - 1
  end
  let settle_c = time[k]
  * release: start-up current over the core branch current
  let inj = abs(@m.xa.xmp2.msky130_fd_pr__pfet_01v8_lvt[id][n-1]) - abs(@m.xa.xmn2.msky130_fd_pr__nfet_01v8[id][n-1])
  let br_a = 100 * (abs(inj) + abs(@m.xa.xms1a.msky130_fd_pr__pfet_01v8[id][n-1])) / abs(@m.xa.xmn2.msky130_fd_pr__nfet_01v8[id][n-1])
  let inj = abs(@m.xc.xmp2.msky130_fd_pr__pfet_01v8_lvt[id][n-1]) - abs(@m.xc.xmn2.msky130_fd_pr__nfet_01v8[id][n-1])
  let br_c = 100 * (abs(inj) + abs(@m.xc.xms1a.msky130_fd_pr__pfet_01v8[id][n-1])) / abs(@m.xc.xmn2.msky130_fd_pr__nfet_01v8[id][n-1])
  * output hold: the current at pin 0.4 V (20 us) against 0.9 V (36 us), over the mean
  meas tran h1lo find i(vh1) at=20u
  meas tran h1hi find i(vh1) at=36u
  meas tran h2lo find i(vh2) at=20u
  meas tran h2hi find i(vh2) at=36u
  let hold1 = 200 * abs(h1lo - h1hi) / abs(h1lo + h1hi)
  let hold2 = 200 * abs(h2lo - h2hi) / abs(h2lo + h2hi)
  let vcmi_err = 1000 * (vcmi_f - vf * 5 / 18)
  let vcmo_err = 1000 * (vcmo_f - vf / 2)
* ---- modes (d)
  let n1 = 0
  let l1 = 0
  let n2 = 0
  let l2 = 0
  let ia = 0
  let ib1d = abs(@m.xd.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xd.xmp3b.msky130_fd_pr__pfet_01v8_lvt[id])
  let ib2d = abs(@m.xd.xmp4a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xd.xmp4b.msky130_fd_pr__pfet_01v8_lvt[id])
  meas tran n1 find ib1d at=7.9u
  meas tran l1 find ib1d at=13.9u
  meas tran n2 find ib2d at=7.9u
  meas tran l2 find ib2d at=13.9u
  meas tran ia avg i(vddd) from=21u to=26u
  if abs(n1) > 0 & abs(n2) > 0
    let lp1 = l1 / n1
    let lp2 = l2 / n2
  end
  if ia ne 0
    let ipd = -ia
  end
  let ib1d_f = ib1d[n-1]
  let ib = ib1d
  let k = n - 1
  while k > 0
    if abs(ib[k] - ib1d_f) > 0.01 * abs(ib1d_f)
      break
    end
    let k = k - 1
  end
  let settle_d = time[k] - 26u
  if settle_d < 0
    let settle_d = 0
  end
  if abs(ib1d_f) < 2u | abs(ib1d_f) < 0.5 * abs(ib1a_f)
    let settle_d = 40u - 26u
  end
end

destroy all
save time v(vddb) i(vsb1)
+ @m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xb.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xb.xms1a.msky130_fd_pr__pfet_01v8[id]
tran 1u 1.04m 0 1u uic
let n = length(time)
if time[n-1] > 1.0399m
  let ok2 = 1
  let ib1b_f = i(vsb1)[n-1]
  let ib = i(vsb1)
  let k = n - 1
  while k > 0
    if abs(ib[k] - ib1b_f) > 0.01 * abs(ib1b_f)
      break
    end
    let k = k - 1
  end
  let settle_b = time[k] - 0.99m
  if settle_b < 0
    let settle_b = 0
  end
  let inj = abs(@m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[id][n-1]) - abs(@m.xb.xmn2.msky130_fd_pr__nfet_01v8[id][n-1])
  let br_b = 100 * (abs(inj) + abs(@m.xb.xms1a.msky130_fd_pr__pfet_01v8[id][n-1])) / abs(@m.xb.xmn2.msky130_fd_pr__nfet_01v8[id][n-1])
end

* a start that ends dead never settled: the run's length after VDD
let ibmax = max(abs(ib1a_f), max(abs(ib1b_f), abs(ib1c_f)))
if abs(ib1a_f) < 2u | abs(ib1a_f) < 0.5 * ibmax
  let settle_a = 40u - 0.99u
end
if abs(ib1b_f) < 2u | abs(ib1b_f) < 0.5 * ibmax
  let settle_b = 1.04m - 0.99m
end
if abs(ib1c_f) < 2u | abs(ib1c_f) < 0.5 * ibmax
  let settle_c = 40u
end
if ok1 = 0
  let settle_a = 1e6
  let settle_c = 1e6
end
if ok2 = 0
  let settle_b = 1e6
end

let settle_us = 1e6 * max(settle_a, max(settle_b, settle_c))
let branch_pct = max(br_a, max(br_b, br_c))
let sa = 1e6 * settle_a
let sb = 1e6 * settle_b
let sc = 1e6 * settle_c
let ib1_ua = 1e6 * ib1a_f
let ib2_ua = 1e6 * ib2_f
let bias_power_uw = 1e6 * pw_f
echo "settle_a_us = $&sa"
echo "settle_b_us = $&sb"
echo "settle_c_us = $&sc"
echo "settle_us = $&settle_us"
echo "branch_a_pct = $&br_a"
echo "branch_b_pct = $&br_b"
echo "branch_c_pct = $&br_c"
echo "branch_pct = $&branch_pct"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vcmi = $&vcmi_f"
echo "vcmo = $&vcmo_f"
echo "bias_power_uw = $&bias_power_uw"
echo "ib1_hold_pct = $&hold1"
echo "ib2_hold_pct = $&hold2"
echo "core_gm_r = $&gmr"
let vcmi_ratio = vcmi_f / vf
let vcmo_ratio = vcmo_f / vf
echo "vcmi_ratio = $&vcmi_ratio"
echo "vcmo_ratio = $&vcmo_ratio"
echo "vcmi_err_mv = $&vcmi_err"
echo "vcmo_err_mv = $&vcmo_err"
let bias_pd_na = 1e9 * ipd
let pd_restart_us = 1e6 * settle_d
echo "lp_ratio_ib1 = $&lp1"
echo "lp_ratio_ib2 = $&lp2"
echo "bias_pd_na = $&bias_pd_na"
echo "pd_restart_us = $&pd_restart_us"
.endc
.end
