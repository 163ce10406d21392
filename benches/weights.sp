weights: bit weights of the cdac_array, one copy of the array for each driven bit

* The top plates float in the ADC. rshunt gives them a DC path far above the 60 kOhm of the
* array at the 1 MHz of the AC run.
.options rshunt=1e13

Vdd vdd 0 {vdd}
Vdrive drive 0 dc 0 ac 1

* ARRAYS
* Copy K drives bit K and holds every other bottom plate, the termination included, at AC ground.
XB9 top9 lsb9 drive 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac_array
XB8 top8 lsb8 0 drive 0 0 0 0 0 0 0 0 0 vdd 0 cdac_array
XB7 top7 lsb7 0 0 drive 0 0 0 0 0 0 0 0 vdd 0 cdac_array
XB6 top6 lsb6 0 0 0 drive 0 0 0 0 0 0 0 vdd 0 cdac_array
XB5 top5 lsb5 0 0 0 0 drive 0 0 0 0 0 0 vdd 0 cdac_array
XB4 top4 lsb4 0 0 0 0 0 drive 0 0 0 0 0 vdd 0 cdac_array
XB3 top3 lsb3 0 0 0 0 0 0 drive 0 0 0 0 vdd 0 cdac_array
XB2 top2 lsb2 0 0 0 0 0 0 0 drive 0 0 0 vdd 0 cdac_array
XB1 top1 lsb1 0 0 0 0 0 0 0 0 drive 0 0 vdd 0 cdac_array
XB0 top0 lsb0 0 0 0 0 0 0 0 0 0 drive 0 vdd 0 cdac_array

.control
set num_threads=1
ac lin 1 1meg 1meg

* WEIGHTS
let weight = vector(10)
foreach bit 0 1 2 3 4 5 6 7 8 9
  let weight[$bit] = mag(v(top$bit))
end

* ERRORS IN LSB
* The LSB is the end-point step, a 1023rd of the sum of the weights, so the errors of the ten
* bits sum to zero.
let lsb = mean(weight) * length(weight) / 1023
let error = weight / lsb - 2^vector(10)

* DNL AT THE MAJOR TRANSITIONS
* The step into code 2^K is bit K less every bit below it.
let below = 0
let error_lsb = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  let dnl = error[$bit] - below
  let share = weight[$bit]
  echo "note: B$bit weighs $&share of the top plate, DNL into its code $&dnl LSB"
  if abs(dnl) > error_lsb
    let error_lsb = abs(dnl)
  end
  let below = below + error[$bit]
end

* INL
* The INL of a code is the sum of the errors of its bits. The largest over all 1024 codes is
* therefore the sum of the positive errors, which equals that of the negative ones.
let inl_lsb = mean(error + abs(error)) * length(error) / 2

* ATTENUATION
* The LSB array and one more B0 against one MSB unit (B5). A positive share means that the
* bridge is too large.
let bridge_pct = 100 * ((weight[0] + weight[1] + weight[2] + weight[3] + weight[4] + weight[0]) / weight[5] - 1)

echo "error_lsb = $&error_lsb"
echo "inl_lsb = $&inl_lsb"
echo "note: the LSB array and one more B0 weigh $&bridge_pct % more than B5"
.endc

.end
