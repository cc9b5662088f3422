ROM array alone: a '1' bitline under the most '0' cells held through a 10 ns evaluate

.param vdd=1.2

* Array, with the retain column and row taken from the code, and the other lines held as in a read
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
