ccii charge transfer from the design's Cin into X, read at Z, for a large and a small dump

* The integrator's input capacitor (the design file's Cin) is charged 0.2 V or
* 2 mV above VCM, and its far plate falls to VCM at 10 ns through the phase 1
* path (the design file's switch resistance, design.sp). Z is held at VCM and
* its charge is integrated. A third copy of the cell, whose capacitor does not
* move, gives the charge that the quiescent Z current leaves in the same time,
* which each dump's charge is taken against, so the 2 mV dump reads the
* transfer and not the offset of the Z current. Each error is read 19.5 ns
* after the step, against the charge at 110 ns. The supply current of one
* cell is read before the step.

.param vcm = 0.6
.param large = 0.2
.param small = 2m
.include design.sp
.csparam cin = {cin}
.csparam large = {large}
.csparam small = {small}

vdd vdd 0 {vdd}
vss vss 0 0
vy y 0 {vcm}

* the large dump
ibl vdd ibl 10u
vzl zl 0 {vcm}
vinl inl 0 pwl(0 {vcm+large} 10n {vcm+large} 10.1n {vcm})
rsl inl al {rs} tc1={rs_tc1} tc2={rs_tc2}
cinl al xl {cin}
xl xl y zl ibl vdd vss ccii

* the small dump
ibs vdd ibs 10u
vzs zs 0 {vcm}
vins ins 0 pwl(0 {vcm+small} 10n {vcm+small} 10.1n {vcm})
rss ins as {rs} tc1={rs_tc1} tc2={rs_tc2}
cins as xs {cin}
xs xs y zs ibs vdd vss ccii

* no dump, with its own supply, so that one cell's current can be read
vddr vddr 0 {vdd}
ibr vddr ibr 10u
vzr zr 0 {vcm}
rsr cm ar {rs} tc1={rs_tc1} tc2={rs_tc2}
vcm cm 0 {vcm}
cinr ar xr {cin}
xr xr y zr ibr vddr vss ccii

.control
set num_threads=1
tran 0.1n 110n
let qr = integ(i(vzr))
let ql = integ(i(vzl)) - qr
let qs = integ(i(vzs)) - qr
meas tran ql_start find ql at=10n
meas tran ql_read find ql at=29.5n
meas tran ql_final find ql at=110n
meas tran qs_start find qs at=10n
meas tran qs_read find qs at=29.5n
meas tran qs_final find qs at=110n
meas tran x_peak max v(xl) from=10n to=110n
meas tran x_dip min v(xl) from=10n to=110n
meas tran idd avg i(vddr) from=2n to=10n
let error_large_pct = 100 * abs(ql_read - ql_final) / abs(ql_final - ql_start)
let error_small_pct = 100 * abs(qs_read - qs_final) / abs(qs_final - qs_start)
let error_pct = max(error_large_pct, error_small_pct)
let charge_gain = (ql_final - ql_start) / (large * cin)
let charge_gain_small = (qs_final - qs_start) / (small * cin)
let x_excursion = max(abs(x_peak - v(y)[0]), abs(x_dip - v(y)[0]))
let idd_ua = -1e6 * idd
echo "error_large_pct = $&error_large_pct"
echo "error_small_pct = $&error_small_pct"
echo "error_pct = $&error_pct"
echo "charge_gain = $&charge_gain"
echo "charge_gain_small = $&charge_gain_small"
echo "x_excursion = $&x_excursion"
echo "idd_ua = $&idd_ua"
.endc
.end
