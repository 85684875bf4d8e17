v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=D}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=P2D}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=SPB}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=SN}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=SNB}
T {dacsel: DAC reference selects from D alone (R4), so SP and SN are never on together.
SP = D and P2D, SN = (not D) and P2D, SPB and SNB their complements. D is stable while P2D is high
(it changes at P1 rise, while P2D is low), so the outputs make no glitch.} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=I0P W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=DB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=I0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {I0: D inverted for the SN side; small} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=GPPA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=NP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=P2D}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=GPPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=NP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=GPNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l17 lab=NP}
C {devices/lab_pin.sym} 380 160 0 0 {name=l18 lab=P2D}
C {devices/lab_pin.sym} 420 190 0 1 {name=l19 lab=GPM}
C {devices/lab_pin.sym} 420 160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=GPNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 130 0 1 {name=l21 lab=GPM}
C {devices/lab_pin.sym} 580 160 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 620 190 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 160 0 1 {name=l24 lab=VSS}
T {GP: P2D NAND D; P2D (the late input) at the top of the stack; 2 um drives both branches} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=IP1P W=7.5 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l25 lab=SP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=NP}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=IP1N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l29 lab=SP}
C {devices/lab_pin.sym} 880 160 0 0 {name=l30 lab=NP}
C {devices/lab_pin.sym} 920 190 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 160 0 1 {name=l32 lab=VSS}
T {IP1: SP driver for int1's two tgate_wide and int2's two tgate (50 um of lvt NMOS gate in 10 fingers, ~0.1 pF): 3/7.5 um, edge ~0.3 ns at ss} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=IP2P W=3.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l33 lab=AP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l34 lab=NP}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=IP2N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l37 lab=AP}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l38 lab=NP}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l40 lab=VSS}
T {IP2, IP3: SPB, two stages for the same switches' PMOS gates (100 um at L = 0.35, ~0.3 pF): 6/15 um final} 1360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=IP3P W=15 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l41 lab=SPB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=AP}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=IP3N W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l45 lab=SPB}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l46 lab=AP}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=GNPA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 630 0 1 {name=l49 lab=NN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=P2D}
C {devices/lab_pin.sym} 420 570 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=GNPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l53 lab=NN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l54 lab=DB}
C {devices/lab_pin.sym} 620 570 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=GNNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 730 0 1 {name=l57 lab=NN}
C {devices/lab_pin.sym} 380 760 0 0 {name=l58 lab=P2D}
C {devices/lab_pin.sym} 420 790 0 1 {name=l59 lab=GNM}
C {devices/lab_pin.sym} 420 760 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=GNNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 730 0 1 {name=l61 lab=GNM}
C {devices/lab_pin.sym} 580 760 0 0 {name=l62 lab=DB}
C {devices/lab_pin.sym} 620 790 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 760 0 1 {name=l64 lab=VSS}
T {GN: P2D NAND DB; P2D (the late input) at the top of the stack; 2 um drives both branches} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=IN1P W=7.5 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 630 0 1 {name=l65 lab=SN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l66 lab=NN}
C {devices/lab_pin.sym} 920 570 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 920 600 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=IN1N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 730 0 1 {name=l69 lab=SN}
C {devices/lab_pin.sym} 880 760 0 0 {name=l70 lab=NN}
C {devices/lab_pin.sym} 920 790 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 920 760 0 1 {name=l72 lab=VSS}
T {IN1: SN driver for int1's two tgate_wide and int2's two tgate (50 um of lvt NMOS gate in 10 fingers, ~0.1 pF): 3/7.5 um, edge ~0.3 ns at ss} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=IN2P W=3.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l73 lab=AN}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l74 lab=NN}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=IN2N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l77 lab=AN}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l78 lab=NN}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l80 lab=VSS}
T {IN2, IN3: SNB, two stages for the same switches' PMOS gates (100 um at L = 0.35, ~0.3 pF): 6/15 um final} 1360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=IN3P W=15 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l81 lab=SNB}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 lab=AN}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=IN3N W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l85 lab=SNB}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l86 lab=AN}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l88 lab=VSS}
