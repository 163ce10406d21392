Excitation: idac code law and compliance, low-side switches, break before make and dead time
.include $ROOT/benches/network.sp
.options method=gear reltol=1e-4 rshunt=1e12
* ONE EXCITATION PATH
* Code bits come in as levels through 1k, EN and PHASE from inverters driven through 1k.
.subckt excitation_path en_level phase_level b4 b3 b2 b1 b0 vdd rs=5k
Ren en_level en_input 1k
Xen_driver en_input en vdd 0 inverter
Rphase phase_level phase_input 1k
Xphase_driver phase_input phase vdd 0 inverter
Rcode4 b4 code4 1k
Rcode3 b3 code3 1k
Rcode2 b2 code2 1k
Rcode1 b1 code1 1k
Rcode0 b0 code0 1k
Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
Xbridge en phase sts str fs fr vdd 0 hbridge
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vforce fs fs_pin 0
Vreturn fr fr_pin 0
Xnetwork fs_pin fr_pin ssp ssn srp srn 0 sensor_network rs={rs}
.ends excitation_path

* FORCED PATH
* FS is held by the bench, and FR returns to VSS through the hbridge.
.subckt forced_path en_level phase_level b4 b3 b2 b1 b0 vdd fs_level
Ren en_level en_input 1k
Xen_driver en_input en vdd 0 inverter
Rphase phase_level phase_input 1k
Xphase_driver phase_input phase vdd 0 inverter
Rcode4 b4 code4 1k
Rcode3 b3 code3 1k
Rcode2 b2 code2 1k
Rcode1 b1 code1 1k
Rcode0 b0 code0 1k
Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
Xbridge en phase sts str fs fr vdd 0 hbridge
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vforce fs fs_pin 0
Rforce fs_pin fs_level 100
Rreturn fr 0 10k
.ends forced_path

* SUPPLY AND LEVELS
Vdd vdd 0 {vdd}
Vlow low 0 0
Ven_level en_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vphase_level phase_level 0 {vdd}

* CODE LAW, PHASE A
Xcode0 en_level phase_level low low low low low vdd excitation_path
Xcode16 en_level phase_level vdd low low low low vdd excitation_path
Xcode31 en_level phase_level vdd vdd vdd vdd vdd vdd excitation_path

* COMPLIANCE
* Highest code with FS held at 0.1 V, then at 0.62 V from 20 us. With Rs = 10 kOhm, FS stays below
* 0.62 V for every trimmed current and for the untrimmed code 16 current at every corner.
Vcompliance_level compliance_level 0 pwl(0 0.1 20u 0.1 20.1u 0.62)
Xcompliance en_level phase_level vdd vdd vdd vdd vdd vdd compliance_level forced_path

* PHASE TOGGLE
* Phase B from 10 to 30 us, then phase A again, then disable at 40 us.
Vtoggle_en toggle_en 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 40u 0 40.001u {vdd})
Vtoggle_phase toggle_phase 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 30u 0 30.001u {vdd})
Xtoggle toggle_en toggle_phase vdd low low low low vdd excitation_path

.control
set num_threads=1
save i(v.xcode0.vforce) i(v.xcode16.vforce) i(v.xcode31.vforce) i(v.xcode16.vreturn) v(xcode16.fr)
+ i(v.xtoggle.vforce) v(xtoggle.fs) v(xtoggle.sts) v(xtoggle.str) v(xtoggle.xbridge.gate_s)
+ v(xtoggle.xbridge.gate_r) v(vdd) i(v.xcompliance.vforce)
tran 20n 45u

* Measure results go to a file, so that the log carries only the figures.

* CODE LAW
meas tran current_0 find i(v.xcode0.vforce) at=9.9u >> measures.txt
meas tran current_16 find i(v.xcode16.vforce) at=9.9u >> measures.txt
meas tran current_31 find i(v.xcode31.vforce) at=9.9u >> measures.txt
let law = vector(3)
let current = vector(3)
let law[0] = 0.85
let law[1] = 0.85 + 0.30*16/31
let law[2] = 1.15
let current[0] = current_0
let current[1] = current_16
let current[2] = current_31
let unit = mean(current*law)/mean(law*law)
let law_error = 100*vecmax(abs(current/(unit*law) - 1))
let code0_ua = 1e6*current_0
let code16_ua = 1e6*current_16
let code31_ua = 1e6*current_31
echo "exc_code0_ua = $&code0_ua"
echo "exc_code16_ua = $&code16_ua"
echo "exc_code31_ua = $&code31_ua"
echo "law_error_pct = $&law_error"

* COMPLIANCE
meas tran low_pin_current find i(v.xcompliance.vforce) at=19.9u >> measures.txt
meas tran high_pin_current find i(v.xcompliance.vforce) at=39.9u >> measures.txt
let compliance_error = 100*(low_pin_current - high_pin_current)/low_pin_current
echo "compliance_error_pct = $&compliance_error"

* LOW-SIDE SWITCHES
* FR carries the return current in phase A, FS in phase B.
meas tran return_current find i(v.xcode16.vreturn) at=9.9u >> measures.txt
meas tran return_voltage find v(xcode16.fr) at=9.9u >> measures.txt
meas tran force_current find i(v.xtoggle.vforce) at=29.9u >> measures.txt
meas tran force_voltage find v(xtoggle.fs) at=29.9u >> measures.txt
let ron_return = return_voltage/abs(return_current)
let ron_force = force_voltage/abs(force_current)
let ron_both = vector(2)
let ron_both[0] = ron_return
let ron_both[1] = ron_force
let ron = vecmax(ron_both)
echo "ron_low_side_ohm = $&ron"

* BREAK BEFORE MAKE
* A switch or a steering signal counts as on above 20% of the supply.
let threshold = 0.2*v(vdd)
let overlap_s = (v(xtoggle.xbridge.gate_s) gt threshold) * (v(xtoggle.sts) gt threshold)
let overlap_r = (v(xtoggle.xbridge.gate_r) gt threshold) * (v(xtoggle.str) gt threshold)
let overlap_both = overlap_s + overlap_r
meas tran overlap_time integ overlap_both from=0 to=45u >> measures.txt
let overlap = 1e9*overlap_time
echo "overlap_ns = $&overlap"

* DEAD TIME
* Time with neither the switch nor the steering of a pin on, for each edge of EN and PHASE. The
* FS side switches at 1, 10, 30 and 40 us, the FR side at 10 and 30 us.
let idle_s = (v(xtoggle.xbridge.gate_s) le threshold) * (v(xtoggle.sts) le threshold)
let idle_r = (v(xtoggle.xbridge.gate_r) le threshold) * (v(xtoggle.str) le threshold)
meas tran dead_s1 integ idle_s from=0 to=5u >> measures.txt
meas tran dead_s2 integ idle_s from=5u to=20u >> measures.txt
meas tran dead_s3 integ idle_s from=20u to=35u >> measures.txt
meas tran dead_s4 integ idle_s from=35u to=45u >> measures.txt
meas tran dead_r2 integ idle_r from=5u to=20u >> measures.txt
meas tran dead_r3 integ idle_r from=20u to=35u >> measures.txt
let dead = vector(6)
let dead[0] = dead_s1
let dead[1] = dead_s2
let dead[2] = dead_s3
let dead[3] = dead_s4
let dead[4] = dead_r2
let dead[5] = dead_r3
let dead_min = 1e9*vecmin(dead)
let dead_max = 1e9*vecmax(dead)
echo "dead_time_min_ns = $&dead_min"
echo "dead_time_max_ns = $&dead_max"
.endc
.end
