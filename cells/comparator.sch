v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=CLK}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=QB}
T {comparator: StrongARM latch clocked by CLK (P1): reset while CLK is low, evaluates on its rising edge;
XP falls when INP > INN, so the NAND SR latch sets Q = 1 (R4) and holds it through the reset phase.} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M0: clocked tail; 6 um (3 fingers) pulls TAIL near VSS within ~0.2 ns so the pair starts with its full VGS} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=12 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=DP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {M1, M2: input pair, standard VT (Avt 3.4 mV um, lower than lvt): 12/0.3 um gives sigma(dVT1 - dVT2) = 2.5 mV;
L = 0.3 keeps the pair fast at VGS = VDD/2 = 0.81 V, ss, -40 C} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2 W=12 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=DN}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M3 W=4 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l13 lab=XP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l14 lab=XN}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l15 lab=DP}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l16 lab=VSS}
T {M3, M4: cross-coupled NMOS of the latch; 4/0.3 um (sigma dVT 4.3 mV, divided by the pair's gain) for offset;
regeneration stays well inside 5 ns at ss, -40 C} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M4 W=4 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l17 lab=XN}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l18 lab=XP}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l19 lab=DN}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M5 W=4 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l22 lab=XN}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l24 lab=VDD}
T {M5, M6: cross-coupled PMOS; they restore the winning node to VDD; 4/0.3 um, since PMOS Avt (5.9 mV um)
is the largest in the latch (2/0.15 um measured 5.3 mV input offset sigma, 25 samples)} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=M6 W=4 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l25 lab=XN}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l26 lab=XP}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l29 lab=XP}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l32 lab=VDD}
T {M7 to M10: reset switches to VDD while CLK is low; 1.5 um resets every node within ~1 ns,
reset of DP/DN removes the memory of the last decision} 1260 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l33 lab=XN}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l37 lab=DP}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l41 lab=DN}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=U1PA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l45 lab=QI}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l46 lab=QBI}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -900 0 0 {name=U1PB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -870 0 1 {name=l49 lab=QI}
C {devices/lab_pin.sym} 2580 -900 0 0 {name=l50 lab=XP}
C {devices/lab_pin.sym} 2620 -930 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2620 -900 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -740 0 0 {name=U1NA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l53 lab=QI}
C {devices/lab_pin.sym} 2380 -740 0 0 {name=l54 lab=QBI}
C {devices/lab_pin.sym} 2420 -710 0 1 {name=l55 lab=U1M}
C {devices/lab_pin.sym} 2420 -740 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -740 0 0 {name=U1NB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -770 0 1 {name=l57 lab=U1M}
C {devices/lab_pin.sym} 2580 -740 0 0 {name=l58 lab=XP}
C {devices/lab_pin.sym} 2620 -710 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2620 -740 0 1 {name=l60 lab=VSS}
T {U1, U2: NAND SR latch; XP low sets QI, XN low resets; both high (reset phase) holds.
Small (1 um) gates load XP and XN equally; the fed-back input sits at the top of the stack} 2460 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=U2PA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l61 lab=QBI}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l62 lab=QI}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=U2PB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l65 lab=QBI}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l66 lab=XN}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=U2NA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l69 lab=QBI}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l70 lab=QI}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l71 lab=U2M}
C {devices/lab_pin.sym} 2420 -340 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -340 0 0 {name=U2NB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l73 lab=U2M}
C {devices/lab_pin.sym} 2580 -340 0 0 {name=l74 lab=XN}
C {devices/lab_pin.sym} 2620 -310 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2620 -340 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -900 0 0 {name=U3P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -870 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=l78 lab=QBI}
C {devices/lab_pin.sym} 3220 -930 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 3220 -900 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -740 0 0 {name=U3N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -770 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 3180 -740 0 0 {name=l82 lab=QBI}
C {devices/lab_pin.sym} 3220 -710 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 3220 -740 0 1 {name=l84 lab=VSS}
T {U3, U4: output drivers, 2/4 um, for the DOUT pad buffer (50 fF) and dacsel: Q = not QBI = QI} 3260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -500 0 0 {name=U4P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l85 lab=QB}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l86 lab=QI}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -340 0 0 {name=U4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 3180 -340 0 0 {name=l90 lab=QI}
C {devices/lab_pin.sym} 3220 -310 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3220 -340 0 1 {name=l92 lab=VSS}
