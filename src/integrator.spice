* shamod integrators
* Capacitors are arrays of one cap_mim_m3_1 unit, 7.75 x 7.75 um (125 fF); CS, CI and CD count units.
* Polarity (R4): Cs+ and Ci+ meet at the amplifier's INN (node XN) and Ci+ goes to OUTP, so that a
* positive charge on the + side raises OUTP. Top plates face the virtual grounds; the bottom plates,
* with their substrate capacitance, are driven.
* Top-plate switches (P1, P2) open before the bottom-plate ones (P1D, P2D).
.include src/wires.spice

* INT_SHARED (int1)
* One Cs pair samples the input in P1 and takes the reference selected by D in P2. XP/XN are brought
* out for the resonator's charge. Switches are tgate_wide (500 Ohm at VDD/2, ss_cold, R5), but for the
* top plates' switch to VCMI, vcmi_switch.
.subckt int_shared VDD VSS INP INN OUTP OUTN XP XN VREFP VREFN VCMI VCMO IB SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN CS=8 CI=32
* + side
xs1p  BP  INP   P1D P1DB VDD VSS tgate_wide
xsrpp BP  VREFP SP  SPB  VDD VSS tgate_wide
xsrnp BP  VREFN SN  SNB  VDD VSS tgate_wide
xt1p  TP  VCMI  P1  VSS vcmi_switch
xt2p  TP  XN    P2  P2B  VDD VSS tgate_wide
xcsp  TP  BP    sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CS} m={CS}
xcip  XN  OUTP  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CI} m={CI}
* - side (D = 1 puts VREFN here)
xs1n  BN  INN   P1D P1DB VDD VSS tgate_wide
xsrpn BN  VREFN SP  SPB  VDD VSS tgate_wide
xsrnn BN  VREFP SN  SNB  VDD VSS tgate_wide
xt1n  TN  VCMI  P1  VSS vcmi_switch
xt2n  TN  XP    P2  P2B  VDD VSS tgate_wide
xcsn  TN  BN    sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CS} m={CS}
xcin  XP  OUTN  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CI} m={CI}
xota  VDD VSS XP XN OUTP OUTN VCMO IB P1 P1B P2 P2B RUN ota
xw    XP XN OUTP OUTN TP TN BP BN VSS wire_int_shared CS={CS} CI={CI}
.ends int_shared

* INT_SPLIT (int2)
* Cs samples y1 in P1 and has its bottom plates at VCMO in P2; Cd sits at VCMO in P1 and takes the
* reference in P2. Both reach VCMO in one phase, so the virtual grounds' common mode settles at VCMI
* (design review C2): shorted bottom plates would carry no common-mode charge. Each Cs switch is two
* tgate units in parallel, the Cd switches one, the top plates' switch to VCMI a vcmi_switch.
.subckt int_split VDD VSS INP INN OUTP OUTN XP XN VREFP VREFN VCMI VCMO IB SP SPB SN SNB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RUN CS=2 CI=8 CD=1
* + side
xs1pa BSP INP   P1D P1DB VDD VSS tgate
xs1pb BSP INP   P1D P1DB VDD VSS tgate
xs2pa BSP VCMO  P2D P2DB VDD VSS tgate
xs2pb BSP VCMO  P2D P2DB VDD VSS tgate
xd1p  BDP VCMO  P1D P1DB VDD VSS tgate
xdrpp BDP VREFP SP  SPB  VDD VSS tgate
xdrnp BDP VREFN SN  SNB  VDD VSS tgate
xt1p  TP  VCMI  P1  VSS vcmi_switch
xt2pa TP  XN    P2  P2B  VDD VSS tgate
xt2pb TP  XN    P2  P2B  VDD VSS tgate
xcsp  TP  BSP   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CS} m={CS}
xcdp  TP  BDP   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CD} m={CD}
xcip  XN  OUTP  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CI} m={CI}
* - side
xs1na BSN INN   P1D P1DB VDD VSS tgate
xs1nb BSN INN   P1D P1DB VDD VSS tgate
xs2na BSN VCMO  P2D P2DB VDD VSS tgate
xs2nb BSN VCMO  P2D P2DB VDD VSS tgate
xd1n  BDN VCMO  P1D P1DB VDD VSS tgate
xdrpn BDN VREFN SP  SPB  VDD VSS tgate
xdrnn BDN VREFP SN  SNB  VDD VSS tgate
xt1n  TN  VCMI  P1  VSS vcmi_switch
xt2na TN  XP    P2  P2B  VDD VSS tgate
xt2nb TN  XP    P2  P2B  VDD VSS tgate
xcsn  TN  BSN   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CS} m={CS}
xcdn  TN  BDN   sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CD} m={CD}
xcin  XP  OUTN  sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 mult={CI} m={CI}
xota  VDD VSS XP XN OUTP OUTN VCMO IB P1 P1B P2 P2B RUN ota
xw    XP XN OUTP OUTN TP TN BSP BSN BDP BDN VSS wire_int_split CS={CS} CI={CI} CD={CD}
.ends int_split
