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
