Sampling front end: multiplexer, sampling switches and both arrays against the DAC law
.include $ROOT/spice/sense_mux.sp
.include $ROOT/spice/bootstrap.sp
.include $ROOT/spice/top_switch.sp
.include $ROOT/spice/bottom_switch.sp
.include $ROOT/spice/sampling_phases.sp
.include $ROOT/spice/cdac_array.sp

* SUPPLY AND REFERENCES
* The supply ramps from zero and the run starts from zero node voltages, because a bootstrap
* that is on has a floating capacitor and no operating point. The reference capacitors start
* charged.
Vdd VDD 0 PWL(0 0 20n {vdd})
Vrefp_source vrefp_source 0 0.9
Rrefp vrefp_source VREFP 100
Crefp VREFP 0 100n
Vrefn_source vrefn_source 0 0.3
Rrefn vrefn_source VREFN 100
Crefn VREFN 0 100n
.ic v(VREFP)=0.9 v(VREFN)=0.3

* SENSE PINS
* Six samples, 3 us apart, alternate between the sensor pair (common mode 0.47 V) and the
* reference pair (0.13 V, mapped inverted), each at -0.25, 0 and +0.25 V on INP - INN. A pair
* changes its level while the other pair is tracked.
Vssp ssp_source 0 PWL(0 0.345 3400n 0.345 3410n 0.47 9400n 0.47 9410n 0.595)
Vssn ssn_source 0 PWL(0 0.595 3400n 0.595 3410n 0.47 9400n 0.47 9410n 0.345)
Vsrp srp_source 0 PWL(0 0.255 6400n 0.255 6410n 0.13 12400n 0.13 12410n 0.005)
Vsrn srn_source 0 PWL(0 0.005 6400n 0.005 6410n 0.13 12400n 0.13 12410n 0.255)
Rssp ssp_source ssp_cable 300
Rssn ssn_source ssn_cable 300
Rsrp srp_source srp_cable 300
Rsrn srn_source srn_cable 300
Cssp ssp_cable 0 100p
Cssn ssn_cable 0 100p
Csrp srp_cable 0 100p
Csrn srn_cable 0 100p
Vkick_ssp ssp_cable SSP 0
Vkick_ssn ssn_cable SSN 0
Vkick_srp srp_cable SRP 0
Vkick_srn srn_cable SRN 0

* CONTROL
* Each sample tracks for 2 us, then the bench sets the codes 512, 511, 513, 256 and 768 for
* 150 ns each, in place of the SAR logic. SEL changes 20 ns after each sample.
Ven en_source 0 PWL(0 0 20n {vdd})
Ren en_source EN 1k
Vd9 d9_source 0 PWL(0 {vdd} 2450n {vdd} 2451n 0 2600n 0 2601n {vdd} 2750n {vdd} 2751n 0 2900n 0 2901n {vdd} 5450n {vdd} 5451n 0 5600n 0 5601n {vdd} 5750n {vdd} 5751n 0 5900n 0 5901n {vdd} 8450n {vdd} 8451n 0 8600n 0 8601n {vdd} 8750n {vdd} 8751n 0 8900n 0 8901n {vdd} 11450n {vdd} 11451n 0 11600n 0 11601n {vdd} 11750n {vdd} 11751n 0 11900n 0 11901n {vdd} 14450n {vdd} 14451n 0 14600n 0 14601n {vdd} 14750n {vdd} 14751n 0 14900n 0 14901n {vdd} 17450n {vdd} 17451n 0 17600n 0 17601n {vdd} 17750n {vdd} 17751n 0 17900n 0 17901n {vdd})
Rd9 d9_source D9 1k
Vd8 d8_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 2750n 0 2751n {vdd} 3050n {vdd} 3051n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 5750n 0 5751n {vdd} 6050n {vdd} 6051n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 8750n 0 8751n {vdd} 9050n {vdd} 9051n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 11750n 0 11751n {vdd} 12050n {vdd} 12051n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 14750n 0 14751n {vdd} 15050n {vdd} 15051n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0 17750n 0 17751n {vdd} 18050n {vdd} 18051n 0)
Rd8 d8_source D8 1k
Vd7 d7_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd7 d7_source D7 1k
Vd6 d6_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd6 d6_source D6 1k
Vd5 d5_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd5 d5_source D5 1k
Vd4 d4_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd4 d4_source D4 1k
Vd3 d3_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd3 d3_source D3 1k
Vd2 d2_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd2 d2_source D2 1k
Vd1 d1_source 0 PWL(0 0 2450n 0 2451n {vdd} 2600n {vdd} 2601n 0 5450n 0 5451n {vdd} 5600n {vdd} 5601n 0 8450n 0 8451n {vdd} 8600n {vdd} 8601n 0 11450n 0 11451n {vdd} 11600n {vdd} 11601n 0 14450n 0 14451n {vdd} 14600n {vdd} 14601n 0 17450n 0 17451n {vdd} 17600n {vdd} 17601n 0)
Rd1 d1_source D1 1k
Vd0 d0_source 0 PWL(0 0 2450n 0 2451n {vdd} 2750n {vdd} 2751n 0 5450n 0 5451n {vdd} 5750n {vdd} 5751n 0 8450n 0 8451n {vdd} 8750n {vdd} 8751n 0 11450n 0 11451n {vdd} 11750n {vdd} 11751n 0 14450n 0 14451n {vdd} 14750n {vdd} 14751n 0 17450n 0 17451n {vdd} 17750n {vdd} 17751n 0)
Rd0 d0_source D0 1k
Vtrack track_source 0 PWL(0 0 300n 0 301n {vdd} 2300n {vdd} 2301n 0 3300n 0 3301n {vdd} 5300n {vdd} 5301n 0 6300n 0 6301n {vdd} 8300n {vdd} 8301n 0 9300n 0 9301n {vdd} 11300n {vdd} 11301n 0 12300n 0 12301n {vdd} 14300n {vdd} 14301n 0 15300n 0 15301n {vdd} 17300n {vdd} 17301n 0)
Vsel sel_source 0 PWL(0 {vdd} 100n {vdd} 101n 0 2320n 0 2321n {vdd} 5320n {vdd} 5321n 0 8320n 0 8321n {vdd} 11320n {vdd} 11321n 0 14320n 0 14321n {vdd})
Rtrack track_source TRACK 1k
Rsel sel_source SEL 1k

* MULTIPLEXER
XMUX EN SEL SSP SSN SRP SRN INP INN VDD 0 sense_mux

* SAMPLING PHASES AND BOOTSTRAPS
XPHASES EN TRACK top_on bottom_on ref_on ref_on_n VDD 0 sampling_phases
XBOOT_BOTTOM_P bottom_on INP gate_bottom_p VDD 0 bootstrap
XBOOT_BOTTOM_N bottom_on INN gate_bottom_n VDD 0 bootstrap
XBOOT_TOP_P top_on INN gate_top_p VDD 0 bootstrap
XBOOT_TOP_N top_on INP gate_top_n VDD 0 bootstrap

* TOP PLATES
XTOP_P top_on gate_top_p ref_on 0 VDD VREFP INN top_p lsb_p VREFN VDD 0 top_switch
XTOP_N top_on gate_top_n ref_on 0 VDD VREFN INP top_n lsb_n VREFN VDD 0 top_switch

* BOTTOM PLATES
XBIT9 D9 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p9 bottom_n9 VDD 0 bottom_switch
XBIT8 D8 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p8 bottom_n8 VDD 0 bottom_switch
XBIT7 D7 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p7 bottom_n7 VDD 0 bottom_switch scale=0.3
XBIT6 D6 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p6 bottom_n6 VDD 0 bottom_switch scale=0.3
XBIT5 D5 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p5 bottom_n5 VDD 0 bottom_switch scale=0.3
XBIT4 D4 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p4 bottom_n4 VDD 0 bottom_switch
XBIT3 D3 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p3 bottom_n3 VDD 0 bottom_switch
XBIT2 D2 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p2 bottom_n2 VDD 0 bottom_switch
XBIT1 D1 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p1 bottom_n1 VDD 0 bottom_switch
XBIT0 D0 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p0 bottom_n0 VDD 0 bottom_switch
XTERM 0 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN term_p term_n VDD 0 bottom_switch

* ARRAYS
XARRAY_P top_p lsb_p bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 term_p VDD 0 cdac_array
XARRAY_N top_n lsb_n bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 term_n VDD 0 cdac_array

* COMPARATOR LOAD
* Gate capacitance of the comparator's 16 um by 1 um input pair.
Ccomparator_p top_p 0 90f
Ccomparator_n top_n 0 90f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(top_p) v(top_n) i(vkick_ssp) i(vkick_ssn) i(vkick_srp) i(vkick_srn)
* The step is held to 5 ns, because with 10 ns the solver stopped on VREFP at the crossings
* ff_cold_wcs and sf_cold_low once the small bits had narrower switches.
tran 1n 18.1u 0 5n uic
let q_ssp = integ(i(vkick_ssp))
let q_ssn = integ(i(vkick_ssn))
let q_srp = integ(i(vkick_srp))
let q_srn = integ(i(vkick_srn))
let difference = v(top_n) - v(top_p)
linearize difference q_ssp q_ssn q_srp q_srn

* TOP-PLATE DIFFERENCE AT EACH CODE
* One row a sample, one column a code (512, 511, 513, 256, 768), read at the end of each code.
let table = vector(30)
let sample = 0
while sample < 6
  let code = 0
  while code < 5
    let k = floor((2300n + sample*3u + (code + 1)*150n - 5n)/1n + 0.5)
    let table[sample*5 + code] = difference[k]
    let code = code + 1
  end
  let sample = sample + 1
end

* DAC LAW
* Ideal: top_n - top_p = A (2 (INP - INN) - VR (2 code - 1025)/1025), VR = VREFP - VREFN.
* A comes from the MSB alone (code 256 against 768) in each sample, and one code of the
* difference is 2 A VR/1025.
let vr = 0.6
let gain_error = 0
let offset = 0
let cm_shift = 0
let step_worst = 1
let sample = 0
while sample < 6
  let row = sample*5
  let code_step = (table[row + 3] - table[row + 4])/512
  let step = (table[row + 1] - table[row])/code_step
  if abs(step - 1) > abs(step_worst - 1)
    let step_worst = step
  end
  let sample = sample + 1
end

* gain from -0.25 to +0.25 V at code 512, sensor pair (samples 0, 4) and reference pair (1, 5)
let pair = 0
while pair < 2
  let code_step = (table[(pair + 2)*5 + 3] - table[(pair + 2)*5 + 4])/512
  let slope = (table[(pair + 4)*5] - table[pair*5])/0.5
  let error = 100*(slope*vr/1025/code_step - 1)
  if abs(error) > abs(gain_error)
    let gain_error = error
  end
  let error = table[(pair + 2)*5]/code_step - 0.5
  if abs(error) > abs(offset)
    let offset = error
  end
  let pair = pair + 1
end

* common mode: the same input and code at 0.47 V and at 0.13 V
let input = 0
while input < 3
  let code_step = (table[(2*input + 1)*5 + 3] - table[(2*input + 1)*5 + 4])/512
  let code = 0
  while code < 5
    let shift = (table[2*input*5 + code] - table[(2*input + 1)*5 + code])/code_step
    if abs(shift) > abs(cm_shift)
      let cm_shift = shift
    end
    let code = code + 1
  end
  let input = input + 1
end

* KICK-BACK
* Charge drawn from each sense pin during the first 1 us of tracking after a change of pair.
let kick = 0
let sample = 1
while sample < 6
  let start = floor((300n + sample*3u)/1n + 0.5)
  let stop = start + 1000
  let charge = abs(q_ssp[stop] - q_ssp[start])
  let kick = (kick + charge + abs(kick - charge))/2
  let charge = abs(q_ssn[stop] - q_ssn[start])
  let kick = (kick + charge + abs(kick - charge))/2
  let charge = abs(q_srp[stop] - q_srp[start])
  let kick = (kick + charge + abs(kick - charge))/2
  let charge = abs(q_srn[stop] - q_srn[start])
  let kick = (kick + charge + abs(kick - charge))/2
  let sample = sample + 1
end
let kick_pc = kick*1e12

echo "gain_error_pct = $&gain_error"
echo "offset_lsb = $&offset"
echo "cm_shift_lsb = $&cm_shift"
echo "step_lsb = $&step_worst"
echo "kick_pc = $&kick_pc"
.endc
.end
