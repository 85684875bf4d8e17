** Generated file: written by xschem from cells/vcmi_switch.sch (make netlist). Do not edit.
.subckt vcmi_switch A B EN VSS
*.PININFO A:B B:B EN:B VSS:B
XMN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
