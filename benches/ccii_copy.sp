ccii copy error at Z against the Z voltage, one transfer into X per copy of the cell

* Each case dumps a 1 pF capacitor, charged to VCM + step, into X through
* 400 ohm at 5 ns, with Z held at its own level. The charged plate sits on X
* from the start and the far plate rises from VCM - step to VCM instead, which
* moves the same charge along the same RC. The leak through RZ is the mean Z
* current over the 2 ns before the transfer, subtracted over the window. The Z
* charge is read 19.5 ns after the transfer begins, as at the end of phase 1.

.param vcm = 0.6

.subckt transfer z vdd vss params: step = 0.2
ib vdd ibias 10u
vy y vss {vcm}
vin in vss pwl(0 {vcm - step} 5n {vcm - step} 5.1n {vcm})
rs in a 400
cin a x 1p
xdut x y z ibias vdd vss ccii
.ends transfer

vdd vdd 0 {vdd}
vss vss 0 0

* Z levels over the output range
vz_z400_plus200 z_z400_plus200 0 0.4
vz_z600_plus200 z_z600_plus200 0 {vcm}
vz_z800_plus200 z_z800_plus200 0 0.8
vz_z400_minus200 z_z400_minus200 0 0.4
vz_z600_minus200 z_z600_minus200 0 {vcm}
vz_z800_minus200 z_z800_minus200 0 0.8
vz_z400_plus50 z_z400_plus50 0 0.4
vz_z600_plus50 z_z600_plus50 0 {vcm}
vz_z800_plus50 z_z800_plus50 0 0.8
vz_z400_minus50 z_z400_minus50 0 0.4
vz_z600_minus50 z_z600_minus50 0 {vcm}
vz_z800_minus50 z_z800_minus50 0 0.8

* transfers
xz400_plus200 z_z400_plus200 vdd vss transfer step = 0.2
xz600_plus200 z_z600_plus200 vdd vss transfer step = 0.2
xz800_plus200 z_z800_plus200 vdd vss transfer step = 0.2
xz400_minus200 z_z400_minus200 vdd vss transfer step = -0.2
xz600_minus200 z_z600_minus200 vdd vss transfer step = -0.2
xz800_minus200 z_z800_minus200 vdd vss transfer step = -0.2
xz400_plus50 z_z400_plus50 vdd vss transfer step = 0.05
xz600_plus50 z_z600_plus50 vdd vss transfer step = 0.05
xz800_plus50 z_z800_plus50 vdd vss transfer step = 0.05
xz400_minus50 z_z400_minus50 vdd vss transfer step = -0.05
xz600_minus50 z_z600_minus50 vdd vss transfer step = -0.05
xz800_minus50 z_z800_minus50 vdd vss transfer step = -0.05

.control
set num_threads=1
tran 0.1n 25n

let step_plus200 = 0.2
let step_minus200 = -0.2
let step_plus50 = 0.05
let step_minus50 = -0.05

* charge gain of each case
let count = 0
let total = 0
let largest = -1e9
let smallest = 1e9
foreach step plus200 minus200 plus50 minus50
  foreach level z400 z600 z800
    meas tran leak_{$level}_{$step} avg i(vz_{$level}_{$step}) from=3n to=5n
    meas tran charge_{$level}_{$step} integ i(vz_{$level}_{$step}) from=5n to=24.5n
    let gain = (leak_{$level}_{$step} * 19.5n - charge_{$level}_{$step}) / (1p * step_{$step})
    let gain_{$level}_{$step} = gain
    echo "gain_{$level}_{$step} = $&gain"
    let count = count + 1
    let total = total + gain
    if gain > largest
      let largest = gain
    end
    if gain < smallest
      let smallest = gain
    end
  end
end

* spread and worst deviation from Z at VCM
let spread_pct = 100 * (largest - smallest) / (total / count)
let worst_pct = 0
foreach step plus200 minus200 plus50 minus50
  foreach level z400 z800
    let deviation = 100 * abs(gain_{$level}_{$step} / gain_z600_{$step} - 1)
    if deviation > worst_pct
      let worst_pct = deviation
    end
  end
end
echo "spread_pct = $&spread_pct"
echo "worst_pct = $&worst_pct"
.endc
.end
