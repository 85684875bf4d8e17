* clk_nov: clkgen non-overlap, top-to-bottom plate delay, edges and power with the estimated phase loads
* VDD ramps from 0 in 100 ns; CLK (12.8 MHz, 50 %) comes from the bench's clock driver from 200 ns; four
* clocks are measured.
* All crossings at VDD/2. At each CLK edge, the family turning off (P1 P1B P1D P1DB at CLK falling) and the
* one turning on (P2 P2B P2D P2DB) give every pair's gap (on edge minus off edge):
*   nov_min_ns = least gap (first on edge minus last off edge), nov_max_ns = greatest gap (last on minus first off),
*   over both CLK edges of every measured clock;
*   td_top_bottom_ns = least of (first bottom-plate gate off: PnD falling or PnDB rising) minus (last top-plate gate
*   off: Pn falling or PnB rising), for n = 1, 2;
*   clk_edge_ns = slowest 10-90 % edge of the eight outputs; clk_logic_ok = 1 if every output is within 10 %
*   of its rail in the middle of each phase; clk_power_uw = mean VDD current times VDD over the four clocks
*   (it includes charging the loads; the clock driver is outside it, on its own supply).
.include src/wires.spice
.include benches/sources.spice
.csparam vddc = {vdd}
vdd vdd 0 PWL(0 0 100n {vdd})
vddx vddx 0 PWL(0 0 100n {vdd})
vck ck 0 PULSE(0 {vdd} 200n 0.5n 0.5n 38.5625n 78.125n)
xck ck clk vddx 0 src_clock
emid mid 0 vdd 0 0.5
xg vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen
* power-down held low by the control logic; RUN loaded by the amplifiers' two PMOS switch gates and its wire
vpda pda 0 0
xpd pda pd vddx 0 src_logic
crun run 0 30f
* switch gates: EN-type phases 0.3 pF, complements (PMOS gates) 0.6 pF; then the phase lines' wiring
cp1 p1 0 0.3p
cp1d p1d 0 0.3p
cp2 p2 0 0.3p
cp2d p2d 0 0.3p
cp1b p1b 0 0.6p
cp1db p1db 0 0.6p
cp2b p2b 0 0.6p
cp2db p2db 0 0.6p
xwph p1 p1b p1d p1db p2 p2b p2d p2db 0 wire_phases
.control
set num_threads=1
save v(clk) v(mid) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vdd)
tran 10p 690n
let nmin = 1
let nmax = 0
let tdtb = 1
let edge = 0
let logic = 1
let off = unitvec(4)
let on = unitvec(4)
let k = 2
while k < 6
  let tr = 200e-9 + k*78.125e-9 + 0.1e-9
  let tf = tr + 39.0625e-9
* ---- CLK falling: phase 1 turns off, phase 2 turns on
  let e = 0
  meas tran e when v(p1)=v(mid) fall=1 td=$&tf
  let off[0] = e
  meas tran e when v(p1b)=v(mid) rise=1 td=$&tf
  let off[1] = e
  meas tran e when v(p1d)=v(mid) fall=1 td=$&tf
  let off[2] = e
  meas tran e when v(p1db)=v(mid) rise=1 td=$&tf
  let off[3] = e
  meas tran e when v(p2)=v(mid) rise=1 td=$&tf
  let on[0] = e
  meas tran e when v(p2b)=v(mid) fall=1 td=$&tf
  let on[1] = e
  meas tran e when v(p2d)=v(mid) rise=1 td=$&tf
  let on[2] = e
  meas tran e when v(p2db)=v(mid) fall=1 td=$&tf
  let on[3] = e
  let g1 = vecmin(on) - vecmax(off)
  let g2 = vecmax(on) - vecmin(off)
  let t1 = vecmin(off[2,3]) - vecmax(off[0,1])
  if g1 < nmin
    let nmin = g1
  end
  if g2 > nmax
    let nmax = g2
  end
  if t1 < tdtb
    let tdtb = t1
  end
* ---- CLK rising (one clock later): phase 2 turns off, phase 1 turns on
  let tr = tr + 78.125e-9
  meas tran e when v(p2)=v(mid) fall=1 td=$&tr
  let off[0] = e
  meas tran e when v(p2b)=v(mid) rise=1 td=$&tr
  let off[1] = e
  meas tran e when v(p2d)=v(mid) fall=1 td=$&tr
  let off[2] = e
  meas tran e when v(p2db)=v(mid) rise=1 td=$&tr
  let off[3] = e
  meas tran e when v(p1)=v(mid) rise=1 td=$&tr
  let on[0] = e
  meas tran e when v(p1b)=v(mid) fall=1 td=$&tr
  let on[1] = e
  meas tran e when v(p1d)=v(mid) rise=1 td=$&tr
  let on[2] = e
  meas tran e when v(p1db)=v(mid) fall=1 td=$&tr
  let on[3] = e
  let g1 = vecmin(on) - vecmax(off)
  let g2 = vecmax(on) - vecmin(off)
  let t1 = vecmin(off[2,3]) - vecmax(off[0,1])
  if g1 < nmin
    let nmin = g1
  end
  if g2 > nmax
    let nmax = g2
  end
  if t1 < tdtb
    let tdtb = t1
  end
* ---- levels in the middle of each phase: in P1, P1 P1D P2B P2DB high and P1B P1DB P2 P2D low; in P2 the reverse
  let tm1 = tf - 19.5e-9
  let tm2 = tf + 19.5e-9
  let lv = -1
  foreach s p1 p1d p2b p2db
    meas tran lv find v($s) at=$&tm1
    if (lv < 0.9*vddc) or (lv > 1.1*vddc)
      let logic = 0
    end
    meas tran lv find v($s) at=$&tm2
    if (lv > 0.1*vddc) or (lv < -0.1*vddc)
      let logic = 0
    end
  end
  foreach s p1b p1db p2 p2d
    meas tran lv find v($s) at=$&tm1
    if (lv > 0.1*vddc) or (lv < -0.1*vddc)
      let logic = 0
    end
    meas tran lv find v($s) at=$&tm2
    if (lv < 0.9*vddc) or (lv > 1.1*vddc)
      let logic = 0
    end
  end
  let k = k + 1
end
* ---- edges (10-90 %), one clock
let lo = 0.1*vddc
let hi = 0.9*vddc
let t0 = 200e-9 + 3*78.125e-9
foreach s p1 p1b p1d p1db p2 p2b p2d p2db
  let ed = 0
  meas tran ed trig v($s) val=$&lo rise=1 td=$&t0 targ v($s) val=$&hi rise=1 td=$&t0
  if ed > edge
    let edge = ed
  end
  meas tran ed trig v($s) val=$&hi fall=1 td=$&t0 targ v($s) val=$&lo fall=1 td=$&t0
  if ed > edge
    let edge = ed
  end
end
let ta = 200e-9 + 2*78.125e-9
let tb = 200e-9 + 6*78.125e-9
meas tran iav avg i(vdd) from=$&ta to=$&tb
let pw = -iav*vddc*1e6
let a = nmin*1e9
let b = nmax*1e9
let c = tdtb*1e9
let d = edge*1e9
echo "nov_min_ns = $&a"
echo "nov_max_ns = $&b"
echo "td_top_bottom_ns = $&c"
echo "clk_edge_ns = $&d"
echo "clk_logic_ok = $&logic"
echo "clk_power_uw = $&pw"
.endc
.end
