Readout idle current
.param rs=5k rref=10k code=16
.model readout_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/readout_ctrl.vvp"]
.include $ROOT/build/cosim/readout_ctrl.sp
.include $ROOT/benches/whole_circuit.sp
.param start_time=1

.control
set num_threads=1
save i(vdd) i(vpin_refp) i(vpin_refn)
tran 100n 20u uic
meas tran supply_idle avg i(vdd) from=10u to=20u
meas tran refp_idle avg i(vpin_refp) from=10u to=20u
meas tran refn_idle avg i(vpin_refn) from=10u to=20u
let current_na = -(supply_idle + refp_idle + refn_idle)*1e9
echo "current_na = $&current_na"
.endc
.end
