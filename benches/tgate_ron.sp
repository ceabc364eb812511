tgate on-resistance against the node voltage, and the charge it leaves on 1 pF as it opens

* The closed gate's ends sit step/2 above and below the swept node, so the
* resistance is read at VDS near zero, as the switch table reads it. Both ends
* are held by sources, so the reading does not depend on the solver's voltage
* tolerance.
* CK falls in 0.2 ns, about the edge that the cell's own inverter gives MP's
* gate (the sizer sizes it for 0.16 ns at ss_cold). The charge is read on the
* capacitor 10 ns after the edge, against its level before the edge.

.param vcm = 0.6
.param step = 1m
.param cload = 1p
.param edge = 0.2n
.csparam vtop = {vdd}
.csparam step = {step}
.csparam cload = {cload}

vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 {vdd}

* on-resistance
vnode node 0 0
va a node {step/2}
vb node b {step/2}
xr a b ck vdd vss tgate

* charge injection
vcm cm 0 {vcm}
vckq ckq 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
xq cm q ckq vdd vss tgate
cq q 0 {cload}

.control
set num_threads=1
dc vnode 0 $&vtop 10m
let ron = step / (-i(va))
meas dc ron_range max ron from=0.4 to=0.8
meas dc ron_vcm find ron at=0.6
meas dc ron_rails max ron
echo "ron_max_ohm = $&ron_range"
echo "ron_vcm_ohm = $&ron_vcm"
echo "ron_worst_ohm = $&ron_rails"
* 5 ps steps read the charge within 0.05 % of 2 ps steps, in less than half the time
tran 5p 15.2n
meas tran q_before find v(q) at=4.9n
meas tran q_after find v(q) at=15.2n
let charge_fc = 1e15 * cload * (q_after - q_before)
echo "charge_fc = $&charge_fc"
.endc
.end
