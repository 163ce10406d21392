.subckt hbridge EN PHASE STS STR FS FR VDD VSS
* INPUT BUFFERS
XMPEA enable_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNEA enable_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPEB enable enable_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNEB enable enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPPA phase_n0 PHASE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNPA phase_n0 PHASE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPPB phase0 phase_n0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNPB phase0 phase_n0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DELAY CHAIN
* Each slow stage delays an edge by about 7 ns at tt and 9 ns at slow_cold, which is the dead time
* at each force pin.
XMPDE enable_late_n enable VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; weak pair into the capacitor sets the delay
XMNDE enable_late_n enable VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCDE enable_late_n VSS cap_cmim w=7.3u l=7.3u    ; 80 fF
XMPSE enable_late enable_late_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; restores a sharp edge
XMNSE enable_late enable_late_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD1 phase_n1 phase0 VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND1 phase_n1 phase0 VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD1 phase_n1 VSS cap_cmim w=7.3u l=7.3u
XMPS1 phase1 phase_n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS1 phase1 phase_n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD2 phase_n2 phase1 VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND2 phase_n2 phase1 VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD2 phase_n2 VSS cap_cmim w=7.3u l=7.3u
XMPS2 phase2 phase_n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS2 phase2 phase_n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD3 phase_n3 phase2 VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND3 phase_n3 phase2 VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD3 phase_n3 VSS cap_cmim w=7.3u l=7.3u
XMPS3 phase3 phase_n3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS3 phase3 phase_n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SEQUENCER
* The steering needs both enables and a low-side switch stays off while either is high, so both
* EN edges break before make, like the PHASE edges.
XMPGSA gate_s enable gs_e VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGSD gs_e enable_late VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGSB gs_p phase_n0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGSC gate_s phase_n3 gs_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNGSA gate_s enable gs_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNGSD gate_s enable_late gs_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNGSB gs_n phase_n0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNGSC gs_n phase_n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPGRA gate_r enable gr_e VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGRD gr_e enable_late VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGRB gr_p phase0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGRC gate_r phase3 gr_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNGRA gate_r enable gr_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNGRD gate_r enable_late gr_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNGRB gr_n phase0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNGRC gr_n phase3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTSA steer_s_n enable VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTSD steer_s_n enable_late VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTSB ts_p phase_n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPTSC steer_s_n phase_n2 ts_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNTSA steer_s_n enable ts_e VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTSD ts_e enable_late ts_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTSB ts_n phase_n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTSC ts_n phase_n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTS STS steer_s_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNTS STS steer_s_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTRA steer_r_n enable VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTRD steer_r_n enable_late VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTRB tr_p phase1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPTRC steer_r_n phase2 tr_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNTRA steer_r_n enable tr_e VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTRD tr_e enable_late tr_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTRB tr_n phase1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTRC tr_n phase2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTR STR steer_r_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNTR STR steer_r_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LOW-SIDE SWITCHES
XMWS1 FS gate_s switch_s VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    ; stack of two, 210 to 380 Ohm on
XMWS2 switch_s gate_s VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMHS switch_s gate_s VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; lifts the middle node while off, for low leakage
XMWR1 FR gate_r switch_r VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    ; as on FS
XMWR2 switch_r gate_r VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMHR switch_r gate_r VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRING
CW_EN EN VSS 1f
CW_PHASE PHASE VSS 1f
CW_STS STS VSS 1f
CW_STR STR VSS 1f
CW_FS FS VSS 1f
CW_FR FR VSS 1f
CW_enable_n enable_n VSS 2f
CW_enable enable VSS 6f
CW_phase_n0 phase_n0 VSS 3f
CW_phase0 phase0 VSS 3f
CW_enable_late_n enable_late_n VSS 2.5f
CW_enable_late enable_late VSS 5f
CW_phase_n1 phase_n1 VSS 3.5f
CW_phase1 phase1 VSS 3f
CW_phase_n2 phase_n2 VSS 3.5f
CW_phase2 phase2 VSS 3f
CW_phase_n3 phase_n3 VSS 3.5f
CW_phase3 phase3 VSS 2f
CW_gate_s gate_s VSS 3.5f
CW_gs_e gs_e VSS 1f
CW_gs_p gs_p VSS 1f
CW_gs_n gs_n VSS 2f
CW_gate_r gate_r VSS 3.5f
CW_gr_e gr_e VSS 1f
CW_gr_p gr_p VSS 1f
CW_gr_n gr_n VSS 2f
CW_steer_s_n steer_s_n VSS 3f
CW_ts_p ts_p VSS 1f
CW_ts_e ts_e VSS 1f
CW_ts_n ts_n VSS 1.5f
CW_steer_r_n steer_r_n VSS 3f
CW_tr_p tr_p VSS 1f
CW_tr_e tr_e VSS 1f
CW_tr_n tr_n VSS 1.5f
CW_switch_s switch_s VSS 1.5f
CW_switch_r switch_r VSS 1.5f
.ends hbridge
