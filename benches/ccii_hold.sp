ccii GN hold under one-sided charge traffic at 25 MHz

* Every cycle autozeroes X to VCM and charges a 1 pF capacitor to VCM - 0.2 V
* in phase 2, then switches the charged plate onto X in phase 1, so X takes
* the same charge each cycle. MR passes far more current when GN swings below
* IBIAS than above it, so GN creeps up over the cycles. The shift is read over
* phase 2 of the last cycle, when X has settled. A shifted GN moves X by the
* shift over the loop's gain, and Cin keeps that charge, so the charge Z takes
* in the last cycle is compared with the first.

.param vcm = 0.6

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vy y 0 {vcm}
vz z 0 {vcm}
xdut x y z ibias vdd vss ccii

* clock phases, 19.5 ns high with 0.5 ns gaps
vphase2 phase2 0 pulse(0 1 0.45n 0.1n 0.1n 19.4n 40n)
vphase1 phase1 0 pulse(0 1 20.45n 0.1n 0.1n 19.4n 40n)

* input capacitor and autozero
.model switch sw(vt=0.5 vh=0 ron=200 roff=1e12)
vcharge charge 0 {vcm - 0.2}
vfar far 0 {vcm}
scharge plate charge phase2 0 switch
sdump plate x phase1 0 switch
szero x far phase2 0 switch
cin plate far 1p

.control
set num_threads=1
* The shift builds up with a time constant of about ten cycles, so 60 cycles
* land within 1 % of where it settles. A 0.5 ns step moves the figures by
* under 0.3 % against 0.1 ns and keeps the extracted run near 25 s.
let cycles = 60
let period = 40n
let stop = cycles * period
tran 0.5n $&stop

* GN against the bias diode, last phase 2
let shift = 1000 * (v(xdut.gn) - v(ibias))
let start = stop - period + 0.5n
let end = stop - period + 20n
meas tran gn_shift_mv avg shift from=$&start to=$&end

* mean supply current, first and last cycle
let supply = -i(vdd)
let start = stop - period
meas tran idd_first avg supply from=0 to=$&period
meas tran idd_last avg supply from=$&start to=$&stop
let idd_rise_pct = 100 * (idd_last / idd_first - 1)
echo "idd_rise_pct = $&idd_rise_pct"

* charge into Z, first and last cycle
let qz = integ(i(vz))
meas tran q_start find qz at=0
meas tran q_first find qz at=$&period
meas tran q_before find qz at=$&start
meas tran q_last find qz at=$&stop
let charge_drop_pct = 100 * (1 - (q_last - q_before) / (q_first - q_start))
echo "charge_drop_pct = $&charge_drop_pct"
.endc
.end
