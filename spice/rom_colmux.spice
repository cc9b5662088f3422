* Column mux, 4:1 NMOS

.subckt rom_colmux VDD VSS pchg a0 a1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sn0 sn1 sn2 sn3

* Invert pchg locally
Xn_pchgb pchgb pchg VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum, loads two latch clocks
Xp_pchgb pchgb pchg VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ small, loads two latch clocks

* Hold a[1:0] while pchg is low
Xn_pass0 a0 pchg m0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ pass gate, minimum: four ns to settle
Xp_pass0 a0 pchgb m0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ pass gate, minimum
Xn_fwd0 a0b m0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ storage inverter, minimum
Xp_fwd0 a0b m0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ storage inverter, small: a0 turns over every cycle in a sequential read
Xn_out0 a0t a0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ true output, minimum: drives two NAND2 inputs
Xp_out0 a0t a0b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ true output, small
Xp_keepa0 kp0 a0b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper, off while transparent, so no fight
Xp_keepb0 m0 pchg kp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper clock
Xn_keepb0 m0 pchgb kn0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper clock
Xn_keepa0 kn0 a0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper, minimum

Xn_pass1 a1 pchg m1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pass1 a1 pchgb m1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_fwd1 a1b m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_fwd1 a1b m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_out1 a1t a1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_out1 a1t a1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_keepa1 kp1 a1b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_keepb1 m1 pchg kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepb1 m1 pchgb kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepa1 kn1 a1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* Decode column group
Xn_sel0na sel0n a0b sel0n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stack of two, minimum
Xn_sel0nb sel0n_x a1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stack of two, minimum
Xp_sel0na sel0n a0b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum
Xp_sel0nb sel0n a1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum
Xn_sel0 sel0 sel0n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, settles during pchg
Xp_sel0 sel0 sel0n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ pulls sel to VDD for the full pass overdrive; 0.3 um still does it inside pchg, and a select line turns over every cycle in a sequential read
Xn_sel1na sel1n a0t sel1n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel1nb sel1n_x a1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_sel1na sel1n a0t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_sel1nb sel1n a1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel1 sel1 sel1n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_sel1 sel1 sel1n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel2na sel2n a0b sel2n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel2nb sel2n_x a1t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_sel2na sel2n a0b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_sel2nb sel2n a1t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel2 sel2 sel2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_sel2 sel2 sel2n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel3na sel3n a0t sel3n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel3nb sel3n_x a1t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_sel3na sel3n a0t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_sel3nb sel3n a1t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_sel3 sel3 sel3n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_sel3 sel3 sel3n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Select wire estimate, 20 um at 0.2 fF/um
Cw_sel0 sel0 VSS 4f
Cw_sel1 sel1 VSS 4f
Cw_sel2 sel2 VSS 4f
Cw_sel3 sel3 VSS 4f

* Pass bit i of group c from bl[4i+c] to sn[i]
Xn_mux0 bl0 sel0 sn0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ minimum L, as a longer gate leaks more; W 0.6 um for a fast '0', while three idle devices leak about 3 nA at ff_hot
Xn_mux1 bl1 sel1 sn0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux2 bl2 sel2 sn0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux3 bl3 sel3 sn0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux4 bl4 sel0 sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux5 bl5 sel1 sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux6 bl6 sel2 sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux7 bl7 sel3 sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux8 bl8 sel0 sn2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux9 bl9 sel1 sn2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux10 bl10 sel2 sn2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux11 bl11 sel3 sn2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux12 bl12 sel0 sn3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux13 bl13 sel1 sn3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux14 bl14 sel2 sn3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xn_mux15 bl15 sel3 sn3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

.ends rom_colmux
