.subckt bootstrap ON IN GATE VDD VSS
* CONTROL
XON_P on_n ON VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; drives the gate pull-down
XON_N on_n ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDELAY1_P on_delayed on_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; long channel, holds the bottom plate free until the gate is low
XDELAY1_N on_delayed on_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDELAY2_P late_n on_delayed VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY2_N late_n on_delayed VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PRECHARGE
XFLOOR1 boost_bottom on_n floor VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; long off phase, small is enough
XFLOOR2 floor late_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCEILING VDD GATE boost_top boost_top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; well on the boosted plate; long and narrow, because the charge it leaks while on comes from the input, and it still precharges in 50 ns
XBOOST boost_top boost_bottom cap_cmim w=16u l=16u    ; 384 fF, far above the gate load of the five MSB switches

* BOOST
XHOLD pass_gate ON boost_bottom VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; starts the pass device
XFOLLOW pass_gate GATE boost_bottom VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; keeps the pass device at Vsg = VDD
XPASS boost_top pass_gate GATE boost_top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; charges the switch gates within 1 ns
XRELEASE boost_top GATE pass_gate boost_top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak, loses the fight at turn-on
XINPUT boost_bottom GATE IN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; lifts the capacitor to the input within 1 ns

* DISCHARGE
XCASCODE GATE VDD cascode VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; keeps the boosted gate off the lower device
XDISCHARGE cascode on_n discharge VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; sets the turn-off edge
XDISCHARGE2 discharge on_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; second in the stack, which cuts the leakage from the boosted gate while on

* WIRE LOAD
CW_on_n on_n VSS 3f
CW_ON ON VSS 1.5f
CW_on_delayed on_delayed VSS 2f
CW_late_n late_n VSS 1.5f
CW_boost_bottom boost_bottom VSS 2.5f
CW_floor floor VSS 1f
CW_GATE GATE VSS 3f
CW_boost_top boost_top VSS 2f
CW_pass_gate pass_gate VSS 2f
CW_IN IN VSS 1f
CW_cascode cascode VSS 1f
CW_discharge discharge VSS 1f
CP_boost_bottom boost_bottom VSS 3f    ; plate to substrate, as in the array
.ends bootstrap
