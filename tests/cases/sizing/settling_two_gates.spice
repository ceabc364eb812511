settling through two transmission gates, one at the DAC and one at X, into X held at VCM through RX

* The test places the kit header and .param lines right after the title:
* the gates (length, nmos_w, nmos_ng, pmos_w, pmos_ng), the cap_cmim side,
* rx, the DAC step (dac_start, dac_final) and the read times read and long.
* Both gates are on throughout. The X gate has its drains on Cin and its
* sources on X.

.param vcm = 0.6
vdd vdd 0 {vdd}
vdac dac 0 pwl(0 {dac_start} 1p {dac_final})

xn1 dac vdd a 0 sg13_lv_nmos w={nmos_w} l={length} ng={nmos_ng}
xp1 dac 0 a vdd sg13_lv_pmos w={pmos_w} l={length} ng={pmos_ng}
xcin a b cap_cmim w={side} l={side}
xn2 b vdd x 0 sg13_lv_nmos w={nmos_w} l={length} ng={nmos_ng}
xp2 b 0 x vdd sg13_lv_pmos w={pmos_w} l={length} ng={pmos_ng}
rx x m {rx}
vx m 0 {vcm}

.csparam read = {read}
.csparam long = {long}
.options reltol=1e-6 abstol=1e-15 chgtol=1e-20

.control
set num_threads=1
tran 1p $&long 0 5p
meas tran total integ i(vx) from=0 to=$&long
meas tran tail integ i(vx) from=$&read to=$&long
let left = tail / total
echo "total = $&total"
echo "left = $&left"
.endc
.end
