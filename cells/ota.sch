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
