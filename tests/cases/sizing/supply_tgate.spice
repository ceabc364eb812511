* one clocked transmission gate and its clock inverter at 25 MHz
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18

vdd vdd 0 {vdd}
va a 0 0.6
vb b 0 0.6
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n)

* switch, drains on a
xn a clk b 0 sg13_lv_nmos w={switch_nmos_w} l=0.13u ng={switch_nmos_fingers}
xp a clkb b vdd sg13_lv_pmos w={switch_pmos_w} l=0.13u ng={switch_pmos_fingers}

* clock inverter
xin clkb clk 0 0 sg13_lv_nmos w={inverter_nmos_w} l=0.13u ng={inverter_nmos_fingers}
xip clkb clk vdd vdd sg13_lv_pmos w={inverter_pmos_w} l=0.13u ng={inverter_pmos_fingers}

.control
option numdgt=10
tran 10p 400n

* two cycles to settle, then eight
meas tran supply_charge integ i(vdd) from=80n to=400n
meas tran clock_charge integ i(vclk) from=80n to=400n
let period = 40n
let supply = -supply_charge / (8 * period)
let clock = -clock_charge / (8 * period)

* PMOS gate edges, from the clock at half swing to 90 % and 10 %
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran gate_rise trig v(clk) val=$&half fall=3 targ v(clkb) val=$&high rise=3
meas tran gate_fall trig v(clk) val=$&half rise=3 targ v(clkb) val=$&low fall=3

print supply clock period gate_rise gate_fall
.endc
.end
