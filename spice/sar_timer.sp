.subckt sar_timer EN CONV READY CLKC VDD VSS

* ARMING
* ARM_N is low while a conversion runs and the comparator is not ready.
XRNP READY_N READY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRNN READY_N READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAP1 ARM_N CONV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAP2 ARM_N EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAP3 ARM_N READY_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAN1 ARM_N CONV ARMS1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAN2 ARMS1 EN ARMS2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAN3 ARMS2 READY_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SETTLING DELAY
* DELAY charges through the resistor once armed, so the delay is about 0.7 RC at every corner
* (rppd rather than rhigh for its smaller spread). The wide reset device empties the capacitor
* in the short time between the end of a strobe and the fall of READY, otherwise the next
* delay would start from a residual charge and come out short.
XPD RTOP ARM_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD RTOP DELAY VSS rppd w=0.5u l=246u    ; 128k, ten decisions within 900 ns with rppd at wcs and 105 C (sf, 1.08 V)
XCD DELAY VSS cap_cmim w=20u l=20u    ; 0.6 pF
XND DELAY ARM_N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* STROBE
* The strobe ends on ARM_N directly, one gate after READY, without waiting for the capacitor.
XDP DELAY_N DELAY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN DELAY_N DELAY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP1 STROBES DELAY_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2 CLKC ARM_N STROBES VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN1 CLKC DELAY_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN2 CLKC ARM_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD
CW_EN EN VSS 1f
CW_CONV CONV VSS 1f
CW_READY READY VSS 1f
CW_CLKC CLKC VSS 1.5f
CW_READY_N READY_N VSS 2f
CW_ARM_N ARM_N VSS 4f
CW_ARMS1 ARMS1 VSS 1f
CW_ARMS2 ARMS2 VSS 1f
CW_RTOP RTOP VSS 1f
CW_DELAY DELAY VSS 2.5f
CW_DELAY_N DELAY_N VSS 2f
CW_STROBES STROBES VSS 1f
.ends sar_timer
