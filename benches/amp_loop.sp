amp_loop: int1 amplifier (ota) with its integrator load in both phases, AC on a DC-only bias (R8)
* normal mode: full bias currents, phases and loads at fs = 12.8 MHz
.param fs = 12.8e6
.param lp = 0
.include cells/bias.spice
.include src/wires.spice
.include benches/amp_loop_body.spice
.end
