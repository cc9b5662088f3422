* Dummy bitline bank

.subckt rom_dummy VDD VSS vpre p_pchgb p_cs k0 k1 k2 dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bus

* Thermometer enables, active low: join index t is on for K > t
* K >= 1
Xe0_p1 e0_m1 k0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static decode of k, minimum
Xe0_p2 e0_m2 k1 e0_m1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe0_p3 en0_n k2 e0_m2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe0_n1 en0_n k0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static decode of k, minimum
Xe0_n2 en0_n k1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe0_n3 en0_n k2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* K >= 2
Xe1_p1 e1_m1 k1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe1_p2 en1_n k2 e1_m1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe1_n1 en1_n k1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe1_n2 en1_n k2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* K >= 3: k2 or (k1 and k0)
Xe2_p1 e2_m1 k2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe2_p2 en2_n k1 e2_m1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe2_p3 en2_n k0 e2_m1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe2_n1 en2_n k2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe2_n2 en2_n k1 e2_m2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe2_n3 e2_m2 k0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* K >= 4
Xe3_p en3_n k2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe3_n en3_n k2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* K >= 5: k2 and (k1 or k0)
Xe4_p1 en4_n k2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe4_p2 e4_m1 k1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe4_p3 en4_n k0 e4_m1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe4_n1 en4_n k2 e4_m2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe4_n2 e4_m2 k1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe4_n3 e4_m2 k0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* K >= 6
Xe5_p1 en5_n k2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe5_p2 en5_n k1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe5_n1 en5_n k2 e5_m1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe5_n2 e5_m1 k1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* K = 7
Xe6_p1 en6_n k2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe6_p2 en6_n k1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe6_p3 en6_n k0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe6_n1 en6_n k2 e6_m1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe6_n2 e6_m1 k1 e6_m2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe6_n3 e6_m2 k0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* Invert for the active-high enables
Xen0_p en0 en0_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen0_n en0 en0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xen1_p en1 en1_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen1_n en1 en1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xen2_p en2 en2_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen2_n en2 en2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xen3_p en3 en3_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen3_n en3 en3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xen4_p en4 en4_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen4_n en4 en4_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xen5_p en5 en5_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen5_n en5 en5_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum
Xen6_p en6 en6_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ static, minimum
Xen6_n en6 en6_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static, minimum

* Gate the phases: only the joined dummies see p_cs and p_pchgb, and the others sit at vpre with
* nothing switching. A dummy that K joins for the first time during the search is already full,
* because its precharge stayed on while it was unjoined.
Xs0 p_cs p_pchgb en0 en0_n gate0 pchgb0 VDD VSS rom_dummy_enable
Xs1 p_cs p_pchgb en4 en4_n gate1 pchgb1 VDD VSS rom_dummy_enable
Xs2 p_cs p_pchgb en1 en1_n gate2 pchgb2 VDD VSS rom_dummy_enable
Xs3 p_cs p_pchgb en5 en5_n gate3 pchgb3 VDD VSS rom_dummy_enable
Xs4 p_cs p_pchgb en2 en2_n gate4 pchgb4 VDD VSS rom_dummy_enable
Xs5 p_cs p_pchgb en6 en6_n gate5 pchgb5 VDD VSS rom_dummy_enable
Xs6 p_cs p_pchgb en3 en3_n gate6 pchgb6 VDD VSS rom_dummy_enable

* Dummies in physical order; join order 0, 4, 1, 5, 2, 6, 3 keeps joined ones apart up to K = 4
Xd0 dbl0 gate0 pchgb0 bus vpre VDD VSS rom_dummy_unit
Xd1 dbl1 gate1 pchgb1 bus vpre VDD VSS rom_dummy_unit
Xd2 dbl2 gate2 pchgb2 bus vpre VDD VSS rom_dummy_unit
Xd3 dbl3 gate3 pchgb3 bus vpre VDD VSS rom_dummy_unit
Xd4 dbl4 gate4 pchgb4 bus vpre VDD VSS rom_dummy_unit
Xd5 dbl5 gate5 pchgb5 bus vpre VDD VSS rom_dummy_unit
Xd6 dbl6 gate6 pchgb6 bus vpre VDD VSS rom_dummy_unit

* Edge dummy, never joined: switch off, precharge on
Xd7 dbl7 VSS VSS bus vpre VDD VSS rom_dummy_unit
.ends rom_dummy

* Pass p_cs and p_pchgb to one dummy while it is joined, else hold its switch off and its precharge on
.subckt rom_dummy_enable p_cs p_pchgb en en_n gate pchgb VDD VSS

* Pass the share switch gate. It follows p_cs through the pair, as the data units' switches
* follow p_cs directly, so its edge and injection stay those of a sense node's switch.
Xcs_n gate en p_cs VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum: every joinable dummy's pair loads p_cs, and a 0.6 um switch gate is a light load
Xcs_p gate en_n p_cs VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ same as the NMOS, passes the top of the edge
Xcs_off gate en_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static hold, minimum

* Pass the precharge gates
Xpre_n pchgb en p_pchgb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum: loads p_pchgb at every dummy, and 0.9 um of precharge gates settle well inside the pchg window
Xpre_p pchgb en_n p_pchgb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ same as the NMOS, passes the top of the edge
Xpre_on pchgb en_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ static hold, minimum
.ends rom_dummy_enable

* One dummy: precharge, share switch and a copy of every load that a data unit has
.subckt rom_dummy_unit node gate pchgb bus vpre VDD VSS

* Precharge from vpre, in place of a data bitline's 0.3 um discharge device
Xpre node pchgb vpre VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 0.3 um fills the dummy in the 4 ns pchg window

* Share switch, as on a sense node
Xcs node gate bus VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as a sense node's share switch

* Copies of a data unit's loads: selected mux, three idle mux devices, sense-node discharge, full-swing precharge, join switch
Xmux node VDD node VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of a selected 0.6 um mux device
Xidle1 node VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copies of the three idle mux devices
Xidle2 node VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xidle3 node VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
Xdis node VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ copy of the sense-node discharge device
Xfs node VDD vpre VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ copy of the full-swing precharge device
Xjoin node VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of the join switch's junction

* Four amplifier input copies, as rom_sa holds its inputs in reset: isolation device, input gate, gate capacitor
Xiso1 g1 VDD node VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ copies of rom_sa's isolation device, input and gate capacitor
Xin1 VSS g1 VSS VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u
Xcap1 VDD g1 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
Xiso2 g2 VDD node VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xin2 VSS g2 VSS VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u
Xcap2 VDD g2 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
Xiso3 g3 VDD node VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xin3 VSS g3 VSS VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u
Xcap3 VDD g3 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
Xiso4 g4 VDD node VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xin4 VSS g4 VSS VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u
Xcap4 VDD g4 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

* Gate precharge of the copies: an isolation copy passes its gate only up to VDD - Vtn, so without
* these the copies gave charge from VDD - Vtn down alone. That charge moved with Vtn, and the MIM trim
* that replaced it did not, which moved V_CS from -7% to +5% at the passives-against-transistors corners
Xgp1 g1 pchgb vpre VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum: fills a copy's gates well inside the pchg window
Xgp2 g2 pchgb vpre VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xgp3 g3 pchgb vpre VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xgp4 g4 pchgb vpre VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* Trim: with the copy gates precharged, a dummy still gives about 3 fF less over VDD to V_CS than a
* data unit takes over 0 to V_CS, because its junctions and the copies' gate capacitance shrink with
* bias. It is under a tenth of the dummy's charge, so its own spread at the bcs and wcs corners moves
* V_CS by about 1%.
Xtrim node VSS cap_cmim w=1.25u l=1.25u $ about 2.5 fF at 1.5 fF/um2: leaves the dummy 2% under a data unit at tt, which the cs switches' injection fills

.ends rom_dummy_unit
