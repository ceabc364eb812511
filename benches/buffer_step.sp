buffer settling: OUT one phase after a 0.2 V step on IN, read against the level it settles to

* Four copies, each with the sizer's load on OUT, are refreshed for one
* phase at their starting level (P1 high). P1 falls, and 0.5 ns later, at
* the start of phase 2, IN steps by 0.2 V in 0.2 ns: 0.5 to 0.7 V (rise),
* 0.7 to 0.5 V (fall), 0.6 to 0.8 V (top) and 0.6 to 0.4 V (bottom). Each
* error is read one phase after the step, as a percent of OUT's own step,
* against OUT after a hold of 1 us, so the buffer's offset is not counted.

.param gap = 0.5n
.param edge = 0.2n
.param hold = 1u
.param ibias = 5u
.include design.sp
.param tstep = {tphase + gap}
.csparam tstep = {tstep}
.csparam tread = {tstep + tphase}
.csparam tend = {tstep + hold}

vdd vdd 0 {vdd}
vss vss 0 0
vp1 p1 0 pwl(0 {vdd} {tphase} {vdd} {tphase + edge} 0)

vinr inr 0 pwl(0 0.5 {tstep} 0.5 {tstep + edge} 0.7)
ibr vdd ibiasr {ibias}
xrise inr outr p1 ibiasr vdd vss buffer
clr outr 0 {cload}

vinf inf 0 pwl(0 0.7 {tstep} 0.7 {tstep + edge} 0.5)
ibf vdd ibiasf {ibias}
xfall inf outf p1 ibiasf vdd vss buffer
clf outf 0 {cload}

vint int 0 pwl(0 0.6 {tstep} 0.6 {tstep + edge} 0.8)
ibt vdd ibiast {ibias}
xtop int outt p1 ibiast vdd vss buffer
clt outt 0 {cload}

vinb inb 0 pwl(0 0.6 {tstep} 0.6 {tstep + edge} 0.4)
ibb vdd ibiasb {ibias}
xbottom inb outb p1 ibiasb vdd vss buffer
clb outb 0 {cload}

.control
set num_threads=1
* 20 ps steps up to the reading, then a second run with steps of up to 5 ns for the settled level
tran 20p $&tread 0 20p
meas tran before_rise find v(outr) at=$&tstep
meas tran before_fall find v(outf) at=$&tstep
meas tran before_top find v(outt) at=$&tstep
meas tran before_bottom find v(outb) at=$&tstep
meas tran read_rise find v(outr) at=$&tread
meas tran read_fall find v(outf) at=$&tread
meas tran read_top find v(outt) at=$&tread
meas tran read_bottom find v(outb) at=$&tread
tran 20p $&tend 0 5n
meas tran final_rise find v(outr) at=$&tend
meas tran final_fall find v(outf) at=$&tend
meas tran final_top find v(outt) at=$&tend
meas tran final_bottom find v(outb) at=$&tend
let error_rise_pct = 100 * abs(tran1.read_rise - final_rise) / abs(final_rise - tran1.before_rise)
let error_fall_pct = 100 * abs(tran1.read_fall - final_fall) / abs(final_fall - tran1.before_fall)
let error_top_pct = 100 * abs(tran1.read_top - final_top) / abs(final_top - tran1.before_top)
let error_bottom_pct = 100 * abs(tran1.read_bottom - final_bottom) / abs(final_bottom - tran1.before_bottom)
let settle_error_pct = max(max(error_rise_pct, error_fall_pct), max(error_top_pct, error_bottom_pct))
echo "error_rise_pct = $&error_rise_pct"
echo "error_fall_pct = $&error_fall_pct"
echo "error_top_pct = $&error_top_pct"
echo "error_bottom_pct = $&error_bottom_pct"
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
