ADC transfer: top-plate difference after sampling, at two codes beside each threshold
.include $ROOT/spice/adc.sp

* SUPPLY AND REFERENCES
* The supply ramps from zero and the run starts from zero, because a bootstrap that is on holds
* a floating capacitor and has no operating point. The reference capacitors start charged.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vrefp_source vrefp_source 0 0.9
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100n
Vrefn_source vrefn_source 0 0.3
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100n
.ic v(vrefp)=0.9 v(vrefn)=0.3
Ibias ibias 0 1u

* INPUTS
* Five samples, 2 us apart: one at zero that wakes the bootstraps, then the common modes and
* differences of SA, RA, RB and SB at Rs = 0.5 Rref, in that order. The sources sit behind a
* sensor lead and its cable.
Vinp inp_source 0 pwl(0 0.2000 2300n 0.2000 2301n 0.3715 4300n 0.3715 4301n 0.0100 6300n 0.0100
+ 6301n 0.3750 8300n 0.3750 8301n 0.0025)
Vinn inn_source 0 pwl(0 0.2000 2300n 0.2000 2301n 0.2485 4300n 0.2485 4301n 0.2600 6300n 0.2600
+ 6301n 0.1250 8300n 0.1250 8301n 0.1255)
Rinp inp_source inp_cable 300
Rinn inn_source inn_cable 300
Cinp inp_cable 0 100p
Cinn inn_cable 0 100p
Vsense_p inp_cable inp 0
Vsense_n inn_cable inn 0

* CONTROL
* Each sample tracks for 1 us. The DAC then takes a code 16 LSB below the expected threshold for
* 150 ns and one 16 LSB above it for 850 ns, in place of the SAR register. The hold lasts as long
* as a conversion and its preset, because at slow_cold the bootstraps need it to recharge. CONV
* stays low, so the comparator stays in reset with its preamplifier biased, as between decisions.
Ven en_source 0 pwl(0 0 20n {vdd})
Ren en_source en 1k
Vtrack track_source 0 pwl(0 0 310n 0 311n {vdd} 1300n {vdd} 1301n 0 2310n 0 2311n {vdd} 3300n {vdd}
+ 3301n 0 4310n 0 4311n {vdd} 5300n {vdd} 5301n 0 6310n 0 6311n {vdd} 7300n {vdd} 7301n 0 8310n 0
+ 8311n {vdd} 9300n {vdd} 9301n 0)
Rtrack track_source track 1k
Rconv 0 conv 1k
Rpreset 0 preset 1k
Vd9 d9_source 0 pwl(0 0 1450n 0 1451n {vdd} 4300n {vdd} 4301n 0 6300n 0 6301n {vdd} 8300n {vdd}
+ 8301n 0)
Vd8 d8_source 0 pwl(0 {vdd} 1450n {vdd} 1451n 0 6300n 0 6301n {vdd})
Vd7 d7_source 0 pwl(0 {vdd} 1450n {vdd} 1451n 0 2300n 0 2301n {vdd} 4300n {vdd} 4301n 0 6300n 0
+ 6301n {vdd} 8300n {vdd} 8301n 0)
Vd6 d6_source 0 pwl(0 {vdd} 1450n {vdd} 1451n 0 2300n 0 2301n {vdd} 6300n {vdd} 6301n 0)
Vd5 d5_source 0 pwl(0 {vdd} 1450n {vdd} 1451n 0 3450n 0 3451n {vdd} 4300n {vdd} 4301n 0 5450n 0
+ 5451n {vdd} 6300n {vdd} 6301n 0 7450n 0 7451n {vdd} 8300n {vdd} 8301n 0 9450n 0 9451n {vdd})
Vd4 d4_source 0 pwl(0 {vdd} 2300n {vdd} 2301n 0 6300n 0 6301n {vdd})
Vd3 d3_source 0 pwl(0 0 6300n 0 6301n {vdd})
Vd2 d2_source 0 pwl(0 0 4300n 0 4301n {vdd} 6300n {vdd} 6301n 0 8300n 0 8301n {vdd})
Vd1 d1_source 0 pwl(0 0 2300n 0 2301n {vdd} 4300n {vdd} 4301n 0 6300n 0 6301n {vdd})
Vd0 d0_source 0 pwl(0 0 4300n 0 4301n {vdd} 8300n {vdd} 8301n 0)
Rd9 d9_source d9 1k
Rd8 d8_source d8 1k
Rd7 d7_source d7 1k
Rd6 d6_source d6 1k
Rd5 d5_source d5 1k
Rd4 d4_source d4 1k
Rd3 d3_source d3 1k
Rd2 d2_source d2 1k
Rd1 d1_source d1 1k
Rd0 d0_source d0 1k

XADC en track conv preset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 inp inn vrefp vrefn ibias comp ready vdd 0 adc
Ccomp comp 0 5f
Cready ready 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xadc.top_p) v(xadc.top_n) v(inp) v(inn)
tran 1n 10.3u 0 10n uic

* TOP-PLATE DIFFERENCE
* Read at the end of each code, and a sample's input just before its conversion. A failed
* measure keeps its old value in a loop, so each is cleared first to a value that no figure can take.
let difference = v(xadc.top_n) - v(xadc.top_p)
let input = v(inp) - v(inn)
let common = (v(inp) + v(inn))/2
let sample = 0
while sample < 5
  let start = 300n + sample*2u
  let at_input = start + 0.99u
  let at_low = start + 1.14u
  let at_high = start + 1.29u
  let input_value = 1e3
  let common_value = 1e3
  let low_value = 1e3
  let high_value = 1e3
  meas tran input_value find input at=$&at_input >> measures.txt
  meas tran common_value find common at=$&at_input >> measures.txt
  meas tran low_value find difference at=$&at_low >> measures.txt
  meas tran high_value find difference at=$&at_high >> measures.txt
  echo "input_$&sample = $&input_value"
  echo "common_$&sample = $&common_value"
  echo "low_$&sample = $&low_value"
  echo "high_$&sample = $&high_value"
  let sample = sample + 1
end
.endc

.end
