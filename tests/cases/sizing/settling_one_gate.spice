settling through one transmission gate at the DAC into X held at VCM through RX

* The test places the kit header and .param lines right after the title:
* the gate (length, nmos_w, nmos_ng, pmos_w, pmos_ng), the cap_cmim side,
* rx, the DAC step (dac_start, dac_final) and the read times read and long.
* The gate is on throughout, so the bench sees its on-resistance and its
* capacitance but no charge injection.

.param vcm = 0.6
vdd vdd 0 {vdd}
vdac dac 0 pwl(0 {dac_start} 1p {dac_final})

xn dac vdd a 0 sg13_lv_nmos w={nmos_w} l={length} ng={nmos_ng}
xp dac 0 a vdd sg13_lv_pmos w={pmos_w} l={length} ng={pmos_ng}
xcin a x cap_cmim w={side} l={side}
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
