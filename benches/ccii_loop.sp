ccii X loop overshoot after a small step on Y, X open and with 1 pF and 2 pF on X

* The closed loop stands in for the phase margin of the X loop, which a
* signed-off cell cannot break open. An overshoot of 10 % or less is roughly a
* phase margin of 60 deg or more. Y steps by 5 mV at 5 ns in 10 ps, small
* enough to keep the output pair in its quiescent class-AB state. Every load
* has its own copy of the cell. The final value is the mean over the last
* 20 ns, because with 2 pF after extraction X still rings by about 0.5 % of
* the step at 80 ns.

.param vcm = 0.6
.param step = 5m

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

* 2 pF on X
ibc vdd ibc 10u
xc xc y z ibc vdd vss ccii
cc xc 0 2p

.control
set num_threads=1
tran 20p 100n
meas tran xa_start find v(xa) at=5n
meas tran xa_peak max v(xa) from=5n to=100n
meas tran xa_final avg v(xa) from=80n to=100n
meas tran xb_start find v(xb) at=5n
meas tran xb_peak max v(xb) from=5n to=100n
meas tran xb_final avg v(xb) from=80n to=100n
meas tran xc_start find v(xc) at=5n
meas tran xc_peak max v(xc) from=5n to=100n
meas tran xc_final avg v(xc) from=80n to=100n
let open_pct = 100 * (xa_peak - xa_final) / (xa_final - xa_start)
let load_1p_pct = 100 * (xb_peak - xb_final) / (xb_final - xb_start)
let load_2p_pct = 100 * (xc_peak - xc_final) / (xc_final - xc_start)
let overshoot_pct = max(open_pct, max(load_1p_pct, load_2p_pct))
echo "open_pct = $&open_pct"
echo "load_1p_pct = $&load_1p_pct"
echo "load_2p_pct = $&load_2p_pct"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
