Readout measurement, whole circuit with the routed logic
.param rs=5k rref=10k code=16
* python3 -m power names the run's corner in the two paths below.
.model readout_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/routed/$CORNER/readout_ctrl.vvp"]
.include $ROOT/build/routed/$CORNER/readout_ctrl.sp
.include $ROOT/benches/whole_circuit.sp
.param idle_window=1
.include $ROOT/benches/readings.sp
.end
