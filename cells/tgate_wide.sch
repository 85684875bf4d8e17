v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN: int1's switch, four tgate fingers in one device (5 um each) for 500 Ohm at VDD/2,
1.62 V, ss, -40 C (R5, bench sw_ron); shared diffusion halves the junction load of four units} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {MP: 10 um fingers, twice MN's width, as in tgate} 60 180 0 0 0.2 0.2 {}
