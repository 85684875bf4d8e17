* shamod estimated wire loads
* Capacitance to VSS on every net above the leaf cells, until the top level is drawn and extracted.
* Each value is a routed length from the floorplan below times the kit's wire capacitance, plus the MIM
* plates' own parasitics. The amplifier's internal nets carry none here.
*
* FLOORPLAN
* One row, about 450 x 120 um, with the bias cell and the reference decoupling under it:
*
*   +--------+---------------------+-----+----------------+--------+
*   | clkgen | int1: Cs1, Ci1 ota1 | res | int2: Cs2 Cd2  | comp   |
*   |        |                     |     | Ci2 ota2       | dacsel |
*   +--------+----------+----------+-----+----------------+--------+
*            | bias     | VREF decoupling (9 x 9 units)  |
*            +----------+--------------------------------+
*
* Phase lines leave clkgen as a bus along the row: 380 um of trunk and 60 um of drops to the switches.
* SP/SN come back from dacsel to int2 (60 um) and int1 (220 um) beside that bus. VCMI, VCMO, IB1, IB2
* and the references rise from below. The resonator sits between the integrators, next to int1's
* virtual grounds, so y2 runs back 150 um to it past the comparator's 40 um.
*
* WIRE CAPACITANCE
* From the kit's Magic extraction rules, field to substrate: met1 25.8 aF/um2 and 40.6 aF/um per edge,
* met2 17.5 aF/um2 and 37.8 aF/um per edge. A 0.14 um line is 0.085 (met1) or 0.078 fF/um (met2),
* taken as 0.09 fF/um for a lone line. In the phase bus the neighbours at minimum space add about
* 0.09 fF/um more (44 and 50 aF/um per side), so bus lines take 0.18 fF/um. The references are 1 um of
* met2, 0.093 fF/um.
*
* MIM PLATES
* One 7.75 x 7.75 um cap_mim_m3_1 unit drawn by the kit's generator and extracted with Magic (ext2spice,
* capacitance only): bottom plate (met3) 2.76 fF to substrate, top plate 0.78 fF. The 2.4 x 2.4 um unit
* of Cg: 0.88 fF and 0.21 fF. Top plates face the virtual grounds; the bottom plates are driven.
.param cwire = 0.09f
.param cbus = 0.18f
.param cref = 0.093f
.param cbot = 2.76f
.param ctop = 0.78f

* INT_SHARED LOADS
* XP/XN: 50 um of met1 from the amplifier's inputs to Ci's top plates and the P2 switches
* OUTP/OUTN: 40 um to Ci's bottom plates; TP/TN: 20 um; BP/BN: 30 um to the three switches
.subckt wire_int_shared XP XN OUTP OUTN TP TN BP BN VSS CS=8 CI=32
cxp XP   VSS '50*cwire + CI*ctop'
cxn XN   VSS '50*cwire + CI*ctop'
cop OUTP VSS '40*cwire + CI*cbot'
con OUTN VSS '40*cwire + CI*cbot'
ctp TP   VSS '20*cwire + CS*ctop'
ctn TN   VSS '20*cwire + CS*ctop'
cbp BP   VSS '30*cwire + CS*cbot'
cbn BN   VSS '30*cwire + CS*cbot'
.ends wire_int_shared

* INT_SPLIT LOADS
* XP/XN: 40 um; OUTP/OUTN: 30 um; TP/TN: 20 um; BSP/BSN: 25 um; BDP/BDN: 20 um
.subckt wire_int_split XP XN OUTP OUTN TP TN BSP BSN BDP BDN VSS CS=2 CI=8 CD=1
cxp  XP   VSS '40*cwire + CI*ctop'
cxn  XN   VSS '40*cwire + CI*ctop'
cop  OUTP VSS '30*cwire + CI*cbot'
con  OUTN VSS '30*cwire + CI*cbot'
ctp  TP   VSS '20*cwire + (CS + CD)*ctop'
ctn  TN   VSS '20*cwire + (CS + CD)*ctop'
cbsp BSP  VSS '25*cwire + CS*cbot'
cbsn BSN  VSS '25*cwire + CS*cbot'
cbdp BDP  VSS '20*cwire + CD*cbot'
cbdn BDN  VSS '20*cwire + CD*cbot'
.ends wire_int_split

* RESONATOR LOADS
* TGP/TGN: 15 um with Cg's top plate; BGP/BGN: 15 um with its bottom plate
.subckt wire_resonator TGP TGN BGP BGN VSS
ctp TGP VSS '15*cwire + 0.21f'
ctn TGN VSS '15*cwire + 0.21f'
cbp BGP VSS '15*cwire + 0.88f'
cbn BGN VSS '15*cwire + 0.88f'
.ends wire_resonator

* PHASE LINES
* 440 um each in the bus
.subckt wire_phases P1 P1B P1D P1DB P2 P2B P2D P2DB VSS
cp1   P1   VSS '440*cbus'
cp1b  P1B  VSS '440*cbus'
cp1d  P1D  VSS '440*cbus'
cp1db P1DB VSS '440*cbus'
cp2   P2   VSS '440*cbus'
cp2b  P2B  VSS '440*cbus'
cp2d  P2D  VSS '440*cbus'
cp2db P2DB VSS '440*cbus'
.ends wire_phases

* TOP LEVEL
* SP..SNB: 280 um beside the phase bus. VCMI 250 um, VCMO 280 um, IB1 80 um, IB2 200 um.
* References: 240 um of 1 um met2, with the decoupling array's plates (80 units, top on VREFP).
* DOUT: 30 um to dacsel and 100 um to the output; DOUTB 100 um. Y1: 130 um to int2's Cs2 switches.
* Y2: 40 um to the comparator and 150 um back to the resonator. X1: 40 um from the resonator.
.subckt wire_top P1 P1B P1D P1DB P2 P2B P2D P2DB SP SPB SN SNB VCMI VCMO IB1 IB2 VREFP VREFN
+ DOUT DOUTB Y1P Y1N Y2P Y2N X1P X1N VSS
xph P1 P1B P1D P1DB P2 P2B P2D P2DB VSS wire_phases
csp   SP    VSS '280*cbus'
cspb  SPB   VSS '280*cbus'
csn   SN    VSS '280*cbus'
csnb  SNB   VSS '280*cbus'
cvcmi VCMI  VSS '250*cwire'
cvcmo VCMO  VSS '280*cwire'
cib1  IB1   VSS '80*cwire'
cib2  IB2   VSS '200*cwire'
crp   VREFP VSS '240*cref + 80*ctop'
crn   VREFN VSS '240*cref + 80*cbot'
cdo   DOUT  VSS '130*cwire'
cdob  DOUTB VSS '100*cwire'
cy1p  Y1P   VSS '130*cwire'
cy1n  Y1N   VSS '130*cwire'
cy2p  Y2P   VSS '190*cwire'
cy2n  Y2N   VSS '190*cwire'
cx1p  X1P   VSS '40*cwire'
cx1n  X1N   VSS '40*cwire'
.ends wire_top
