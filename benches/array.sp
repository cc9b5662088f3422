ROM array alone: a '1' bitline under the most '0' cells held through a 10 ns evaluate

.param vdd=1.2

* Array, with the retain column and row taken from the code
.include ../build/array_target.inc

* Supplies
Vdd vdd 0 {vdd}
Vcs vcs 0 {2*vdd/7}

* Phases through kit buffers: preset until 2 ns, then the wordline from 3 ns to 13.6 ns
Vpchg pchg_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Veval eval_src 0 pwl(0 0 3n 0 3.05n {vdd} 13.55n {vdd} 13.6n 0)
Xb_pchg pchg pchg_src vdd 0 sg13g2_buf_2
Xb_wl wl_target eval_src vdd 0 sg13g2_buf_2

* Preset the target bitline to V_CS at K = 2
Xpre vcs pchg bl_target 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Discharge the other bitlines as in a read
Xd1 bl_other1 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd2 bl_other2 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd3 bl_other3 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd4 bl_other4 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd5 bl_other5 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd6 bl_other6 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd7 bl_other7 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd8 bl_other8 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd9 bl_other9 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd10 bl_other10 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd11 bl_other11 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd12 bl_other12 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd13 bl_other13 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd14 bl_other14 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd15 bl_other15 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd16 bl_other16 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd17 bl_other17 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd18 bl_other18 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd19 bl_other19 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd20 bl_other20 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd21 bl_other21 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd22 bl_other22 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd23 bl_other23 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd24 bl_other24 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xd25 bl_other25 pchg 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Hold the other wordlines low
Xh1 wl_other1 0 vdd 0 sg13g2_buf_1
Xh2 wl_other2 0 vdd 0 sg13g2_buf_1
Xh3 wl_other3 0 vdd 0 sg13g2_buf_1
Xh4 wl_other4 0 vdd 0 sg13g2_buf_1
Xh5 wl_other5 0 vdd 0 sg13g2_buf_1
Xh6 wl_other6 0 vdd 0 sg13g2_buf_1
Xh7 wl_other7 0 vdd 0 sg13g2_buf_1
Xh8 wl_other8 0 vdd 0 sg13g2_buf_1
Xh9 wl_other9 0 vdd 0 sg13g2_buf_1
Xh10 wl_other10 0 vdd 0 sg13g2_buf_1
Xh11 wl_other11 0 vdd 0 sg13g2_buf_1
Xh12 wl_other12 0 vdd 0 sg13g2_buf_1
Xh13 wl_other13 0 vdd 0 sg13g2_buf_1
Xh14 wl_other14 0 vdd 0 sg13g2_buf_1
Xh15 wl_other15 0 vdd 0 sg13g2_buf_1

* Evaluate from 3.5 ns to 13.5 ns, with the wordline settled high at both ends. Taken from the
* wordline's edges instead, the ratio would hold its kick and the '1' cell's charge sharing with
* its own floating source, which on the array alone outweigh the leakage.
.meas tran v_open find v(bl_target) at=3.5n
.meas tran v_shut find v(bl_target) at=13.5n
.meas tran wl_low min v(wl_target) from=3.5n to=13.5n
.meas tran wordline_pct param='100*wl_low/vdd'

* Report -1 unless the wordline was high and the bitline started near V_CS, so that a '1' cell that was
* never opened or a bitline that was never preset cannot pass
.meas tran kept_pct param='(wl_low > 0.9*vdd) * (v_open > vdd/7) ? 100*v_shut/v_open : -1'
.meas tran zeros param='column_zeros'

.save v(bl_target) v(wl_target) v(pchg)
.tran 5p 15n
.end
