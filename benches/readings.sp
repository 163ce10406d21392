* READINGS OF ONE MEASUREMENT
.control
set num_threads=1

* SOLVER TOLERANCES
* reltol=1e-4 holds Newton in the latch's regeneration, but it also lowers the charge floor of
* the truncation error (reltol times chgtol) to 1e-18 C, a few electrons, which takes steps of
* picoseconds on every node of a few fF. chgtol=1e-13 restores the default floor of 1e-17 C.
* The XSPICE devices lower trtol to 1 for the whole circuit, and xtrtol keeps the default of
* 7. A run that stops is repeated by the runner with xtrtol alone, then with the former
* options (solver=2).
if solver_options = 0
  option chgtol=1e-13
end
if solver_options < 2
  set xtrtol=7
end
echo "solver_options = $&solver_options"
save v(done) v(xdut.en) v(xdut.ready) v(xdut.xadc.top_p) v(xdut.xadc.top_n) i(vdd) i(vpin_refp) i(vpin_refn)
+ v(xdut.inp) v(xdut.inn) v(ssp) v(ssn) v(srp) v(srn) v(fs) v(fr) i(vforce_s) i(vforce_r) v(xdut.phase)
+ v(xdut.xadc.clkc) v(xdut.d8) v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
+ v(xdut.track) v(ds0) v(dr0) v(ds1) v(dr1) v(ds2) v(dr2) v(ds3) v(dr3) v(ds4) v(dr4) v(ds5) v(dr5) v(ds6) v(dr6) v(ds7) v(dr7) v(ds8) v(dr8) v(ds9) v(dr9) v(ds10) v(dr10)

* The run ends after the reading of DS and DR, unless the deck asks for the idle window.
if idle_readings = 1
  tran 100n 58u uic
else
  tran 100n 52u uic
end

* OUTPUT WORDS
meas tran t_enable when v(xdut.en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let t_read = t_done + 1u
meas tran ds0_v find v(ds0) at=$&t_read
meas tran ds1_v find v(ds1) at=$&t_read
meas tran ds2_v find v(ds2) at=$&t_read
meas tran ds3_v find v(ds3) at=$&t_read
meas tran ds4_v find v(ds4) at=$&t_read
meas tran ds5_v find v(ds5) at=$&t_read
meas tran ds6_v find v(ds6) at=$&t_read
meas tran ds7_v find v(ds7) at=$&t_read
meas tran ds8_v find v(ds8) at=$&t_read
meas tran ds9_v find v(ds9) at=$&t_read
meas tran ds10_v find v(ds10) at=$&t_read
meas tran dr0_v find v(dr0) at=$&t_read
meas tran dr1_v find v(dr1) at=$&t_read
meas tran dr2_v find v(dr2) at=$&t_read
meas tran dr3_v find v(dr3) at=$&t_read
meas tran dr4_v find v(dr4) at=$&t_read
meas tran dr5_v find v(dr5) at=$&t_read
meas tran dr6_v find v(dr6) at=$&t_read
meas tran dr7_v find v(dr7) at=$&t_read
meas tran dr8_v find v(dr8) at=$&t_read
meas tran dr9_v find v(dr9) at=$&t_read
meas tran dr10_v find v(dr10) at=$&t_read
let ds_word = (ds0_v gt supply_v/2)*1 + (ds1_v gt supply_v/2)*2 + (ds2_v gt supply_v/2)*4 + (ds3_v gt supply_v/2)*8 + (ds4_v gt supply_v/2)*16 + (ds5_v gt supply_v/2)*32 + (ds6_v gt supply_v/2)*64 + (ds7_v gt supply_v/2)*128 + (ds8_v gt supply_v/2)*256 + (ds9_v gt supply_v/2)*512 - (ds10_v gt supply_v/2)*1024
let dr_word = (dr0_v gt supply_v/2)*1 + (dr1_v gt supply_v/2)*2 + (dr2_v gt supply_v/2)*4 + (dr3_v gt supply_v/2)*8 + (dr4_v gt supply_v/2)*16 + (dr5_v gt supply_v/2)*32 + (dr6_v gt supply_v/2)*64 + (dr7_v gt supply_v/2)*128 + (dr8_v gt supply_v/2)*256 + (dr9_v gt supply_v/2)*512 - (dr10_v gt supply_v/2)*1024
echo "ds = $&ds_word"
echo "dr = $&dr_word"
let ratio = ds_word/dr_word
let ratio_error_pct = 100*(ratio - rs_ohm/rref_ohm)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"

* TIMING
meas tran t_last_code when v(xdut.ready)=0.6 rise=40
let time_us = (t_last_code - t_enable)*1e6
echo "time_us = $&time_us"

* DAC BITS AFTER READY
* In the first conversion the trial bit of the next decision rises after each of the first
* nine READY rises. The margin is the time from that rise to the next strobe, which is what
* the array has left to settle.
let dac_delays = vector(9)
let dac_margins = vector(9)
meas tran ready_at when v(xdut.ready)=0.6 rise=1
meas tran bit_at when v(xdut.d8)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[0] = bit_at - ready_at
let dac_margins[0] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=2
meas tran bit_at when v(xdut.d7)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[1] = bit_at - ready_at
let dac_margins[1] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=3
meas tran bit_at when v(xdut.d6)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[2] = bit_at - ready_at
let dac_margins[2] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=4
meas tran bit_at when v(xdut.d5)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[3] = bit_at - ready_at
let dac_margins[3] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=5
meas tran bit_at when v(xdut.d4)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[4] = bit_at - ready_at
let dac_margins[4] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=6
meas tran bit_at when v(xdut.d3)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[5] = bit_at - ready_at
let dac_margins[5] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=7
meas tran bit_at when v(xdut.d2)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[6] = bit_at - ready_at
let dac_margins[6] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=8
meas tran bit_at when v(xdut.d1)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[7] = bit_at - ready_at
let dac_margins[7] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
meas tran ready_at when v(xdut.ready)=0.6 rise=9
meas tran bit_at when v(xdut.d0)=0.6 rise=1 td=$&ready_at
meas tran strobe_at when v(xdut.xadc.clkc)=0.6 rise=1 td=$&bit_at
let dac_delays[8] = bit_at - ready_at
let dac_margins[8] = strobe_at - bit_at
unlet ready_at bit_at strobe_at
let dac_delay_ns = 1e9*vecmax(dac_delays)
let dac_margin_ns = 1e9*vecmin(dac_margins)
echo "dac_delay_ns = $&dac_delay_ns"
echo "dac_margin_ns = $&dac_margin_ns"

* MEASUREMENTS WITH START HELD HIGH
* The second enable is expected to fail, and its old value is cleared first.
let t_second_enable = -1
meas tran t_second_enable when v(xdut.en)=0.6 rise=2
let measurements = 1 + (t_second_enable gt 0)
echo "measurements = $&measurements"

* COMPARATOR COMMON MODE
* Taken at the first decision of each conversion.
let common = (v(xdut.xadc.top_p) + v(xdut.xadc.top_n))/2
meas tran t_decide_sa when v(xdut.ready)=0.6 rise=1
meas tran t_decide_ra when v(xdut.ready)=0.6 rise=11
meas tran t_decide_rb when v(xdut.ready)=0.6 rise=21
meas tran t_decide_sb when v(xdut.ready)=0.6 rise=31
meas tran cm_sa_v find common at=$&t_decide_sa
meas tran cm_ra_v find common at=$&t_decide_ra
meas tran cm_rb_v find common at=$&t_decide_rb
meas tran cm_sb_v find common at=$&t_decide_sb
echo "cm_sa_v = $&cm_sa_v"
echo "cm_ra_v = $&cm_ra_v"
echo "cm_rb_v = $&cm_rb_v"
echo "cm_sb_v = $&cm_sb_v"

* PAIR DISTURBANCE
* The measure bench takes the residue of each pair at its sample instant from these waveforms,
* against a replica of the network that it simulates after the run. A replica inside this
* circuit changed the solver's steps enough to stop some runs at a change of pair.
echo "rs_ohm = $&rs_ohm"
echo "rref_ohm = $&rref_ohm"
set wr_singlescale
set wr_vecnames
wrdata pair_waves.txt v(xdut.track) v(xdut.phase) i(vforce_s) i(vforce_r) v(fs) v(fr) v(xdut.inp) v(xdut.inn) v(ssp) v(ssn) v(srp) v(srn)

* POWER AT 1 KS/S
if idle_readings = 1
  meas tran supply_charge integ i(vdd) from=$&t_enable to=$&t_done
  meas tran refp_charge integ i(vpin_refp) from=$&t_enable to=$&t_done
  meas tran refn_charge integ i(vpin_refn) from=$&t_enable to=$&t_done
  meas tran supply_idle avg i(vdd) from=52u to=58u
  meas tran refp_idle avg i(vpin_refp) from=52u to=58u
  meas tran refn_idle avg i(vpin_refn) from=52u to=58u
  let energy_nj = -(supply_charge*supply_v + refp_charge*0.9 + refn_charge*0.3)*1e9
  let idle_uw = -(supply_idle*supply_v + refp_idle*0.9 + refn_idle*0.3)*1e6
  let power_uw = energy_nj + idle_uw*(1 - (t_done - t_enable)/1m)
  echo "energy_nj = $&energy_nj"
  echo "idle_uw = $&idle_uw"
  echo "power_uw = $&power_uw"
end
.endc
