* Differential loop: broken at each amplifier input pin with a Tian probe (series source VT*, shunt
* current IT*), driven antisymmetrically; the return side holds Ci, and in P2 Cs1 and Cg.
* Each phase's probe runs (run 1 voltage, run 2 current) and CM run are written to loop_p1.dat and
* loop_p2.dat; benches/loop_post.py forms the loop gains, the open-loop gain with the load and the margins.
* CM loop: the cell's control node xdut.VCTRL is driven through 1 F (AC only); the return it would
* take follows from the drive current and the current that the outputs push through the couplings
* that meet there (sense caps, refresh caps in P2, the refresh resistor R = 1/(fs Cr)).
* Switches in their on state are the integrators' own cells with EN fixed (tgate_wide for Cs1, two tgate
* for each of Cs2's, one for Cg's, vcmi_switch to VCMI); the capacitors are the integrators' MIM arrays.
* DC: inputs at VCMI through 1 GH from a differential servo (ideal, 0.2 nHz low-pass) that holds
* the outputs; the control node through the refresh resistors with their (VCMO - VBC) sources.
* refresh resistor R = 1/(fs Cr), Cr = 100 fF (the cell's CRA/CRB), at the deck's clock fs
.param req = {1/(fs*100e-15)}
.csparam fsc = {fs}
* ---- supplies: the amplifier alone on vdd; the bench switches and IB on vdde
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
* bias cell as in the modulator: IB1 into the amplifier through a 0 V sense source, IB2 into its diode load
xbias vdde 0 ib1 ib2 vcmi vcmo pd lp bias
* power-down inactive; low power as the deck sets lp
vpd   pd 0 0
vlp   lp 0 {lp*vdd}
* the LP inverter's output set to its state: with LP on at ff_hot the operating point in P1 otherwise
* failed through gmin and source stepping
.nodeset v(xbias.lpb) = {vdd*(1 - lp)}
vrun  run 0 {vdd}
vib ib1 ib 0
xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
vrefp vrefp 0 {vdd/2+0.4}
vrefn vrefn 0 {vdd/2-0.4}
vincm vincm 0 {vdd/2}
vy2 y2 0 {vdd/2}
* phases (start in P2; the control section alters them for P1)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
xdut vdd 0 inp inn outp outn vcmo ib p1 p1b p2 p2b run ota
* ---- DC-only input bias and differential servo (ideal, bench only)
lbp inp sbp 1e9
lbn inn sbn 1e9
eod od 0 outp outn 1
rlp od odl 1e9
clp odl 0 1
esp sbp vcmi odl 0 -50
esn sbn vcmi odl 0 50
* CM-only hold of the inputs: the Cs1 charge transfer returns the virtual grounds' common mode
* to VCMI once a clock, an equivalent 1/(fs Cs1) per side (78 kOhm at 12.8 MHz) acting on the CM alone
* (it takes no differential signal; it is what keeps the input pair's CM path out of the CMFB
* loop at low frequency, as in the switched circuit)
gcmp inp 0 value = {fs*1e-12*((v(inp) + v(inn))/2 - v(vcmi))}
gcmn inn 0 value = {fs*1e-12*((v(inp) + v(inn))/2 - v(vcmi))}
* ---- Tian probes (return node xp/xn, pin inn/inp)
vtp inn xp dc 0 ac 0
itp 0 inn dc 0 ac 0
vtn inp xn dc 0 ac 0
itn 0 inp dc 0 ac 0
* ---- integrator load, + side (Cs+, Ci+ at INN; Ci+ to OUTP)
xcip xp outp sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=32 m=32
xcs1p cs1tp cs1bp sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xs1tp2 cs1tp xp p2 p2b vdde 0 tgate_wide
xs1bp2 cs1bp vrefp p2 p2b vdde 0 tgate_wide
xs1tp1 cs1tp vcmi p1 0 vcmi_switch
xs1bp1 cs1bp vincm p1 p1b vdde 0 tgate_wide
xcgp cgtp y2 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 mult=1
xsgp2 cgtp xp p2 p2b vdde 0 tgate
xsgp1 cgtp vcmi p1 0 vcmi_switch
xcs2p cs2tp cs2bp sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=2 m=2
xs2bp1a outp cs2bp p1 p1b vdde 0 tgate
xs2bp1b outp cs2bp p1 p1b vdde 0 tgate
xs2tp1 cs2tp vcmi p1 0 vcmi_switch
xs2tp2a cs2tp vcmi p2 p2b vdde 0 tgate
xs2tp2b cs2tp vcmi p2 p2b vdde 0 tgate
xs2bb2a cs2bp cs2bn p2 p2b vdde 0 tgate
xs2bb2b cs2bp cs2bn p2 p2b vdde 0 tgate
* ---- integrator load, - side (Cs-, Ci- at INP; Ci- to OUTN)
xcin xn outn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=32 m=32
xcs1n cs1tn cs1bn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xs1tn2 cs1tn xn p2 p2b vdde 0 tgate_wide
xs1bn2 cs1bn vrefn p2 p2b vdde 0 tgate_wide
xs1tn1 cs1tn vcmi p1 0 vcmi_switch
xs1bn1 cs1bn vincm p1 p1b vdde 0 tgate_wide
xcgn cgtn y2 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 mult=1
xsgn2 cgtn xn p2 p2b vdde 0 tgate
xsgn1 cgtn vcmi p1 0 vcmi_switch
xcs2n cs2tn cs2bn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=2 m=2
xs2bn1a outn cs2bn p1 p1b vdde 0 tgate
xs2bn1b outn cs2bn p1 p1b vdde 0 tgate
xs2tn1 cs2tn vcmi p1 0 vcmi_switch
xs2tn2a cs2tn vcmi p2 p2b vdde 0 tgate
xs2tn2b cs2tn vcmi p2 p2b vdde 0 tgate
* ---- estimated wire loads and plate parasitics, as in int_shared
xw xp xn outp outn cs1tp cs1tn cs1bp cs1bn 0 wire_int_shared CS=8 CI=32
* ---- CM loop: refresh resistors with their sources, and the AC drive of the control node
ercp outp rcp vcmo xdut.vbc 1
rrp rcp xdut.vctrl {req}
ercn outn rcn vcmo xdut.vbc 1
rrn rcn xdut.vctrl {req}
vcmt cmt 0 dc 0 ac 0
ccmt cmt xdut.vctrl 1
* ---- threshold replicas (constant current 100 nA x W/L) and the output-NMOS replica for Iq
ithn35 vdde gn35 2.2857u
xthn35 gn35 gn35 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
ithn50 vdde gn50 1.6u
xthn50 gn50 gn50 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
ithp35 gp35 0 2.2857u
xthp35 gp35 gp35 vdde vdde sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
ithp50 gp50 0 1.6u
xthp50 gp50 gp50 vdde vdde sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2
ithp100 gp100 0 0.8u
ithp200 gp200 0 0.8u
xthp200 gp200 gp200 vdde vdde sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2
xthp100 gp100 gp100 vdde vdde sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2
eqga qga 0 xdut.b1 0 1
vqda qda 0 dc 0
eqdb qdb qda outp 0 1
xqa qdb qga 0 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=12
eqgb qgb 0 xdut.b2 0 1
vqdb2 qdb2 0 dc 0
eqdc qdc qdb2 outn 0 1
xqb qdc qgb 0 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=12

.control
set num_threads=1
let ph = 2
while ph > 0
  if ph = 1
    alter @vp1[dc] = $vddval
    alter @vp1b[dc] = 0
    alter @vp2[dc] = 0
    alter @vp2b[dc] = $vddval
  end
  op
  * every transistor's vds and vdsat at this phase's operating point, for benches/sat_post.py
  if ph = 2
    show m : vds vdsat > sat_p2.txt
  else
    show m : vds vdsat > sat_p1.txt
  end
  let vv = v(vdd)
  set vddval = $&vv
  let vtt = 0.05
  let vthn35 = v(gn35)
  let vthn50 = v(gn50)
  let vthp35 = vv - v(gp35)
  let vthp50 = vv - v(gp50)
  let vthp100 = vv - v(gp100)
  let vthp200 = vv - v(gp200)
  * margins vds - vdsat, vdsat ~ max(vgs - vth, 30 mV) + 50 mV (vth at 100 nA x W/L; checked
  * against the model's vdsat at tt, ss_cold and ff_hot, to which it adds 15 to 60 mV), in mV
  let m_tail = 1e3*((vv - v(xdut.ts)) - (max(vv - v(xdut.vbp) - vthp200, 0.03) + vtt))
  let a = (v(xdut.ts) - v(xdut.f1)) - (max(v(xdut.ts) - v(inp) - vthp35, 0.03) + vtt)
  let b = (v(xdut.ts) - v(xdut.f2)) - (max(v(xdut.ts) - v(inn) - vthp35, 0.03) + vtt)
  let m_pair = 1e3*min(a, b)
  let a = v(xdut.f1) - (max(v(xdut.br) - vthn50, 0.03) + vtt)
  let b = v(xdut.f2) - (max(v(xdut.br) - vthn50, 0.03) + vtt)
  let c = v(xdut.f1) - (max(v(xdut.vcm) - vthn50, 0.03) + vtt)
  let d = v(xdut.f2) - (max(v(xdut.vcm) - vthn50, 0.03) + vtt)
  let e = (v(xdut.b1) - v(xdut.f1)) - (max(v(xdut.vcn) - v(xdut.f1) - vthn35, 0.03) + vtt)
  let f = (v(xdut.b2) - v(xdut.f2)) - (max(v(xdut.vcn) - v(xdut.f2) - vthn35, 0.03) + vtt)
  let m_fold = 1e3*min(min(min(a, b), min(c, d)), min(e, f))
  let a = (vv - v(xdut.t1)) - (max(vv - v(xdut.vbpt) - vthp200, 0.03) + vtt)
  let b = (vv - v(xdut.t2)) - (max(vv - v(xdut.vbpt) - vthp200, 0.03) + vtt)
  let c = (vv - v(xdut.tr)) - (max(vv - v(xdut.vbpt) - vthp200, 0.03) + vtt)
  let m_top = 1e3*min(min(a, b), c)
  let a = (v(xdut.t1) - v(xdut.b1)) - (max(v(xdut.t1) - v(xdut.vabp) - vthp50, 0.03) + vtt)
  let b = (v(xdut.t2) - v(xdut.b2)) - (max(v(xdut.t2) - v(xdut.vabp) - vthp50, 0.03) + vtt)
  let c = (v(xdut.t1) - v(xdut.b1)) - (max(v(xdut.vabn) - v(xdut.b1) - vthn50, 0.03) + vtt)
  let d = (v(xdut.t2) - v(xdut.b2)) - (max(v(xdut.vabn) - v(xdut.b2) - vthn50, 0.03) + vtt)
  let e = (vv - v(outp)) - (max(vv - v(xdut.t1) - vthp50, 0.03) + vtt)
  let f = (vv - v(outn)) - (max(vv - v(xdut.t2) - vthp50, 0.03) + vtt)
  let g = v(outp) - (max(v(xdut.b1) - vthn50, 0.03) + vtt)
  let h = v(outn) - (max(v(xdut.b2) - vthn50, 0.03) + vtt)
  let m_out = 1e3*min(min(min(a, b), min(c, d)), min(min(e, f), min(g, h)))
  let a = v(xdut.vabp) - (max(v(ib) - vthn50, 0.03) + vtt)
  let b = (vv - v(xdut.vabn)) - (max(vv - v(xdut.vbp) - vthp200, 0.03) + vtt)
  let c = (vv - v(xdut.vcm)) - (max(vv - v(xdut.vctrl) - vthp100, 0.03) + vtt)
  let m_bias = 1e3*min(min(a, b), c)
  let vcm_out = (v(outp) + v(outn))/2
  let vcm_in = (v(inp) + v(inn))/2
  let vcmi_v = v(vcmi)
  let vcmo_v = v(vcmo)
  let iq = 1e6*(-i(vqda) - i(vqdb2))/2
  let pw = 1e6*vv*(-i(vdd) + i(vib))
  let mm = min(min(min(m_tail, m_pair), min(m_fold, m_top)), min(m_out, m_bias))
  let vctrl = v(xdut.vctrl)
  let vbc = v(xdut.vbc)
  let vod = v(outp) - v(outn)
  set mtail$&ph = $&m_tail
  set mpair$&ph = $&m_pair
  set mfold$&ph = $&m_fold
  set mtop$&ph = $&m_top
  set mout$&ph = $&m_out
  set mbias$&ph = $&m_bias
  set cmo$&ph = $&vcm_out
  set cmi$&ph = $&vcm_in
  set iq$&ph = $&iq
  set pw$&ph = $&pw
  set vctrl$&ph = $&vctrl
  set vbc$&ph = $&vbc
  set vod$&ph = $&vod
  set vcmo$&ph = $&vcmo_v
  set vcmi$&ph = $&vcmi_v
  * ---- DM run 1: voltage injection
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 180
  ac dec 20 10 10g
  let vf1 = v(inn)
  let ii1 = -i(vtp)
  let vod1 = v(outp) - v(outn)
  let vid1 = v(inp) - v(inn)
  set pr1 = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  * ---- DM run 2: current injection
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  alter @itn[acphase] = 180
  ac dec 20 10 10g
  let vf2 = v(inn)
  let ii2 = -i(vtp)
  let vod2 = v(outp) - v(outn)
  let vid2 = v(inp) - v(inn)
  set pr2 = $curplot
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  * ---- CM run: control node driven
  alter @vcmt[acmag] = 1
  ac dec 20 10 10g
  alter @vcmt[acmag] = 0
  * couplings of the control node to the outputs: sense 200 fF, refresh 100 fF joined in P2,
  * refresh resistor fs Cr; icm is their current into the node held at 0 V
  let s = 2*pi*frequency*j(1)
  if ph = 2
    let ycap = s*300e-15
  else
    let ycap = s*200e-15
  end
  let icm = ycap*(v(outp) + v(outn)) + fsc*100e-15*(v(rcp) + v(rcn))
  let idrv = -i(vcmt)
  let vcm = v(xdut.vctrl)
  * ---- both probe runs and the CM run, for benches/loop_post.py
  let vf1 = {$pr1}.vf1
  let ii1 = {$pr1}.ii1
  let vod1 = {$pr1}.vod1
  let vid1 = {$pr1}.vid1
  let vf2 = {$pr2}.vf2
  let ii2 = {$pr2}.ii2
  let vod2 = {$pr2}.vod2
  let vid2 = {$pr2}.vid2
  if ph = 2
    set loopfile = loop_p2.dat
  else
    set loopfile = loop_p1.dat
  end
  set wr_singlescale
  set wr_vecnames
  wrdata $loopfile vf1 ii1 vod1 vid1 vf2 ii2 vod2 vid2 vcm icm idrv
  let ph = ph - 1
end
* ---- figures of the operating point (the AC figures come from the post script)
let margin_tail_mv = min($mtail1, $mtail2)
let margin_pair_mv = min($mpair1, $mpair2)
let margin_fold_mv = min($mfold1, $mfold2)
let margin_top_mv = min($mtop1, $mtop2)
let margin_out_mv = min($mout1, $mout2)
let margin_bias_mv = min($mbias1, $mbias2)
let iq_out_ua = $iq2
let vcm_in = $cmi2
let vcm_out = $cmo2
let power_uw = $pw2
let okm = min(min(min(margin_tail_mv, margin_pair_mv), min(margin_fold_mv, margin_top_mv)), min(margin_out_mv, margin_bias_mv))
let e1 = max(abs($cmo2 - $vcmo2), abs($cmo1 - $vcmo1))
let e2 = max(abs($cmi2 - $vcmi2), abs($cmi1 - $vcmi1))
let e3 = max(abs($vod2), abs($vod1))
let vcm_out_error_mv = 1e3*e1
let vcm_in_error_mv = 1e3*e2
let op_ok = 0
if okm > 0
  if e1 < 0.02
    if e2 < 0.02
      if e3 < 0.01
        let op_ok = 1
      end
    end
  end
end
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_fold_mv = $&margin_fold_mv"
echo "margin_top_mv = $&margin_top_mv"
echo "margin_out_mv = $&margin_out_mv"
echo "margin_bias_mv = $&margin_bias_mv"
echo "iq_out_ua = $&iq_out_ua"
echo "vcm_in = $&vcm_in"
echo "vcm_out = $&vcm_out"
echo "vcm_out_error_mv = $&vcm_out_error_mv"
echo "vcm_in_error_mv = $&vcm_in_error_mv"
echo "power_uw = $&power_uw"
echo "op_ok = $&op_ok"
echo "info: VCTRL $vctrl2 V, VBC $vbc2 V, vod P2 $vod2 V, P1 $vod1 V, vcm_out P1 $cmo1 V, P2 $cmo2 V, VCMO $vcmo2 V"
.endc
