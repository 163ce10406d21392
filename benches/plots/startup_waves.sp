Excitation start-up waveform for the datasheet
.include $ROOT/benches/network.sp
.options method=gear reltol=1e-4 rshunt=1e12
.param tenable=2u

* ENABLE STEP
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl(0 {vdd} {tenable} {vdd} {tenable+1n} 0)
Ren en_source en_input 1k
Xen_driver en_input en vdd 0 inverter
Rphase 0 phase 1k
Rcode4 vdd code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
Xbridge en phase sts str fs fr vdd 0 hbridge
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vforce fs fs_pin 0
Xnetwork fs_pin fr ssp ssn srp srn 0 sensor_network rs=5k

.control
set num_threads=1
set wr_singlescale
save i(vforce) v(en)
tran 20n 40u
let excitation_ua = 1e6*i(vforce)
wrdata startup_waves.txt v(en) excitation_ua
meas tran excitation_final avg excitation_ua from=36u to=40u
echo "excitation_final_ua = $&excitation_final"
.endc
.end
