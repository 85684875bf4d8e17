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
