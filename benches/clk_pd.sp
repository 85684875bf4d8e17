* clk_pd: clkgen across power-down edges, RUN, and the comparator's output held through PD
* VDD ramps from 0 in 100 ns with PD high; CLK (12.8 MHz) comes from the bench's clock driver from 200 ns and
* runs throughout, also in PD. PD comes from the control logic: it falls in the middle of P2 of the second clock,
* then rises and falls once at each of eight offsets against the source's CLK: 0.3 ns before, at and 0.3 ns after
* each CLK edge, and in the middle of P1 and of P2. Each PD lasts four clocks and is followed by three running ones.
* The comparator, clocked by P1, sees +10 mV before the first PD, and its input changes sign in the middle of each
* PD. The deck writes the waveforms to clk_pd.dat; benches/clk_pd_post.py reads the figures from them.
.include src/wires.spice
.include benches/sources.spice
vdd vdd 0 PWL(0 0 100n {vdd})
vddx vddx 0 PWL(0 0 100n {vdd})
vck ck 0 PULSE(0 {vdd} 200n 0.5n 0.5n 38.5625n 78.125n)
xck ck clk vddx 0 src_clock
vpda pda 0 PWL(0 {vdd} 415.1000n {vdd} 415.2000n 0
+ 590.5750n 0 590.6750n {vdd} 903.0750n {vdd} 903.1750n 0
+ 1137.7500n 0 1137.8500n {vdd} 1450.2500n {vdd} 1450.3500n 0
+ 1684.9250n 0 1685.0250n {vdd} 1997.4250n {vdd} 1997.5250n 0
+ 2251.0000n 0 2251.1000n {vdd} 2563.5000n {vdd} 2563.6000n 0
+ 2817.1375n 0 2817.2375n {vdd} 3129.6375n {vdd} 3129.7375n 0
+ 3364.3125n 0 3364.4125n {vdd} 3676.8125n {vdd} 3676.9125n 0
+ 3911.4875n 0 3911.5875n {vdd} 4223.9875n {vdd} 4224.0875n 0
+ 4477.6000n 0 4477.7000n {vdd} 4790.1000n {vdd} 4790.2000n 0)
xpd pda pd vddx 0 src_logic
xg vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd run clkgen

* PHASE AND RUN LOADS
* switch gates: EN-type phases 0.3 pF, complements 0.6 pF, then the phase lines' wiring; RUN: the amplifiers'
* two PMOS switch gates and their wire
cp1 p1 0 0.3p
cp1d p1d 0 0.3p
cp2 p2 0 0.3p
cp2d p2d 0 0.3p
cp1b p1b 0 0.6p
cp1db p1db 0 0.6p
cp2b p2b 0 0.6p
cp2db p2db 0 0.6p
xwph p1 p1b p1d p1db p2 p2b p2d p2db 0 wire_phases
crun run 0 30f

* COMPARATOR
vd vd 0 PWL(0 10m 824.9500n 10m 825.0500n -10m 1372.1250n -10m 1372.2250n 10m
+ 1919.3000n 10m 1919.4000n -10m 2485.3750n -10m 2485.4750n 10m 3051.5125n 10m 3051.6125n -10m
+ 3598.6875n -10m 3598.7875n 10m 4145.8625n 10m 4145.9625n -10m 4711.9750n -10m 4712.0750n 10m)
emid mid 0 vdd 0 0.5
einp sinp mid vd 0 0.5
einn sinn mid vd 0 -0.5
xin sinp sinn inp inn 0 src_hold
xc vdd 0 inp inn p1 q qb comparator
cq q 0 60f
cqb qb 0 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(clk) v(pd) v(run) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(q) v(vd)
* The maximum step is 37 ps, not the 10 ps print step: on a grid of exact 10 ps steps a timepoint fell beside
* the CLK breakpoint 58 clocks in and the run stopped with "timestep too small" at every corner.
tran 10p 5050n 0 37p
wrdata clk_pd.dat v(vdd) v(clk) v(pd) v(run) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(q) v(vd)
.endc
.end
