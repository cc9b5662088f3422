ROM charge share: start-up search, then all 64 words

.model ucal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_read.vvp"] delay=100p
.include rom_tb.inc
.include cal_cosim.inc
.include ../spice/rom_core.spice

.control
set wr_singlescale
set wr_vecnames
save bench_timer pchg eval sae cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3
save xcore.sn0 xcore.sn1 xcore.sn2 xcore.sn3 xcore.vh xcore.vl
stop when v(bench_timer) > 66
* Cap the step at 100 ps. Steps that grew past it across the amplifiers' decisions stopped
* the run with "timestep too small", and the decision times move by less than 10 ps below it.
tran 1n 2.5u 0 100p
wrdata read.data pchg eval sae cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3
+ xcore.sn0 xcore.sn1 xcore.sn2 xcore.sn3 xcore.vh xcore.vl
.endc
.end
