int_seq: the integrators driven by a known input and bitstream, and the comparator's threshold
* The model's block run (model/params.py). int1, the resonator and int2 are connected as in src/shamod.spice,
* but DOUT comes from the bench: a bitstream of the ideal loop on the same input, so that the states stay
* within their range. y1 and y2 are read in P1 of every clock, and the per-clock steps give a1, a2, b a2 and
* g with their signs (design review S1). The comparator under test sits on its own input, a staircase up
* and down, and one MIM unit is charged from a known current to read the corner's capacitance.
* int_seq_drive.spice is written beside the deck by benches/model.py: the PWL sources vu (input), vds
* (bitstream) and vcs (comparator staircase), the clock's period tclk and start t0, the low-power mode, and
* tstopv and nclk for the control section.
.include src/shamod.spice
.include benches/sources.spice
.include int_seq_drive.spice

* SUPPLY, REFERENCE AND CLOCK
* CLK starts one clock ahead of t0: clkgen comes up with its phases off and takes PD in on CLK's first edges,
* so its first P1 falls at t0, where the drive's first clock begins.
vdd   vdd 0 pwl(0 0 1u {vdd})
bramp ramp 0 v = 'min(max(v(vdd)/{vdd}, 0), 1)'
brefp rp 0 v = 'v(vdd)/2 + 0.4*v(ramp)'
brefn rn 0 v = 'v(vdd)/2 - 0.4*v(ramp)'
xref  rp rn refp refn src_ref
xcref refp refn sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=80 m=80
vddx  vddx 0 pwl(0 0 1u {vdd})
vck   ck 0 pulse(0 {vdd} {t0-tclk} 0.5n 0.5n '0.5*tclk-0.5n' {tclk})
xck   ck clk vddx 0 src_clock
xclk  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen
* power-down inactive; the low-power mode as the drive file sets it
vpd   pd 0 0
vlp   lp 0 pwl(0 0 1u {low_power*vdd})
xbias vdd 0 ib1 ib2 vcmi vcmo pd lp bias

* BITSTREAM
* A kit buffer gives the bits the edges of the comparator's latch; they change 2 ns after P1 rises.
bds   dsv 0 v = 'v(ds)*v(vdd)'
xdb   dsv d vddx 0 src_clock
xdac  vdd 0 d p2d sp spb sn snb dacsel

* INPUT
bsigp sigp 0 v = 'v(vdd)/2 + v(ramp)*v(u)/2'
bsign sign 0 v = 'v(vdd)/2 - v(ramp)*v(u)/2'
xin   sigp sign inp inn 0 src_input

* INTEGRATORS
xint1 vdd 0 inp inn y1p y1n x1p x1n refp refn vcmi vcmo ib1 sp spb sn snb
+ p1 p1b p1d p1db p2 p2b p2d p2db run int_shared CS=8 CI=32
xint2 vdd 0 y1p y1n y2p y2n x2p x2n refp refn vcmi vcmo ib2 sp spb sn snb
+ p1 p1b p1d p1db p2 p2b p2d p2db run int_split CS=2 CI=8 CD=1
xres  vdd 0 y2p y2n x1p x1n vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db resonator
* the modulator's comparator loads y2; its decisions are not used
xcmp  vdd 0 y2p y2n p1 q qb comparator
cq    q 0 50f
cqb   qb 0 50f
xw    p1 p1b p1d p1db p2 p2b p2d p2db sp spb sn snb vcmi vcmo ib1 ib2 refp refn
+ d qb y1p y1n y2p y2n x1p x1n 0 wire_top

* COMPARATOR THRESHOLD
* A second comparator on P1, its input held by a 300 Ohm source as int2's is, steps up and down.
bcsp  csp 0 v = 'v(vdd)/2 + v(cs)/2'
bcsn  csn 0 v = 'v(vdd)/2 - v(cs)/2'
xcsh  csp csn ctp ctn 0 src_hold
xct   vdd 0 ctp ctn p1 cq cqb comparator
ccq   cq 0 60f
ccqb  cqb 0 60f

* MIM UNIT
* 1 uA into one unit for 40 ns from 20 ns: about 0.32 V on 125 fF.
icap  0 ncap pwl(0 0 20n 0 20.01n 1u 60n 1u 60.01n 0)
xcu   ncap 0 sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=1 m=1
rcap  ncap 0 1e12

.control
set num_threads=1
save v(y1p) v(y1n) v(y2p) v(y2n) v(d) v(cq) v(p2) v(vdd) v(ncap)
tran 9.765625e-9 $&tstopv
meas tran vcap find v(ncap) at=60n
let cunit_ff = 1e-6*40e-9/vcap*1e15
echo "cunit_ff = $&cunit_ff"

set wr_singlescale
set wr_vecnames
wrdata int_seq.dat v(y1p) v(y1n) v(y2p) v(y2n) v(d) v(cq) v(p2) v(vdd)
.endc
.end
