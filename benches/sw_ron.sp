* sw_ron: on-resistance of int1's switch (tgate_wide, as in src/integrator.spice) at VDD/2 (R5)
* A 10 uA test current is drawn through the closed gate from a source at VDD/2; DC only.
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 {vdd/2}
xsw a b en enb vdd 0 tgate_wide
itest b 0 10u
.control
set num_threads=1
op
let ron = (v(a) - v(b)) / 10u
echo "ron_ohm = $&ron"
.endc
.end
