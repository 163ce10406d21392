.subckt idac EN STS STR C4 C3 C2 C1 C0 IIN FS FR VDD VSS
* ENABLE
XMPE enable_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNE1 enable_n EN enable_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNE2 enable_mid EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CODE
XMPC0A leg_n0 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC0B leg_n0 C0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC0A leg_n0 C0 leg_mid0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC0B leg_mid0 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC1A leg_n1 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC1B leg_n1 C1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC1A leg_n1 C1 leg_mid1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC1B leg_mid1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC2A leg_n2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC2B leg_n2 C2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC2A leg_n2 C2 leg_mid2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC2B leg_mid2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC3A leg_n3 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC3B leg_n3 C3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC3A leg_n3 C3 leg_mid3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC3B leg_mid3 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC4A leg_n4 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPC4B leg_n4 C4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC4A leg_n4 C4 leg_mid4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC4B leg_mid4 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* INPUT
XMSI source_in enable_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u    ; enable switch, half the mirror's width as in every leg
XMMI drain_in gate source_in VDD sg13_lv_pmos w=2.4u l=4u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u    ; four unit fingers of 0.6u by 4u, large enough that the input's mismatch stays near 1%
XMCI gate IIN drain_in VDD sg13_lv_pmos w=0.77u l=0.5u as=0.2618p ad=0.2618p ps=2.22u pd=2.22u    ; current density of the output cascode at code 16
XRB gate IIN VSS rppd w=0.5u l=560u    ; about 0.3 V, the mirror's saturation margin

* FIXED LEG
XMSF source_fix enable_n VDD VDD sg13_lv_pmos w=26.4u l=0.13u ng=88 as=5.106p ad=5.016p ps=61.04u pd=59.84u
XMMF common gate source_fix VDD sg13_lv_pmos w=52.8u l=4u ng=88 as=10.212p ad=10.032p ps=88.04u pd=86.24u    ; 88 units against the 31 of the binary legs, for 0.85 and 0.30 in the law

* BINARY LEGS
XMS0 source0 leg_n0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM0 common gate source0 VDD sg13_lv_pmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS1 source1 leg_n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMM1 common gate source1 VDD sg13_lv_pmos w=1.2u l=4u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
XMS2 source2 leg_n2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMM2 common gate source2 VDD sg13_lv_pmos w=2.4u l=4u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
XMS3 source3 leg_n3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMM3 common gate source3 VDD sg13_lv_pmos w=4.8u l=4u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u
XMS4 source4 leg_n4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMM4 common gate source4 VDD sg13_lv_pmos w=9.6u l=4u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u

* STEERING
XMCS FS cascode_s common VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; wide, so that it needs little headroom at the highest code
XMPIS steer_n_s STS VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNIS steer_n_s STS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTNS cascode_s STS IIN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; passes the cascode bias from IIN
XMTPS cascode_s steer_n_s IIN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUS cascode_s STS VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds the cascode off
XMCR FR cascode_r common VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; as on FS
XMPIR steer_n_r STR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNIR steer_n_r STR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTNR cascode_r STR IIN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTPR cascode_r steer_n_r IIN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUR cascode_r STR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OFF STATE
XMPG gate EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH IIN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA1 common enable_n common_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; stacked pull-down of the common node while off
XMNA2 common_mid enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRING
CW_EN EN VSS 7.5f
CW_STS STS VSS 2f
CW_STR STR VSS 2f
CW_C4 C4 VSS 1f
CW_C3 C3 VSS 1f
CW_C2 C2 VSS 1f
CW_C1 C1 VSS 1f
CW_C0 C0 VSS 1f
CW_IIN IIN VSS 3.5f
CW_FS FS VSS 1f
CW_FR FR VSS 1f
CW_enable_n enable_n VSS 3f
CW_enable_mid enable_mid VSS 1f
CW_leg_n0 leg_n0 VSS 2f
CW_leg_mid0 leg_mid0 VSS 1f
CW_leg_n1 leg_n1 VSS 2f
CW_leg_mid1 leg_mid1 VSS 1f
CW_leg_n2 leg_n2 VSS 2f
CW_leg_mid2 leg_mid2 VSS 1f
CW_leg_n3 leg_n3 VSS 2f
CW_leg_mid3 leg_mid3 VSS 1f
CW_leg_n4 leg_n4 VSS 2f
CW_leg_mid4 leg_mid4 VSS 1f
CW_source_in source_in VSS 1f
CW_drain_in drain_in VSS 1f
CW_gate gate VSS 5f
CW_source_fix source_fix VSS 1f
CW_common common VSS 4.5f
CW_source0 source0 VSS 1f
CW_source1 source1 VSS 1f
CW_source2 source2 VSS 1f
CW_source3 source3 VSS 1f
CW_source4 source4 VSS 1f
CW_cascode_s cascode_s VSS 2f
CW_steer_n_s steer_n_s VSS 1.5f
CW_cascode_r cascode_r VSS 2f
CW_steer_n_r steer_n_r VSS 1.5f
CW_common_mid common_mid VSS 1f
.ends idac
