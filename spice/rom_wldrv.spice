* Wordline driver, NAND predecoded

.subckt rom_wldrv VDD VSS pchg eval a2 a3 a4 a5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15

* Invert pchg locally
Xn_pchgb pchgb pchg VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum, loads four latch clocks
Xp_pchgb pchgb pchg VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ small, loads four latch clocks

* Hold a[5:2] while pchg is low
Xn_pass2 a2 pchg m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ pass gate, minimum: four ns to settle
Xp_pass2 a2 pchgb m2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ pass gate, minimum
Xn_fwd2 a2b m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ storage inverter, minimum
Xp_fwd2 a2b m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ storage inverter, small: its node turns over with the address in a sequential read
Xn_out2 a2t a2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ true output, minimum: drives two NAND2 inputs
Xp_out2 a2t a2b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ true output, small
Xp_keepa2 kp2 a2b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper, off while transparent, so no fight
Xp_keepb2 m2 pchg kp2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper clock
Xn_keepb2 m2 pchgb kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper clock
Xn_keepa2 kn2 a2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ keeper, minimum

Xn_pass3 a3 pchg m3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pass3 a3 pchgb m3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_fwd3 a3b m3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_fwd3 a3b m3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_out3 a3t a3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_out3 a3t a3b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_keepa3 kp3 a3b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_keepb3 m3 pchg kp3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepb3 m3 pchgb kn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepa3 kn3 a3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

Xn_pass4 a4 pchg m4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pass4 a4 pchgb m4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_fwd4 a4b m4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_fwd4 a4b m4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_out4 a4t a4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_out4 a4t a4b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_keepa4 kp4 a4b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_keepb4 m4 pchg kp4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepb4 m4 pchgb kn4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepa4 kn4 a4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

Xn_pass5 a5 pchg m5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pass5 a5 pchgb m5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_fwd5 a5b m5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_fwd5 a5b m5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_out5 a5t a5b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_out5 a5t a5b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_keepa5 kp5 a5b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_keepb5 m5 pchg kp5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepb5 m5 pchgb kn5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xn_keepa5 kn5 a5b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* Predecode a[3:2]
Xn_pa0na pa0n a2b pa0n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stack of two, minimum: ample time before eval
Xn_pa0nb pa0n_x a3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stack of two, minimum: ample time before eval
Xp_pa0na pa0n a2b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum
Xp_pa0nb pa0n a3b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum
Xn_pa0 pa0 pa0n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum: four row devices and 25 um of wire, which settle during pchg
Xp_pa0 pa0 pa0n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ small, rises during pchg
Xn_pa1na pa1n a2t pa1n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa1nb pa1n_x a3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pa1na pa1n a2t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pa1nb pa1n a3b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa1 pa1 pa1n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pa1 pa1 pa1n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa2na pa2n a2b pa2n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa2nb pa2n_x a3t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pa2na pa2n a2b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pa2nb pa2n a3t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa2 pa2 pa2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pa2 pa2 pa2n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa3na pa3n a2t pa3n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa3nb pa3n_x a3t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pa3na pa3n a2t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pa3nb pa3n a3t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pa3 pa3 pa3n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pa3 pa3 pa3n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Predecode a[5:4]
Xn_pb0na pb0n a4b pb0n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb0nb pb0n_x a5b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb0na pb0n a4b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb0nb pb0n a5b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb0 pb0 pb0n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pb0 pb0 pb0n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb1na pb1n a4t pb1n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb1nb pb1n_x a5b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb1na pb1n a4t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb1nb pb1n a5b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb1 pb1 pb1n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pb1 pb1 pb1n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb2na pb2n a4b pb2n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb2nb pb2n_x a5t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb2na pb2n a4b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb2nb pb2n a5t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb2 pb2 pb2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pb2 pb2 pb2n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb3na pb3n a4t pb3n_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb3nb pb3n_x a5t VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb3na pb3n a4t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xp_pb3nb pb3n a5t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xn_pb3 pb3 pb3n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_pb3 pb3 pb3n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Predecode wire estimate, 25 um at 0.2 fF/um
Cw_pa0 pa0 VSS 5f
Cw_pa1 pa1 VSS 5f
Cw_pa2 pa2 VSS 5f
Cw_pa3 pa3 VSS 5f
Cw_pb0 pb0 VSS 5f
Cw_pb1 pb1 VSS 5f
Cw_pb2 pb2 VSS 5f
Cw_pb3 pb3 VSS 5f

* Eval footer and group devices, shared by the rows
* Only one pa line and one pb line are high while eval is high, so the shared nodes join no two rows.
Xn_gfoot g_foot eval VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ one footer for all rows keeps eval off sixteen NMOS gates, 1 um for the access path
Xp_gfoot g_foot eval VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ lifts the stack of the row that was selected, which helps its own pull-up past the driver threshold; 0.5 um keeps the previous wordline under 10 mV at ss_cold (decode bench)
Xn_grp0 g_grp0 pb0 g_foot VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u $ one device a group, in series with the row device and the footer
Xn_grp1 g_grp1 pb1 g_foot VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
Xn_grp2 g_grp2 pb2 g_foot VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
Xn_grp3 g_grp3 pb3 g_foot VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u

* Gate each row with its predecode lines
Xn_g0a g0 pa0 g_grp0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ row device, top of the stack of three
Xp_g0e g0 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum: with the footer pull-up, still ends the wordline within 0.37 ns of eval at ss_cold, and 0.3 um put 2.4 um more gate on p_eval
Xp_g0a g0 pa0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum: holds an idle row's gate high while eval is high
Xp_g0b g0 pb0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum
Xp_wl0 wl0 g0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ lifts about 30 fF of wordline within the eval budget: access 4.74 ns at ss_cold (read bench)
Xn_wl0 wl0 g0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ wider than half the PMOS, so that the driver switches early as the gate rises

Xn_g1a g1 pa1 g_grp0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g1e g1 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g1a g1 pa1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g1b g1 pb0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl1 wl1 g1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl1 wl1 g1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g2a g2 pa2 g_grp0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g2e g2 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g2a g2 pa2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g2b g2 pb0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl2 wl2 g2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl2 wl2 g2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g3a g3 pa3 g_grp0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g3e g3 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g3a g3 pa3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g3b g3 pb0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl3 wl3 g3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl3 wl3 g3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g4a g4 pa0 g_grp1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g4e g4 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g4a g4 pa0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g4b g4 pb1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl4 wl4 g4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl4 wl4 g4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g5a g5 pa1 g_grp1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g5e g5 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g5a g5 pa1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g5b g5 pb1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl5 wl5 g5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl5 wl5 g5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g6a g6 pa2 g_grp1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g6e g6 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g6a g6 pa2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g6b g6 pb1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl6 wl6 g6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl6 wl6 g6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g7a g7 pa3 g_grp1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g7e g7 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g7a g7 pa3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g7b g7 pb1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl7 wl7 g7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl7 wl7 g7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g8a g8 pa0 g_grp2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g8e g8 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g8a g8 pa0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g8b g8 pb2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl8 wl8 g8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl8 wl8 g8 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g9a g9 pa1 g_grp2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g9e g9 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g9a g9 pa1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g9b g9 pb2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl9 wl9 g9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl9 wl9 g9 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g10a g10 pa2 g_grp2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g10e g10 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g10a g10 pa2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g10b g10 pb2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl10 wl10 g10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl10 wl10 g10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g11a g11 pa3 g_grp2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g11e g11 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g11a g11 pa3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g11b g11 pb2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl11 wl11 g11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl11 wl11 g11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g12a g12 pa0 g_grp3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g12e g12 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g12a g12 pa0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g12b g12 pb3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl12 wl12 g12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl12 wl12 g12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g13a g13 pa1 g_grp3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g13e g13 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g13a g13 pa1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g13b g13 pb3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl13 wl13 g13 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl13 wl13 g13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g14a g14 pa2 g_grp3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g14e g14 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g14a g14 pa2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g14b g14 pb3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl14 wl14 g14 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl14 wl14 g14 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

Xn_g15a g15 pa3 g_grp3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xp_g15e g15 eval VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g15a g15 pa3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_g15b g15 pb3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xp_wl15 wl15 g15 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xn_wl15 wl15 g15 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

.ends rom_wldrv
