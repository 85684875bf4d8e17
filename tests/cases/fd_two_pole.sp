fd_two_pole: behavioural fully differential two-pole amplifier in an integrator's loop, for loop_post.py
* DM gain A(s) = a0/((1 + s/w1)(1 + s/w2)) with OUTP rising with INP, ideal outputs, pin capacitance cpin.
* Return side as in amp_loop: Ci from the node at INN to OUTP (and INP to OUTN), a phase's Cs to ground,
* so that T = A(s) ci/(ci + cs + cpin).
* CM: the control node ctl moves the outputs' common mode by -g0/((1 + s/u1)(1 + s/u2)); each output
* couples to ctl through a phase's cc, and ctl has cctl to ground, so that T = g0 2 cc/(2 cc + cctl).
* dm_sign and cm_sign = -1 turn either loop positive.
.param a0 = 3000
.param f1 = 10k
.param f2 = 40meg
.param ci = 1p
.param cpin = 0.1p
.param cs_p1 = 0.2p
.param cs_p2 = 1p
.param g0 = 1000
.param u1 = 10k
.param u2 = 4meg
.param cc_p1 = 0.2p
.param cc_p2 = 0.6p
.param cctl = 3p
.param dm_sign = 1
.param cm_sign = 1
.param twopi = 6.283185307179586
.csparam cs_p1 = {cs_p1}
.csparam cs_p2 = {cs_p2}
.csparam cc_p1 = {cc_p1}
.csparam cc_p2 = {cc_p2}

* ---- levels, and DC-only paths for the pins and the control node
vb vb 0 0.5
vcm0 vcm0 0 0.9
lbp inp vb 1e12
lbn inn vb 1e12
lbc ctl vb 1e12
cpinp inp 0 {cpin}
cpinn inn 0 {cpin}

* ---- DM path: two poles on 1 kOhm nodes
g1 0 n1 inp inn {dm_sign*a0/1e3}
r1 n1 0 1k
c1 n1 0 {1/(twopi*f1*1e3)}
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 {1/(twopi*f2*1e3)}
eop outp cmo n2 0 0.5
eon outn cmo n2 0 -0.5

* ---- CM path
g3 0 n3 ctl vb {cm_sign*g0/1e3}
r3 n3 0 1k
c3 n3 0 {1/(twopi*u1*1e3)}
g4 0 n4 n3 0 1m
r4 n4 0 1k
c4 n4 0 {1/(twopi*u2*1e3)}
ecmo cmo vcm0 n4 0 -1
ccp outp ctl {cc_p2}
ccn outn ctl {cc_p2}
cctl ctl 0 {cctl}
vcmt cmt 0 dc 0 ac 0
ccmt cmt ctl 1

* ---- Tian probes (return node xp/xn, pin inn/inp) and the return side
vtp inn xp dc 0 ac 0
itp 0 inn dc 0 ac 0
vtn inp xn dc 0 ac 0
itn 0 inp dc 0 ac 0
cip xp outp {ci}
cin xn outn {ci}
csp xp 0 {cs_p2}
csn xn 0 {cs_p2}

.control
set num_threads=1
let ph = 2
while ph > 0
  if ph = 2
    let cs = cs_p2
    let cc = cc_p2
    set loopfile = loop_p2.dat
  else
    let cs = cs_p1
    let cc = cc_p1
    set loopfile = loop_p1.dat
  end
  alter csp = $&cs
  alter csn = $&cs
  alter ccp = $&cc
  alter ccn = $&cc
  set ccval = $&cc
  * ---- DM run 1: voltage injection
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 180
  ac dec 50 10 10g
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
  ac dec 50 10 10g
  let vf2 = v(inn)
  let ii2 = -i(vtp)
  let vod2 = v(outp) - v(outn)
  let vid2 = v(inp) - v(inn)
  set pr2 = $curplot
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  * ---- CM run: control node driven
  alter @vcmt[acmag] = 1
  ac dec 50 10 10g
  alter @vcmt[acmag] = 0
  let icm = 2*pi*frequency*j(1)*$ccval*(v(outp) + v(outn))
  let idrv = -i(vcmt)
  let vcm = v(ctl)
  let vf1 = {$pr1}.vf1
  let ii1 = {$pr1}.ii1
  let vod1 = {$pr1}.vod1
  let vid1 = {$pr1}.vid1
  let vf2 = {$pr2}.vf2
  let ii2 = {$pr2}.ii2
  let vod2 = {$pr2}.vod2
  let vid2 = {$pr2}.vid2
  set wr_singlescale
  set wr_vecnames
  wrdata $loopfile vf1 ii1 vod1 vid1 vf2 ii2 vod2 vid2 vcm icm idrv
  let ph = ph - 1
end
.endc
.end
