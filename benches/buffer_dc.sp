buffer DC span: local gain along slow walks of IN in the class-AB state, offset and supply at rest

* Each copy is refreshed for one phase with IN at VCM (P1 high), then P1
* falls and the copy rests for 200 ns. The offset and one copy's supply
* current (its 5 uA bias included) are averaged over the last 50 ns of the rest.
* A .dc sweep would let GN settle through the off MSW's leakage instead of
* holding the refreshed level, so IN is walked in a transient. One copy walks
* down from VCM + lead to 0.3 V, the other up from VCM - lead to 0.9 V, both at
* 0.025 V/us. The lead (20 mV, taken in 10 ns and held 100 ns) lets OUT's lag
* behind the ramp settle before the walk passes VCM. A constant lag shifts OUT
* without changing its slope. The lag grows near the top of the range, where
* the loop slows, and this rate is low enough that halving it moves the span's
* edges by under 1 mV. The post script fits the local gain and finds the span.

.param vcm = 0.6
.param bottom = 0.3
.param top = 0.9
.param lead = 20m
.param rate = 25k
.param edge = 0.2n
.param ibias = 5u
.include design.sp
.param trest = {tphase + 200n}
.param tstart = {trest + 110n}
.param tdown = {tstart + (vcm + lead - bottom) / rate}
.param tup = {tstart + (top - vcm + lead) / rate}
.param tend = {max(tdown, tup)}
.csparam vcm = {vcm}
.csparam trest = {trest}
.csparam tend = {tend}

vdd vdd 0 {vdd}
vss vss 0 0
vp1 p1 0 pwl(0 {vdd} {tphase} {vdd} {tphase + edge} 0)

* walk down, on a supply of its own for the current at rest
vddd vddd 0 {vdd}
ibd vddd ibiasd {ibias}
vind ind 0 pwl(0 {vcm} {trest} {vcm} {trest + 10n} {vcm + lead} {tstart} {vcm + lead} {tdown} {bottom})
xdown ind outd p1 ibiasd vddd vss buffer
cld outd 0 {cload}

* walk up
ibu vdd ibiasu {ibias}
vinu inu 0 pwl(0 {vcm} {trest} {vcm} {trest + 10n} {vcm - lead} {tstart} {vcm - lead} {tup} {top})
xup inu outu p1 ibiasu vdd vss buffer
clu outu 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 4 ns step is 0.1 mV of IN, a tenth of the grid the post script reads the gain on
tran 4n $&tend 0 4n
let settled = trest - 50n
let gap = v(outd) - v(ind)
meas tran offset avg gap from=$&settled to=$&trest
meas tran idd avg i(vddd) from=$&settled to=$&trest
let offset_mv = 1e3 * offset
let idd_ua = -1e6 * idd
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
let walk_in = v(ind)
let walk_out = v(outd)
let centre = 0 * time + vcm
wrdata buffer_dc_down.txt walk_in walk_out centre
let walk_in = v(inu)
let walk_out = v(outu)
wrdata buffer_dc_up.txt walk_in walk_out centre
.endc
.end
