** Generated file: written by xschem from cells/tgate.sch (make netlist). Do not edit.
.subckt tgate A B EN ENB VDD VSS
*.PININFO A:B B:B EN:B ENB:B VDD:B VSS:B
.ends
