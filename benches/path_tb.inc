* Read path at a static K, reading word 56

* The drawn block under test comes from signoff; the others are the schematics
.include ../spice/rom_wires.spice
.include ../spice/rom_share.spice
.include ../spice/rom_dummy.spice
.include ../spice/rom_sa.spice
.include ../spice/rom_wldrv.spice
.include ../spice/rom_colmux.spice
.include ../build/rom_array.spice

.param period=20n tsae=12n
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

* Word 56 (row 14, column group 0, code 0x5) and no full-swing test
Xt_a0 a0 vdd_bench 0 sg13g2_tielo
Xt_a1 a1 vdd_bench 0 sg13g2_tielo
Xt_a2 a2 vdd_bench 0 sg13g2_tielo
Xt_a3 a3 vdd_bench 0 sg13g2_tiehi
Xt_a4 a4 vdd_bench 0 sg13g2_tiehi
Xt_a5 a5 vdd_bench 0 sg13g2_tiehi
Xt_fs fs_test vdd_bench 0 sg13g2_tielo

* K from k_src0..2, which each deck sets
Xb_k0 k0 k_src0 vdd_bench 0 sg13g2_buf_1
Xb_k1 k1 k_src1 vdd_bench 0 sg13g2_buf_1
Xb_k2 k2 k_src2 vdd_bench 0 sg13g2_buf_1

* Blocks, placed as rom_core places them, so that each deck can load the nets between them
Xshare VDD 0 vpre pchg cs eval sae fs_test p_pchg p_pchgb p_cs p_eval p_sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 bh bll vh vl bus rom_share
Xdummy VDD 0 vpre p_pchgb p_cs k0 k1 k2 dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bus rom_dummy
Xwldrv VDD 0 p_pchg p_eval a2 a3 a4 a5
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rom_wldrv
Xcolmux VDD 0 p_pchg a0 a1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 rom_colmux
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bh bll 0 rom_array
Xsa VDD 0 p_sae sn0 sn1 sn2 sn3 vh vl dout0 dout1 dout2 dout3 rom_sa
Xwires 0 sn0 sn1 sn2 sn3 vh vl bus p_pchg p_pchgb p_cs p_eval p_sae rom_wires
Xl_dout0 dout0_load dout0 vdd_bench 0 sg13g2_buf_1
Xl_dout1 dout1_load dout1 vdd_bench 0 sg13g2_buf_1
Xl_dout2 dout2_load dout2 vdd_bench 0 sg13g2_buf_1
Xl_dout3 dout3_load dout3 vdd_bench 0 sg13g2_buf_1
