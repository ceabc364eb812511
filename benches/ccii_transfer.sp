ccii charge transfer from a 1 pF input capacitor into X, read at Z

* The capacitor is charged 0.2 V above VCM and its far plate falls to VCM at
* 10 ns through 400 ohm, roughly one switch of the integrator. Z is held at VCM
* and its charge is integrated. The error is read 19.5 ns after the step,
* against the charge at 60 ns.

.param vcm = 0.6

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vy y 0 {vcm}
vz z 0 {vcm}
vin in 0 pwl(0 {vcm+0.2} 10n {vcm+0.2} 10.1n {vcm})
rs in a 400
cin a x 1p
xdut x y z ibias vdd vss ccii

.control
set num_threads=1
tran 0.02n 60n
let qz = integ(i(vz))
meas tran q_read find qz at=29.5n
meas tran q_final find qz at=60n
meas tran x_peak max v(x) from=10n to=60n
meas tran x_dip min v(x) from=10n to=60n
let error_pct = 100 * abs(q_read - q_final) / abs(q_final)
let charge_gain = q_final / 200e-15
let x_excursion = max(abs(x_peak - v(y)[0]), abs(x_dip - v(y)[0]))
echo "error_pct = $&error_pct"
echo "charge_gain = $&charge_gain"
echo "x_excursion = $&x_excursion"
.endc
.end
