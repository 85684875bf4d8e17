** Generated file: written by xschem from cells/bias.sch (make netlist). Do not edit.
.subckt bias VDD VSS IB1 IB2 VCMI VCMO
*.PININFO VDD:B VSS:B IB1:B IB2:B VCMI:B VCMO:B
.ends
