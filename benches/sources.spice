* shamod bench sources
* Every deck drives the IP through these subcircuits. The bench's ideal waveforms stop at the open-circuit
* nodes on the left of each port list; what the IP sees is a driver's impedance, never a stiff node.
* Resistors and capacitors here are the bench's, outside the IP, so they are ideal elements.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SIGNAL INPUT
* The receiver's baseband amplifier (100 Ohm closed-loop output near fs) feeds each pin through a 400 Ohm
* series resistor and 20 pF to VSS. The capacitor is twenty times Cs1, so a sampling kick moves the pin
* by at most 1/21 of the bottom plate's step. The 10 ns time constant lets that kick decay to under 3 %
* within P1D, and its 16 MHz pole leaves the 100 kHz band flat. Rejection at fs +- 100 kHz is the
* channel filter's job, ahead of this stage.
.subckt src_input SP SN INP INN VSS
rdp SP  DP  100
rap DP  INP 400
cap INP VSS 20p
rdn SN  DN  100
ran DN  INN 400
can INN VSS 20p
.ends src_input

* REFERENCES
* The reference buffer sits outside the IP. Near fs and above, where the DAC's charge kicks lie, its loop
* has run out of gain, so it is modelled by 100 Ohm per line (open-loop output plus route). The fast
* charge comes from the IP's own decoupling between VREFP and VREFN (src/shamod.spice).
.subckt src_ref RP RN VREFP VREFN
rrp RP VREFP 100
rrn RN VREFN 100
.ends src_ref

* CLOCK
* The last buffer of the chip's clock tree, a kit clkbuf_2 on its own supply VDDX, 200 um of met2 from
* CLK (about 30 fF with its vias). CK is the bench's square wave with 0.5 ns edges; the buffer gives the
* edge CLK really sees.
.subckt src_clock CK CLK VDDX VSS
xbuf CK VSS VSS VDDX VDDX CLK sky130_fd_sc_hd__clkbuf_2
cwire CLK VSS 30f
.ends src_clock

* HELD AMPLIFIER OUTPUT
* An integrator's output as the next stage sees it while the amplifier holds (P1): int1's for int2's Cs2
* and int2's for the comparator and Cg. Over a few-ns kick the amplifier's loop keeps a gain of about 3,
* so each output looks like 300 Ohm behind the node's own 0.5 pF (Ci's bottom plate, the CMFB sense
* capacitor and the wiring).
.subckt src_hold SP SN OUTP OUTN VSS
rop SP   OUTP 300
cop OUTP VSS  0.5p
ron SN   OUTN 300
con OUTN VSS  0.5p
.ends src_hold

* CONTROL INPUTS
* PD and LP come from the chip's control logic: a kit buf_2 on the clock driver's supply VDDX and about
* 100 um of met2 (15 fF). A is the bench's ideal level.
.subckt src_logic A Y VDDX VSS
xbuf A VSS VSS VDDX VDDX Y sky130_fd_sc_hd__buf_2
cwire Y VSS 15f
.ends src_logic
