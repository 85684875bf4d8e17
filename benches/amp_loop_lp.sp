amp_loop_lp: int1 amplifier (ota) with its integrator load in both phases, AC on a DC-only bias (R8)
* low-power mode: the bias cell's LP halves IB1 and IB2; phases and loads at fs = 6.4 MHz
.param fs = 6.4e6
.param lp = 1
.include cells/bias.spice
.include src/wires.spice
.include benches/amp_loop_body.spice
.end
