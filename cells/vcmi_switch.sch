v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN: the top plates' switch to VCMI (0.45 to 0.55 V), so an NMOS alone: 225 Ohm at 1.62 V, ss, -40 C.
Standard Vt, not lvt: while it is open in P2 its plate is the virtual ground, which the DAC step kicks by up
to 0.1 V, and an lvt device's leakage during that kick bent int1's step by a u^3 term of 4e-4} 60 -20 0 0 0.2 0.2 {}
