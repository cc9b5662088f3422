Offset of each of the four drawn sense amplifiers, by bisection

.param vref='vdd/7'
.csparam vref_level='vref'
.csparam bracket=0.064
* Run 8 ns past sae at 1.08 V, where an input 1.5 mV from the trip point brings dout to 90% only
* 4 ns after sae at ss_cold, and 4 ns past it at the faster supplies
.csparam run_length='vdd < 1.15 ? 9e-9 : 5e-9'
.csparam supply='vdd'
* Amplifier 0 stands next to the sae chain, where reset couples 0.34 fF into inner_sn against
* 0.23 fF into inner_ref, and sae reaches inner_sn alone; the other three see neither
.csparam worst=0
.option noinit

Vsupply VDD 0 {vdd}

* Phases
Vload_in load_in 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
Vsae_in sae_in 0 pwl(0 0 0.8n 0 0.85n {vdd})
Xload_buf load load_in VDD 0 sg13g2_buf_1
Xsae_buf sae sae_in VDD 0 sg13g2_buf_4
Csae sae 0 8f $ 40 um at 0.2 fF/um

* One test level for each amplifier, bisected together
Vref_level ref_level 0 {vref}
Vtest0 test0 0 {vref}
Vtest1 test1 0 {vref}
Vtest2 test2 0 {vref}
Vtest3 test3 0 {vref}

* Size the reference switch to its share of capacitance (two units and eight gates against
* one unit and four gates), so that the switches' injection leaves no offset of their own.
Xswitch_sn0 sn0 load test0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_sn1 sn1 load test1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_sn2 sn2 load test2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_sn3 sn3 load test3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xswitch_ref ref load ref_level 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.21p as=0.21p pd=2.0u ps=2.0u

* Data units and the shared reference
Xunit0 sn0 0 cap_cmim w=3.1u l=3.1u
Xunit1 sn1 0 cap_cmim w=3.1u l=3.1u
Xunit2 sn2 0 cap_cmim w=3.1u l=3.1u
Xunit3 sn3 0 cap_cmim w=3.1u l=3.1u
Xreference ref 0 cap_cmim w=4.42u l=4.42u

Xsa VDD 0 sae sn0 sn1 sn2 sn3 ref ref dout0 dout1 dout2 dout3 rom_sa

* Output loads
Cwire0 dout0 0 6f $ 30 um at 0.2 fF/um
Cwire1 dout1 0 6f $ 30 um at 0.2 fF/um
Cwire2 dout2 0 6f $ 30 um at 0.2 fF/um
Cwire3 dout3 0 6f $ 30 um at 0.2 fF/um
Xnext0 next0 dout0 VDD 0 sg13g2_inv_1
Xnext1 next1 dout1 VDD 0 sg13g2_inv_1
Xnext2 next2 dout2 VDD 0 sg13g2_inv_1
Xnext3 next3 dout3 VDD 0 sg13g2_inv_1

.control
save sae dout0 dout1 dout2 dout3
let high = 0.9*supply
let low = 0.1*supply
* Start from +-64 mV, past 6 sigma at every corner, and halve it eight times to 0.5 mV
let lower = 0*vector(4) - bracket
let upper = 0*vector(4) + bracket
let dv = 0*vector(4)
let failed = 0
let step = 0

* Decide from dout alone, since a layout under test keeps only its port names
while step lt 10
  if step eq 0
    let dv = upper
  else
    if step eq 1
      let dv = lower
    else
      let dv = (lower + upper)/2
    end
  end
  let level = vref_level + dv[0]
  alter vtest0 dc = level
  let level = vref_level + dv[1]
  alter vtest1 dc = level
  let level = vref_level + dv[2]
  alter vtest2 dc = level
  let level = vref_level + dv[3]
  alter vtest3 dc = level

  tran 50p $&run_length 0 20p

  let last = length(time) - 1
  let data = 0*vector(4)
  let data[0] = v(dout0)[last]
  let data[1] = v(dout1)[last]
  let data[2] = v(dout2)[last]
  let data[3] = v(dout3)[last]
  let amp = 0
  while amp lt 4
    let out = data[amp]
    let trial = 1000*dv[amp]
    let one = out gt high
    let zero = out lt low
    * An input on the trip point can leave the latch still deciding when the run ends. Inside the
    * bracket that input is the trip point; at the bracket's ends it is a failure.
    if (one eq 0) & (zero eq 0)
      if step gt 1
        echo "note: amplifier $&amp still deciding at $&trial mV, inside its bracket, taken as its trip point"
        let lower[amp] = dv[amp]
        let upper[amp] = dv[amp]
      else
        echo "Error: amplifier $&amp made no clean decision at $&trial mV (dout $&out V)"
        let failed = 1
      end
    else
      if (step eq 0) & (one eq 0)
        echo "Error: amplifier $&amp reads 0 at +64 mV, so the search has no bracket"
        let failed = 1
      end
      if (step eq 1) & (zero eq 0)
        echo "Error: amplifier $&amp reads 1 at -64 mV, so the search has no bracket"
        let failed = 1
      end
      if step gt 1
        if one
          let upper[amp] = dv[amp]
        else
          let lower[amp] = dv[amp]
        end
      end
    end
    let amp = amp + 1
  end
  if failed
    break
  end
  destroy
  let step = step + 1
end

if failed eq 0
  let trip = 500*(lower + upper)
  let offset0_mv = trip[0]
  let offset1_mv = trip[1]
  let offset2_mv = trip[2]
  let offset3_mv = trip[3]
  let offset_mv = trip[worst]
  echo "offset0_mv = $&offset0_mv"
  echo "offset1_mv = $&offset1_mv"
  echo "offset2_mv = $&offset2_mv"
  echo "offset3_mv = $&offset3_mv"
  echo "offset_mv = $&offset_mv"
  let systematic_mv = vecmax(abs(trip))
  echo "systematic_mv = $&systematic_mv"
end
.endc

.end
