Excitation of one measurement: sense pairs at the four sample instants, current reversed at cycle 29
.include $ROOT/benches/network.sp
.options method=gear reltol=1e-4 rshunt=1e12
.param rs=5k rref=10k code=16 rs_first=5k rs_step=1k points=1 tenable=1u
.csparam rs_first_ohm={rs_first} rs_step_ohm={rs_step} point_count={points} enable_time={tenable}

* SUPPLY AND ENABLE
* EN rises at tenable and PHASE 29 us later, as the sequencer drives them from the clock.
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl(0 {vdd} {tenable} {vdd} {tenable+1n} 0 {tenable+46u} 0 {tenable+46u+1n} {vdd})
Ren en_source en_input 1k
Xen_driver en_input en vdd 0 inverter
Vphase_source phase_source 0 pwl(0 {vdd} {tenable+29u} {vdd} {tenable+29u+1n} 0)
Rphase phase_source phase_input 1k
Xphase_driver phase_input phase vdd 0 inverter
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

* EXCITATION AND NETWORK
* The comparator's bias leg is a diode of the same size. The ADC is left out, and its charge at
* each change of pair is added by the model.
Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
Xbridge en phase sts str fs fr vdd 0 hbridge
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vforce_s fs fs_pin 0
Vforce_r fr fr_pin 0
Xnetwork fs_pin fr_pin ssp ssn srp srn 0 sensor_network rs={rs} rref={rref}

.control
set num_threads=1
save v(ssp) v(ssn) v(srp) v(srn) v(fs) v(fr) i(vforce_s) i(vforce_r)
let point = 0
while point < point_count
  let rs_value = rs_first_ohm + point*rs_step_ohm
  alterparam rs = $&rs_value
  reset
  tran 20n 48u

  * SAMPLE INSTANTS
  * Sensor pair straight (SSP - SSN), reference pair inverted (SRN - SRP), as the multiplexer
  * maps them. The low-side resistance is read at the end of each phase.
  let sensor = v(ssp) - v(ssn)
  let reference = v(srn) - v(srp)
  let sensor_common = (v(ssp) + v(ssn))/2
  let reference_common = (v(srn) + v(srp))/2
  let force = (i(vforce_s) - i(vforce_r))/2
  let at_sa = enable_time + 24u
  let at_ra = enable_time + 27u
  let at_rb = enable_time + 42u
  let at_sb = enable_time + 45u
  let at_a = enable_time + 28.9u
  let at_b = enable_time + 45.9u
  let sa_v = 1e3
  let ra_v = 1e3
  let rb_v = 1e3
  let sb_v = 1e3
  let common_sa = 1e3
  let common_ra = 1e3
  let common_rb = 1e3
  let common_sb = 1e3
  let current_sa = 1e3
  let current_ra = 1e3
  let current_rb = 1e3
  let current_sb = 1e3
  let low_a = 1e3
  let low_b = 1e3
  let current_a = 1e3
  let current_b = 1e3
  meas tran sa_v find sensor at=$&at_sa > measures.txt
  meas tran ra_v find reference at=$&at_ra > measures.txt
  meas tran rb_v find reference at=$&at_rb > measures.txt
  meas tran sb_v find sensor at=$&at_sb > measures.txt
  meas tran common_sa find sensor_common at=$&at_sa > measures.txt
  meas tran common_ra find reference_common at=$&at_ra > measures.txt
  meas tran common_rb find reference_common at=$&at_rb > measures.txt
  meas tran common_sb find sensor_common at=$&at_sb > measures.txt
  meas tran current_sa find force at=$&at_sa > measures.txt
  meas tran current_ra find force at=$&at_ra > measures.txt
  meas tran current_rb find force at=$&at_rb > measures.txt
  meas tran current_sb find force at=$&at_sb > measures.txt
  meas tran low_a find v(fr) at=$&at_a > measures.txt
  meas tran low_b find v(fs) at=$&at_b > measures.txt
  meas tran current_a find i(vforce_s) at=$&at_a > measures.txt
  meas tran current_b find i(vforce_r) at=$&at_b > measures.txt
  let low_side_a = low_a / current_a
  let low_side_b = low_b / current_b
  echo "rs_$&point = $&rs_value"
  echo "sa_$&point = $&sa_v"
  echo "ra_$&point = $&ra_v"
  echo "rb_$&point = $&rb_v"
  echo "sb_$&point = $&sb_v"
  echo "common_sa_$&point = $&common_sa"
  echo "common_ra_$&point = $&common_ra"
  echo "common_rb_$&point = $&common_rb"
  echo "common_sb_$&point = $&common_sb"
  echo "current_sa_$&point = $&current_sa"
  echo "current_ra_$&point = $&current_ra"
  echo "current_rb_$&point = $&current_rb"
  echo "current_sb_$&point = $&current_sb"
  echo "low_side_a_$&point = $&low_side_a"
  echo "low_side_b_$&point = $&low_side_b"
  let point = point + 1
end
.endc

.end
