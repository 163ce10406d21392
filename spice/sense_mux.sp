.subckt sense_mux EN SEL SSP SSN SRP SRN INP INN VDD VSS
* BREAK BEFORE MAKE
* Each pair turns on only once the other pair's bootstraps have been off for three
* long-channel stages, about 2 ns at tt. Both pairs stay off while EN is low, so that
* every bootstrap is precharged before its first turn-on.
XSELECT_P sel_n SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSELECT_N sel_n SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_P1 sensor_n sel_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_P2 sensor_n reference_late_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_N1 sensor_n sel_n sensor_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_N2 sensor_stack reference_late_n sensor_enable VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_N3 sensor_enable EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_P3 sensor_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_INV_P sensor_on sensor_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSENSOR_INV_N sensor_on sensor_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_P1 reference_n SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_P2 reference_n sensor_late_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_N1 reference_n SEL reference_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_N2 reference_stack sensor_late_n reference_enable VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_N3 reference_enable EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_P3 reference_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_INV_P reference_on reference_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XREFERENCE_INV_N reference_on reference_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SENSOR PAIR CONTROL
XSENSOR_OFF_P sensor_off sensor_on VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; drives two discharges
XSENSOR_OFF_N sensor_off sensor_on VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_DELAY1_P sensor_delayed sensor_off VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; long channel, sets the break
XSENSOR_DELAY1_N sensor_delayed sensor_off VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSENSOR_DELAY2_P sensor_late_n sensor_delayed VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_DELAY2_N sensor_late_n sensor_delayed VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* REFERENCE PAIR CONTROL
XREFERENCE_OFF_P reference_off reference_on VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; drives two discharges
XREFERENCE_OFF_N reference_off reference_on VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_DELAY1_P reference_delayed reference_off VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; long channel, sets the break
XREFERENCE_DELAY1_N reference_delayed reference_off VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XREFERENCE_DELAY2_P reference_late_n reference_delayed VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_DELAY2_N reference_late_n reference_delayed VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BOOTSTRAP ON SSP
XFLOOR1_SSP bottom_ssp sensor_off floor_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR2_SSP floor_ssp sensor_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SSP VDD gate_ssp top_ssp top_ssp sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOOST_SSP top_ssp bottom_ssp cap_cmim w=16u l=16u    ; 384 fF, twenty times the gate load, for a 96% boost
XHOLD_SSP pass_ssp sensor_on bottom_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SSP pass_ssp gate_ssp bottom_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SSP top_ssp pass_ssp gate_ssp top_ssp sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SSP top_ssp gate_ssp pass_ssp top_ssp sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak, loses the fight at turn-on
XINPUT1_SSP bottom_ssp gate_ssp input_ssp_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; from the switch output, so the off pin sees only the switch stack
XINPUT2_SSP input_ssp_stack1 gate_ssp input_ssp_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT3_SSP input_ssp_stack2 gate_ssp input_ssp_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT4_SSP input_ssp_stack3 gate_ssp input_ssp_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT5_SSP input_ssp_stack4 gate_ssp INP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCASCODE_SSP gate_ssp VDD cascode_ssp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SSP cascode_ssp sensor_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH SSP TO INP
* Five minimum devices in series, because at 105 C one off device leaks about 0.7 nA at
* Vgs = 0 whatever its width, and the stack brings that under 100 pA.
XSWITCH1_SSP ssp_stack1 gate_ssp SSP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 19 kOhm for the stack at slow_cold
XSWITCH2_SSP ssp_stack2 gate_ssp ssp_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH3_SSP ssp_stack3 gate_ssp ssp_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH4_SSP ssp_stack4 gate_ssp ssp_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH5_SSP INP gate_ssp ssp_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BOOTSTRAP ON SSN
XFLOOR1_SSN bottom_ssn sensor_off floor_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR2_SSN floor_ssn sensor_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SSN VDD gate_ssn top_ssn top_ssn sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOOST_SSN top_ssn bottom_ssn cap_cmim w=16u l=16u    ; 384 fF, twenty times the gate load, for a 96% boost
XHOLD_SSN pass_ssn sensor_on bottom_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SSN pass_ssn gate_ssn bottom_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SSN top_ssn pass_ssn gate_ssn top_ssn sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SSN top_ssn gate_ssn pass_ssn top_ssn sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak, loses the fight at turn-on
XINPUT1_SSN bottom_ssn gate_ssn input_ssn_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT2_SSN input_ssn_stack1 gate_ssn input_ssn_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT3_SSN input_ssn_stack2 gate_ssn input_ssn_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT4_SSN input_ssn_stack3 gate_ssn input_ssn_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT5_SSN input_ssn_stack4 gate_ssn INN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCASCODE_SSN gate_ssn VDD cascode_ssn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SSN cascode_ssn sensor_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH SSN TO INN
* As the SSP switch.
XSWITCH1_SSN ssn_stack1 gate_ssn SSN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH2_SSN ssn_stack2 gate_ssn ssn_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH3_SSN ssn_stack3 gate_ssn ssn_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH4_SSN ssn_stack4 gate_ssn ssn_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH5_SSN INN gate_ssn ssn_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BOOTSTRAP ON SRN
XFLOOR1_SRN bottom_srn reference_off floor_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR2_SRN floor_srn reference_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SRN VDD gate_srn top_srn top_srn sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOOST_SRN top_srn bottom_srn cap_cmim w=16u l=16u    ; 384 fF, twenty times the gate load, for a 96% boost
XHOLD_SRN pass_srn reference_on bottom_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SRN pass_srn gate_srn bottom_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SRN top_srn pass_srn gate_srn top_srn sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SRN top_srn gate_srn pass_srn top_srn sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak, loses the fight at turn-on
XINPUT1_SRN bottom_srn gate_srn input_srn_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT2_SRN input_srn_stack1 gate_srn input_srn_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT3_SRN input_srn_stack2 gate_srn input_srn_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT4_SRN input_srn_stack3 gate_srn input_srn_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT5_SRN input_srn_stack4 gate_srn INP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCASCODE_SRN gate_srn VDD cascode_srn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SRN cascode_srn reference_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH SRN TO INP
* As the SSP switch.
XSWITCH1_SRN srn_stack1 gate_srn SRN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH2_SRN srn_stack2 gate_srn srn_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH3_SRN srn_stack3 gate_srn srn_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH4_SRN srn_stack4 gate_srn srn_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH5_SRN INP gate_srn srn_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BOOTSTRAP ON SRP
XFLOOR1_SRP bottom_srp reference_off floor_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR2_SRP floor_srp reference_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SRP VDD gate_srp top_srp top_srp sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOOST_SRP top_srp bottom_srp cap_cmim w=16u l=16u    ; 384 fF, twenty times the gate load, for a 96% boost
XHOLD_SRP pass_srp reference_on bottom_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SRP pass_srp gate_srp bottom_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SRP top_srp pass_srp gate_srp top_srp sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SRP top_srp gate_srp pass_srp top_srp sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak, loses the fight at turn-on
XINPUT1_SRP bottom_srp gate_srp input_srp_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT2_SRP input_srp_stack1 gate_srp input_srp_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT3_SRP input_srp_stack2 gate_srp input_srp_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT4_SRP input_srp_stack3 gate_srp input_srp_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINPUT5_SRP input_srp_stack4 gate_srp INN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCASCODE_SRP gate_srp VDD cascode_srp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SRP cascode_srp reference_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH SRP TO INN
* As the SSP switch.
XSWITCH1_SRP srp_stack1 gate_srp SRP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH2_SRP srp_stack2 gate_srp srp_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH3_SRP srp_stack3 gate_srp srp_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH4_SRP srp_stack4 gate_srp srp_stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSWITCH5_SRP INN gate_srp srp_stack4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u


* WIRE LOAD
CW_EN EN VSS 2f
CW_sensor_enable sensor_enable VSS 1f
CW_reference_enable reference_enable VSS 1f
CW_sel_n sel_n VSS 2f
CW_SEL SEL VSS 2f
CW_sensor_n sensor_n VSS 3f
CW_reference_late_n reference_late_n VSS 3f
CW_sensor_stack sensor_stack VSS 1f
CW_sensor_on sensor_on VSS 3f
CW_reference_n reference_n VSS 3f
CW_sensor_late_n sensor_late_n VSS 3f
CW_reference_stack reference_stack VSS 1f
CW_reference_on reference_on VSS 3f
CW_sensor_off sensor_off VSS 4f
CW_sensor_delayed sensor_delayed VSS 2f
CW_reference_off reference_off VSS 4f
CW_reference_delayed reference_delayed VSS 2f
CW_bottom_ssp bottom_ssp VSS 2.5f
CW_floor_ssp floor_ssp VSS 1f
CW_gate_ssp gate_ssp VSS 7.5f
CW_top_ssp top_ssp VSS 2f
CW_pass_ssp pass_ssp VSS 2f
CW_SSP SSP VSS 1f
CW_cascode_ssp cascode_ssp VSS 1f
CW_input_ssp_stack1 input_ssp_stack1 VSS 1f
CW_input_ssp_stack2 input_ssp_stack2 VSS 1f
CW_input_ssp_stack3 input_ssp_stack3 VSS 1f
CW_input_ssp_stack4 input_ssp_stack4 VSS 1f
CW_ssp_stack1 ssp_stack1 VSS 1f
CW_ssp_stack2 ssp_stack2 VSS 1f
CW_ssp_stack3 ssp_stack3 VSS 1f
CW_ssp_stack4 ssp_stack4 VSS 1f
CW_INP INP VSS 2f
CW_bottom_ssn bottom_ssn VSS 2.5f
CW_floor_ssn floor_ssn VSS 1f
CW_gate_ssn gate_ssn VSS 7.5f
CW_top_ssn top_ssn VSS 2f
CW_pass_ssn pass_ssn VSS 2f
CW_SSN SSN VSS 1f
CW_cascode_ssn cascode_ssn VSS 1f
CW_input_ssn_stack1 input_ssn_stack1 VSS 1f
CW_input_ssn_stack2 input_ssn_stack2 VSS 1f
CW_input_ssn_stack3 input_ssn_stack3 VSS 1f
CW_input_ssn_stack4 input_ssn_stack4 VSS 1f
CW_ssn_stack1 ssn_stack1 VSS 1f
CW_ssn_stack2 ssn_stack2 VSS 1f
CW_ssn_stack3 ssn_stack3 VSS 1f
CW_ssn_stack4 ssn_stack4 VSS 1f
CW_INN INN VSS 2f
CW_bottom_srn bottom_srn VSS 2.5f
CW_floor_srn floor_srn VSS 1f
CW_gate_srn gate_srn VSS 7.5f
CW_top_srn top_srn VSS 2f
CW_pass_srn pass_srn VSS 2f
CW_SRN SRN VSS 1f
CW_cascode_srn cascode_srn VSS 1f
CW_input_srn_stack1 input_srn_stack1 VSS 1f
CW_input_srn_stack2 input_srn_stack2 VSS 1f
CW_input_srn_stack3 input_srn_stack3 VSS 1f
CW_input_srn_stack4 input_srn_stack4 VSS 1f
CW_srn_stack1 srn_stack1 VSS 1f
CW_srn_stack2 srn_stack2 VSS 1f
CW_srn_stack3 srn_stack3 VSS 1f
CW_srn_stack4 srn_stack4 VSS 1f
CW_bottom_srp bottom_srp VSS 2.5f
CW_floor_srp floor_srp VSS 1f
CW_gate_srp gate_srp VSS 7.5f
CW_top_srp top_srp VSS 2f
CW_pass_srp pass_srp VSS 2f
CW_SRP SRP VSS 1f
CW_cascode_srp cascode_srp VSS 1f
CW_input_srp_stack1 input_srp_stack1 VSS 1f
CW_input_srp_stack2 input_srp_stack2 VSS 1f
CW_input_srp_stack3 input_srp_stack3 VSS 1f
CW_input_srp_stack4 input_srp_stack4 VSS 1f
CW_srp_stack1 srp_stack1 VSS 1f
CW_srp_stack2 srp_stack2 VSS 1f
CW_srp_stack3 srp_stack3 VSS 1f
CW_srp_stack4 srp_stack4 VSS 1f
CW_bottom_ssp_plate bottom_ssp VSS 2f    ; plate to substrate
CW_bottom_ssn_plate bottom_ssn VSS 2f    ; plate to substrate
CW_bottom_srn_plate bottom_srn VSS 2f    ; plate to substrate
CW_bottom_srp_plate bottom_srp VSS 2f    ; plate to substrate
.ends sense_mux
