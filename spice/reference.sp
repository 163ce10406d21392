.subckt reference EN IEXC IBCMP VDD VSS
* ENABLE
XMPE enable_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNE1 enable_n EN enable_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; stacked for low leakage while off
XMNE2 enable_mid EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BETA MULTIPLIER
* The pair is wide enough to sit near weak inversion, where the current follows 1/R of the rsil and
* the temperature coefficients of VT and rsil nearly cancel. Closer to strong inversion the current
* falls with temperature and follows the rsil corners more steeply, which takes the cold corners
* with low rsil out of the trim's reach.
XMP1 source_p1 gate_p VDD VDD sg13_lv_pmos w=20u l=1u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u    ; unit of the 1:6 pair
XMPC1 gate_p gate_p source_p1 VDD sg13_lv_pmos w=20u l=0.6u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; self-cascode, l=0.6u for low supply sensitivity
XMP2 source_p2 gate_p degen VDD sg13_lv_pmos w=120u l=1u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u    ; six units
XMPC2 gate_n gate_p source_p2 VDD sg13_lv_pmos w=120u l=0.6u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u    ; six units of the self-cascode
XR1 VDD degen VSS rsil w=0.5u l=108.5u b=39    ; sets the code 16 current at tt
XMC1 gate_p gate_n tail_1 VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    ; self-cascode top, l=1u for low supply sensitivity
XMN1 tail_1 gate_n foot VSS sg13_lv_nmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; long and narrow, because the 1:1 ratio of the bottoms sets the current and its mismatch
XMC2 gate_n gate_n tail_2 VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMN2 tail_2 gate_n foot VSS sg13_lv_nmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUTS
XMCO1 IEXC gate_n tail_3 VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMO1 tail_3 gate_n foot VSS sg13_lv_nmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCO2 IBCMP gate_n tail_4 VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMO2 tail_4 gate_n foot VSS sg13_lv_nmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FOOTER
XMF1 foot EN foot_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; stacked for low leakage, drops under 30 mV while on
XMF2 foot_mid EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OFF STATE
* Both gates go to VDD, so the core and its outputs leak only through the stacked footer.
XMPU gate_p EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; long, for little leakage while on
XMPN gate_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FAST START
XMFP precharge enable_n gate_p VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN precharge enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCF precharge VSS cap_cmim w=10u l=10u    ; pulls gate_p part of the way down on enable, without overshoot at slow_cold

* START-UP
XMDS kick_source enable_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; cuts the leakage of XMD while off
XMD kick_n gate_p kick_source VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; 0.3 of the unit, ends the kick 130 to 330 ns after EN
XMR kick_n enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCK kick_n VSS cap_cmim w=7u l=7u    ; smallest in the model's valid range
XMI1 inject kick_n VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; long and narrow, a weak kick into gate_n
XMI2 gate_n enable_n inject VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRING
CW_EN EN VSS 3.5f
CW_IEXC IEXC VSS 1f
CW_IBCMP IBCMP VSS 1f
CW_enable_n enable_n VSS 3.5f
CW_enable_mid enable_mid VSS 1f
CW_source_p1 source_p1 VSS 1f
CW_gate_p gate_p VSS 4.5f
CW_source_p2 source_p2 VSS 1f
CW_degen degen VSS 1f
CW_gate_n gate_n VSS 6f
CW_tail_1 tail_1 VSS 1f
CW_foot foot VSS 2.5f
CW_tail_2 tail_2 VSS 1f
CW_tail_3 tail_3 VSS 1f
CW_tail_4 tail_4 VSS 1f
CW_foot_mid foot_mid VSS 1f
CW_precharge precharge VSS 1.5f
CW_kick_n kick_n VSS 2f
CW_inject inject VSS 1f
CW_kick_source kick_source VSS 1f
.ends reference
