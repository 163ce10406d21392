.subckt bottom_switch D REF_ON REF_ON_N GATE_P GATE_N INP INN VREFP VREFN BOTTOM_P BOTTOM_N VDD VSS scale=1
* DECODE
XHIGH_P1 high_n REF_ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum, one gate load each
XHIGH_P2 high_n D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHIGH_N1 high_n REF_ON high_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHIGH_N2 high_stack D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLOW_P1 low_stack REF_ON_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; series pair, slower rise keeps break before make
XLOW_P2 low D low_stack VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLOW_N1 low REF_ON_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLOW_N2 low D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHIGH_INV_P high high_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIGH_INV_N high high_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLOW_INV_P low_n low VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLOW_INV_N low_n low VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POSITIVE ARRAY
* The switches are sized for bit 9 (16 units). Bits of at most 4 units take scale=0.3, which
* settles them as fast and cuts the leakage from the references into a sampled input near 0 V.
XINPUT_P BOTTOM_P GATE_P INP VSS sg13_lv_nmos w={scale*1u} l=0.13u as={scale*0.34p} ad={scale*0.34p} ps={2*(scale*1u+0.34u)} pd={2*(scale*1u+0.34u)}    ; 1.1 kOhm at slow_cold, 1 ns with the largest bit
XREFP_P BOTTOM_P high_n VREFP VDD sg13_lv_pmos w={scale*2u} l=0.13u as={scale*0.68p} ad={scale*0.68p} ps={2*(scale*2u+0.34u)} pd={2*(scale*2u+0.34u)}    ; 2 kOhm at 0.9 V, slow_cold
XREFN_P BOTTOM_P low VREFN VSS sg13_lv_nmos w={scale*1u} l=0.13u as={scale*0.34p} ad={scale*0.34p} ps={2*(scale*1u+0.34u)} pd={2*(scale*1u+0.34u)}    ; 3.5 kOhm at 0.3 V, slow_cold

* NEGATIVE ARRAY
XINPUT_N BOTTOM_N GATE_N INN VSS sg13_lv_nmos w={scale*1u} l=0.13u as={scale*0.34p} ad={scale*0.34p} ps={2*(scale*1u+0.34u)} pd={2*(scale*1u+0.34u)}    ; as the positive array
XREFP_N BOTTOM_N low_n VREFP VDD sg13_lv_pmos w={scale*2u} l=0.13u as={scale*0.68p} ad={scale*0.68p} ps={2*(scale*2u+0.34u)} pd={2*(scale*2u+0.34u)}
XREFN_N BOTTOM_N high VREFN VSS sg13_lv_nmos w={scale*1u} l=0.13u as={scale*0.34p} ad={scale*0.34p} ps={2*(scale*1u+0.34u)} pd={2*(scale*1u+0.34u)}

* WIRE LOAD
CW_high_n high_n VSS 3f
CW_REF_ON REF_ON VSS 1f
CW_D D VSS 2f
CW_high_stack high_stack VSS 1f
CW_low_stack low_stack VSS 1f
CW_REF_ON_N REF_ON_N VSS 1f
CW_low low VSS 3f
CW_high high VSS 1.5f
CW_low_n low_n VSS 1.5f
CW_BOTTOM_P BOTTOM_P VSS 1.5f
CW_GATE_P GATE_P VSS 1f
CW_INP INP VSS 1f
CW_VREFP VREFP VSS 1f
CW_VREFN VREFN VSS 1f
CW_BOTTOM_N BOTTOM_N VSS 1.5f
CW_GATE_N GATE_N VSS 1f
CW_INN INN VSS 1f
.ends bottom_switch
