ccii start-up: X after VDD, Y and Z ramp up from zero in 1 us, the design's Cin on X

* Every node starts at 0 V. GN comes to its level only through MR and MRP,
* which pass nanoamps, so the cell takes microseconds to reach its operating
* point. X is read at 5 us against 10 us.

.param vcm = 0.6
.param ramp = 1u
.include design.sp

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vy y 0 pwl(0 0 {ramp} {vcm})
vz z 0 pwl(0 0 {ramp} {vcm})
ib vdd ibias 10u
xdut x y z ibias vdd vss ccii
rs x plate {rs} tc1={rs_tc1} tc2={rs_tc2}
cin plate 0 {cin}

.control
set num_threads=1
tran 5n 10u uic
meas tran x_early find v(x) at=5u
meas tran x_late find v(x) at=10u
let startup_mv = 1000 * abs(x_early - x_late)
echo "startup_mv = $&startup_mv"
.endc
.end
