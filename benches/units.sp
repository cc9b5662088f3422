ROM unit capacitances: charge over each unit's own swing at K = 2, word 56

* The macro's blocks are placed here as rom_core places them, except that the bus runs through
* Vbus, so that the charge from the joined dummies to the sense nodes and C_H is measured.
.include ../spice/rom_wires.spice
.param period=20n tsae=12n sae_gate=0 fs=0 fs_from=1
Vdd VDD 0 {vdd}
Vpre vpre 0 {vdd}
Vbench vdd_bench 0 {vdd}

* Phases through kit buffers
Vpchg pchg_src 0 pulse(0 {vdd} 0.5n 50p 50p 3.95n {period})
Vcs cs_src 0 pulse(0 {vdd} 5.5n 50p 50p 2.95n {period})
Veval eval_src 0 pulse(0 {vdd} 9.5n 50p 50p 9.95n {period})
Vsae sae_src 0 pulse(0 {vdd} {tsae} 50p 50p {period+0.5n-tsae-50p} {period})
Xb_pchg pchg pchg_src vdd_bench 0 sg13g2_buf_2
Xb_cs cs cs_src vdd_bench 0 sg13g2_buf_2
Xb_eval eval eval_src vdd_bench 0 sg13g2_buf_2
Xb_sae sae sae_src vdd_bench 0 sg13g2_buf_2

* Static K = 2, word 56 and no full-swing test, from tie cells
Xt_k0 k0 vdd_bench 0 sg13g2_tielo
Xt_k1 k1 vdd_bench 0 sg13g2_tiehi
Xt_k2 k2 vdd_bench 0 sg13g2_tielo
Xt_a0 a0 vdd_bench 0 sg13g2_tielo
Xt_a1 a1 vdd_bench 0 sg13g2_tielo
Xt_a2 a2 vdd_bench 0 sg13g2_tielo
Xt_a3 a3 vdd_bench 0 sg13g2_tiehi
Xt_a4 a4 vdd_bench 0 sg13g2_tiehi
Xt_a5 a5 vdd_bench 0 sg13g2_tiehi
Xt_fs fs_test vdd_bench 0 sg13g2_tielo

* Blocks
Xshare VDD 0 vpre pchg cs eval sae fs_test p_pchg p_pchgb p_cs p_eval p_sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 bh bll vh vl bus_share rom_share
Vbus bus_dummy bus_share 0
Xdummy VDD 0 vpre p_pchgb p_cs k0 k1 k2 dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bus_dummy rom_dummy
Xwldrv VDD 0 p_pchg p_eval a2 a3 a4 a5
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rom_wldrv
Xcolmux VDD 0 p_pchg a0 a1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 rom_colmux
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bh bll 0 rom_array
Xsa VDD 0 p_sae sn0 sn1 sn2 sn3 vh vl dout0 dout1 dout2 dout3 rom_sa
Xwires 0 sn0 sn1 sn2 sn3 vh vl bus_share p_pchg p_pchgb p_cs p_eval p_sae rom_wires
Xl_dout0 dout0_load dout0 vdd_bench 0 sg13g2_buf_1
Xl_dout1 dout1_load dout1 vdd_bench 0 sg13g2_buf_1
Xl_dout2 dout2_load dout2 vdd_bench 0 sg13g2_buf_1
Xl_dout3 dout3_load dout3 vdd_bench 0 sg13g2_buf_1

.control
save sn0 sn1 vh vl dbl0 dbl2 i(vbus)
tran 0.2n 100n

* Share in the fifth cycle, once the bus holds V_CS
meas tran q_bus integ i(vbus) from=85n to=89n
meas tran v_d0_pre find v(dbl0) at=85n
meas tran v_d0 find v(dbl0) at=89n
meas tran v_d2 find v(dbl2) at=89n
meas tran v_sn_pre find v(sn0) at=85n
meas tran v_sn0 find v(sn0) at=89n
meas tran v_sn1 find v(sn1) at=89n
meas tran v_h find v(vh) at=89n

* Join C_H to C_L at eval, before sae
meas tran v_ref find v(vh) at=91.5n
meas tran v_l find v(vl) at=91.5n

* Dummies give charge from VDD down to V_CS, the four sense nodes and C_H take it from 0 V up
let c_dummy_ff = q_bus / (v_d0_pre - v_d0) / 2 * 1e15
let c_unit_ff = q_bus / (v_sn0 - v_sn_pre) / 5 * 1e15
let cl_over_ch = v_h / v_ref - 1
let vcs_v = v_sn0
let vcs_ideal_v = 2 / 7 * v_d0_pre
print c_dummy_ff c_unit_ff cl_over_ch vcs_v vcs_ideal_v
.endc
.end
