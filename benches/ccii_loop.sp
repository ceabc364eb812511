ccii X loop overshoot after a small step on Y, X open, with 1 pF, and with the design's Cin

* The closed loop stands in for the phase margin of the X loop, which a
* signed-off cell cannot break open. An overshoot of 10 % or less is roughly a
* phase margin of 60 deg or more. Y steps by 5 mV at 5 ns in 10 ps, small
* enough to keep the output pair in its quiescent class-AB state. Every load
* has its own copy of the cell. The largest load is the integrator's input
* capacitor through the phase 1 path, at the design file's Cin and switch
* resistance (design.sp). The final value is the mean over the last 20 ns of
* a 100 ns run. Each overshoot is read against the 5 mV step, so an X that
* oscillates and never settles near its step reads large, not negative.

.param vcm = 0.6
.param step = 5m
.csparam step = {step}
.include design.sp

vdd vdd 0 {vdd}
vss vss 0 0
vy y 0 pwl(0 {vcm} 5n {vcm} 5.01n {vcm+step})
vz z 0 {vcm}

* X open
iba vdd iba 10u
xa xa y z iba vdd vss ccii

* 1 pF on X
ibb vdd ibb 10u
xb xb y z ibb vdd vss ccii
cb xb 0 1p

* the design's Cin through the phase 1 path
ibc vdd ibc 10u
xc xc y z ibc vdd vss ccii
rc xc xcin {rs} tc1={rs_tc1} tc2={rs_tc2}
cc xcin 0 {cin}

.control
set num_threads=1
tran 50p 100n
meas tran xa_start find v(xa) at=5n
meas tran xa_peak max v(xa) from=5n to=100n
meas tran xa_final avg v(xa) from=80n to=100n
meas tran xb_start find v(xb) at=5n
meas tran xb_peak max v(xb) from=5n to=100n
meas tran xb_final avg v(xb) from=80n to=100n
meas tran xc_start find v(xc) at=5n
meas tran xc_peak max v(xc) from=5n to=100n
meas tran xc_final avg v(xc) from=80n to=100n
let open_pct = 100 * (xa_peak - xa_final) / step
let load_1p_pct = 100 * (xb_peak - xb_final) / step
let load_cin_pct = 100 * (xc_peak - xc_final) / step
let overshoot_pct = max(open_pct, max(load_1p_pct, load_cin_pct))
echo "open_pct = $&open_pct"
echo "load_1p_pct = $&load_1p_pct"
echo "load_cin_pct = $&load_cin_pct"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
