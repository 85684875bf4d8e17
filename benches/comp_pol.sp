* comp_pol: comparator polarity (R4), decision delay at 1 mV, and power
* VDD ramps from 0 in 100 ns with the inputs riding on VDD/2; the bench's clock driver then runs clkgen at
* 12.8 MHz, whose P1 clocks ten decisions on +-1 mV differential (pattern below; the input changes in the
* middle of each reset phase). clkgen has its own supply and carries the modulator's phase loads. CLK starts
* one clock ahead of the first decision (200 ns): clkgen comes up with its phases off and takes PD in on the
* first CLK edges, so its first P1 is at CLK's second rise.
* comp_pol_ok = 1 only if Q is above 0.9 VDD at the end of every +1 mV evaluation and below 0.1 VDD at the
* end of every -1 mV one. comp_delay_ns: P1 rising 50 % to Q's 50 % crossing, the worse over every
* decision that flips Q (the +1 mV ones the row names, and the -1 mV ones too). comp_power_uw: mean VDD current
* times VDD over the last eight clocks (P1's gate load is clkgen's power).
.include src/wires.spice
.include benches/sources.spice
.csparam vddc = {vdd}
vdd vdd 0 PWL(0 0 100n {vdd})
vdde vdde 0 PWL(0 0 100n {vdd})
vck ck 0 PULSE(0 {vdd} 121.875n 0.5n 0.5n 38.5625n 78.125n)
xck ck clk vdde 0 src_clock
xclk vdde 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen
* power-down held low by the control logic; RUN loaded by the amplifiers' two PMOS switch gates and its wire
vpda pda 0 0
xpd pda pd vdde 0 src_logic
crun run 0 30f
* phase loads as in clk_nov, and the phase lines' wiring
cp1 p1 0 0.3p
cp1d p1d 0 0.3p
cp2 p2 0 0.3p
cp2d p2d 0 0.3p
cp1b p1b 0 0.6p
cp1db p1db 0 0.6p
cp2b p2b 0 0.6p
cp2db p2db 0 0.6p
xwph p1 p1b p1d p1db p2 p2b p2d p2db 0 wire_phases
* differential input, held by int2 in the design: +1 +1 -1 -1 +1 -1 +1 -1 +1 -1 mV
vd vd 0 PWL(0 -1m 180.469n -1m 180.569n 1m 336.719n 1m 336.819n -1m 492.969n -1m 493.069n 1m
+ 571.094n 1m 571.194n -1m 649.219n -1m 649.319n 1m 727.344n 1m 727.444n -1m 805.469n -1m 805.569n 1m
+ 883.594n 1m 883.694n -1m)
* inputs about VDD/2 from linear controlled sources, through int2's holding output
emid mid 0 vdd 0 0.5
einp sinp mid vd 0 0.5
einn sinn mid vd 0 -0.5
xin sinp sinn inp inn 0 src_hold
xc vdd 0 inp inn p1 q qb comparator
* loads: DOUT/DOUTB pad buffer 50 fF each, plus dacsel's gate input on Q (~10 fF)
cq q 0 60f
cqb qb 0 60f
.control
set num_threads=1
save v(q) v(p1) v(mid) v(vdd) i(vdd)
tran 20p 985n
* 1 for a +1 mV decision, 0 for -1 mV
compose pat values 1 1 0 0 1 0 1 0 1 0
let ok = 1
let dly = 0
let nd = 0
let k = 0
while k < 10
  let tk = 200e-9 + k*78.125e-9
  let tr = tk + 39.0625e-9 - 1e-9
  let qv = -1
  meas tran qv find v(q) at=$&tr
  if pat[k] > 0.5
    if qv < 0.9*vddc
      let ok = 0
    end
  else
    if (qv < 0) or (qv > 0.1*vddc)
      let ok = 0
    end
  end
  if k > 1
    if pat[k] <> pat[k-1]
      let tq = 0
      let tp = 1
      meas tran tp when v(p1)=v(mid) rise=1 td=$&tk
      meas tran tq when v(q)=v(mid) td=$&tp cross=1
      let d = tq - tp
      if (d <= 0) or (d > 39e-9)
        let ok = 0
        let d = 39e-9
      end
      if d > dly
        let dly = d
      end
      let nd = nd + 1
    end
  end
  let k = k + 1
end
if nd < 7
  let ok = 0
end
let t1 = 200e-9 + 2*78.125e-9
let t2 = 200e-9 + 10*78.125e-9
let pw = 0
meas tran iav avg i(vdd) from=$&t1 to=$&t2
let pw = -iav*vddc*1e6
let dns = dly*1e9
echo "comp_pol_ok = $&ok"
echo "comp_delay_ns = $&dns"
echo "comp_power_uw = $&pw"
.endc
.end
