settling of the ideal input network, charge through RX after a 1 V step

* The test places .param lines for rs, cin, rx, cx and the read times early,
* late and long right after the title. The charge still to come after each
* read time is measured by its own integral, because meas keeps six digits
* and a difference of two totals would lose most of them.

vs s 0 pwl(0 0 1f 1)
rs s a {rs}
cin a x {cin}
cx x 0 {cx}
rx x m {rx}
vrx m 0 0

.csparam early = {early}
.csparam late = {late}
.csparam long = {long}
.options reltol=1e-6 abstol=1e-18 chgtol=1e-20

.control
set num_threads=1
tran 1p $&long 0 2p
meas tran total integ i(vrx) from=0 to=$&long
meas tran tail_early integ i(vrx) from=$&early to=$&long
meas tran tail_late integ i(vrx) from=$&late to=$&long
let left_early = tail_early / total
let left_late = tail_late / total
echo "total = $&total"
echo "left_early = $&left_early"
echo "left_late = $&left_late"
.endc
.end
