sar_timer: bit clock with the comparator at a fixed input

.options method=gear reltol=1e-4
.param conv_start=200n conv_width=900n lsb_top=0.3m
.csparam vdd_level={vdd} conv_begin={conv_start} conv_end={conv_start + conv_width}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Ibias ibias 0 1u

* CONVERSION REQUEST
* One pulse stands in for the SAR register, which drops CONV after the tenth READY.
Vconv conv_source 0 pulse(0 {vdd} {conv_start} 1n 1n {conv_width} 10u)
Rconv conv_source conv 1k

* TOP PLATES
* One LSB of the top plates, through the on-resistance of a reference switch into 1.5 pF.
Vpos pos_drive 0 {0.6 + lsb_top/2}
Vneg neg_drive 0 {0.6 - lsb_top/2}
Rpos pos_drive inp 2k
Rneg neg_drive inn 2k
Cpos inp 0 1.5p
Cneg inn 0 1.5p

* LOAD
* The SAR register's inputs.
Ccomp comp 0 5f
Cready ready 0 5f

XTIMER en conv ready clkc vdd 0 sar_timer
XCOMPARATOR en clkc inp inn comp ready ibias vdd 0 comparator

.control
set num_threads=1
save v(conv) v(clkc) v(ready) v(comp)
tran 0.2n 1300n
let vhalf = vdd_level / 2

* READY EDGES WITHIN CONV
let strobes = 0
let first_ready = 0
let last_ready = 0
let shortest_bit = 1
let shortest_high = 1
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let ready_time = 1
  let ready_fall_time = 0
  meas tran ready_time when v(ready)=vhalf rise=$edge > measures.log
  meas tran ready_fall_time when v(ready)=vhalf fall=$edge > measures.log
  if ready_time < conv_end
    let strobes = strobes + 1
    if strobes = 1
      let first_ready = ready_time
    else
      let shortest_bit = min(shortest_bit, ready_time - last_ready)
    end
    let shortest_high = min(shortest_high, ready_fall_time - ready_time)
    let last_ready = ready_time
  end
end
meas tran strobe_first when v(clkc)=vhalf rise=1 > measures.log
meas tran conv_up when v(conv)=vhalf rise=1 > measures.log

let first_strobe_ns = 1e9 * (strobe_first - conv_up)
let bit_time_ns = 1e9 * (last_ready - first_ready) / (strobes - 1)
let tenth_ns = 1e9 * (first_ready - conv_up) + 9 * bit_time_ns
echo "strobes = $&strobes"
echo "bit_time_ns = $&bit_time_ns"
echo "first_strobe_ns = $&first_strobe_ns"

* READY AS A CLOCK
* The SAR register's clock period and pulse width in the logic's timing constraints.
let shortest_bit_ns = 1e9 * shortest_bit
let ready_high_ns = 1e9 * shortest_high
echo "shortest_bit_ns = $&shortest_bit_ns"
echo "ready_high_ns = $&ready_high_ns"
echo "note: tenth READY $&tenth_ns ns after CONV"
.endc

.end
