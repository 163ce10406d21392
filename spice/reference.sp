.subckt reference EN IEXC IBCMP VDD VSS
* ENABLE
XMPE enable_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNE1 enable_n EN enable_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNE2 enable_mid EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BETA MULTIPLIER
* The pair runs in moderate inversion on purpose. Its negative temperature coefficient offsets the
* rsil corners, which pair high resistance with cold.
XMP1 source_p1 gate_p VDD VDD sg13_lv_pmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMPC1 gate_p gate_p source_p1 VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMP2 source_p2 gate_p degen VDD sg13_lv_pmos w=30u l=1u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
XMPC2 gate_n gate_p source_p2 VDD sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XR1 VDD degen VSS rsil w=0.5u l=132.5u b=39    ; sets 24.6 uA at code 16, tt
XMC1 gate_p gate_n tail_1 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMN1 tail_1 gate_n foot VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 gate_n gate_n tail_2 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMN2 tail_2 gate_n foot VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUTS
XMCO1 IEXC gate_n tail_3 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMO1 tail_3 gate_n foot VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCO2 IBCMP gate_n tail_4 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMO2 tail_4 gate_n foot VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FOOTER
XMF1 foot EN foot_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF2 foot_mid EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OFF STATE
* Both gates go to VDD, so the core and its outputs leak only through the stacked footer.
XMPU gate_p EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPN gate_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FAST START
XMFP precharge enable_n gate_p VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN precharge enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCF precharge VSS cap_cmim w=10u l=10u

* START-UP
XMD kick_n gate_p VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR kick_n enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCK kick_n VSS cap_cmim w=5u l=5u
XMI1 inject kick_n VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI2 gate_n enable_n inject VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRING
CW_EN EN VSS 3.5f
CW_IEXC IEXC VSS 1f
CW_IBCMP IBCMP VSS 1f
CW_enable_n enable_n VSS 3f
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
.ends reference
