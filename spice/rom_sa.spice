* rom_sa sense amplifiers

* One amplifier: input isolation, PMOS input quad, latch and output set-reset latch
.subckt rom_sa_amp VDD VSS track reset sn vh vl dout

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
Xtail tail reset VDD VDD sg13_lv_pmos w=0.45u l=0.25u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u $ sets the decision time; at 0.15 um the drawn inner and out wiring brought sae to dout to 4.1 ns at ss_cold, 2.6 ns at 0.45 um with the chain drivers below
Xin_sn1 inner_sn gate_sn1 tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2: at 0.2 um2 the offset sigma reached 14.5 mV at ff_hot
Xin_sn2 inner_sn gate_sn2 tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2 for offset
Xin_h inner_ref gate_h tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2 for offset
Xin_l inner_ref gate_l tail VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 um2 for offset

* cross-coupled latch
Xlatch_psn out_sn out_ref inner_sn VDD sg13_lv_pmos w=0.4u l=0.2u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ small: the weak tail sets the current, and the input pair the offset
Xlatch_pref out_ref out_sn inner_ref VDD sg13_lv_pmos w=0.4u l=0.2u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ small: the weak tail sets the current, and the input pair the offset
Xlatch_nsn out_sn out_ref VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 0.09 um2, long for matching at a small gate load
Xlatch_nref out_ref out_sn VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ 0.09 um2, long for matching at a small gate load

* Clear the latch and both inner nodes to VSS, so that the inputs sit in reset as the stubs
* and the dummies' copies are biased. track releases them two gate delays before the tail.
Xclear_sn out_sn track VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, a few fF in 12 ns
Xclear_ref out_ref track VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, a few fF in 12 ns
Xclear_isn inner_sn track VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, a few fF in 12 ns
Xclear_iref inner_ref track VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, a few fF in 12 ns

* invert latch outputs
Xsnb_n outb_sn out_sn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, equal load on both sides
Xsnb_p outb_sn out_sn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ drives one NAND input
Xrefb_n outb_ref out_ref VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, equal load on both sides
Xrefb_p outb_ref out_ref VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ drives one NAND input

* NAND set-reset latch
Xset_na q outb_ref set_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stacked pull-down, small: the latch turns over only when the data does
Xset_nb set_mid qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stacked pull-down, small
Xset_pa q outb_ref VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1u ps=1u $ light load
Xset_pb q qb VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1u ps=1u $ light load
Xhold_na qb outb_sn hold_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stacked pull-down, small: the latch turns over only when the data does
Xhold_nb hold_mid q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ stacked pull-down, small
Xhold_pa qb outb_sn VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1u ps=1u $ light load
Xhold_pb qb q VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1u ps=1u $ light load

* output buffer
Xout_n dout qb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ 30 um of wire and one gate; dout at 90% well inside its sampling margin at ss_cold
Xout_p dout qb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u $ 30 um of wire and one gate

.ends rom_sa_amp

.subckt rom_sa VDD VSS sae sn0 sn1 sn2 sn3 vh vl dout0 dout1 dout2 dout3

* The track and reset lines gate each other. As sae rises, track falls (isolation and clears
* off) two gate delays before reset turns the tails on; as sae falls, reset turns the tails
* off before track clears the latches, so no tail ever drives a clear device.

* track = NOR(sae, tail_on)
Xtrack_na track sae VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ isolates all 24 gates over 31 fF of drawn track line; its edge starts the decision
Xtrack_nb track tail_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, sae already holds track low
Xtrack_pa track_mid sae VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ slow rise is harmless, the next read is 12 ns away
Xtrack_pb track tail_on track_mid VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ slow rise is harmless, the next read is 12 ns away
Xtrackb_n track_b track VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ one gate delay, minimum
Xtrackb_p track_b track VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ one gate delay, minimum

* reset = NAND(sae, track_b)
Xreset_na reset sae reset_mid VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ four 0.45 um tails and 9 fF of drawn reset line
Xreset_nb reset_mid track_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ four 0.45 um tails and 9 fF of drawn reset line
Xreset_pa reset sae VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ turns the tails off as sae falls
Xreset_pb reset track_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum, sae already holds reset high
Xtailon_n tail_on reset VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u $ minimum
Xtailon_p tail_on reset VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ minimum

* Four amplifiers side by side
Xamp0 VDD VSS track reset sn0 vh vl dout0 rom_sa_amp
Xamp1 VDD VSS track reset sn1 vh vl dout1 rom_sa_amp
Xamp2 VDD VSS track reset sn2 vh vl dout2 rom_sa_amp
Xamp3 VDD VSS track reset sn3 vh vl dout3 rom_sa_amp

.ends rom_sa
