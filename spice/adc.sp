.subckt adc EN TRACK CONV PRESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 INP INN VREFP VREFN IBIAS COMP READY VDD VSS

* SAMPLING PHASES
XPHASES EN TRACK top_on bottom_on ref_on ref_on_n VDD VSS sampling_phases

* BOOTSTRAPS
* Each input carries the bottom plates of one array and the top plate of the other.
XBOOT_BOTTOM_P bottom_on INP gate_bottom_p VDD VSS bootstrap
XBOOT_BOTTOM_N bottom_on INN gate_bottom_n VDD VSS bootstrap
XBOOT_TOP_P top_on INN gate_top_p VDD VSS bootstrap
XBOOT_TOP_N top_on INP gate_top_n VDD VSS bootstrap

* TOP PLATES
* The positive array's top plate is preset to VREFP and the negative one's to VREFN, which
* stores a negative input on both arrays, as the reference pair in phase A and the sensor pair
* in phase B present.
XPRESET_INVERTER PRESET preset_n VDD VSS inverter
XTOP_P top_on gate_top_p ref_on PRESET preset_n VREFP INN top_p lsb_p VREFN VDD VSS top_switch
XTOP_N top_on gate_top_n ref_on PRESET preset_n VREFN INP top_n lsb_n VREFN VDD VSS top_switch

* BOTTOM PLATES
* The LSB bits and the termination track VREFN, so that only the MSB array samples the input.
* Their input switches take the plain phase, because a boosted gate over VREFN leaks through
* the oxide and the bootstrap draws that charge from the input.
XBIT9 D9 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p9 bottom_n9 VDD VSS bottom_switch
XBIT8 D8 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p8 bottom_n8 VDD VSS bottom_switch
XBIT7 D7 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p7 bottom_n7 VDD VSS bottom_switch scale=0.3
XBIT6 D6 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p6 bottom_n6 VDD VSS bottom_switch scale=0.3
XBIT5 D5 ref_on ref_on_n gate_bottom_p gate_bottom_n INP INN VREFP VREFN bottom_p5 bottom_n5 VDD VSS bottom_switch scale=0.3
XBIT4 D4 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p4 bottom_n4 VDD VSS bottom_switch
XBIT3 D3 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p3 bottom_n3 VDD VSS bottom_switch
XBIT2 D2 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p2 bottom_n2 VDD VSS bottom_switch
XBIT1 D1 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p1 bottom_n1 VDD VSS bottom_switch
XBIT0 D0 ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN bottom_p0 bottom_n0 VDD VSS bottom_switch
XTERM VSS ref_on ref_on_n bottom_on bottom_on VREFN VREFN VREFP VREFN term_p term_n VDD VSS bottom_switch

* ARRAYS
XARRAY_P top_p lsb_p bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 term_p VDD VSS cdac_array
XARRAY_N top_n lsb_n bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 term_n VDD VSS cdac_array

* COMPARATOR AND BIT CLOCK
* The negative array's top plate rises above the positive one's when the input lies above
* the trial level, so it takes the comparator's positive input and COMP = 1 keeps the bit.
XCOMPARATOR EN clkc top_n top_p COMP READY IBIAS VDD VSS comparator
XTIMER EN CONV READY clkc VDD VSS sar_timer
.ends adc
