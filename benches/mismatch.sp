ROM mismatch sample: start-up search, then the reserved rows twice

.model ucal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_reserved.vvp"] delay=100p
.include rom_tb.inc
.include cal_cosim.inc
.include ../spice/rom_core.spice

.control
set wr_singlescale
set wr_vecnames
save bench_timer pchg eval cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3
stop when v(bench_timer) > 17.5
* Cap the step at 100 ps. Steps that grew past it across the amplifiers' decisions stopped
* the run with "timestep too small", and the decision times move by less than 10 ps below it.
tran 1n 1.2u 0 100p
wrdata read.data pchg eval cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3
.endc
.end
