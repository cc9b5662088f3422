* rom_sa sense amplifier

.subckt rom_sa VDD VSS sae sn vh vl dout

* sae to track, delayed and reset
Xtrack_n track sae VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ small load on the shared sae line
Xtrack_p track sae VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ balanced edges
Xdelay_n delayed track VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ one gate delay
Xdelay_p delayed track VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ one gate delay
Xreset_n reset delayed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ drives the tail gate
Xreset_p reset delayed VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u $ drives the tail gate

* input isolation
Xiso_sn1 gate_sn1 track sn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, least injection
Xiso_sn2 gate_sn2 track sn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, least injection
Xiso_h gate_h track vh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, least injection
Xiso_l gate_l track vl VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, least injection

* Two replica stubs give sn four isolation devices, as vh and vl carry together, so the
* injection when track falls moves a sense node and the joined reference equally.
Xiso_stub1 stub1 track sn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ copy of Xiso_sn1
Xiso_stub2 stub2 track sn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ copy of Xiso_sn1
Xstub1 VSS stub1 VSS VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ copy of an input gate, biased as the inputs sit in reset
Xstub2 VSS stub2 VSS VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ copy of an input gate, biased as the inputs sit in reset

* The gates float once isolated and follow the tail node up through the channel. A fixed
* capacitance on every gate keeps them low enough for the inputs to conduct at 1.08 V.
Xcap_sn1 VDD gate_sn1 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ about 2.5 fF, inverted
Xcap_sn2 VDD gate_sn2 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ about 2.5 fF, inverted
Xcap_h VDD gate_h VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ about 2.5 fF, inverted
Xcap_l VDD gate_l VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ about 2.5 fF, inverted
Xcap_stub1 VDD stub1 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ copy of Xcap_sn1
Xcap_stub2 VDD stub2 VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ copy of Xcap_sn1

* tail and inputs
Xtail tail reset VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.4u ps=2.4u $ weak, so the inputs integrate longer, 1.4 ns at ss_cold
Xin_sn1 inner_sn gate_sn1 tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2: at 0.2 um2 the offset sigma reached 14.5 mV at ff_hot
Xin_sn2 inner_sn gate_sn2 tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2 for offset
Xin_h inner_ref gate_h tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2 for offset
Xin_l inner_ref gate_l tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2 for offset

* cross-coupled latch
Xlatch_psn out_sn out_ref inner_sn VDD sg13_lv_pmos w=1.6u l=0.2u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.32 um2, in series with the inputs
Xlatch_pref out_ref out_sn inner_ref VDD sg13_lv_pmos w=1.6u l=0.2u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.32 um2, in series with the inputs
Xlatch_nsn out_sn out_ref VSS VSS sg13_lv_nmos w=1.0u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ 0.3 um2 for matching
Xlatch_nref out_ref out_sn VSS VSS sg13_lv_nmos w=1.0u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ 0.3 um2 for matching

* Release the clear devices with track, two gate delays before the tail, so that they are
* off and take no part in the race when the tail turns on.
Xclear_sn out_sn track VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1.0u ps=1.0u $ a few fF in 12 ns
Xclear_ref out_ref track VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1.0u ps=1.0u $ a few fF in 12 ns
Xclear_isn inner_sn track VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1.0u ps=1.0u $ a few fF in 12 ns
Xclear_iref inner_ref track VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1.0u ps=1.0u $ a few fF in 12 ns

* invert latch outputs
Xsnb_n outb_sn out_sn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ equal load on both sides
Xsnb_p outb_sn out_sn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ equal load on both sides
Xrefb_n outb_ref out_ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ equal load on both sides
Xrefb_p outb_ref out_ref VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ equal load on both sides

* NAND set-reset latch
Xset_na q outb_ref set_mid VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ stacked pull-down
Xset_nb set_mid qb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ stacked pull-down
Xset_pa q outb_ref VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ light load
Xset_pb q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ light load
Xhold_na qb outb_sn hold_mid VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ stacked pull-down
Xhold_nb hold_mid q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ stacked pull-down
Xhold_pa qb outb_sn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ light load
Xhold_pb qb q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ light load

* output buffer
Xout_n dout qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ 30 um of wire and one gate
Xout_p dout qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ 30 um of wire and one gate

.ends rom_sa
