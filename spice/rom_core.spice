* ROM core

.include rom_wires.spice

.subckt rom_core VDD VSS vpre a0 a1 a2 a3 a4 a5 k0 k1 k2 pchg cs eval sae fs_test dout0 dout1 dout2 dout3

Xshare VDD VSS vpre pchg cs eval sae fs_test p_pchg p_pchgb p_cs p_eval p_sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 bh bll vh vl bus rom_share

Xdummy VDD VSS vpre p_pchgb p_cs k0 k1 k2 dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bus rom_dummy

Xwldrv VDD VSS p_pchg p_eval a2 a3 a4 a5
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rom_wldrv

Xcolmux VDD VSS p_pchg a0 a1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 rom_colmux

Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bh bll VSS rom_array

Xsa VDD VSS p_sae sn0 sn1 sn2 sn3 vh vl dout0 dout1 dout2 dout3 rom_sa

Xwires VSS sn0 sn1 sn2 sn3 vh vl bus p_pchg p_pchgb p_cs p_eval p_sae rom_wires

.ends rom_core
