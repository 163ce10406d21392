Readout measurement, whole circuit with the RTL of the logic
.param rs=5k rref=10k code=16
.model readout_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/readout_ctrl.vvp"]
.include $ROOT/build/cosim/readout_ctrl.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/benches/readings.sp
.end
