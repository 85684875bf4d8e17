** Generated file: written by xschem from cells/comparator.sch (make netlist). Do not edit.
.subckt comparator VDD VSS INP INN CLK Q QB
*.PININFO VDD:B VSS:B INP:B INN:B CLK:B Q:B QB:B
.ends
