cm_step: int1 amplifier, clocked SC CMFB recovery from a 0.3 V common-mode step (R3)
* The amplifier holds Ci1 (4 pF) across it on each side; Cs1 (1 pF) is switched as in the
* integrator (P1: top plate to VCMI, bottom to VDD/2; P2: top plate to the amplifier input,
* bottom to VDD/2), so the virtual grounds' common mode returns to VCMI by charge transfer and
* no differential input is applied. The phases come from clkgen, driven by the bench's clock
* driver (benches/sources.spice) at 12.8 MHz; VDD ramps in 1 us. After 128 clocks (the modulator's warm-up: the SC CMFB's level, refreshed
* through the 100 fF refresh caps against the control node's 3 pF, settles over tens of clocks) a charge of
* 150 fC is put on the CMFB control
* node (xdut.vctrl) in P1: the continuous loop then holds the outputs' common mode about
* 0.3 to 0.45 V low (150 fC over the two 200 fF sense caps, which move +-11 % with the corner)
* until the refresh caps remove it (cm_kick_mv prints the step seen).
* The bench samples vcm_out at the end of each P2 and counts the clocks from the step until vcm_out stays
* within 5 mV of its settled level before the step (the mean of the 16 clocks before it) to the end of the
* run (60 clocks); 200 if it never does. The settled level's distance from VCMO, the CMFB's static offset,
* is printed apart (cm_offset_mv); no recovery is counted (200) unless that level is within 20 mV of VCMO
* and the step moved the outputs by at least 0.2 V.
.include src/wires.spice
.include benches/sources.spice
.param tclk = 78.125n
vdd vdd 0 pwl(0 0 1u {vdd})
vdde vdde 0 pwl(0 0 1u {vdd})
xbias vdde 0 ib ib2 vcmi vcmo pd lp bias
* power-down and low-power controls, both inactive
vpd   pd 0 0
vlp   lp 0 0
xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
vddx vddx 0 pwl(0 0 1u {vdd})
vck ck 0 pulse(0 {vdd} 0 0.5n 0.5n '0.5*tclk-0.5n' {tclk})
xck ck clk vddx 0 src_clock
xclk vdde 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen
xwph p1 p1b p1d p1db p2 p2b p2d p2db 0 wire_phases
xdut vdd 0 inp inn outp outn vcmo ib p1 p1b p2 p2b run ota
* integrator in hold: Ci+ from INN to OUTP, Ci- from INP to OUTN
xcip inn outp sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=32 m=32
xcin inp outn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=32 m=32
* Cs1 per side with its top-plate and bottom-plate switches
xcs1p cs1tp cs1bp sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xs1tp2 cs1tp inn p2 p2b vdde 0 tgate_wide
xs1tp1 cs1tp vcmi p1 0 vcmi_switch
xs1bp cs1bp vcmo vdde 0 vdde 0 tgate_wide
xcs1n cs1tn cs1bn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=8 m=8
xs1tn2 cs1tn inp p2 p2b vdde 0 tgate_wide
xs1tn1 cs1tn vcmi p1 0 vcmi_switch
xs1bn cs1bn vcmo vdde 0 vdde 0 tgate_wide
xw inn inp outp outn cs1tp cs1tn cs1bp cs1bn 0 wire_int_shared CS=8 CI=32
* the common-mode charge step: 150 fC into the control node, in P1 of clock 128
istep 0 xdut.vctrl pulse(0 15u {128*tclk + 10n} 0.5n 0.5n 9.5n 1)
.control
set num_threads=1
* steps of at most 2 ns: a 0.5 ns limit cost a third more iterations, and the figures read late in P2
* moved less with it than between limits of 0.45 and 0.5 ns (cm_offset_mv 1.77 and 0.55)
tran 0.2n 14.8438u 0 2n
let vcm = (v(outp) + v(outn))/2
let verr = vcm - v(vcmo)
* the settled level: mean error at the end of P2 over clocks 112 to 127
let pre = 0
let k = 0
while k < 16
  let ts = (112 + k)*78.125e-9 + 76e-9
  meas tran ep find verr at=$&ts
  let pre = pre + ep/16
  let k = k + 1
end
* samples at the end of each P2, from clock 128 (the step) to clock 187
let nclk = 60
let errs = vector(nclk)
let k = 0
while k < nclk
  let ts = (128 + k)*78.125e-9 + 76e-9
  meas tran ek find verr at=$&ts
  let errs[k] = ek
  let k = k + 1
end
meas tran vmin min vcm from=10.0e-6 to=10.3e-6
let kick = vmin - (pre + v(vcmo)[length(v(vcmo)) - 1])
let last = -1
let k = 0
while k < nclk
  if abs(errs[k] - pre) >= 5e-3
    let last = k
  end
  let k = k + 1
end
let cm_recover_clocks = 200
if last < nclk - 1
  let cm_recover_clocks = last + 1
end
* no recovery is counted unless the loop held the outputs near VCMO before the step (within 20 mV, R8's
* tolerance) and the step really moved them (at least 0.2 V): a railed or dead loop reads 200
if abs(pre) > 20e-3
  let cm_recover_clocks = 200
end
if abs(kick) < 0.2
  let cm_recover_clocks = 200
end
let final_err_mv = 1e3*errs[nclk - 1]
let pre_err_mv = 1e3*pre
let kick_mv = 1e3*kick
echo "cm_recover_clocks = $&cm_recover_clocks"
echo "cm_final_err_mv = $&final_err_mv"
echo "cm_offset_mv = $&pre_err_mv"
echo "cm_kick_mv = $&kick_mv"
.endc
.end
