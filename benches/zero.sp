Readout measurement with the sensor shorted
.param rs=1m rref=10k code=16
.model readout_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/readout_ctrl.vvp"]
.include $ROOT/build/cosim/readout_ctrl.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/benches/readings.sp

.control
echo "sensor_difference_lsb = $&ds_word"
.endc
.end
