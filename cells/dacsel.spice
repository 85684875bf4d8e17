** Generated file: written by xschem from cells/dacsel.sch (make netlist). Do not edit.
.subckt dacsel VDD VSS D P2D SP SPB SN SNB
*.PININFO VDD:B VSS:B D:B P2D:B SP:B SPB:B SN:B SNB:B
.ends
