* shamod: the two switched-capacitor integrators, SPICE above the leaf cells (ota, tgate).
* Hand-written. Capacitors are arrays of one MIM unit, cap_mim_m3_1 7.75 x 7.75 um (125 fF), so ratios
* hold; params count units. Polarity (R4): Cs+ and Ci+ meet at the amplifier's INN (node XN) and Ci+ goes to
* OUTP; Cs-, Ci- at INP (node XP) and OUTN; the amplifier's OUTP rises with its INP. A positive input charge on
* the + side therefore raises OUTP: y1 += (Cs/Ci)(u - v), non-inverting.
* Phases: P1 samples (bottom plates on P1D, top plates to VCMI on P1), P2 integrates (top plates to the
* amplifier on P2, bottom plates to the reference on P2D). Top plates open before bottom plates.

* ---------------------------------------------------------------------------------------------
* int_shared: the first integrator. One capacitor pair Cs samples the input in P1 and takes the
* reference selected by D in P2 (input and DAC share it, architecture: Loop). XP/XN are the
* amplifier's inputs (virtual grounds), brought out for the resonator's charge (src/shamod.spice).
* CS, CI: units of 125 fF. SW: tgate units of each switch (4 = 490 Ohm at VDD/2, ss_cold, R5).
.subckt int_shared VDD VSS INP INN OUTP OUTN XP XN VREFP VREFN VCMI VCMO IB SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB CS=8 CI=32 SW=4
* + side: Cs+ bottom BP, top TP
xs1p  BP  INP   P1D P1DB VDD VSS tgate m={SW}
xsrpp BP  VREFP SP  SPB  VDD VSS tgate m={SW}
xsrnp BP  VREFN SN  SNB  VDD VSS tgate m={SW}
xt1p  TP  VCMI  P1  P1B  VDD VSS tgate m={SW}
xt2p  TP  XN    P2  P2B  VDD VSS tgate m={SW}
xcsp  TP  BP    sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CS} m={CS}
xcip  OUTP XN   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CI} m={CI}
* - side: Cs- bottom BN, top TN; D = 1 puts VREFN here (and VREFP on Cs+)
xs1n  BN  INN   P1D P1DB VDD VSS tgate m={SW}
xsrpn BN  VREFN SP  SPB  VDD VSS tgate m={SW}
xsrnn BN  VREFP SN  SNB  VDD VSS tgate m={SW}
xt1n  TN  VCMI  P1  P1B  VDD VSS tgate m={SW}
xt2n  TN  XP    P2  P2B  VDD VSS tgate m={SW}
xcsn  TN  BN    sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CS} m={CS}
xcin  OUTN XP   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CI} m={CI}
xota  VDD VSS XP XN OUTP OUTN VCMO IB P1 P1B P2 P2B ota
.ends int_shared

* ---------------------------------------------------------------------------------------------
* int_split: the second integrator. Cs samples y1 in P1 and has its bottom plates at VCMO in P2;
* a separate Cd sits at VCMO in P1 and takes the reference selected by D in P2 (Cd2 = b a2 Ci2).
* Both reach VCMO in one of the phases, so the virtual ground's common mode is defined: it settles at
* VCMI (second design review, case 2; shorted bottom plates would carry no common-mode charge).
* Cs and Cd share the top-plate switches.
.subckt int_split VDD VSS INP INN OUTP OUTN XP XN VREFP VREFN VCMI VCMO IB SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB CS=2 CI=8 CD=1 SW=2
* + side
xs1p  BSP INP   P1D P1DB VDD VSS tgate m={SW}
xs2p  BSP VCMO  P2D P2DB VDD VSS tgate m={SW}
xd1p  BDP VCMO  P1D P1DB VDD VSS tgate m=1
xdrpp BDP VREFP SP  SPB  VDD VSS tgate m=1
xdrnp BDP VREFN SN  SNB  VDD VSS tgate m=1
xt1p  TP  VCMI  P1  P1B  VDD VSS tgate m={SW}
xt2p  TP  XN    P2  P2B  VDD VSS tgate m={SW}
xcsp  TP  BSP   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CS} m={CS}
xcdp  TP  BDP   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CD} m={CD}
xcip  OUTP XN   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CI} m={CI}
* - side
xs1n  BSN INN   P1D P1DB VDD VSS tgate m={SW}
xs2n  BSN VCMO  P2D P2DB VDD VSS tgate m={SW}
xd1n  BDN VCMO  P1D P1DB VDD VSS tgate m=1
xdrpn BDN VREFN SP  SPB  VDD VSS tgate m=1
xdrnn BDN VREFP SN  SNB  VDD VSS tgate m=1
xt1n  TN  VCMI  P1  P1B  VDD VSS tgate m={SW}
xt2n  TN  XP    P2  P2B  VDD VSS tgate m={SW}
xcsn  TN  BSN   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CS} m={CS}
xcdn  TN  BDN   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CD} m={CD}
xcin  OUTN XP   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF={CI} m={CI}
xota  VDD VSS XP XN OUTP OUTN VCMO IB P1 P1B P2 P2B ota
.ends int_split
