* rom_cal co-simulation harness
* The including deck supplies the logic as .model ucal d_cosim, so that it picks
* build/cal_read.vvp, build/cal_reserved.vvp or build/cal_word<N>.vvp there.

* Sample the analog inputs
acal_in [clk rst_n dout3 dout2 dout1 dout0]
+ [cal_clk_bit cal_rst_n_bit cal_dout3_bit cal_dout2_bit cal_dout1_bit cal_dout0_bit] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* Logic, ports in cal_top order
acal [cal_clk_bit cal_rst_n_bit cal_dout3_bit cal_dout2_bit cal_dout1_bit cal_dout0_bit]
+ [cal_a5_bit cal_a4_bit cal_a3_bit cal_a2_bit cal_a1_bit cal_a0_bit cal_k2_bit cal_k1_bit cal_k0_bit
+ cal_done_bit cal_fail_bit] ucal

* Drive the outputs back at supply levels
acal_out [cal_a5_bit cal_a4_bit cal_a3_bit cal_a2_bit cal_a1_bit cal_a0_bit cal_k2_bit cal_k1_bit cal_k0_bit
+ cal_done_bit cal_fail_bit]
+ [cal_a5_level cal_a4_level cal_a3_level cal_a2_level cal_a1_level cal_a0_level cal_k2_level cal_k1_level
+ cal_k0_level cal_done_level cal_fail_level] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p

* Kit buffers onto the rom_core nets
xcal_a0 a0 cal_a0_level vdd_bench 0 sg13g2_buf_1
xcal_a1 a1 cal_a1_level vdd_bench 0 sg13g2_buf_1
xcal_a2 a2 cal_a2_level vdd_bench 0 sg13g2_buf_1
xcal_a3 a3 cal_a3_level vdd_bench 0 sg13g2_buf_1
xcal_a4 a4 cal_a4_level vdd_bench 0 sg13g2_buf_1
xcal_a5 a5 cal_a5_level vdd_bench 0 sg13g2_buf_1
xcal_k0 k0 cal_k0_level vdd_bench 0 sg13g2_buf_1
xcal_k1 k1 cal_k1_level vdd_bench 0 sg13g2_buf_1
xcal_k2 k2 cal_k2_level vdd_bench 0 sg13g2_buf_1
xcal_done cal_done cal_done_level vdd_bench 0 sg13g2_buf_1
xcal_fail cal_fail cal_fail_level vdd_bench 0 sg13g2_buf_1

* Bench timer: read periods since cal_done, so that a deck can stop once its reads are done
Btimer 0 bench_timer i = {1p / period} * (v(cal_done) > {vdd / 2})
Ctimer bench_timer 0 1p
