.subckt top_switch ON GATE HOLD PRESET PRESET_N LEVEL IN TOP LSB VREFN VDD VSS
* TOP PLATE
XTOP_OUTER TOP GATE top_middle VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; half width, half the charge injected into the top plate
XTOP_INNER top_middle GATE IN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 4.6 kOhm with the outer device at slow_cold
XTOP_HOLD top_middle HOLD VREFN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; only holds a node

* PRESET
* LEVEL is VREFP on one array and VREFN on the other. While off, each device has its gate at a
* rail. The NMOS still leaks at Vgs = 0 from LEVEL into a top plate that tracks an input near
* 0 V, 1.5 nA to VREFN and 2.9 nA to VREFP at fast_hot, and it cannot be narrowed without
* slowing the preset.
XPRESET_N TOP PRESET LEVEL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 3 kOhm to VREFN at slow_cold, the 2.5 pF top plate settles in the 100 ns after the last decision
XPRESET_P TOP PRESET_N LEVEL VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; as the NMOS, to VREFP

* LSB NODE
* The LSB node is held at VREFN while tracking, not sampled, so that the LSB array does not
* load the input and its missing signal share offsets the gain that the comparator's load adds.
* Its switches take the plain phase ON, because a gate boosted over the input leaks through
* their oxide into VREFN, and the boost capacitor draws that charge from the input.
XLSB_OUTER LSB ON lsb_middle VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as the top plate
XLSB_INNER lsb_middle ON VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLSB_HOLD lsb_middle HOLD VREFN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOAD
CW_TOP TOP VSS 2f
CW_ON ON VSS 1f
CW_GATE GATE VSS 1f
CW_top_middle top_middle VSS 1.5f
CW_IN IN VSS 1f
CW_HOLD HOLD VSS 1f
CW_VREFN VREFN VSS 1.5f
CW_LSB LSB VSS 1f
CW_PRESET PRESET VSS 1f
CW_PRESET_N PRESET_N VSS 1f
CW_LEVEL LEVEL VSS 1f
CW_lsb_middle lsb_middle VSS 1.5f
.ends top_switch
