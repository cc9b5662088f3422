* Precharge and charge-share switches

.subckt rom_share VDD VSS vpre pchg cs eval sae fs_test p_pchg p_pchgb p_cs p_eval p_sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 bh bll vh vl bus

* Phase inputs
Xpchg_in_n pchg_n pchg VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum input load on the bench buffer
Xpchg_in_p pchg_n pchg VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum input load on the bench buffer
Xcs_in_n cs_n cs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum input load
Xcs_in_p cs_n cs VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum input load
Xeval_in_n eval_n eval VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum input load, drives 1.8 um of gate
Xeval_in_p eval_n eval VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum input load
Xsae_in_n sae_n sae VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum input load
Xsae_in_p sae_n sae VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum input load
Xfs_in_n fs_n fs_test VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static test input, minimum
Xfs_in_p fs_n fs_test VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static test input, minimum
Xfs_t_n fs_t fs_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xfs_t_p fs_t fs_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum

* Latch clock for the six address latches
Xp_pchg_n p_pchg pchg_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ about 15 fF: 5.1 um of latch clocks and 8 fF of wire; the address is steady long before the latches close, so a minimum device's edge serves
Xp_pchg_p p_pchg pchg_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ twice the NMOS for equal edges

* Dummy precharge
Xp_pchgb_n p_pchgb p_pchg VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ the K joined dummies' precharge gates, their pass junctions and 3 fF of wire, in a 4 ns window: the share bench at ss_cold, which needs full dummies, reads V_CS within 3.6% of ideal
Xp_pchgb_p p_pchgb p_pchg VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ twice the NMOS for equal edges

* Discharge gate: pchg and not fs_test, 23 NMOS gates
* Drive dis with one NOR stage from pchg_n and put the static fs_t device at the supply end, so that its
* inner node stays at VDD and only the pchg_n pair switches in a read.
Xdis_pf dis_m fs_t VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ static header, wide so that the stack rises almost as fast as one 1 um device
Xdis_p dis pchg_n dis_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ 23 gates of 0.3 um and 8 fF of wire, emptied inside the 4 ns pchg window at ss_cold (share and read benches)
Xdis_n dis pchg_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ ends the discharge well before cs rises 1 ns after pchg falls
Xdis_nf dis fs_t VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ holds dis low in the full-swing test, minimum

* Full-swing precharge gate: pchg and fs_test, active low
Xpre_n1 pre_n pchg pre_m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ five precharge gates only, minimum
Xpre_n2 pre_m fs_test VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ five precharge gates only, minimum
Xpre_p1 pre_n pchg VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum
Xpre_p2 pre_n fs_test VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum

* Share gate: cs and not fs_test, as a NOR of cs_n and fs_t like the discharge gate
Xcsg_pf csg_m fs_t VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ static header, wide so that the stack rises almost as fast as one 1 um device
Xp_cs_p p_cs cs_n csg_m VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u $ twelve 0.6 um switches at K = 7 and about 32 fF of drawn and estimated wire to the dummy bank; at 0.5 um the dummies' switches clipped near 0.35 V at ss_cold
Xp_cs_n p_cs cs_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same falling edge as before, which sets the switches' injection into V_CS
Xcsg_nf p_cs fs_t VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ holds p_cs low in the full-swing test, minimum

* Eval line to the wordline footer, the row pull-ups and the join switch
Xp_eval_n p_eval eval_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 4.5 um of gate (sixteen 0.15 um row pull-ups, the footer pair, the join switch) and 6 fF of wire, on the access path
Xp_eval_p p_eval eval_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ twice the NMOS for equal edges

* Sense enable for four amplifiers
Xp_sae_n p_sae sae_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ the amplifiers' sae chain (1.2 um of gate) and 6 fF of wire; at 0.4/0.8 um this line and the sae_n inverter drew 3.6 fJ a read more (energy bench, tt)
Xp_sae_p p_sae sae_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ twice the NMOS for equal edges

* Bitline discharge, minimum leakage on a held '1'
Xbd0 bl0 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 0.3 um empties a bitline in 4 ns, and leaks little from a held '1'
Xbd1 bl1 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd2 bl2 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd3 bl3 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd4 bl4 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd5 bl5 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd6 bl6 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd7 bl7 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd8 bl8 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd9 bl9 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd10 bl10 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd11 bl11 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd12 bl12 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd13 bl13 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd14 bl14 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbd15 bl15 dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xbdh bh dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ same as a data bitline
Xbdl bll dis VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ same as a data bitline

* Sense node and reference units
Xsn0 sn0 dis VSS bus p_cs pre_n vpre VDD rom_share_unit
Xsn1 sn1 dis VSS bus p_cs pre_n vpre VDD rom_share_unit
Xsn2 sn2 dis VSS bus p_cs pre_n vpre VDD rom_share_unit
Xsn3 sn3 dis VSS bus p_cs pre_n vpre VDD rom_share_unit
Xvh vh dis VSS bus p_cs pre_n vpre VDD rom_share_unit
Xvl vl eval_n VSS bus VSS VDD vpre VDD rom_share_unit

* Idle mux junctions that a sense node has and C_H and C_L lack
Xidle_h1 vh VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of an idle 0.6 um mux device
Xidle_h2 vh VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xidle_h3 vh VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xidle_l1 vl VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of an idle 0.6 um mux device
Xidle_l2 vl VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xidle_l3 vl VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* C_H and C_L columns through a copy of a selected mux device
Xrmh bh VDD vh VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of a selected 0.6 um mux device
Xrml bll VDD vl VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of a selected 0.6 um mux device

* Trim C_L: the selected wordline lifts both reference columns as it lifts a '1' bitline, and C_L
* takes less charge from 0 V than C_H gives from V_CS, which left V_REF 15 to 24 mV above V_CS/2
Xtrim_l vl VSS cap_cmim w=1.75u l=1.75u

* Join C_H to C_L at eval
Xjoin vh p_eval vl VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ 0.6 um joins about 60 fF in well under 1 ns at ss_cold

* Copy of the join switch on the sense nodes
Xjr0 sn0 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of the join switch's junction
Xjr1 sn1 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xjr2 sn2 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xjr3 sn3 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

.ends rom_share

* One unit's own switches
.subckt rom_share_unit node dis_gate VSS bus cs_gate pre_gate vpre VDD
Xdis node dis_gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 0.3 um empties a unit in 4 ns with little leakage
Xpre node pre_gate vpre VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 0.3 um fills a unit from vpre in the 4 ns pchg window
Xcs node cs_gate bus VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ 0.6 um settles the share in the 3 ns cs window at ss_cold, where the overdrive is about 0.1 V
.ends rom_share_unit
