.subckt comparator EN CLKC INP INN COMP READY IBIAS VDD VSS

* BIAS
XMBD IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; takes the 1 uA of IBIAS
XMBM BIASN IBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 1:1 copy
XMBN BIASN BIASN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; unit of the tail mirror, long against drain-induced barrier lowering
XMBU IBIAS EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds the mirror off while EN is low
XMBL BIASN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PREAMPLIFIER
XMPH LOAD ENB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; shared header, a few mV drop, cuts the load path while EN is low
XRLP LOAD PREN VSS rppd w=0.5u l=195u    ; 100k, 0.5 V drop, gain about 9
XRLN LOAD PREP VSS rppd w=0.5u l=195u
XMIP PREN INP TAIL VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u    ; weak inversion for gain, and a low gate drive that leaves the tail in saturation
XMIN PREP INN TAIL VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMTL TAIL BIASN VSS VSS sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u    ; 10 units, 10 uA, fingers as wide as the unit because the ratio is exponential in any threshold shift
XCBW PREP PREN cap_cmim w=3u l=3u    ; 14 fF across the outputs sets the noise bandwidth

* CLOCK GATING
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP1 CLKB CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGP2 CLKB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN1 CLKB CLKC GATEN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGN2 GATEN EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCP CLKL CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drives the latch tail and four resets
XMCN CLKL CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH
XMLT LTAIL CLKL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; narrow to keep the latch leakage low
XMLIP XA PREP LTAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 1 um2, offset divided by the preamplifier gain
XMLIN XB PREN LTAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLNA OUTA OUTB XA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLNB OUTB OUTA XB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLPA OUTA OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLPB OUTB OUTA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRA OUTA CLKL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRB OUTB CLKL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXA XA CLKL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXB XB CLKL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DECISION INVERTERS
XMWAP WINP OUTA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWAN WINP OUTA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWBP WINN OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWBN WINN OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLDING LATCH
* COMP is cleared while EN is low, and holds through the reset phase otherwise.
XMQP1 QS1 WINN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQP2 QS2 QB QS1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQP3 Q ENB QS2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN1 Q WINN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQN2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQN3 Q ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBP1 QBS WINP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP2 QB Q QBS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN1 QB WINP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOP COMP QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON COMP QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* READY
* READY rises only once COMP agrees with the latch's decision, so the SAR register,
* which samples COMP on READY, never races a falling COMP.
XMKP COMP_N COMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN COMP_N COMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN1 RDYB WINP RDYN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN2 RDYN1 COMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN3 RDYB WINN RDYN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN4 RDYN2 COMP_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP1 RDYS WINP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP2 RDYS COMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP3 RDYB WINN RDYS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP4 RDYB COMP_N RDYS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3P READY RDYB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3N READY RDYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD
CW_EN EN VSS 2.5f
CW_CLKC CLKC VSS 1f
CW_INP INP VSS 1f
CW_INN INN VSS 1f
CW_COMP COMP VSS 3f
CW_READY READY VSS 1f
CW_IBIAS IBIAS VSS 2f
CW_BIASN BIASN VSS 2.5f
CW_ENB ENB VSS 3f
CW_LOAD LOAD VSS 1.5f
CW_PREN PREN VSS 2f
CW_PREP PREP VSS 2f
CW_TAIL TAIL VSS 1.5f
CW_CLKB CLKB VSS 2.5f
CW_GATEN GATEN VSS 1f
CW_CLKL CLKL VSS 3.5f
CW_LTAIL LTAIL VSS 1.5f
CW_XA XA VSS 1.5f
CW_XB XB VSS 1.5f
CW_OUTA OUTA VSS 3.5f
CW_OUTB OUTB VSS 3.5f
CW_WINP WINP VSS 3f
CW_WINN WINN VSS 3f
CW_QS1 QS1 VSS 1f
CW_QS2 QS2 VSS 1f
CW_QB QB VSS 3.5f
CW_Q Q VSS 3f
CW_QBS QBS VSS 1f
CW_RDYS RDYS VSS 2f
CW_RDYB RDYB VSS 3f
CW_RDYN1 RDYN1 VSS 1f
CW_RDYN2 RDYN2 VSS 1f
CW_COMP_N COMP_N VSS 2f
.ends comparator
