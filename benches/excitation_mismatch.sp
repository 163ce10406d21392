Excitation current of one code, for the spread from each group of devices
.options method=gear reltol=1e-4
.param code=31

* SUPPLY, ENABLE AND CODE
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})
Vsteer_s sts 0 {vdd}
Vsteer_r str 0 0
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}

* EXCITATION
* FS is held at the middle of its range. The comparator's bias diode takes no mismatch, so
* that only the groups of the reference and the idac move the current.
Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
Vforce fs 0 0.4
Vreturn fr 0 0

.control
set num_threads=1
save i(vforce)
tran 20n 10u
meas tran current find i(vforce) at=9.9u
let current_ua = abs(1e6*current)
echo "current_ua = $&current_ua"
.endc
.end
