ROM read energy: the word with the most zeros read normally, then in the full-swing test read

.model ucal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_energy.vvp"] delay=100p
.include rom_tb.inc
.include cal_cosim.inc
.include ../spice/rom_core.spice
.param fs=1 fs_from=0.7u

.control
set wr_singlescale
set wr_vecnames
save pchg eval cs fs_test cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3 i(vdd) i(vpre)
save xcore.sn0 xcore.sn1 xcore.sn2 xcore.sn3 xcore.vh xcore.vl
tran 1n 0.9u
wrdata read.data pchg eval cs fs_test cal_done cal_fail a0 a1 a2 a3 a4 a5 k0 k1 k2 dout0 dout1 dout2 dout3 i(vdd) i(vpre)
+ xcore.sn0 xcore.sn1 xcore.sn2 xcore.sn3 xcore.vh xcore.vl
.endc
.end
