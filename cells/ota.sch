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
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=VCMO}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=P1}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=P1B}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=P2}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=P2B}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=RUN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MB1 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {MB1: IB (20 uA, 10 uA in int2) ends in this diode; its gate (net IB) biases every NMOS mirror, 5 uA a finger} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MB2T W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l901 lab=VBPT}
C {devices/lab_pin.sym} 880 100 0 0 {name=l902 lab=IB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l903 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l904 lab=VSS}
T {MB2T: 20 uA into the top sources' diode MB3T} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=MB3T W=64 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l905 lab=VBPT}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l906 lab=VBPT}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l907 lab=VDD}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l908 lab=VDD}
T {MB3T: VBPT diode for M9, M10 and MR1, 2.5 uA a finger (half MB3's density)} 1860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MB2 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 880 400 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 920 430 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l8 lab=VSS}
T {MB2: 20 uA into the PMOS diode MB3} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MB3 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l12 lab=VDD}
T {MB3: VBP diode, 5 uA a finger; tail and stack feeds mirror it} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=MB4 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l13 lab=VABP}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l16 lab=VSS}
T {MB4: 10 uA under the PMOS class-AB stack M23/M24} 2760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 400 0 0 {name=MB5 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l17 lab=VABN}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l20 lab=VDD}
T {MB5: 10 uA over the NMOS class-AB stack M25/M26} 3660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 400 0 0 {name=MB6A W=0.84 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 370 0 1 {name=l21 lab=VCN}
C {devices/lab_pin.sym} 4480 400 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 4520 430 0 1 {name=l23 lab=NCN}
C {devices/lab_pin.sym} 4520 400 0 1 {name=l24 lab=VSS}
T {MB6A: VCN diode of the triode-stacked cascode bias, at the cascodes' length and about six times their current density:
its Vgs exceeds theirs by a step that grows with the current as the sinks' VDSAT does} 4560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MB8 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 730 0 1 {name=l25 lab=VCN}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 20 670 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 lab=VDD}
T {MB8: 10 uA into the cascode bias MB6A, MB6B} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=M23 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 730 0 1 {name=l29 lab=N23}
C {devices/lab_pin.sym} 880 700 0 0 {name=l30 lab=N23}
C {devices/lab_pin.sym} 920 670 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 920 700 0 1 {name=l32 lab=VDD}
T {M23: PMOS stack diode, 1/6 of the output PMOS, at 10 uA} 960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 0 0 {name=M24 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l33 lab=VABP}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l34 lab=VABP}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l35 lab=N23}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l36 lab=N23}
T {M24: PMOS stack diode, 2/7 of M19 (which runs 35 uA); bulk on source, as M19, so that the stack fits 1.62 V at ss, -40 C} 1860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 700 0 0 {name=M25 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l37 lab=N25}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l38 lab=N25}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l40 lab=VSS}
T {M25: NMOS stack diode, 1/6 of the output NMOS} 2760 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 700 0 0 {name=M26 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l41 lab=VABN}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l42 lab=VABN}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l43 lab=N25}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l44 lab=VSS}
T {M26: NMOS stack diode, 2/7 of M20} 3660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 700 0 0 {name=M0 W=224 L=2 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 730 0 1 {name=l45 lab=TS}
C {devices/lab_pin.sym} 4480 700 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 4520 670 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 4520 700 0 1 {name=l48 lab=VDD}
T {M0: tail 140 uA: 70 uA a side slews 1 pF of Miller capacitance at 70 V/us per output, 140 V/us differential} 4560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M1 W=64 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l49 lab=F1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} 20 970 0 1 {name=l51 lab=TS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l52 lab=TS}
T {M1: input, lvt so that pair and tail stay saturated at 0.45 V in, 1.62 V, ss, -40 C; bulk on source; 64/0.35, near weak inversion, for gm near 1 mS} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=M2 W=64 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l53 lab=F2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l54 lab=INN}
C {devices/lab_pin.sym} 920 970 0 1 {name=l55 lab=TS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l56 lab=TS}
T {M2: input, mate of M1 (separate instance, own mismatch)} 960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=M11A W=48 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l58 lab=BR}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l60 lab=VSS}
T {M11A: fixed sink 60 uA, 3:1 of the replica sink MR4 (20 uA), so it tracks the top sources} 1860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1000 0 0 {name=M12A W=68 L=0.5 nf=17 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l61 lab=F1}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l62 lab=VCM}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l64 lab=VSS}
T {M12A: CMFB-controlled sink 85 uA, 17:4 of MCD (ratio set so the output CM centres on VCMO over the corners): with MCT in weak inversion, 4 mS of control per side keeps the output CM offset from current mismatch near 5 mV sigma} 2760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1000 0 0 {name=M15 W=32 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l65 lab=B1}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l66 lab=VCN}
C {devices/lab_pin.sym} 3620 1030 0 1 {name=l67 lab=F1}
C {devices/lab_pin.sym} 3620 1000 0 1 {name=l68 lab=VSS}
T {M15: NMOS cascode of the summing branch, 70 uA} 3660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 1000 0 0 {name=M19A W=56 L=0.5 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 1030 0 1 {name=l69 lab=B1}
C {devices/lab_pin.sym} 4480 1000 0 0 {name=l70 lab=VABP}
C {devices/lab_pin.sym} 4520 970 0 1 {name=l71 lab=T1}
C {devices/lab_pin.sym} 4520 1000 0 1 {name=l72 lab=T1}
T {M19A: floating class-AB control, PMOS (35 uA), bulk on source like M24: Vsg(M27A) + Vsg(M19A) = Vsg(M23) + Vsg(M24)} 4560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=M20A W=56 L=0.5 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l73 lab=T1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l74 lab=VABN}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l75 lab=B1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l76 lab=VSS}
T {M20A: floating class-AB control, NMOS (35 uA): Vgs(M28A) + Vgs(M20A) = Vgs(M25) + Vgs(M26)} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=M9 W=224 L=2 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l77 lab=T1}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l78 lab=VBPT}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l80 lab=VDD}
T {M9: top source 70 uA on VBPT, not cascoded: the output PMOS Vsg (0.43 V at ff_hot) leaves room for one device;
L = 2 for gain, and half MB3's density so that its Vdsat stays under that Vsg at ff_hot (gds 21 uS at MB3's density)} 960 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1300 0 0 {name=M11B W=48 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l81 lab=F2}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l82 lab=BR}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l84 lab=VSS}
T {M11B: fixed sink, as M11A} 1860 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1300 0 0 {name=M12B W=68 L=0.5 nf=17 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1270 0 1 {name=l85 lab=F2}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l86 lab=VCM}
C {devices/lab_pin.sym} 2720 1330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2720 1300 0 1 {name=l88 lab=VSS}
T {M12B: CMFB-controlled sink, as M12A} 2760 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1300 0 0 {name=M16 W=32 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l89 lab=B2}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l90 lab=VCN}
C {devices/lab_pin.sym} 3620 1330 0 1 {name=l91 lab=F2}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l92 lab=VSS}
T {M16: NMOS cascode, as M15} 3660 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 1300 0 0 {name=M19B W=56 L=0.5 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 1330 0 1 {name=l93 lab=B2}
C {devices/lab_pin.sym} 4480 1300 0 0 {name=l94 lab=VABP}
C {devices/lab_pin.sym} 4520 1270 0 1 {name=l95 lab=T2}
C {devices/lab_pin.sym} 4520 1300 0 1 {name=l96 lab=T2}
T {M19B: class-AB control, as M19A} 4560 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M20B W=56 L=0.5 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l97 lab=T2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 lab=VABN}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l99 lab=B2}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l100 lab=VSS}
T {M20B: class-AB control, as M20A} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1600 0 0 {name=M10 W=224 L=2 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l101 lab=T2}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l102 lab=VBPT}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l104 lab=VDD}
T {M10: top source, as M9} 960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1600 0 0 {name=M27A W=48 L=0.5 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l106 lab=T1}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l108 lab=VDD}
T {M27A: output PMOS, lvt (R6), 48/0.5, 6 x M23: about 77 uA at tt, 1.6 uA/um, keeps Vsg low for the class-AB headroom at 1.62 V; L = 0.5 for gain} 1860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1600 0 0 {name=M28A W=48 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l110 lab=B1}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l112 lab=VSS}
T {M28A: output NMOS, lvt (R6), 48/0.5, 6 x M25} 2760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1600 0 0 {name=M27B W=48 L=0.5 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1630 0 1 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l114 lab=T2}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 3620 1600 0 1 {name=l116 lab=VDD}
T {M27B: output PMOS of OUTN} 3660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1600 0 0 {name=M28B W=48 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 1570 0 1 {name=l117 lab=OUTN}
C {devices/lab_pin.sym} 4480 1600 0 0 {name=l118 lab=B2}
C {devices/lab_pin.sym} 4520 1630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 4520 1600 0 1 {name=l120 lab=VSS}
T {M28B: output NMOS of OUTN} 4560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1900 0 0 {name=RZA model=res_high_po_1p41 L=6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l122 lab=ZA}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l123 lab=VSS}
T {RZA: Miller nulling resistor, about 1.8 kOhm (1.41 wide poly, L = 6), well above 1/gm2 (about 450 Ohm at Iq = 77 uA): the Miller zero
moves into the left half-plane near crossover and adds phase and bandwidth. L = 3 left 54 deg with slow devices, low R and C,
1.62 V, -40 C; L = 4 left the extracted amplifier at 100 MHz at tt and 60 deg at ss_cold, with the wire loads; L = 5 left int1 at
57 deg in LP at ss_cold, where half the current doubles 1/gm2; L = 7 cost 7 deg at ff_cold} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1900 0 0 {name=CM1A model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1870 0 1 {name=l124 lab=ZA}
C {devices/lab_pin.sym} 900 1930 0 1 {name=l125 lab=T1}
T {CM1A: Miller 0.5 pF to the PMOS gate; CM1 + CM2 = 1 pF a side, for sampled noise (R2)} 960 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1900 0 0 {name=CM2A model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l126 lab=ZA}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l127 lab=B1}
T {CM2A: Miller 0.5 pF to the NMOS gate} 1860 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1900 0 0 {name=RZB model=res_high_po_1p41 L=6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1870 0 1 {name=l128 lab=OUTN}
C {devices/lab_pin.sym} 2700 1930 0 1 {name=l129 lab=ZB}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l130 lab=VSS}
T {RZB: Miller nulling resistor, as RZA} 2760 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1900 0 0 {name=CM1B model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1870 0 1 {name=l131 lab=ZB}
C {devices/lab_pin.sym} 3600 1930 0 1 {name=l132 lab=T2}
T {CM1B: Miller, as CM1A} 3660 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 1900 0 0 {name=CM2B model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 1870 0 1 {name=l133 lab=ZB}
C {devices/lab_pin.sym} 4500 1930 0 1 {name=l134 lab=B2}
T {CM2B: Miller, as CM2A} 4560 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CNMA model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l135 lab=INN}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l136 lab=B1}
T {CNMA: negative Miller 50 fF (about one input gate) from INN to B1, the stage-1 node that rises with INN; far below A2 Ci (R11)} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2200 0 0 {name=CNMB model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l137 lab=INP}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l138 lab=B2}
T {CNMB: negative Miller, cross-coupled mate of CNMA} 960 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2200 0 0 {name=MR1 W=64 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l139 lab=TR}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l140 lab=VBPT}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l142 lab=VDD}
T {MR1: replica top source on VBPT, 2/7 of M9 (20 uA: the replica sets 200 uA of sinks, so it is kept large for matching)} 1860 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 2200 0 0 {name=M29 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 2230 0 1 {name=l143 lab=BR}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l144 lab=VABP}
C {devices/lab_pin.sym} 2720 2170 0 1 {name=l145 lab=TR}
C {devices/lab_pin.sym} 2720 2200 0 1 {name=l146 lab=TR}
T {M29: floating current source, PMOS, on the class-AB stacks: it stands for the class-AB control, so the replica sees the branches' voltages and tracks supply and corner} 2760 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2200 0 0 {name=M30 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 2170 0 1 {name=l147 lab=TR}
C {devices/lab_pin.sym} 3580 2200 0 0 {name=l148 lab=VABN}
C {devices/lab_pin.sym} 3620 2230 0 1 {name=l149 lab=BR}
C {devices/lab_pin.sym} 3620 2200 0 1 {name=l150 lab=VSS}
T {M30: floating current source, NMOS} 3660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 2200 0 0 {name=MR3 W=16 L=0.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 2170 0 1 {name=l151 lab=BR}
C {devices/lab_pin.sym} 4480 2200 0 0 {name=l152 lab=VCN}
C {devices/lab_pin.sym} 4520 2230 0 1 {name=l153 lab=FR}
C {devices/lab_pin.sym} 4520 2200 0 1 {name=l154 lab=VSS}
T {MR3: replica cascode} 4560 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2500 0 0 {name=MR4 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l155 lab=FR}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l156 lab=BR}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l158 lab=VSS}
T {MR4: replica sink, gate on the cascode drain BR; the fixed sinks M11A/B mirror it 3:1} 60 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2500 0 0 {name=MCB W=192 L=2 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l159 lab=VBC}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l160 lab=VBC}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l162 lab=VDD}
T {MCB: control bias VBC, a diode matched to MCT, 96/1 at 20 uA} 960 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2500 0 0 {name=MB10 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l163 lab=VBC}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l164 lab=IB}
C {devices/lab_pin.sym} 1820 2530 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1820 2500 0 1 {name=l166 lab=VSS}
T {MB10: 20 uA out of MCB} 1860 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 2500 0 0 {name=MCT W=192 L=2 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 2530 0 1 {name=l167 lab=VCM}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l168 lab=VCTRL}
C {devices/lab_pin.sym} 2720 2470 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 2720 2500 0 1 {name=l170 lab=VDD}
T {MCT: control device, 96/1 near weak inversion at 20 uA (high gm/Id: a current imbalance costs little VCTRL, i.e. little output CM offset); L = 1 against CLM, its drain sits 0.6 V below the diode MCB's; VCTRL up cuts its current, the one inversion that makes the CM loop negative (R3)} 2760 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2500 0 0 {name=MCD W=16 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 2470 0 1 {name=l171 lab=VCM}
C {devices/lab_pin.sym} 3580 2500 0 0 {name=l172 lab=VCM}
C {devices/lab_pin.sym} 3620 2530 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 3620 2500 0 1 {name=l174 lab=VSS}
T {MCD: diode, the mirror into the controlled sinks M12A/M12B} 3660 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2500 0 0 {name=CCA model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 2470 0 1 {name=l175 lab=OUTP}
C {devices/lab_pin.sym} 4500 2530 0 1 {name=l176 lab=VCTRL}
T {CCA: CM sense 200 fF} 4560 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CCB model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l177 lab=OUTN}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l178 lab=VCTRL}
T {CCB: CM sense, as CCA} 60 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2800 0 0 {name=CVA model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l179 lab=VCTRL}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l180 lab=VSS}
T {CVA: 4 pF on VCTRL: divides the CM loop gain at high frequency (CM phase margin) without touching the SC balance that sets the output CM;
3 pF left 44 deg of CM phase margin with slow devices, low R and C, 1.62 V, -40 C} 960 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2800 0 0 {name=CRA model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2770 0 1 {name=l181 lab=RAT}
C {devices/lab_pin.sym} 1800 2830 0 1 {name=l182 lab=RAB}
T {CRA: refresh 100 fF: a third of the CM error goes per clock} 1860 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2800 0 0 {name=CRB model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2770 0 1 {name=l183 lab=RBT}
C {devices/lab_pin.sym} 2700 2830 0 1 {name=l184 lab=RBB}
T {CRB: refresh, as CRA} 2760 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2800 0 0 {name=S1AN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 2770 0 1 {name=l185 lab=RAT}
C {devices/lab_pin.sym} 3580 2800 0 0 {name=l186 lab=P1}
C {devices/lab_pin.sym} 3620 2830 0 1 {name=l187 lab=VCMO}
C {devices/lab_pin.sym} 3620 2800 0 1 {name=l188 lab=VSS}
T {S1AN: P1: CRA top to VCMO (NMOS half)} 3660 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 2800 0 0 {name=S1AP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 2830 0 1 {name=l189 lab=RAT}
C {devices/lab_pin.sym} 4480 2800 0 0 {name=l190 lab=P1B}
C {devices/lab_pin.sym} 4520 2770 0 1 {name=l191 lab=VCMO}
C {devices/lab_pin.sym} 4520 2800 0 1 {name=l192 lab=VDD}
T {S1AP: PMOS half} 4560 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3100 0 0 {name=S1BN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l193 lab=RAB}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l194 lab=P1}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l195 lab=VBC}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l196 lab=VSS}
T {S1BN: P1: CRA bottom to VBC (NMOS half)} 60 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3100 0 0 {name=S1BP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 3130 0 1 {name=l197 lab=RAB}
C {devices/lab_pin.sym} 880 3100 0 0 {name=l198 lab=P1B}
C {devices/lab_pin.sym} 920 3070 0 1 {name=l199 lab=VBC}
C {devices/lab_pin.sym} 920 3100 0 1 {name=l200 lab=VDD}
T {S1BP: PMOS half} 960 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3100 0 0 {name=S2AN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 3070 0 1 {name=l201 lab=RAT}
C {devices/lab_pin.sym} 1780 3100 0 0 {name=l202 lab=P2}
C {devices/lab_pin.sym} 1820 3130 0 1 {name=l203 lab=OUTP}
C {devices/lab_pin.sym} 1820 3100 0 1 {name=l204 lab=VSS}
T {S2AN: P2: CRA top to OUTP (NMOS half)} 1860 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 3100 0 0 {name=S2AP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 3130 0 1 {name=l205 lab=RAT}
C {devices/lab_pin.sym} 2680 3100 0 0 {name=l206 lab=P2B}
C {devices/lab_pin.sym} 2720 3070 0 1 {name=l207 lab=OUTP}
C {devices/lab_pin.sym} 2720 3100 0 1 {name=l208 lab=VDD}
T {S2AP: PMOS half} 2760 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 3100 0 0 {name=S2BN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 3070 0 1 {name=l209 lab=RAB}
C {devices/lab_pin.sym} 3580 3100 0 0 {name=l210 lab=P2}
C {devices/lab_pin.sym} 3620 3130 0 1 {name=l211 lab=VCTRL}
C {devices/lab_pin.sym} 3620 3100 0 1 {name=l212 lab=VSS}
T {S2BN: P2: CRA bottom to VCTRL (NMOS half)} 3660 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 3100 0 0 {name=S2BP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 3130 0 1 {name=l213 lab=RAB}
C {devices/lab_pin.sym} 4480 3100 0 0 {name=l214 lab=P2B}
C {devices/lab_pin.sym} 4520 3070 0 1 {name=l215 lab=VCTRL}
C {devices/lab_pin.sym} 4520 3100 0 1 {name=l216 lab=VDD}
T {S2BP: PMOS half} 4560 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=S3AN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l217 lab=RBT}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l218 lab=P1}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l219 lab=VCMO}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l220 lab=VSS}
T {S3AN: P1: CRB top to VCMO (NMOS half)} 60 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3400 0 0 {name=S3AP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l221 lab=RBT}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l222 lab=P1B}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l223 lab=VCMO}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l224 lab=VDD}
T {S3AP: PMOS half} 960 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3400 0 0 {name=S3BN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 3370 0 1 {name=l225 lab=RBB}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=l226 lab=P1}
C {devices/lab_pin.sym} 1820 3430 0 1 {name=l227 lab=VBC}
C {devices/lab_pin.sym} 1820 3400 0 1 {name=l228 lab=VSS}
T {S3BN: P1: CRB bottom to VBC (NMOS half)} 1860 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 3400 0 0 {name=S3BP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 3430 0 1 {name=l229 lab=RBB}
C {devices/lab_pin.sym} 2680 3400 0 0 {name=l230 lab=P1B}
C {devices/lab_pin.sym} 2720 3370 0 1 {name=l231 lab=VBC}
C {devices/lab_pin.sym} 2720 3400 0 1 {name=l232 lab=VDD}
T {S3BP: PMOS half} 2760 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 3400 0 0 {name=S4AN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 3370 0 1 {name=l233 lab=RBT}
C {devices/lab_pin.sym} 3580 3400 0 0 {name=l234 lab=P2}
C {devices/lab_pin.sym} 3620 3430 0 1 {name=l235 lab=OUTN}
C {devices/lab_pin.sym} 3620 3400 0 1 {name=l236 lab=VSS}
T {S4AN: P2: CRB top to OUTN (NMOS half)} 3660 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 3400 0 0 {name=S4AP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 3430 0 1 {name=l237 lab=RBT}
C {devices/lab_pin.sym} 4480 3400 0 0 {name=l238 lab=P2B}
C {devices/lab_pin.sym} 4520 3370 0 1 {name=l239 lab=OUTN}
C {devices/lab_pin.sym} 4520 3400 0 1 {name=l240 lab=VDD}
T {S4AP: PMOS half} 4560 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3700 0 0 {name=S4BN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l241 lab=RBB}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l242 lab=P2}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l243 lab=VCTRL}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l244 lab=VSS}
T {S4BN: P2: CRB bottom to VCTRL (NMOS half)} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3700 0 0 {name=S4BP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 3730 0 1 {name=l245 lab=RBB}
C {devices/lab_pin.sym} 880 3700 0 0 {name=l246 lab=P2B}
C {devices/lab_pin.sym} 920 3670 0 1 {name=l247 lab=VCTRL}
C {devices/lab_pin.sym} 920 3700 0 1 {name=l248 lab=VDD}
T {S4BP: PMOS half} 960 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3700 0 0 {name=MB6B W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 3670 0 1 {name=l249 lab=NCN}
C {devices/lab_pin.sym} 1780 3700 0 0 {name=l250 lab=VCN}
C {devices/lab_pin.sym} 1820 3730 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 1820 3700 0 1 {name=l252 lab=VSS}
T {MB6B: under MB6A with its gate on VCN, so in triode by design: its drop grows as the square root of the current. The pair
puts the fold nodes near VDSAT + 60 to 125 mV from int2 in LP at ss, -40 C to int1 at ff, 85 C (one diode: 32 to 160 mV)} 1860 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3700 0 0 {name=MPD W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 3730 0 1 {name=l253 lab=VCTRL}
C {devices/lab_pin.sym} 2680 3700 0 0 {name=l254 lab=RUN}
C {devices/lab_pin.sym} 2720 3670 0 1 {name=l255 lab=VBC}
C {devices/lab_pin.sym} 2720 3700 0 1 {name=l256 lab=VDD}
T {MPD: PD switch, VCTRL to VBC while RUN is low: MCT then carries what MCB carries, and the CMFB restarts from its balance.
Standard Vt, 1/0.5: running, VCTRL sits within millivolts of VBC, so the off switch leaks next to nothing; about 1 fF on CVA's 4 pF} 2760 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3900 0 0 {name=MPU1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 3930 0 1 {name=l300 lab=VBP}
C {devices/lab_pin.sym} 2680 3900 0 0 {name=l301 lab=RUN}
C {devices/lab_pin.sym} 2720 3870 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 2720 3900 0 1 {name=l303 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 4100 0 0 {name=MPU2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 4130 0 1 {name=l304 lab=VBPT}
C {devices/lab_pin.sym} 2680 4100 0 0 {name=l305 lab=RUN}
C {devices/lab_pin.sym} 2720 4070 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 2720 4100 0 1 {name=l307 lab=VDD}
T {MPU1, MPU2: PD pull-ups of the PMOS bias rails VBP and VBPT while RUN is low. With IB at VSS the lvt NMOS feeds
still leak about 18 nA each into the diodes MB3 and MB3T, and the 224 um mirrors copy it: the modulator's PD current falls
from 1.24 to 0.69 uA at tt (bench pd_current). VBC is left to MPD: pulled up,
it would hold VCTRL at VDD and the CMFB would restart from a rail, about 40 clocks on CVA. Standard Vt, 1/0.5, off
while running} 2760 3880 0 0 0.2 0.2 {}
