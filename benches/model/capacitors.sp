MIM capacitance law: two cap_cmim shapes at 1 MHz give the area and perimeter coefficients
Vsmall small 0 dc 0 ac 1
Vlong long 0 dc 0 ac 1
XSMALL small 0 cap_cmim w=7u l=7u
XLONG long 0 cap_cmim w=7u l=28u

.control
set num_threads=1
ac lin 1 1meg 1meg

* AREA AND PERIMETER
* C = area x w x l + perimeter x 2 (w + l), solved from both shapes.
let small_f = mag(i(vsmall))/(2*pi*1meg)
let long_f = mag(i(vlong))/(2*pi*1meg)
let perimeter = (small_f*196p - long_f*49p)/(28u*196p - 70u*49p)
let area = (small_f - perimeter*28u)/49p
echo "area_f_m2 = $&area"
echo "perimeter_f_m = $&perimeter"
.endc

.end
