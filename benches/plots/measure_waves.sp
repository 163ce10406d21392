Waveforms of one measurement for the datasheet
.param rs=5k rref=10k code=16
.model readout_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/readout_ctrl.vvp"]
.include $ROOT/build/cosim/readout_ctrl.sp
.include $ROOT/benches/whole_circuit.sp

.control
set num_threads=1
set wr_singlescale
save i(vforce_s) i(vforce_r) v(ssp) v(ssn) v(srp) v(srn) v(xdut.xadc.top_p) v(xdut.xadc.top_n)
+ v(xdut.en) v(xdut.track) v(xdut.conv) v(done)
tran 100n 54u uic
let sensor_ua = 1e6*i(vforce_s)
let reference_ua = 1e6*i(vforce_r)
let sensor_mv = 1e3*(v(ssp) - v(ssn))
let reference_mv = 1e3*(v(srp) - v(srn))
wrdata measure_waves.txt sensor_ua reference_ua sensor_mv reference_mv v(xdut.xadc.top_p)
+ v(xdut.xadc.top_n) v(xdut.en) v(xdut.track) v(xdut.conv) v(done)
meas tran t_done when v(done)=0.6 rise=1
let done_us = 1e6*t_done
echo "done_us = $&done_us"
.endc
.end
