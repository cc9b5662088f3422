Sense amplifier input noise at its decision point

.param vcs='2*vdd/7'
.csparam supply='vdd'

* The [spice] options select KLU, and ngspice refuses .noise under KLU. This line selects the
* sparse solver again for this deck alone, so that the transient benches keep KLU.
.options sparse

Vsupply VDD 0 {vdd}

* phases of the decision copy
Vsae_in sae_in 0 pwl(0 0 0.8n 0 0.85n {vdd})
Xsae_buf sae sae_in VDD 0 sg13g2_buf_4
Csae sae 0 8f $ 40 um at 0.2 fF/um

* sae of the held copy, high throughout
Vheld_sae_in held_sae_in 0 {vdd}
Xheld_sae_buf held_sae held_sae_in VDD 0 sg13g2_buf_4
Cheld_sae held_sae 0 8f $ 40 um at 0.2 fF/um

* input levels at V_CS/2, the data 10 mV above
Vlevel level 0 {vcs/2}
Vdata data_level 0 {vcs/2 + 10m}
Rdata0 data_level sn0 2k
Rdata1 data_level sn1 2k
Rdata2 data_level sn2 2k
Rdata3 data_level sn3 2k
Rref level ref 2k

* decision copy, amplifier 0 timed
Xsa VDD 0 sae sn0 sn1 sn2 sn3 ref ref dout0 dout1 dout2 dout3 rom_sa
Cwire0 dout0 0 6f $ 30 um at 0.2 fF/um
Cwire1 dout1 0 6f $ 30 um at 0.2 fF/um
Cwire2 dout2 0 6f $ 30 um at 0.2 fF/um
Cwire3 dout3 0 6f $ 30 um at 0.2 fF/um
Xnext0 next0 dout0 VDD 0 sg13g2_inv_1
Xnext1 next1 dout1 VDD 0 sg13g2_inv_1
Xnext2 next2 dout2 VDD 0 sg13g2_inv_1
Xnext3 next3 dout3 VDD 0 sg13g2_inv_1

* The isolated gates float, and the tail carries them about 0.4 V above V_CS/2 before the
* latch decides. The held copy's gates are therefore set by their hierarchical names to the
* level that the decision copy reaches, and Vin carries the noise input on the data side.
Vgate gate_level 0 0
Vin data_gates gate_level dc 0 ac 1
Vgate_sn1 xheld.xamp0.gate_sn1 data_gates 0
Vgate_sn2 xheld.xamp0.gate_sn2 data_gates 0
Vstub1 xheld.xamp0.stub1 level 0
Vstub2 xheld.xamp0.stub2 level 0
Vgate_h xheld.xamp0.gate_h gate_level 0
Vgate_l xheld.xamp0.gate_l gate_level 0

* At its own DC balance the held latch sinks the whole tail current in its NMOS pair. That lifts
* the tail and inner nodes and leaves the inputs in deep triode, and the latch's own noise is
* referred through a gain of 0.07 (9.4 mV at tt). Noiseless common-mode sinks therefore hold
* the tail, inner and output levels where the decision copy has them as its outputs part. They
* carry the current that charges those nodes in the transient and leave the difference alone.
Vtail_level tail_level 0 0
Vinner_level inner_level 0 0
Vout_level out_level 0 0
Bsink_tail xheld.xamp0.tail 0 i = 10m*(v(xheld.xamp0.tail) - v(tail_level))
Bsink_inner_sn xheld.xamp0.inner_sn 0 i = 10m*((v(xheld.xamp0.inner_sn) + v(xheld.xamp0.inner_ref))/2 - v(inner_level))
Bsink_inner_ref xheld.xamp0.inner_ref 0 i = 10m*((v(xheld.xamp0.inner_sn) + v(xheld.xamp0.inner_ref))/2 - v(inner_level))
Bsink_out_sn xheld.xamp0.out_sn 0 i = 10m*((v(xheld.xamp0.out_sn) + v(xheld.xamp0.out_ref))/2 - v(out_level))
Bsink_out_ref xheld.xamp0.out_ref 0 i = 10m*((v(xheld.xamp0.out_sn) + v(xheld.xamp0.out_ref))/2 - v(out_level))

* Hold amplifiers 1 to 3 at their own balance with every gate on gate_level and no ac input.
* Isolated gates would float to a level set by leakage, and balanced copies reach amplifier 0
* only as common mode on the shared track and reset lines.
Vgate1_sn1 xheld.xamp1.gate_sn1 gate_level 0
Vgate1_sn2 xheld.xamp1.gate_sn2 gate_level 0
Vstub1_1 xheld.xamp1.stub1 level 0
Vstub1_2 xheld.xamp1.stub2 level 0
Vgate1_h xheld.xamp1.gate_h gate_level 0
Vgate1_l xheld.xamp1.gate_l gate_level 0
Vgate2_sn1 xheld.xamp2.gate_sn1 gate_level 0
Vgate2_sn2 xheld.xamp2.gate_sn2 gate_level 0
Vstub2_1 xheld.xamp2.stub1 level 0
Vstub2_2 xheld.xamp2.stub2 level 0
Vgate2_h xheld.xamp2.gate_h gate_level 0
Vgate2_l xheld.xamp2.gate_l gate_level 0
Vgate3_sn1 xheld.xamp3.gate_sn1 gate_level 0
Vgate3_sn2 xheld.xamp3.gate_sn2 gate_level 0
Vstub3_1 xheld.xamp3.stub1 level 0
Vstub3_2 xheld.xamp3.stub2 level 0
Vgate3_h xheld.xamp3.gate_h gate_level 0
Vgate3_l xheld.xamp3.gate_l gate_level 0

* held copy
Xheld VDD 0 held_sae level level level level level level held_dout0 held_dout1 held_dout2 held_dout3 rom_sa
Cheld_wire0 held_dout0 0 6f $ 30 um at 0.2 fF/um
Cheld_wire1 held_dout1 0 6f $ 30 um at 0.2 fF/um
Cheld_wire2 held_dout2 0 6f $ 30 um at 0.2 fF/um
Cheld_wire3 held_dout3 0 6f $ 30 um at 0.2 fF/um
Xheld_next0 held_next0 held_dout0 VDD 0 sg13g2_inv_1
Xheld_next1 held_next1 held_dout1 VDD 0 sg13g2_inv_1
Xheld_next2 held_next2 held_dout2 VDD 0 sg13g2_inv_1
Xheld_next3 held_next3 held_dout3 VDD 0 sg13g2_inv_1

.control
save sae xsa.reset xsa.xamp0.out_sn xsa.xamp0.out_ref xsa.xamp0.inner_sn xsa.xamp0.inner_ref xsa.xamp0.tail
save xsa.xamp0.gate_sn1 xsa.xamp0.gate_sn2 xsa.xamp0.gate_h xsa.xamp0.gate_l
save xheld.xamp0.out_sn xheld.xamp0.out_ref xheld.xamp0.inner_sn xheld.xamp0.inner_ref xheld.xamp0.tail xheld.reset
let half = supply/2
let parted = 0.1*supply
let missing = -1
set failed = 0

* Run 8 ns past sae, far beyond the slowest decision (about 2.4 ns at ss_cold), so that a
* late decision is still timed and a missing one is reported
let stop = 9n
tran 10p $&stop

* time the decision of a 10 mV input
let parting = v(xsa.xamp0.out_ref) - v(xsa.xamp0.out_sn)
let tail_on = missing
let decided = missing
meas tran tail_on when v(xsa.reset)=$&half fall=1
meas tran decided when parting=$&parted rise=1
if (tail_on eq missing) | (decided eq missing) | (decided gt stop)
  echo "Error: the outputs of amplifier 0 did not part by $&parted V within the transient"
  set failed = 1
end
let last = length(time) - 1
let final_ref = v(xsa.xamp0.out_ref)[last]
let final_sn = v(xsa.xamp0.out_sn)[last]
if (final_ref lt half) | (final_sn gt 0.1*supply)
  echo "Error: the amplifier did not resolve a 10 mV input to a one: out_ref $&final_ref out_sn $&final_sn"
  set failed = 1
end
let window = decided - tail_on
if ($failed eq 0) & (window le 0)
  echo "Error: the outputs parted before the tail turned on"
  set failed = 1
end

* take the levels where the outputs part
if $failed eq 0
  let gate_sn1 = missing
  let gate_sn2 = missing
  let gate_h = missing
  let gate_l = missing
  let tail = missing
  let inner_sn = missing
  let inner_ref = missing
  let out_sn = missing
  let out_ref = missing
  meas tran gate_sn1 find v(xsa.xamp0.gate_sn1) at=$&decided
  meas tran gate_sn2 find v(xsa.xamp0.gate_sn2) at=$&decided
  meas tran gate_h find v(xsa.xamp0.gate_h) at=$&decided
  meas tran gate_l find v(xsa.xamp0.gate_l) at=$&decided
  meas tran tail find v(xsa.xamp0.tail) at=$&decided
  meas tran inner_sn find v(xsa.xamp0.inner_sn) at=$&decided
  meas tran inner_ref find v(xsa.xamp0.inner_ref) at=$&decided
  meas tran out_sn find v(xsa.xamp0.out_sn) at=$&decided
  meas tran out_ref find v(xsa.xamp0.out_ref) at=$&decided
  let gates_missing = (gate_sn1 eq missing) | (gate_sn2 eq missing) | (gate_h eq missing) | (gate_l eq missing)
  let nodes_missing = (tail eq missing) | (inner_sn eq missing) | (inner_ref eq missing) | (out_sn eq missing) | (out_ref eq missing)
  if gates_missing | nodes_missing
    echo "Error: a level of amplifier 0 at its decision was not measured"
    set failed = 1
  end
end

* set the held copy to those levels
if $failed eq 0
  let gate_level = (gate_sn1 + gate_sn2 + gate_h + gate_l)/4
  let inner_level = (inner_sn + inner_ref)/2
  let out_level = (out_sn + out_ref)/2
  alter vgate dc = $&gate_level
  alter vtail_level dc = $&tail
  alter vinner_level dc = $&inner_level
  alter vout_level dc = $&out_level
  set tail_level = "$&tail"
  set inner_level = "$&inner_level"
  set out_level = "$&out_level"

  * The latch is taken to integrate its input over a rectangular window from the tail turning
  * on until the outputs part by 10% of VDD, so the noise bandwidth is 1/(2*window). A smaller
  * input than 10 mV decides later and would give a narrower bandwidth.
  let bandwidth = 1/(2*window)
  set bandwidth = "$&bandwidth"
  let window_ps = 1e12*window
  let bandwidth_mhz = 1e-6*bandwidth
  let gate_mv = 1000*gate_level
  set window_ps = "$&window_ps"
  set bandwidth_mhz = "$&bandwidth_mhz"
  set gate_mv = "$&gate_mv"
end

* check the held copy's operating point
if $failed eq 0
  op
  let balance = abs(v(xheld.xamp0.out_sn) - v(xheld.xamp0.out_ref))
  if balance gt 1m
    echo "Error: the held copy is off balance by $&balance V"
    set failed = 1
  end
  if v(xheld.reset) gt 0.1*supply
    echo "Error: the tail of the held copy is off"
    set failed = 1
  end
  let tail_error = abs(v(xheld.xamp0.tail) - $tail_level)
  let inner_error = abs((v(xheld.xamp0.inner_sn) + v(xheld.xamp0.inner_ref))/2 - $inner_level)
  let out_error = abs((v(xheld.xamp0.out_sn) + v(xheld.xamp0.out_ref))/2 - $out_level)
  if (tail_error gt 5m) | (inner_error gt 5m) | (out_error gt 5m)
    echo "Error: the held copy is more than 5 mV from the decision levels: tail $&tail_error inner $&inner_error out $&out_error V"
    set failed = 1
  end
  let tail_mv = 1000*v(xheld.xamp0.tail)
  let inner_mv = 1000*v(xheld.xamp0.inner_sn)
  let out_mv = 1000*v(xheld.xamp0.out_sn)
  set tail_mv = "$&tail_mv"
  set inner_mv = "$&inner_mv"
  set out_mv = "$&out_mv"
end

* integrate the input-referred noise over that bandwidth
* The save list of the transient would leave .noise with nothing to write
if $failed eq 0
  delete all
  noise v(xheld.xamp0.out_sn, xheld.xamp0.out_ref) vin dec 20 1k $bandwidth
  setplot noise2
  let noise_uv = 1e6*inoise_total
  echo "window_ps = $window_ps"
  echo "bandwidth_mhz = $bandwidth_mhz"
  echo "gate_mv = $gate_mv"
  echo "tail_mv = $tail_mv"
  echo "inner_mv = $inner_mv"
  echo "out_mv = $out_mv"
  echo "noise_uv = $&noise_uv"
end
.endc

.end
