.subckt sampling_phases EN TRACK TOP_ON BOTTOM_ON REF_ON REF_ON_N VDD VSS
* ENABLE
XENABLE_P en_n EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; twice the NMOS for equal edges
XENABLE_N en_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTRACK_P1 track_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum, the NAND drives one inverter
XTRACK_P2 track_n TRACK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTRACK_N1 track_n EN track_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; series pair at the PMOS width
XTRACK_N2 track_stack TRACK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTRACK_INV_P tracking track_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; drives the delay chain and three gates
XTRACK_INV_N tracking track_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DELAY
XDELAY1A_P first_n tracking VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; long channel, about 1 ns a stage at tt
XDELAY1A_N first_n tracking VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDELAY1B_P first first_n VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY1B_N first first_n VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDELAY2A_P second_n first VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY2A_N second_n first VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDELAY2B_P second second_n VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY2B_N second second_n VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PHASES
XTOP_P1 top_n tracking VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; top plates close only after the first delay and open at once
XTOP_P2 top_n first VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTOP_N1 top_n tracking top_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTOP_N2 top_stack first VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTOP_INV_P TOP_ON top_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; two bootstraps
XTOP_INV_N TOP_ON top_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBOTTOM_P1 bottom_n first VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; bottom plates open one delay after the top plates, bottom-plate sampling
XBOTTOM_P2 bottom_n second VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOTTOM_N1 bottom_n first bottom_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOTTOM_N2 bottom_stack second VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBOTTOM_INV_P BOTTOM_ON bottom_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBOTTOM_INV_N BOTTOM_ON bottom_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XREF_P1 ref_stack1 tracking VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; three in series
XREF_P2 ref_stack2 second ref_stack1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XREF_P3 ref_raw en_n ref_stack2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XREF_N1 ref_raw tracking VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; references leave the bottom plates at once when tracking starts
XREF_N2 ref_raw second VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREF_N3 ref_raw en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XREF_OFF_P REF_ON_N ref_raw VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; ten decoders
XREF_OFF_N REF_ON_N ref_raw VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XREF_ON_P REF_ON REF_ON_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; ten decoders and two holds
XREF_ON_N REF_ON REF_ON_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOAD
CW_en_n en_n VSS 2f
CW_EN EN VSS 2f
CW_track_n track_n VSS 2.5f
CW_TRACK TRACK VSS 1f
CW_track_stack track_stack VSS 1f
CW_tracking tracking VSS 4f
CW_first_n first_n VSS 2f
CW_first first VSS 4f
CW_second_n second_n VSS 2f
CW_second second VSS 3f
CW_top_n top_n VSS 2.5f
CW_top_stack top_stack VSS 1f
CW_TOP_ON TOP_ON VSS 1f
CW_bottom_n bottom_n VSS 2.5f
CW_bottom_stack bottom_stack VSS 1f
CW_BOTTOM_ON BOTTOM_ON VSS 1f
CW_ref_stack1 ref_stack1 VSS 1f
CW_ref_stack2 ref_stack2 VSS 1f
CW_ref_raw ref_raw VSS 3f
CW_REF_ON_N REF_ON_N VSS 2f
CW_REF_ON REF_ON VSS 1f
.ends sampling_phases
