Readout logic, routed standard cells at transistor level
.include $ROOT/build/power/readout_ctrl_cells.sp
.include $ROOT/spice/inverter.sp
.param measure_run=1
.csparam supply_v={vdd} measuring={measure_run}

* SUPPLIES
* The logic has a supply of its own, so that its current is read alone. The loads on its
* outputs, the inputs of the next stage, draw from a second one. The run starts from an
* operating point under reset, which left no register node between the rails at tt.
Vdd_logic vdd_logic 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* HOST PINS
* As in the whole-circuit decks: RST_N released at 0.3 us, START high from 1.2 us, CODE 16.
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 1.2u 0 1.201u {vdd*measure_run})
Rstart start_source start 1k
Vcode code_source 0 {vdd}
Rcode4 code_source code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

* COMPARATOR
* The logic launches on the third CLK edge after START (3.5 us) and requests the
* conversions 24, 27, 42 and 45 cycles later. Each gets ten READY pulses at the
* sar_timer's pace of 70 ns, and COMP carries the codes of a measurement at Rs = 0.5 Rref
* (SA 725, RA 86, RB 939, SB 298), each bit 20 ns before its READY edge.
Vready_sa ready_sa 0 pulse(0 {vdd*measure_run} 27.6u 0.2n 0.2n 30n 70n 10)
Vready_ra ready_ra ready_sa pulse(0 {vdd*measure_run} 30.6u 0.2n 0.2n 30n 70n 10)
Vready_rb ready_rb ready_ra pulse(0 {vdd*measure_run} 45.6u 0.2n 0.2n 30n 70n 10)
Vready_sb ready_source ready_rb pulse(0 {vdd*measure_run} 48.6u 0.2n 0.2n 30n 70n 10)
Rready ready_source ready 1k
Vcomp comp_source 0 pwl(0 0 27580n 0 27580.2n {vdd} 27650n {vdd} 27650.2n 0 27720n 0 27720.2n
+ {vdd} 27860n {vdd} 27860.2n 0 27930n 0 27930.2n {vdd} 28000n {vdd} 28000.2n 0 28070n 0 28070.2n
+ {vdd} 28140n {vdd} 28140.2n 0 28210n 0 28210.2n {vdd} 30580n {vdd} 30580.2n 0 30790n 0 30790.2n
+ {vdd} 30860n {vdd} 30860.2n 0 30930n 0 30930.2n {vdd} 31000n {vdd} 31000.2n 0 31070n 0 31070.2n
+ {vdd} 31210n {vdd} 31210.2n 0 45580n 0 45580.2n {vdd} 45790n {vdd} 45790.2n 0 45860n 0 45860.2n
+ {vdd} 45930n {vdd} 45930.2n 0 46000n 0 46000.2n {vdd} 46070n {vdd} 46070.2n 0 46140n 0 46140.2n
+ {vdd} 48580n {vdd} 48580.2n 0 48650n 0 48650.2n {vdd} 48720n {vdd} 48720.2n 0 48860n 0 48860.2n
+ {vdd} 48930n {vdd} 48930.2n 0 49000n 0 49000.2n {vdd} 49070n {vdd} 49070.2n 0 49140n 0 49140.2n
+ {vdd} 49210n {vdd} 49210.2n 0)
Rcomp comp_source comp 1k

* LOGIC
Xlogic clk rst_n start code4 code3 code2 code1 code0 comp ready en phase sel track conv preset
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cq4 cq3 cq2 cq1 cq0
+ ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ done busy vdd_logic 0 readout_ctrl_cells

* NEXT STAGE
* Every output drives one of the macro's inverters, as in the readout level.
Xload_en en load_en vdd_load 0 inverter
Xload_phase phase load_phase vdd_load 0 inverter
Xload_sel sel load_sel vdd_load 0 inverter
Xload_track track load_track vdd_load 0 inverter
Xload_conv conv load_conv vdd_load 0 inverter
Xload_preset preset load_preset vdd_load 0 inverter
Xload_d9 d9 load_d9 vdd_load 0 inverter
Xload_d8 d8 load_d8 vdd_load 0 inverter
Xload_d7 d7 load_d7 vdd_load 0 inverter
Xload_d6 d6 load_d6 vdd_load 0 inverter
Xload_d5 d5 load_d5 vdd_load 0 inverter
Xload_d4 d4 load_d4 vdd_load 0 inverter
Xload_d3 d3 load_d3 vdd_load 0 inverter
Xload_d2 d2 load_d2 vdd_load 0 inverter
Xload_d1 d1 load_d1 vdd_load 0 inverter
Xload_d0 d0 load_d0 vdd_load 0 inverter
Xload_cq4 cq4 load_cq4 vdd_load 0 inverter
Xload_cq3 cq3 load_cq3 vdd_load 0 inverter
Xload_cq2 cq2 load_cq2 vdd_load 0 inverter
Xload_cq1 cq1 load_cq1 vdd_load 0 inverter
Xload_cq0 cq0 load_cq0 vdd_load 0 inverter
Xload_ds10 ds10 load_ds10 vdd_load 0 inverter
Xload_ds9 ds9 load_ds9 vdd_load 0 inverter
Xload_ds8 ds8 load_ds8 vdd_load 0 inverter
Xload_ds7 ds7 load_ds7 vdd_load 0 inverter
Xload_ds6 ds6 load_ds6 vdd_load 0 inverter
Xload_ds5 ds5 load_ds5 vdd_load 0 inverter
Xload_ds4 ds4 load_ds4 vdd_load 0 inverter
Xload_ds3 ds3 load_ds3 vdd_load 0 inverter
Xload_ds2 ds2 load_ds2 vdd_load 0 inverter
Xload_ds1 ds1 load_ds1 vdd_load 0 inverter
Xload_ds0 ds0 load_ds0 vdd_load 0 inverter
Xload_dr10 dr10 load_dr10 vdd_load 0 inverter
Xload_dr9 dr9 load_dr9 vdd_load 0 inverter
Xload_dr8 dr8 load_dr8 vdd_load 0 inverter
Xload_dr7 dr7 load_dr7 vdd_load 0 inverter
Xload_dr6 dr6 load_dr6 vdd_load 0 inverter
Xload_dr5 dr5 load_dr5 vdd_load 0 inverter
Xload_dr4 dr4 load_dr4 vdd_load 0 inverter
Xload_dr3 dr3 load_dr3 vdd_load 0 inverter
Xload_dr2 dr2 load_dr2 vdd_load 0 inverter
Xload_dr1 dr1 load_dr1 vdd_load 0 inverter
Xload_dr0 dr0 load_dr0 vdd_load 0 inverter
Xload_done done load_done vdd_load 0 inverter
Xload_busy busy load_busy vdd_load 0 inverter

.control
set num_threads=1

* SOLVER
* Trapezoidal integration at reltol=1e-3 for the 7000 transistors of the logic. Gear at 1e-3
* stopped with 'timestep too small' at the first input edges, and gear at the header's 1e-4
* took 500 CPU-seconds for the first 5 us from zero. The measurement run at tt still stops with
* 'timestep too small' at 15.5 us, so only the idle run serves a bench.
option reltol=1e-3 method=trap
save i(vdd_logic) v(en) v(done) v(conv) v(ds0) v(dr0) v(ds1) v(dr1) v(ds2) v(dr2) v(ds3) v(dr3) v(ds4) v(dr4) v(ds5) v(dr5) v(ds6) v(dr6) v(ds7) v(dr7) v(ds8) v(dr8) v(ds9) v(dr9) v(ds10) v(dr10)

* IDLE
* The standby run never starts and reads the idle logic, with CLK running, over four cycles.
if measuring = 0
  tran 100n 8u
  meas tran logic_idle avg i(vdd_logic) from=4u to=8u
  let logic_idle_na = -logic_idle*1e9
  echo "logic_idle_na = $&logic_idle_na"
  quit
end

* ONE MEASUREMENT
tran 100n 56u
let half = supply_v/2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

* CONVERSIONS
* Each ends with the fall of CONV after its tenth READY pulse. Values are cleared first,
* because a failed measure keeps its old one.
let t_conv_1 = -1
let t_conv_2 = -1
let t_conv_3 = -1
let t_conv_4 = -1
meas tran t_conv_1 when v(conv)=$&half fall=1
meas tran t_conv_2 when v(conv)=$&half fall=2
meas tran t_conv_3 when v(conv)=$&half fall=3
meas tran t_conv_4 when v(conv)=$&half fall=4
let conversions = (t_conv_1 gt 0) + (t_conv_2 gt 0) + (t_conv_3 gt 0) + (t_conv_4 gt 0)
echo "logic_conversions = $&conversions"

* ENERGY AND IDLE POWER
meas tran logic_charge integ i(vdd_logic) from=$&t_enable to=$&t_done
meas tran logic_idle avg i(vdd_logic) from=52u to=56u
let logic_energy_nj = -logic_charge*supply_v*1e9
let logic_idle_uw = -logic_idle*supply_v*1e6
let logic_idle_na = -logic_idle*1e9
let logic_power_uw = logic_energy_nj + logic_idle_uw*(1 - (t_done - t_enable)/1m)
echo "logic_energy_nj = $&logic_energy_nj"
echo "logic_idle_uw = $&logic_idle_uw"
echo "logic_idle_na = $&logic_idle_na"
echo "logic_power_uw = $&logic_power_uw"

* OUTPUT WORDS
* DS 427 and DR 853 are expected from the codes on COMP.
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
let logic_ds = (ds0_v gt half)*1 + (ds1_v gt half)*2 + (ds2_v gt half)*4 + (ds3_v gt half)*8 + (ds4_v gt half)*16 + (ds5_v gt half)*32 + (ds6_v gt half)*64 + (ds7_v gt half)*128 + (ds8_v gt half)*256 + (ds9_v gt half)*512 - (ds10_v gt half)*1024
echo "logic_ds = $&logic_ds"
let logic_dr = (dr0_v gt half)*1 + (dr1_v gt half)*2 + (dr2_v gt half)*4 + (dr3_v gt half)*8 + (dr4_v gt half)*16 + (dr5_v gt half)*32 + (dr6_v gt half)*64 + (dr7_v gt half)*128 + (dr8_v gt half)*256 + (dr9_v gt half)*512 - (dr10_v gt half)*1024
echo "logic_dr = $&logic_dr"
.endc
.end
