ROM read energy by block: the word with the most zeros read normally, then in the full-swing test read

.model ucal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_energy.vvp"] delay=100p
.include rom_tb.inc
.include cal_cosim.inc
.include energy_core.inc
.param fs=1 fs_from=0.7u

* Pivot almost fully. With the 0 V ammeters and KLU's default pivrel of 1e-3, the operating point
* failed and each time step took about 20 Newton iterations instead of 4. At 0.5 a run still took a
* third more iterations than the deck without ammeters, and at 0.9 it takes the same.
.option pivrel=0.9

.control
set wr_singlescale
set wr_vecnames
save pchg eval cs fs_test cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3 i(vdd) i(vpre)
save i(v.xcore.vamplifiers) i(v.xcore.vphases) i(v.xcore.vdummies) i(v.xcore.vwordline) i(v.xcore.vcolumn)
save xcore.sn0 xcore.sn1 xcore.sn2 xcore.sn3 xcore.vh xcore.vl
* Cap the step at 100 ps. Steps that grew past it across the amplifiers' decisions stopped
* the run with "timestep too small", and the decision times move by less than 10 ps below it.
tran 1n 0.9u 0 100p
wrdata read.data pchg eval cs fs_test cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3 i(vdd) i(vpre)
+ i(v.xcore.vamplifiers) i(v.xcore.vphases) i(v.xcore.vdummies) i(v.xcore.vwordline) i(v.xcore.vcolumn)
+ xcore.sn0 xcore.sn1 xcore.sn2 xcore.sn3 xcore.vh xcore.vl
.endc
.end
