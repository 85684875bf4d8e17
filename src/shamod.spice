* shamod top level
* Boser-Wooley loop of two delaying integrators with a resonator (R1):
*   y1[n+1] = y1[n] + a1 (u[n] - v[n]) - g y2[n]      a1 = Cs1/Ci1 = 8/32
*   y2[n+1] = y2[n] + a2 (y1[n] - b v[n])             a2 = Cs2/Ci2 = 2/8, b a2 = Cd2/Ci2 = 1/8
*   v[n] = sign(y2[n]), D = 1 puts VREFP on Cs+       g = Cg/Ci1 = 13 fF / 4 pF
.include src/integrator.spice

.subckt shamod VDD VSS INP INN VREFP VREFN CLK DOUT DOUTB PD LP
xclk  VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD RUN clkgen
xbias VDD VSS IB1 IB2 VCMI VCMO PD LP bias
xdac  VDD VSS DOUT P2D SP SPB SN SNB dacsel
* reference decoupling (10 pF, 80 units)
* Each P2D takes up to 0.8 pC from one reference line and returns it to the other, so the decoupling is
* across the pair: a 60 mV dip that the lines' 100 Ohm drivers restore in a few ns.
xcref VREFP VREFN sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult=80 m=80
* int1
xint1 VDD VSS INP INN Y1P Y1N X1P X1N VREFP VREFN VCMI VCMO IB1 SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN int_shared CS=8 CI=32
* int2 (Y1P on Cs2+)
xint2 VDD VSS Y1P Y1N Y2P Y2N X2P X2N VREFP VREFN VCMI VCMO IB2 SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN int_split CS=2 CI=8 CD=1
* resonator, y2 into int1's virtual grounds
xres  VDD VSS Y2P Y2N X1P X1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB resonator
* comparator on P1's rising edge: DOUT = 1 when y2 > 0 (R4)
xcmp  VDD VSS Y2P Y2N P1 DOUT DOUTB comparator
* estimated wire loads
xw    P1 P1B P1D P1DB P2 P2B P2D P2DB SP SPB SN SNB VCMI VCMO IB1 IB2 VREFP VREFN
+ DOUT DOUTB Y1P Y1N Y2P Y2N X1P X1N VSS wire_top
.ends shamod

* RESONATOR
* Cg (13 fF, one 2.4 x 2.4 um MIM plate) samples y2 in P1 and dumps into int1 in P2. Y2P's capacitor
* goes to X1P, where Cs1- and Ci1- meet, which gives -g y2. Wired like Cs2 it would add +g y2 and make
* the NTF zeros real (design review C1); bench int_step checks the sign.
.subckt resonator VDD VSS Y2P Y2N X1P X1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
xg1p  BGP Y2P  P1D P1DB VDD VSS tgate
xg2p  BGP VCMO P2D P2DB VDD VSS tgate
xgt1p TGP VCMI P1  VSS vcmi_switch
xgt2p TGP X1P  P2  P2B  VDD VSS tgate
xcgp  TGP BGP  sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 mult=1
xg1n  BGN Y2N  P1D P1DB VDD VSS tgate
xg2n  BGN VCMO P2D P2DB VDD VSS tgate
xgt1n TGN VCMI P1  VSS vcmi_switch
xgt2n TGN X1N  P2  P2B  VDD VSS tgate
xcgn  TGN BGN  sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 mult=1
xw    TGP TGN BGP BGN VSS wire_resonator
.ends resonator
