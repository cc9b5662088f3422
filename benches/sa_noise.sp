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
Rdata data_level sn 2k
Rref level ref 2k

* decision copy
Xsa VDD 0 sae sn ref ref dout rom_sa
Cwire dout 0 6f $ 30 um at 0.2 fF/um
Xnext next dout VDD 0 sg13g2_inv_1

* The isolated gates float, and the tail carries them about 0.4 V above V_CS/2 before the
* latch decides. The held copy's gates are therefore set by their hierarchical names to the
* level that the decision copy reaches, and Vin carries the noise input on the data side.
Vgate gate_level 0 0
Vin data_gates gate_level dc 0 ac 1
Vgate_sn1 xheld.gate_sn1 data_gates 0
Vgate_sn2 xheld.gate_sn2 data_gates 0
Vstub1 xheld.stub1 level 0
Vstub2 xheld.stub2 level 0
Vgate_h xheld.gate_h gate_level 0
Vgate_l xheld.gate_l gate_level 0

* held copy
Xheld VDD 0 held_sae level level level held_dout rom_sa
Cheld_wire held_dout 0 6f $ 30 um at 0.2 fF/um
Xheld_next held_next held_dout VDD 0 sg13g2_inv_1

.control
save sae dout xsa.reset xsa.out_sn xsa.out_ref xsa.gate_sn1 xsa.gate_sn2 xsa.gate_h xsa.gate_l
save xheld.out_sn xheld.out_ref xheld.inner_sn xheld.tail xheld.reset
let half = supply/2
let parted = 0.1*supply
set failed = 0

* time the decision of a 10 mV input
tran 10p 3n
let parting = v(xsa.out_ref) - v(xsa.out_sn)
meas tran tail_on when v(xsa.reset)=$&half fall=1
meas tran decided when parting=$&parted rise=1
let last = length(time) - 1
let out_ref = v(xsa.out_ref)[last]
let out_sn = v(xsa.out_sn)[last]
if (out_ref lt half) | (out_sn gt 0.1*supply)
  echo "Error: the amplifier did not resolve a 10 mV input to a one: out_ref $&out_ref out_sn $&out_sn"
  set failed = 1
end
let window = decided - tail_on
if window le 0
  echo "Error: the outputs parted before the tail turned on"
  set failed = 1
end

* take the gate level where the outputs part
meas tran gate_sn1 find v(xsa.gate_sn1) at=$&decided
meas tran gate_sn2 find v(xsa.gate_sn2) at=$&decided
meas tran gate_h find v(xsa.gate_h) at=$&decided
meas tran gate_l find v(xsa.gate_l) at=$&decided
let gate_level = (gate_sn1 + gate_sn2 + gate_h + gate_l)/4
alter vgate dc = $&gate_level

* The latch is taken to integrate its input over a rectangular window from the tail turning on
* until the outputs part by 10% of VDD, so the noise bandwidth is 1/(2*window). A smaller input
* than 10 mV decides later and would give a narrower bandwidth.
let bandwidth = 1/(2*window)
set bandwidth = "$&bandwidth"
let window_ps = 1e12*window
let bandwidth_mhz = 1e-6*bandwidth
let gate_mv = 1000*gate_level
echo "window_ps = $&window_ps"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "gate_mv = $&gate_mv"

* bias the held copy at its balance
if $failed eq 0
  op
  let balance = abs(v(xheld.out_sn) - v(xheld.out_ref))
  if balance gt 1m
    echo "Error: the held copy is off balance by $&balance V"
    set failed = 1
  end
  if v(xheld.reset) gt 0.1*supply
    echo "Error: the tail of the held copy is off"
    set failed = 1
  end
  let out_mv = 1000*v(xheld.out_sn)
  let inner_mv = 1000*v(xheld.inner_sn)
  let tail_mv = 1000*v(xheld.tail)
  echo "out_mv = $&out_mv"
  echo "inner_mv = $&inner_mv"
  echo "tail_mv = $&tail_mv"
end

* integrate the input-referred noise over that bandwidth
* The save list of the transient would leave .noise with nothing to write
if $failed eq 0
  delete all
  noise v(xheld.out_sn, xheld.out_ref) vin dec 20 1k $bandwidth
  setplot noise2
  let noise_uv = 1e6*inoise_total
  echo "noise_uv = $&noise_uv"
end
.endc

.end
