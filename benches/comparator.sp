comparator: offset against common mode, decision time, noise and supply current

.options method=gear reltol=1e-4
.param period=80n bits=11 first_step=8m window=3.8n lsb_top=0.3m
.param lead={0.375*period} block1={20n + 11*period - lead} block2={20n + 22*period - lead} block3={20n + 33*period - lead}
.param test_end={20n + 39*period}
.csparam vdd_level={vdd} read1={block1} read2={block2} read3={block3} after_up={40n + 34*period} after_dn={40n + 36*period}
.csparam after_rise={40n + 37*period} after_fall={40n + 38*period}
.csparam idle_from={test_end} idle_to={test_end + 400n} off_from={test_end + 1200n} stop={test_end + 1800n}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 {vdd} {test_end + 500n} {vdd} {test_end + 501n} 0)
Ren en_source en 1k
Ibias ibias 0 pwl(0 1u {test_end + 500n} 1u {test_end + 501n} 0)

* STROBE
* Thirty-nine decisions, one every 80 ns, then the clock stops.
Vclk clk_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 15n {period} 39)
Rclk clk_source clkc 1k

* COMMON MODE
* Three searches of eleven decisions each, at 0.60, 0.55 and 0.65 V, then the decision-time and
* lead cycles at 0.60 V.
Vblock block 0 pwl(0 0 {block1 - 1n} 0 {block1} 1 {block2 - 1n} 1 {block2} 2 {block3 - 1n} 2 {block3} 3)
Vcm cm 0 pwl(0 0.6 {block1 - 1n} 0.6 {block1} 0.55 {block2 - 1n} 0.55 {block2} 0.65 {block3 - 1n} 0.65 {block3} 0.6)

* SEARCH
* After every decision the block's accumulator steps down when COMP = 1 and up when COMP = 0,
* by a step that halves each time. Eleven steps from 8 mV cover 16 mV with 8 uV left.
Vupdate update 0 pulse(0 1 {period/2} 0.1n 0.1n {window} {period} 33)
Bstep0 0 acc0 i = {-1p/(window+0.1n)} * v(update) * (v(block) < 0.5 ? 1 : 0) * (v(comp) > 0.5*{vdd} ? 1 : -1) * {first_step} * pow(0.5, floor((time-20n)/{period}) - {bits}*floor((time-20n)/({bits}*{period})))
Bstep1 0 acc1 i = {-1p/(window+0.1n)} * v(update) * (v(block) > 0.5 && v(block) < 1.5 ? 1 : 0) * (v(comp) > 0.5*{vdd} ? 1 : -1) * {first_step} * pow(0.5, floor((time-20n)/{period}) - {bits}*floor((time-20n)/({bits}*{period})))
Bstep2 0 acc2 i = {-1p/(window+0.1n)} * v(update) * (v(block) > 1.5 && v(block) < 2.5 ? 1 : 0) * (v(comp) > 0.5*{vdd} ? 1 : -1) * {first_step} * pow(0.5, floor((time-20n)/{period}) - {bits}*floor((time-20n)/({bits}*{period})))
Cacc0 acc0 0 1p
Cacc1 acc1 0 1p
Cacc2 acc2 0 1p
Racc0 acc0 0 1T
Racc1 acc1 0 1T
Racc2 acc2 0 1T

* DECISION TIME AND LEAD
* An input of 0.15 V of the opposite sign precedes each small one, a little above the largest
* first residue of the top plates (0.135 V). The small inputs lie 1 LSB of the top plates beyond
* the offset. COMP changes in the last four decisions, rising and falling, with 1 LSB and with
* 0.15 V.
Vtest test 0 pwl(0 0 {block3 - 1n} 0 {block3} -0.15 {block3 + period - 1n} -0.15 {block3 + period} {lsb_top}
+ {block3 + 2*period - 1n} {lsb_top} {block3 + 2*period} 0.15 {block3 + 3*period - 1n} 0.15 {block3 + 3*period} {-lsb_top}
+ {block3 + 4*period - 1n} {-lsb_top} {block3 + 4*period} 0.15 {block3 + 5*period - 1n} 0.15 {block3 + 5*period} -0.15)
Bdiff diff 0 v = v(block) < 0.5 ? v(acc0) : v(block) < 1.5 ? v(acc1) : v(block) < 2.5 ? v(acc2) : v(acc0) + v(test)

* TOP PLATES
* Each input sees 1.5 pF through the on-resistance of a reference switch. The source resistors
* are noiseless because the sampled kT/C of the array is budgeted apart, and Vnoise is the
* input of the noise analysis.
Bpos pos_source 0 v = v(cm) + v(diff)/2
Vnoise pos_drive pos_source dc 0 ac 1
Bneg neg_drive 0 v = v(cm) - v(diff)/2
Rpos pos_drive inp 2k noisy=0
Rneg neg_drive inn 2k noisy=0
Cpos inp 0 1.5p
Cneg inn 0 1.5p

* LOAD
* The routed logic's pins and wires, at their least, because a lighter COMP or READY gives a
* shorter lead. COMP carries at least 3 fF (4.2 to 6.3 fF in the routings so far) and READY
* at least 2.5 fF (3.1 fF routed), plus 1.3 fF of the bit clock's inverter gates. The flow
* bench holds the routed loads to these bounds.
Ccomp comp 0 3f
Cready ready 0 3.8f

XDUT en clkc inp inn comp ready ibias vdd 0 comparator

.control
set num_threads=1

* NOISE
* Output noise of the preamplifier over its own bandwidth, referred to the input by the
* in-band gain, at the idle point of time zero. The latch adds its own noise behind that
* gain. latch_noise is an estimate of it from the integration phase, 4kT*gamma/(gm*T)
* for the latch pair, with margin.
noise v(xdut.prep, xdut.pren) vnoise dec 20 10k 10g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let preamp_noise = onoise_total / noise1.gain
let noise_mv_rms = 1000 * sqrt(preamp_noise^2 + (1m / noise1.gain)^2)
echo "noise_mv_rms = $&noise_mv_rms"

* TRANSIENT
save v(comp) v(ready) v(clkc) v(acc0) v(acc1) v(acc2) i(vdd)
tran 0.2n $&stop 0 20n
let vhalf = vdd_level / 2
meas tran search_060 find v(acc0) at=read1 > measures.log
meas tran search_055 find v(acc1) at=read2 > measures.log
meas tran search_065 find v(acc2) at=read3 > measures.log
meas tran strobe_up when v(clkc)=vhalf rise=35 > measures.log
meas tran strobe_dn when v(clkc)=vhalf rise=37 > measures.log
meas tran ready_up when v(ready)=vhalf rise=35 > measures.log
meas tran ready_dn when v(ready)=vhalf rise=37 > measures.log
meas tran comp_after_up find v(comp) at=after_up > measures.log
meas tran comp_after_dn find v(comp) at=after_dn > measures.log
meas tran supply_on avg i(vdd) from=idle_from to=idle_to > measures.log
meas tran supply_off avg i(vdd) from=off_from to=stop > measures.log

let offset_mv = 1000 * abs(search_060)
let offset_change_lsb = abs(search_065 - search_055) / 0.586m
let decision_ns = 1e9 * max(ready_up - strobe_up, ready_dn - strobe_dn)
if comp_after_up < vhalf
  echo "error: wrong decision at +1 LSB"
  let decision_ns = 1000
end
if comp_after_dn > vhalf
  echo "error: wrong decision at -1 LSB"
  let decision_ns = 1000
end

* LEAD OF COMP OVER READY
* Mid-supply crossings in the four decisions that change COMP, which the SAR register's
* input timing takes (period less the least lead, and less the largest for hold).
let leads = vector(4)
let index = 0
foreach edge 35 37 38 39
  meas tran strobe_at when v(clkc)=vhalf rise=$edge > measures.log
  meas tran ready_at when v(ready)=vhalf rise=$edge > measures.log
  meas tran comp_at when v(comp)=vhalf cross=1 td=$&strobe_at > measures.log
  let leads[index] = ready_at - comp_at
  let index = index + 1
  unlet strobe_at ready_at comp_at
end
meas tran comp_after_rise find v(comp) at=after_rise > measures.log
meas tran comp_after_fall find v(comp) at=after_fall > measures.log
let comp_lead_ps = 1e12 * vecmin(leads)
let comp_lead_max_ps = 1e12 * vecmax(leads)
if comp_after_rise < vhalf
  echo "error: COMP did not rise at +0.15 V"
  let comp_lead_ps = -1000
end
if comp_after_fall > vhalf
  echo "error: COMP did not fall at -0.15 V"
  let comp_lead_ps = -1000
end
echo "comp_lead_ps = $&comp_lead_ps"
echo "comp_lead_max_ps = $&comp_lead_max_ps"

let i_on_ua = -1e6 * supply_on
let i_off_na = -1e9 * supply_off
echo "offset_mv = $&offset_mv"
echo "offset_change_lsb = $&offset_change_lsb"
echo "decision_ns = $&decision_ns"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"

.endc

.end
