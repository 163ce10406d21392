Sampling and multiplexer switches: on-resistance from 0 to 0.65 V
.include $ROOT/spice/sense_mux.sp
.include $ROOT/spice/bootstrap.sp
.include $ROOT/spice/top_switch.sp
.include $ROOT/spice/bottom_switch.sp
.include $ROOT/spice/sampling_phases.sp
.include $ROOT/spice/cdac_array.sp

* SUPPLY AND CONTROL
* The supply ramps from zero and the run starts from zero node voltages, because a bootstrap
* that is on has a floating capacitor and no operating point. Each multiplexer pair is turned
* on after the ramp, so its bootstrap capacitor has been precharged.
Vdd VDD 0 PWL(0 0 20n {vdd})
Vsel_sensor sel_sensor_source 0 PWL(0 {vdd} 100n {vdd} 101n 0)
Rsel_sensor sel_sensor_source sel_sensor 1k
Vsel_reference sel_reference_source 0 PWL(0 0 100n 0 101n {vdd})
Rsel_reference sel_reference_source sel_reference 1k
Ven en_source 0 PWL(0 0 20n {vdd})
Ren en_source EN 1k
Vtrack track_source 0 PWL(0 0 150n 0 151n {vdd})
Rtrack track_source TRACK 1k
Vrefp VREFP 0 0.9
Vrefn VREFN 0 0.3

* SWEPT INPUT
* Every switch sees the sweep on its input side and 10 mV more on its other side.
Vsweep sweep 0 PWL(0n 0 300n 0 400n 0.0 401n 0.05 500n 0.05 501n 0.1 600n 0.1 601n 0.15 700n 0.15 701n 0.2 800n 0.2 801n 0.25 900n 0.25 901n 0.3 1000n 0.3 1001n 0.35 1100n 0.35 1101n 0.4 1200n 0.4 1201n 0.45 1300n 0.45 1301n 0.5 1400n 0.5 1401n 0.55 1500n 0.55 1501n 0.6 1600n 0.6 1601n 0.65 1700n 0.65)
Vabove plus sweep 0.01

* MULTIPLEXER, BOTH PAIRS
XMUX_SENSOR VDD sel_sensor sweep sweep 0 0 mux_sensor_p mux_sensor_n VDD 0 sense_mux
Vmux_ssp_out plus_ssp mux_sensor_p 0
Vmux_ssn_out plus_ssn mux_sensor_n 0
Emux_ssp plus_ssp 0 plus 0 1
Emux_ssn plus_ssn 0 plus 0 1
XMUX_REFERENCE VDD sel_reference 0 0 sweep sweep mux_reference_p mux_reference_n VDD 0 sense_mux
Vmux_srn_out plus_srn mux_reference_p 0
Vmux_srp_out plus_srp mux_reference_n 0
Emux_srn plus_srn 0 plus 0 1
Emux_srp plus_srp 0 plus 0 1

* SAMPLING SWITCHES
XPHASES EN TRACK top_on bottom_on ref_on ref_on_n VDD 0 sampling_phases
XBOOT_BOTTOM bottom_on sweep gate_bottom VDD 0 bootstrap
XBOOT_TOP top_on sweep gate_top VDD 0 bootstrap
XBIT 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN bottom_p bottom_n VDD 0 bottom_switch
Vbottom_p plus bottom_p 0
Vbottom_n plus bottom_n 0
XTOP gate_top ref_on sweep top lsb VREFN VDD 0 top_switch
Clsb lsb 0 1.8p
Vtop plus top 0

* GATE LOAD
* Each bootstrap drives the gates of eleven bottom switches, or of two top switches.
XLOAD_BOTTOM01 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM02 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM03 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM04 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM05 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM06 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM07 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM08 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM09 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM10 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_TOP gate_top ref_on sweep 0 0 VREFN VDD 0 top_switch

* REFERENCE SWITCHES
* Both codes, with the bottom plates 10 mV inside the reference they connect to.
XREF_ONE VDD VDD 0 0 0 0 0 VREFP VREFN one_p one_n VDD 0 bottom_switch
XREF_ZERO 0 VDD 0 0 0 0 0 VREFP VREFN zero_p zero_n VDD 0 bottom_switch
Vone_p one_p 0 0.89
Vone_n one_n 0 0.31
Vzero_p zero_p 0 0.31
Vzero_n zero_n 0 0.89

* OFF LEAKAGE OF THE MULTIPLEXER
* The sensor pair is selected. The off pins sit at 0 against 0.65 V on the selected pins, then
* the other way round.
XLEAK_LOW VDD sel_sensor pin_high pin_high leak_low_srp leak_low_srn leak_low_inp leak_low_inn VDD 0 sense_mux
Vpin_high pin_high 0 0.65
Vleak_low_srp leak_low_srp 0 0
Vleak_low_srn leak_low_srn 0 0
XLEAK_HIGH VDD sel_sensor 0 0 leak_high_srp leak_high_srn leak_high_inp leak_high_inn VDD 0 sense_mux
Vleak_high_srp leak_high_srp 0 0.65
Vleak_high_srn leak_high_srn 0 0.65

* SAMPLING CAPACITANCE
* Every bottom plate steps by 0.1 V against the top plate, with the LSB node left to the bridge.
XARRAY cap_top cap_lsb cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom VDD 0 cdac_array
Vcap_top cap_top 0 0
Vcap_step cap_bottom 0 PWL(0 0 200n 0 210n 0.1)

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vmux_ssp_out) i(vmux_ssn_out) i(vmux_srn_out) i(vmux_srp_out) i(vbottom_p) i(vbottom_n) i(vtop) i(vone_p) i(vone_n) i(vzero_p) i(vzero_n) i(vcap_top) i(vleak_low_srp) i(vleak_low_srn) i(vleak_high_srp) i(vleak_high_srn)
tran 1n 1700n uic
linearize
let step = 1n

* ON-RESISTANCE AT EACH STEP
* A switch that does not conduct gives a negative or huge value, which the maximum keeps.
let ron_mux = 0
let ron_bottom = 0
let ron_top = 0
let when = 395n
while when < 1700n
  let k = floor(when/step + 0.5)
  let r = 0.01/i(vmux_ssp_out)[k]
  let ron_mux = (ron_mux + r + abs(ron_mux - r))/2
  let r = 0.01/i(vmux_ssn_out)[k]
  let ron_mux = (ron_mux + r + abs(ron_mux - r))/2
  let r = 0.01/i(vmux_srn_out)[k]
  let ron_mux = (ron_mux + r + abs(ron_mux - r))/2
  let r = 0.01/i(vmux_srp_out)[k]
  let ron_mux = (ron_mux + r + abs(ron_mux - r))/2
  let r = 0.01/i(vbottom_p)[k]
  let ron_bottom = (ron_bottom + r + abs(ron_bottom - r))/2
  let r = 0.01/i(vbottom_n)[k]
  let ron_bottom = (ron_bottom + r + abs(ron_bottom - r))/2
  let r = 0.01/i(vtop)[k]
  let ron_top = (ron_top + r + abs(ron_top - r))/2
  let when = when + 100n
end

* REFERENCE SWITCHES
let k = 1695
let r = abs(0.01/i(vone_p)[k])
let ron_ref = r
let r = abs(0.01/i(vone_n)[k])
let ron_ref = (ron_ref + r + abs(ron_ref - r))/2
let r = abs(0.01/i(vzero_p)[k])
let ron_ref = (ron_ref + r + abs(ron_ref - r))/2
let r = abs(0.01/i(vzero_n)[k])
let ron_ref = (ron_ref + r + abs(ron_ref - r))/2

* SAMPLING CAPACITANCE OF ONE SIDE
let charge = integ(i(vcap_top))
let cs = abs(charge[300] - charge[190])/0.1

* OFF LEAKAGE
let leak = abs(i(vleak_low_srp)[1695])
let r = abs(i(vleak_low_srn)[1695])
let leak = (leak + r + abs(leak - r))/2
let r = abs(i(vleak_high_srp)[1695])
let leak = (leak + r + abs(leak - r))/2
let r = abs(i(vleak_high_srn)[1695])
let leak = (leak + r + abs(leak - r))/2

* SETTLING
* Tracking: both arrays lie between INP and INN, each behind its own bottom and top switch,
* and the differential charge flows through both multiplexer switches. A differential step
* of 0.6 V must settle to 0.1 LSB (58.6 uV) within the 2 us of tracking.
* Conversion: the largest bit (half the array) swings 0.6 V through a reference switch, and
* must settle to 0.1 LSB within a 50 ns share of the bit time.
let tau_track = (2*ron_mux + ron_bottom + ron_top)*2*cs
let settle_track = tau_track*ln(0.6/58.6e-6)
let tau_ref = ron_ref*cs/2
let settle_ref = tau_ref*ln(0.3/58.6e-6)

echo "ron_mux_max_ohm = $&ron_mux"
echo "ron_bottom_max_ohm = $&ron_bottom"
echo "ron_top_max_ohm = $&ron_top"
echo "ron_ref_max_ohm = $&ron_ref"
let cs_pf = cs*1e12
let settle_track_ns = settle_track*1e9
let settle_ref_ns = settle_ref*1e9
echo "sampling_capacitance_pf = $&cs_pf"
echo "settle_track_ns = $&settle_track_ns"
echo "settle_ref_ns = $&settle_ref_ns"
let leak_pa = leak*1e12
echo "leak_mux_max_pa = $&leak_pa"
.endc
.end
