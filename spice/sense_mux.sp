.subckt sense_mux EN SEL SSP SSN SRP SRN INP INN VDD VSS
* BREAK BEFORE MAKE
* A pair turns on only after the other pair's late signal, which follows its off signal
* through two 2 um inverters. That delay must outlast the discharge of the boosted gates,
* which drains most of each boost capacitor. Both pairs stay off while EN is low, so that
* every bootstrap is precharged before its first turn-on.
XSELECT_P sel_n SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSELECT_N sel_n SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_P1 sensor_off sel_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_P2 sensor_off reference_late_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_P3 sensor_off EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_N1 sensor_off sel_n sensor_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_N2 sensor_stack reference_late_n sensor_enable VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_N3 sensor_enable EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_INV_P sensor_on sensor_off VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; drives the two hold devices
XSENSOR_INV_N sensor_on sensor_off VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_DELAY1_P sensor_delayed sensor_off VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; long channel, sets the break
XSENSOR_DELAY1_N sensor_delayed sensor_off VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSENSOR_DELAY2_P sensor_late_n sensor_delayed VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSOR_DELAY2_N sensor_late_n sensor_delayed VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XREFERENCE_P1 reference_off SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_P2 reference_off sensor_late_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_P3 reference_off EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_N1 reference_off SEL reference_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_N2 reference_stack sensor_late_n reference_enable VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_N3 reference_enable EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_INV_P reference_on reference_off VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; drives the two hold devices
XREFERENCE_INV_N reference_on reference_off VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_DELAY1_P reference_delayed reference_off VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; long channel, sets the break
XREFERENCE_DELAY1_N reference_delayed reference_off VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XREFERENCE_DELAY2_P reference_late_n reference_delayed VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREFERENCE_DELAY2_N reference_late_n reference_delayed VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SSP TO INP
* Each pin has a T-switch of three bootstrapped devices. Its middle node is the bottom plate
* of the boost capacitor, which the floor devices hold at VSS while the pin is off, and the
* two devices toward the ADC input stack its off leakage into INP or INN. NMOS devices on the
* off paths stay at minimum length, because at fast_hot a 0.5 um channel leaks ten times more.
XFLOOR_LATE_SSP middle_ssp sensor_late_n floor_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; on only once the gate is down, so the pin never sees VSS
XFLOOR_OFF_SSP floor_ssp sensor_off VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; shared with the discharge, so both leak through one stack
XCEILING_SSP VDD gate_ssp top_ssp top_ssp sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; long channel, leaks 0.1 nA at fast_hot and still precharges within 80 ns
XBOOST_SSP top_ssp middle_ssp cap_cmim w=12u l=12u    ; 218 fF, fifteen times the gate load, for a boost of about 94%
XHOLD_SSP pass_ssp sensor_on middle_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; starts the pass device
XFOLLOW_SSP pass_ssp gate_ssp middle_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; keeps the pass device at Vsg = VDD
XPASS_SSP top_ssp pass_ssp gate_ssp top_ssp sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; charges the switch gates within 1 ns
XRELEASE_SSP top_ssp gate_ssp pass_ssp top_ssp sg13_lv_pmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; weak, loses the fight at turn-on
XCASCODE_SSP gate_ssp VDD cascode_ssp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; keeps the boosted gate off the discharge device
XDISCHARGE_SSP cascode_ssp sensor_off floor_ssp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum width, least leakage
XOUTER_SSP middle_ssp gate_ssp SSP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; 9.5 kOhm for the three in series at slow_cold
XINNER1_SSP inner_ssp gate_ssp middle_ssp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER2_SSP INP gate_ssp inner_ssp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; two toward the ADC input, a third of the off leakage of one

* SSN TO INN
* As the SSP switch.
XFLOOR_LATE_SSN middle_ssn sensor_late_n floor_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR_OFF_SSN floor_ssn sensor_off VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SSN VDD gate_ssn top_ssn top_ssn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBOOST_SSN top_ssn middle_ssn cap_cmim w=12u l=12u
XHOLD_SSN pass_ssn sensor_on middle_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SSN pass_ssn gate_ssn middle_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SSN top_ssn pass_ssn gate_ssn top_ssn sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SSN top_ssn gate_ssn pass_ssn top_ssn sg13_lv_pmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCASCODE_SSN gate_ssn VDD cascode_ssn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SSN cascode_ssn sensor_off floor_ssn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOUTER_SSN middle_ssn gate_ssn SSN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER1_SSN inner_ssn gate_ssn middle_ssn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER2_SSN INN gate_ssn inner_ssn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SRN TO INP
* As the SSP switch.
XFLOOR_LATE_SRN middle_srn reference_late_n floor_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR_OFF_SRN floor_srn reference_off VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SRN VDD gate_srn top_srn top_srn sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBOOST_SRN top_srn middle_srn cap_cmim w=12u l=12u
XHOLD_SRN pass_srn reference_on middle_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SRN pass_srn gate_srn middle_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SRN top_srn pass_srn gate_srn top_srn sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SRN top_srn gate_srn pass_srn top_srn sg13_lv_pmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCASCODE_SRN gate_srn VDD cascode_srn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SRN cascode_srn reference_off floor_srn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOUTER_SRN middle_srn gate_srn SRN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER1_SRN inner_srn gate_srn middle_srn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER2_SRN INP gate_srn inner_srn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SRP TO INN
* As the SSP switch.
XFLOOR_LATE_SRP middle_srp reference_late_n floor_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFLOOR_OFF_SRP floor_srp reference_off VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCEILING_SRP VDD gate_srp top_srp top_srp sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBOOST_SRP top_srp middle_srp cap_cmim w=12u l=12u
XHOLD_SRP pass_srp reference_on middle_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFOLLOW_SRP pass_srp gate_srp middle_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPASS_SRP top_srp pass_srp gate_srp top_srp sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASE_SRP top_srp gate_srp pass_srp top_srp sg13_lv_pmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCASCODE_SRP gate_srp VDD cascode_srp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDISCHARGE_SRP cascode_srp reference_off floor_srp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOUTER_SRP middle_srp gate_srp SRP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER1_SRP inner_srp gate_srp middle_srp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNER2_SRP INN gate_srp inner_srp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD
CW_sel_n sel_n VSS 2f
CW_SEL SEL VSS 2f
CW_sensor_off sensor_off VSS 6f
CW_reference_late_n reference_late_n VSS 3f
CW_EN EN VSS 2f
CW_sensor_stack sensor_stack VSS 1f
CW_sensor_enable sensor_enable VSS 1f
CW_sensor_on sensor_on VSS 2f
CW_sensor_delayed sensor_delayed VSS 2f
CW_sensor_late_n sensor_late_n VSS 3f
CW_reference_off reference_off VSS 6f
CW_reference_stack reference_stack VSS 1f
CW_reference_enable reference_enable VSS 1f
CW_reference_on reference_on VSS 2f
CW_reference_delayed reference_delayed VSS 2f
CW_middle_ssp middle_ssp VSS 3f
CW_floor_ssp floor_ssp VSS 1.5f
CW_gate_ssp gate_ssp VSS 4f
CW_top_ssp top_ssp VSS 2f
CW_pass_ssp pass_ssp VSS 2f
CW_cascode_ssp cascode_ssp VSS 1f
CW_SSP SSP VSS 1f
CW_inner_ssp inner_ssp VSS 1f
CW_INP INP VSS 1f
CW_middle_ssn middle_ssn VSS 3f
CW_floor_ssn floor_ssn VSS 1.5f
CW_gate_ssn gate_ssn VSS 4f
CW_top_ssn top_ssn VSS 2f
CW_pass_ssn pass_ssn VSS 2f
CW_cascode_ssn cascode_ssn VSS 1f
CW_SSN SSN VSS 1f
CW_inner_ssn inner_ssn VSS 1f
CW_INN INN VSS 1f
CW_middle_srn middle_srn VSS 3f
CW_floor_srn floor_srn VSS 1.5f
CW_gate_srn gate_srn VSS 4f
CW_top_srn top_srn VSS 2f
CW_pass_srn pass_srn VSS 2f
CW_cascode_srn cascode_srn VSS 1f
CW_SRN SRN VSS 1f
CW_inner_srn inner_srn VSS 1f
CW_middle_srp middle_srp VSS 3f
CW_floor_srp floor_srp VSS 1.5f
CW_gate_srp gate_srp VSS 4f
CW_top_srp top_srp VSS 2f
CW_pass_srp pass_srp VSS 2f
CW_cascode_srp cascode_srp VSS 1f
CW_SRP SRP VSS 1f
CW_inner_srp inner_srp VSS 1f
CW_middle_ssp_plate middle_ssp VSS 2f    ; plate to substrate
CW_middle_ssn_plate middle_ssn VSS 2f    ; plate to substrate
CW_middle_srn_plate middle_srn VSS 2f    ; plate to substrate
CW_middle_srp_plate middle_srp VSS 2f    ; plate to substrate
.ends sense_mux
