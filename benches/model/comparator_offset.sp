Comparator offset: input at which the preamplifier outputs balance, at two common modes
.param common_low=0.55 common_high=0.65
.csparam low_level={common_low} high_level={common_high}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Ibias ibias 0 1u
Rclk 0 clkc 1k

* INPUTS
* The latch stays in reset; the sweep moves the positive input against the negative one.
Vcommon common_source 0 {common_low}
Vdifference pos_drive common_source dc 0
Rpos pos_drive inp 2k
Rneg common_source inn 2k
Cpos inp 0 1.5p
Cneg inn 0 1.5p
Ccomp comp 0 5f
Cready ready 0 5f
XDUT en clkc inp inn comp ready ibias vdd 0 comparator

.options method=gear reltol=1e-4
.control
set num_threads=1

* BALANCE
* The balance point is the offset referred to the input: the comparator keeps a bit when the
* input difference exceeds it.
let offset_low = 1
let offset_high = 1
dc vdifference -30m 30m 0.05m
let output = v(xdut.prep) - v(xdut.pren)
meas dc offset_low when output=0 > measures.txt
alter vcommon dc = $&high_level
dc vdifference -30m 30m 0.05m
let output = v(xdut.prep) - v(xdut.pren)
meas dc offset_high when output=0 > measures.txt
echo "offset_low_v = $&offset_low"
echo "offset_high_v = $&offset_high"
.endc

.end
