Sense amplifier offset by bisection on one of four copies

.param vref='vdd/7'
.csparam vref_level='vref'
.csparam supply='vdd'
.option noinit

Vsupply VDD 0 {vdd}

* phases
Vload_in load_in 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
Vsae_in sae_in 0 pwl(0 0 0.8n 0 0.85n {vdd})
Xload_buf load load_in VDD 0 sg13g2_buf_1
Xsae_buf sae sae_in VDD 0 sg13g2_buf_4
Csae sae 0 8f $ 40 um at 0.2 fF/um

* input levels
Vref_level ref_level 0 {vref}
Vone_level one_level 0 {2*vref}
Vtest test_level 0 {vref}

* Size the reference switch to its share of capacitance (two units and eight gates against
* one unit and four gates), so that the switches' injection leaves no offset of their own.
Xswitch_sn0 sn0 load test_level 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_sn1 sn1 load 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_sn2 sn2 load 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_sn3 sn3 load one_level 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_ref ref load ref_level 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.21p as=0.21p pd=2.0u ps=2.0u

* data units and shared reference
Xunit0 sn0 0 cap_cmim w=3.1u l=3.1u
Xunit1 sn1 0 cap_cmim w=3.1u l=3.1u
Xunit2 sn2 0 cap_cmim w=3.1u l=3.1u
Xunit3 sn3 0 cap_cmim w=3.1u l=3.1u
Xreference ref 0 cap_cmim w=4.42u l=4.42u

* amplifiers
Xsa VDD 0 sae sn0 sn1 sn2 sn3 ref ref dout0 dout1 dout2 dout3 rom_sa

* output loads
Cwire0 dout0 0 6f $ 30 um at 0.2 fF/um
Cwire1 dout1 0 6f $ 30 um at 0.2 fF/um
Cwire2 dout2 0 6f $ 30 um at 0.2 fF/um
Cwire3 dout3 0 6f $ 30 um at 0.2 fF/um
Xnext0 next0 dout0 VDD 0 sg13g2_inv_1
Xnext1 next1 dout1 VDD 0 sg13g2_inv_1
Xnext2 next2 dout2 VDD 0 sg13g2_inv_1
Xnext3 next3 dout3 VDD 0 sg13g2_inv_1

* start the output latches opposite to their answers at full signal
.ic v(xsa.xamp0.q)=0 v(xsa.xamp0.qb)={vdd} v(xsa.xamp1.q)={vdd} v(xsa.xamp1.qb)=0
.ic v(xsa.xamp2.q)={vdd} v(xsa.xamp2.qb)=0 v(xsa.xamp3.q)=0 v(xsa.xamp3.qb)={vdd}

.control
save sae dout0 dout1 xsa.xamp0.out_sn xsa.xamp0.out_ref
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let lower = -vref_level
let upper = vref_level
let rise_time = 0
let fall_time = 0
let failed = 0
let step = 0
while step lt 11
  if step eq 0
    let dv = upper
  else
    if step eq 1
      let dv = lower
    else
      let dv = (lower + upper)/2
    end
  end
  alter vtest dc = vref_level + dv
  * Cap the time step at 20 ps: one ff_hot sample lost its time step on the load buffer's
  * falling edge under the default 50 ps. Run 8 ns past sae, because at ss_cold an input
  * 1.5 mV from the trip point brings dout0 to 90% only at 4.0 ns, and a 3.9 ns run reported
  * no clean decision there.
  tran 50p 9n 0 20p

  * read the decision of copy 0
  let last = length(time) - 1
  let out_sn = v(xsa.xamp0.out_sn)[last]
  let out_ref = v(xsa.xamp0.out_ref)[last]
  let data = v(dout0)[last]
  let one = (out_ref gt half) & (out_sn lt low) & (data gt high)
  let zero = (out_sn gt half) & (out_ref lt low) & (data lt low)
  let dv_mv = 1000*dv
  echo "step $&step at $&dv_mv mV: out_sn $&out_sn out_ref $&out_ref dout $&data"
  * An input within a few mV of the trip point can leave the latch undecided when the output latch
  * samples it. Late in the search, take that input as the trip point; anywhere else it is a failure.
  if (one eq 0) & (zero eq 0)
    if (step gt 1) & (upper - lower lt 0.01)
      echo "note: copy 0 was still deciding at $&dv_mv mV, inside the last 10 mV bracket, taken as its trip point"
      let lower = dv
      let upper = dv
      break
    end
    echo "Error: copy 0 made no clean decision at $&dv_mv mV"
    let failed = 1
    break
  end

  * check the bracket and time both edges at full signal
  if step eq 0
    if one eq 0
      echo "Error: copy 0 reads 0 at +V_CS/2, so the search has no bracket"
      let failed = 1
      break
    end
    meas tran sense_rise trig v(sae) val=$&half rise=1 targ v(dout0) val=$&high rise=1
    meas tran sense_fall trig v(sae) val=$&half rise=1 targ v(dout1) val=$&low fall=1
    let rise_time = sense_rise
    let fall_time = sense_fall
  end
  if step eq 1
    if zero eq 0
      echo "Error: copy 0 reads 1 at -V_CS/2, so the search has no bracket"
      let failed = 1
      break
    end
  end

  * halve the bracket
  if step gt 1
    if one
      let upper = dv
    else
      let lower = dv
    end
  end
  destroy
  let step = step + 1
end

if failed eq 0
  let offset_mv = 500*(lower + upper)
  let sense_ns = 1e9*rise_time
  if fall_time gt rise_time
    let sense_ns = 1e9*fall_time
  end
  echo "offset_mv = $&offset_mv"
  echo "sense_ns = $&sense_ns"
end
.endc

.end
