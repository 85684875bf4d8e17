* shamod: the whole modulator, SPICE above the leaves. Hand-written.
* Boser-Wooley loop of two delaying integrators with a resonator (architecture: Loop; R1):
*   y1[n+1] = y1[n] + a1 (u[n] - v[n]) - g y2[n]      a1 = Cs1/Ci1 = 8/32 = 1/4
*   y2[n+1] = y2[n] + a2 (y1[n] - b v[n])             a2 = Cs2/Ci2 = 2/8 = 1/4, b a2 = Cd2/Ci2 = 1/8
*   v[n] = sign(y2[n]) (D = 1: VREFP on Cs+),          g = Cg/Ci1 = 13 fF / 4 pF = theta^2/a2
.include src/integrator.spice

.subckt shamod VDD VSS INP INN VREFP VREFN CLK DOUT DOUTB
xclk  VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
xbias VDD VSS IB1 IB2 VCMI VCMO bias
xdac  VDD VSS DOUT P2D SP SPB SN SNB dacsel
* int1: takes the input and the reference; its outputs Y1P/Y1N; X1P/X1N its virtual grounds
xint1 VDD VSS INP INN Y1P Y1N X1P X1N VREFP VREFN VCMI VCMO IB1 SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB int_shared CS=8 CI=32 SW=4
* int2: takes y1 (Y1P on Cs2+) and the reference through Cd2
xint2 VDD VSS Y1P Y1N Y2P Y2N X2P X2N VREFP VREFN VCMI VCMO IB2 SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB int_split CS=2 CI=8 CD=1 SW=2
* resonator: y2 into int1's virtual grounds (subcircuit below)
xres  VDD VSS Y2P Y2N X1P X1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB resonator
* comparator: int2 OUTP on INP; fires on P1's rising edge; Q = D = 1 when y2 > 0.
* The latched decision is the output itself: DOUT = D (R4: DOUT = 1 is positive), DOUTB its complement.
xcmp  VDD VSS Y2P Y2N P1 DOUT DOUTB comparator
.ends shamod

* ---------------------------------------------------------------------------------------------
* resonator: Cg (13 fF, one MIM plate 2.4 x 2.4 um; g = Cg/Ci1) samples y2 in P1 (bottom plate on
* P1D, top plate to VCMI on P1), has its bottom plate at VCMO on P2D and its top plate in int1 on P2.
* Y2P's capacitor dumps into int1's INP side (X1P, where Cs1- and Ci1- meet), Y2N's into the INN side
* (X1N): that is -g y2 (second design review, case 1: wired like Cs2 it would add +g y2 and make the
* NTF zeros real). Bench int_step measures the sign and size of this y2-to-y1 step.
.subckt resonator VDD VSS Y2P Y2N X1P X1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
xg1p  BGP Y2P  P1D P1DB VDD VSS tgate m=1
xg2p  BGP VCMO P2D P2DB VDD VSS tgate m=1
xgt1p TGP VCMI P1  P1B  VDD VSS tgate m=1
xgt2p TGP X1P  P2  P2B  VDD VSS tgate m=1
xcgp  TGP BGP  sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
xg1n  BGN Y2N  P1D P1DB VDD VSS tgate m=1
xg2n  BGN VCMO P2D P2DB VDD VSS tgate m=1
xgt1n TGN VCMI P1  P1B  VDD VSS tgate m=1
xgt2n TGN X1N  P2  P2B  VDD VSS tgate m=1
xcgn  TGN BGN  sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
.ends resonator
