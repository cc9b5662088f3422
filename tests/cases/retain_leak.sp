ROM retain with a known extra leak on bitline 0, the retain column of code/rom.hex

.model ucal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_retain.vvp"] delay=100p
.include ../../benches/rom_tb.inc
.include ../../benches/cal_cosim.inc
.include rom_core_leak.spice
.param sae_gate=1

.control
set wr_singlescale
set wr_vecnames
save bench_timer pchg eval cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3 xcore.bl0 xcore.bl1 xcore.bl2 xcore.bl3 xcore.bl4 xcore.bl5 xcore.bl6 xcore.bl7
+ xcore.bl8 xcore.bl9 xcore.bl10 xcore.bl11 xcore.bl12 xcore.bl13 xcore.bl14 xcore.bl15 @n.xcore.xleak.nsg13_lv_nmos[ids]
stop when v(bench_timer) > 2.5
* Cap the step at 100 ps. Steps that grew past it across the amplifiers' decisions stopped
* the run with "timestep too small", and the decision times move by less than 10 ps below it.
tran 1n 1.0u 0 100p
wrdata read.data pchg eval cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3 xcore.bl0 xcore.bl1 xcore.bl2 xcore.bl3 xcore.bl4 xcore.bl5 xcore.bl6 xcore.bl7
+ xcore.bl8 xcore.bl9 xcore.bl10 xcore.bl11 xcore.bl12 xcore.bl13 xcore.bl14 xcore.bl15 @n.xcore.xleak.nsg13_lv_nmos[ids]
.endc
.end
