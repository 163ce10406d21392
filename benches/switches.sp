Sampling and multiplexer switches: on-resistance from 0 to 0.65 V
.include $ROOT/spice/sense_mux.sp
.include $ROOT/spice/bootstrap.sp
.include $ROOT/spice/top_switch.sp
.include $ROOT/spice/bottom_switch.sp
.include $ROOT/spice/sampling_phases.sp
.include $ROOT/spice/cdac_array.sp
.include $ROOT/spice/inverter.sp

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
XTOP top_on gate_top ref_on 0 VDD VREFN sweep top lsb VREFN VDD 0 top_switch
Clsb lsb 0 1.8p
Vtop plus top 0

* GATE LOAD
* The bottom bootstrap drives six gates, one more than the five MSB bottom switches of one
* side in the ADC, and the top bootstrap drives two top switches.
XLOAD_BOTTOM01 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_BOTTOM02 0 ref_on ref_on_n gate_bottom gate_bottom sweep sweep VREFP VREFN 0 0 VDD 0 bottom_switch
XLOAD_TOP top_on gate_top ref_on 0 VDD VREFN sweep 0 0 VREFN VDD 0 top_switch

* REFERENCE SWITCHES
* Both codes, with the bottom plates 10 mV inside the reference they connect to.
XREF_ONE VDD VDD 0 0 0 0 0 VREFP VREFN one_p one_n VDD 0 bottom_switch
XREF_ZERO 0 VDD 0 0 0 0 0 VREFP VREFN zero_p zero_n VDD 0 bottom_switch
Vone_p one_p 0 0.89
Vone_n one_n 0 0.31
Vzero_p zero_p 0 0.31
Vzero_n zero_n 0 0.89

* LEAKAGE OF THE MULTIPLEXER
* The sensor pair is selected and each pin has its own source. The selected pins sit at 0.65 V
* against 0 on the off pins, then the other way round. INP and INN carry the ADC's input as
* the adc level builds it, tracking with PRESET low, so whatever the multiplexer or the ADC
* leaks into them is drawn through the selected pins.
XLEAK_LOW VDD sel_sensor high_ssp high_ssn low_srp low_srn leak_low_inp leak_low_inn VDD 0 sense_mux
Vhigh_ssp high_ssp 0 0.65
Vhigh_ssn high_ssn 0 0.65
Vlow_srp low_srp 0 0
Vlow_srn low_srn 0 0
XLEAK_HIGH VDD sel_sensor low_ssp low_ssn high_srp high_srn leak_high_inp leak_high_inn VDD 0 sense_mux
Vlow_ssp low_ssp 0 0
Vlow_ssn low_ssn 0 0
Vhigh_srp high_srp 0 0.65
Vhigh_srn high_srn 0 0.65

* ADC INPUT ON THE LEAKAGE INSTANCES
* The DAC bits are held low, because the decoders keep every reference switch off while
* tracking whatever the code. The comparator's gates are its 90 fF on each top plate.
XLOW_PHASES EN TRACK low_top_on low_bottom_on low_ref_on low_ref_on_n VDD 0 sampling_phases
XLOW_BOOT_BOTTOM_P low_bottom_on leak_low_inp low_gate_bottom_p VDD 0 bootstrap
XLOW_BOOT_BOTTOM_N low_bottom_on leak_low_inn low_gate_bottom_n VDD 0 bootstrap
XLOW_BOOT_TOP_P low_top_on leak_low_inn low_gate_top_p VDD 0 bootstrap
XLOW_BOOT_TOP_N low_top_on leak_low_inp low_gate_top_n VDD 0 bootstrap
XLOW_PRESET_INVERTER 0 low_preset_n VDD 0 inverter
XLOW_TOP_P low_top_on low_gate_top_p low_ref_on 0 low_preset_n VREFP leak_low_inn low_top_p low_lsb_p VREFN VDD 0 top_switch
XLOW_TOP_N low_top_on low_gate_top_n low_ref_on 0 low_preset_n VREFN leak_low_inp low_top_n low_lsb_n VREFN VDD 0 top_switch
XLOW_BIT9 0 low_ref_on low_ref_on_n low_gate_bottom_p low_gate_bottom_n leak_low_inp leak_low_inn VREFP VREFN low_bottom_p9 low_bottom_n9 VDD 0 bottom_switch
XLOW_BIT8 0 low_ref_on low_ref_on_n low_gate_bottom_p low_gate_bottom_n leak_low_inp leak_low_inn VREFP VREFN low_bottom_p8 low_bottom_n8 VDD 0 bottom_switch
XLOW_BIT7 0 low_ref_on low_ref_on_n low_gate_bottom_p low_gate_bottom_n leak_low_inp leak_low_inn VREFP VREFN low_bottom_p7 low_bottom_n7 VDD 0 bottom_switch scale=0.3
XLOW_BIT6 0 low_ref_on low_ref_on_n low_gate_bottom_p low_gate_bottom_n leak_low_inp leak_low_inn VREFP VREFN low_bottom_p6 low_bottom_n6 VDD 0 bottom_switch scale=0.3
XLOW_BIT5 0 low_ref_on low_ref_on_n low_gate_bottom_p low_gate_bottom_n leak_low_inp leak_low_inn VREFP VREFN low_bottom_p5 low_bottom_n5 VDD 0 bottom_switch scale=0.3
XLOW_BIT4 0 low_ref_on low_ref_on_n low_bottom_on low_bottom_on VREFN VREFN VREFP VREFN low_bottom_p4 low_bottom_n4 VDD 0 bottom_switch
XLOW_BIT3 0 low_ref_on low_ref_on_n low_bottom_on low_bottom_on VREFN VREFN VREFP VREFN low_bottom_p3 low_bottom_n3 VDD 0 bottom_switch
XLOW_BIT2 0 low_ref_on low_ref_on_n low_bottom_on low_bottom_on VREFN VREFN VREFP VREFN low_bottom_p2 low_bottom_n2 VDD 0 bottom_switch
XLOW_BIT1 0 low_ref_on low_ref_on_n low_bottom_on low_bottom_on VREFN VREFN VREFP VREFN low_bottom_p1 low_bottom_n1 VDD 0 bottom_switch
XLOW_BIT0 0 low_ref_on low_ref_on_n low_bottom_on low_bottom_on VREFN VREFN VREFP VREFN low_bottom_p0 low_bottom_n0 VDD 0 bottom_switch
XLOW_TERM 0 low_ref_on low_ref_on_n low_bottom_on low_bottom_on VREFN VREFN VREFP VREFN low_term_p low_term_n VDD 0 bottom_switch
XLOW_ARRAY_P low_top_p low_lsb_p low_bottom_p9 low_bottom_p8 low_bottom_p7 low_bottom_p6 low_bottom_p5 low_bottom_p4 low_bottom_p3 low_bottom_p2 low_bottom_p1 low_bottom_p0 low_term_p VDD 0 cdac_array
XLOW_ARRAY_N low_top_n low_lsb_n low_bottom_n9 low_bottom_n8 low_bottom_n7 low_bottom_n6 low_bottom_n5 low_bottom_n4 low_bottom_n3 low_bottom_n2 low_bottom_n1 low_bottom_n0 low_term_n VDD 0 cdac_array
Clow_comparator_p low_top_p 0 90f
Clow_comparator_n low_top_n 0 90f

XHIGH_PHASES EN TRACK high_top_on high_bottom_on high_ref_on high_ref_on_n VDD 0 sampling_phases
XHIGH_BOOT_BOTTOM_P high_bottom_on leak_high_inp high_gate_bottom_p VDD 0 bootstrap
XHIGH_BOOT_BOTTOM_N high_bottom_on leak_high_inn high_gate_bottom_n VDD 0 bootstrap
XHIGH_BOOT_TOP_P high_top_on leak_high_inn high_gate_top_p VDD 0 bootstrap
XHIGH_BOOT_TOP_N high_top_on leak_high_inp high_gate_top_n VDD 0 bootstrap
XHIGH_PRESET_INVERTER 0 high_preset_n VDD 0 inverter
XHIGH_TOP_P high_top_on high_gate_top_p high_ref_on 0 high_preset_n VREFP leak_high_inn high_top_p high_lsb_p VREFN VDD 0 top_switch
XHIGH_TOP_N high_top_on high_gate_top_n high_ref_on 0 high_preset_n VREFN leak_high_inp high_top_n high_lsb_n VREFN VDD 0 top_switch
XHIGH_BIT9 0 high_ref_on high_ref_on_n high_gate_bottom_p high_gate_bottom_n leak_high_inp leak_high_inn VREFP VREFN high_bottom_p9 high_bottom_n9 VDD 0 bottom_switch
XHIGH_BIT8 0 high_ref_on high_ref_on_n high_gate_bottom_p high_gate_bottom_n leak_high_inp leak_high_inn VREFP VREFN high_bottom_p8 high_bottom_n8 VDD 0 bottom_switch
XHIGH_BIT7 0 high_ref_on high_ref_on_n high_gate_bottom_p high_gate_bottom_n leak_high_inp leak_high_inn VREFP VREFN high_bottom_p7 high_bottom_n7 VDD 0 bottom_switch scale=0.3
XHIGH_BIT6 0 high_ref_on high_ref_on_n high_gate_bottom_p high_gate_bottom_n leak_high_inp leak_high_inn VREFP VREFN high_bottom_p6 high_bottom_n6 VDD 0 bottom_switch scale=0.3
XHIGH_BIT5 0 high_ref_on high_ref_on_n high_gate_bottom_p high_gate_bottom_n leak_high_inp leak_high_inn VREFP VREFN high_bottom_p5 high_bottom_n5 VDD 0 bottom_switch scale=0.3
XHIGH_BIT4 0 high_ref_on high_ref_on_n high_bottom_on high_bottom_on VREFN VREFN VREFP VREFN high_bottom_p4 high_bottom_n4 VDD 0 bottom_switch
XHIGH_BIT3 0 high_ref_on high_ref_on_n high_bottom_on high_bottom_on VREFN VREFN VREFP VREFN high_bottom_p3 high_bottom_n3 VDD 0 bottom_switch
XHIGH_BIT2 0 high_ref_on high_ref_on_n high_bottom_on high_bottom_on VREFN VREFN VREFP VREFN high_bottom_p2 high_bottom_n2 VDD 0 bottom_switch
XHIGH_BIT1 0 high_ref_on high_ref_on_n high_bottom_on high_bottom_on VREFN VREFN VREFP VREFN high_bottom_p1 high_bottom_n1 VDD 0 bottom_switch
XHIGH_BIT0 0 high_ref_on high_ref_on_n high_bottom_on high_bottom_on VREFN VREFN VREFP VREFN high_bottom_p0 high_bottom_n0 VDD 0 bottom_switch
XHIGH_TERM 0 high_ref_on high_ref_on_n high_bottom_on high_bottom_on VREFN VREFN VREFP VREFN high_term_p high_term_n VDD 0 bottom_switch
XHIGH_ARRAY_P high_top_p high_lsb_p high_bottom_p9 high_bottom_p8 high_bottom_p7 high_bottom_p6 high_bottom_p5 high_bottom_p4 high_bottom_p3 high_bottom_p2 high_bottom_p1 high_bottom_p0 high_term_p VDD 0 cdac_array
XHIGH_ARRAY_N high_top_n high_lsb_n high_bottom_n9 high_bottom_n8 high_bottom_n7 high_bottom_n6 high_bottom_n5 high_bottom_n4 high_bottom_n3 high_bottom_n2 high_bottom_n1 high_bottom_n0 high_term_n VDD 0 cdac_array
Chigh_comparator_p high_top_p 0 90f
Chigh_comparator_n high_top_n 0 90f

* BREAK BEFORE MAKE
* Both pairs are precharged while EN is low, and each change of pair is between two boosted
* pairs. A switch counts as on from 0.2 V of gate drive over its pin.
Ven_break en_break_source 0 PWL(0 0 500n 0 501n {vdd})
Ren_break en_break_source en_break 1k
Vsel_break sel_break_source 0 PWL(0 0 1500n 0 1501n {vdd} 2500n {vdd} 2501n 0)
Rsel_break sel_break_source sel_break 1k
Vbreak_high break_high 0 0.65
Rbreak_ssp break_high break_ssp 100
Rbreak_ssn break_high break_ssn 100
Rbreak_srp 0 break_srp 100
Rbreak_srn 0 break_srn 100
XBREAK en_break sel_break break_ssp break_ssn break_srp break_srn break_inp break_inn VDD 0 sense_mux
Cbreak_inp break_inp 0 2.6p
Cbreak_inn break_inn 0 2.6p

* SAMPLING CAPACITANCE
* Every bottom plate steps by 0.1 V against the top plate, with the LSB node left to the bridge.
XARRAY cap_top cap_lsb cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom cap_bottom VDD 0 cdac_array
Vcap_top cap_top 0 0
Vcap_step cap_bottom 0 PWL(0 0 200n 0 210n 0.1)

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vmux_ssp_out) i(vmux_ssn_out) i(vmux_srn_out) i(vmux_srp_out) i(vbottom_p) i(vbottom_n) i(vtop) i(vone_p) i(vone_n) i(vzero_p) i(vzero_n) i(vcap_top)
+ i(vhigh_ssp) i(vhigh_ssn) i(vlow_srp) i(vlow_srn) i(vlow_ssp) i(vlow_ssn) i(vhigh_srp) i(vhigh_srn)
+ v(xbreak.gate_ssp) v(xbreak.gate_srn)
* The run goes on to 6 us, because the leakage of the multiplexer settles over microseconds.
tran 1n 6000n 0 10n uic

* BREAK BEFORE MAKE
meas tran break_sensor_off when v(xbreak.gate_ssp)=0.85 fall=1 from=1400n
meas tran break_reference_on when v(xbreak.gate_srn)=0.2 rise=1 from=1400n
meas tran break_reference_off when v(xbreak.gate_srn)=0.2 fall=1 from=2400n
meas tran break_sensor_on when v(xbreak.gate_ssp)=0.85 rise=1 from=2400n
let break_to_reference = break_reference_on - break_sensor_off
let break_to_sensor = break_sensor_on - break_reference_off
let break_min = (break_to_reference + break_to_sensor - abs(break_to_reference - break_to_sensor))/2
let break_ns = break_min*1e9
echo "mux_break_ns = $&break_ns"
unlet break_sensor_off break_reference_on break_reference_off break_sensor_on
unlet break_to_reference break_to_sensor break_min break_ns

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

* LEAKAGE
* A selected pin is read 3 us after its pair turns on, the earliest sample after a change of
* pair, and once settled. Its current flows through the switch and the sensor network. The
* largest is also printed for the pins at 0.65 V and at 0 V apart.
let leak_high = 0
foreach source vhigh_ssp vhigh_ssn
  foreach instant 3100 5995
    let r = abs(i($source)[$instant])
    let leak_high = (leak_high + r + abs(leak_high - r))/2
  end
end
let leak_low = 0
foreach source vlow_ssp vlow_ssn
  foreach instant 3100 5995
    let r = abs(i($source)[$instant])
    let leak_low = (leak_low + r + abs(leak_low - r))/2
  end
end
let leak_selected = (leak_high + leak_low + abs(leak_high - leak_low))/2
let leak_off = 0
foreach source vlow_srp vlow_srn vhigh_srp vhigh_srn
  let r = abs(i($source)[5995])
  let leak_off = (leak_off + r + abs(leak_off - r))/2
end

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
let leak_off_pa = leak_off*1e12
let leak_selected_pa = leak_selected*1e12
echo "leak_mux_max_pa = $&leak_off_pa"
echo "leak_selected_max_pa = $&leak_selected_pa"
let leak_high_pa = leak_high*1e12
let leak_low_pa = leak_low*1e12
echo "leak_selected_high_pa = $&leak_high_pa"
echo "leak_selected_low_pa = $&leak_low_pa"
.endc
.end
