* WHOLE CIRCUIT
* The macro, the sensor and reference network and the host's pins, shared by
* the whole-circuit decks. The deck that includes this file sets rs, rref and
* code, and includes a view of readout_ctrl with its d_cosim model.
.include ../spice/adc.sp
.include ../spice/readout.sp
.include network.sp
.param start_time=1.2u solver=0 idle_window=0
.csparam supply_v={vdd} rs_ohm={rs} rref_ohm={rref} solver_options={solver} idle_readings={idle_window}

* SUPPLY AND REFERENCES
* The supply ramps up in 0.2 us and the run starts from zero (uic), because
* the macro has no operating point while a bootstrap holds its capacitor
* floating. The bench references start charged, as on a board.
Vdd vdd 0 pwl(0 0 0.2u {vdd})
Vrefp refp_source 0 0.9
Rrefp refp_source vrefp 100
Crefp vrefp 0 100n
Vrefn refn_source 0 0.3
Rrefn refn_source vrefn 100
Crefn vrefn 0 100n
.ic v(vrefp)=0.9 v(vrefn)=0.3

* REFERENCE PIN CURRENTS
* The readings take the macro's reference currents at its pins. The sources' own currents
* carry the 10 us recovery of the 100 nF board capacitors after power-up and after each
* conversion, which read as microamps of idle current at 10 to 20 us. Each meter is oriented
* as the source, so a current drawn by the macro is negative.
Vpin_refp vrefp_pin vrefp 0
Vpin_refn vrefn_pin vrefn 0

* DIGITAL PINS
* START rises once and stays high past DONE, which must give one measurement.
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 {start_time} 0 {start_time + 1n} {vdd})
Rstart start_source start 1k
Vcode4 code4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k

* MACRO AND SENSOR
Xdut vdd 0 vrefp_pin vrefn_pin clk rst_n start code4 code3 code2 code1 code0 fs fr ssp ssn srp srn
+ ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 done busy readout
Vforce_s fs fs_network 0    ; force currents, which drive the replica of the readings
Vforce_r fr fr_network 0
Xnetwork fs_network fr_network ssp ssn srp srn 0 sensor_network rs={rs} rref={rref}

* HOST INPUTS
Cload_done done 0 20f
Cload_busy busy 0 20f
Cload_ds0 ds0 0 20f
Cload_ds1 ds1 0 20f
Cload_ds2 ds2 0 20f
Cload_ds3 ds3 0 20f
Cload_ds4 ds4 0 20f
Cload_ds5 ds5 0 20f
Cload_ds6 ds6 0 20f
Cload_ds7 ds7 0 20f
Cload_ds8 ds8 0 20f
Cload_ds9 ds9 0 20f
Cload_ds10 ds10 0 20f
Cload_dr0 dr0 0 20f
Cload_dr1 dr1 0 20f
Cload_dr2 dr2 0 20f
Cload_dr3 dr3 0 20f
Cload_dr4 dr4 0 20f
Cload_dr5 dr5 0 20f
Cload_dr6 dr6 0 20f
Cload_dr7 dr7 0 20f
Cload_dr8 dr8 0 20f
Cload_dr9 dr9 0 20f
Cload_dr10 dr10 0 20f
