** Generated file: written by xschem from cells/ota.sch (make netlist). Do not edit.
.subckt ota VDD VSS INP INN OUTP OUTN VCMO IB P1 P1B P2 P2B
*.PININFO VDD:B VSS:B INP:B INN:B OUTP:B OUTN:B VCMO:B IB:B P1:B P1B:B P2:B P2B:B
.ends
