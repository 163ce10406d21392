Excitation start-up: settling after enable and after a slow supply ramp
.include $ROOT/benches/network.sp
.options method=gear reltol=1e-4 rshunt=1e12
.param tenable=2u tramp=100u
.csparam enable_time={tenable}

* ENABLE STEP
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl(0 {vdd} {tenable} {vdd} {tenable+1n} 0)
Ren en_source en_input 1k
Xen_driver en_input en vdd 0 inverter
Rphase 0 phase 1k
Rcode4 vdd code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
Xbridge en phase sts str fs fr vdd 0 hbridge
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vforce fs fs_pin 0
Xnetwork fs_pin fr ssp ssn srp srn 0 sensor_network rs=5k

* SUPPLY RAMP
* The enable driver's input is grounded, so EN follows the ramping supply.
Vramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
Ren_ramp 0 en_ramp_input 1k
Xen_ramp_driver en_ramp_input en_ramp vdd_ramp 0 inverter
Rphase_ramp 0 phase_ramp 1k
Rcode4_ramp vdd_ramp code4_ramp 1k
Rcode3_ramp 0 code3_ramp 1k
Rcode2_ramp 0 code2_ramp 1k
Rcode1_ramp 0 code1_ramp 1k
Rcode0_ramp 0 code0_ramp 1k

Xreference_ramp en_ramp iexc_ramp ibcmp_ramp vdd_ramp 0 reference
Xidac_ramp en_ramp sts_ramp str_ramp code4_ramp code3_ramp code2_ramp code1_ramp code0_ramp iexc_ramp
+ fs_ramp fr_ramp vdd_ramp 0 idac
Xbridge_ramp en_ramp phase_ramp sts_ramp str_ramp fs_ramp fr_ramp vdd_ramp 0 hbridge
XMcomparator_bias_ramp ibcmp_ramp ibcmp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p
+ ps=4.68u pd=4.68u
Vforce_ramp fs_ramp fs_ramp_pin 0
Xnetwork_ramp fs_ramp_pin fr_ramp ssp_ramp ssn_ramp srp_ramp srn_ramp 0 sensor_network rs=5k

.control
set num_threads=1
save i(vforce) i(vforce_ramp) v(xreference.kick_n) v(vdd)
tran 20n 170u

* Measure results go to a file, so that the log carries only the figures.

* ENABLE STEP
let exc = i(vforce)
meas tran exc_final avg exc from=78u to=82u >> measures.txt
meas tran exc_10 find exc at=12u >> measures.txt
meas tran exc_24 find exc at=26u >> measures.txt
let error_10 = 100*abs(exc_10 - exc_final)/exc_final
let error_24 = 100*abs(exc_24 - exc_final)/exc_final
let exc_ua_value = 1e6*exc_final
echo "error_10us_pct = $&error_10"
echo "error_24us_pct = $&error_24"
echo "exc_ua = $&exc_ua_value"

* START-UP KICK
* The kick ends when XMD has charged kick_n to 70% of the supply.
let kick_fraction = v(xreference.kick_n)/v(vdd)
meas tran kick_end when kick_fraction=0.7 rise=1 >> measures.txt
let kick = 1e9*(kick_end - enable_time)
echo "kick_ns = $&kick"

* SUPPLY RAMP
let exc_ramp = i(vforce_ramp)
meas tran ramp_final avg exc_ramp from=166u to=170u >> measures.txt
meas tran ramp_10 find exc_ramp at=110u >> measures.txt
let ramp_error = 100*abs(ramp_10 - ramp_final)/ramp_final
echo "ramp_error_pct = $&ramp_error"
.endc
.end
