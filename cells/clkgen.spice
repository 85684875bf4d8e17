** Generated file: written by xschem from cells/clkgen.sch (make netlist). Do not edit.
.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB
*.PININFO VDD:B VSS:B CLK:B P1:B P1B:B P1D:B P1DB:B P2:B P2B:B P2D:B P2DB:B
.ends
