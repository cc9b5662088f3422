Share level against K/(M+1+K)·VDD, K = 1 to 7

* Two reads at each K after a warm-up read at K = 1; the second of each pair is measured, because
* the bus keeps the previous level until the first share
.include path_tb.inc

* The other drawn blocks come in as schematics, so their extracted wiring goes on their nets as
* lumps (signoff/rom_sa.toml and signoff/rom_share.toml pex): per sense node the amplifier's sn
* line, its four gate nets behind the isolation devices and the share unit's node; the amplifiers'
* full-width vh and vl lines with four gate nets each and the share units' nodes; the share bus
Cdrawn_sn0 sn0 0 10.4f
Cdrawn_sn1 sn1 0 10.4f
Cdrawn_sn2 sn2 0 10.4f
Cdrawn_sn3 sn3 0 10.4f
Cdrawn_vh vh 0 25.1f
Cdrawn_vl vl 0 22.0f
Cdrawn_bus bus 0 2.6f
Vk0 k_src0 0 pwl(0 {vdd} 60.1n {vdd} 60.15n 0 100.1n 0 100.15n {vdd} 140.1n {vdd} 140.15n 0 180.1n 0 180.15n {vdd} 220.1n {vdd} 220.15n 0 260.1n 0 260.15n {vdd})
Vk1 k_src1 0 pwl(0 0 60.1n 0 60.15n {vdd} 140.1n {vdd} 140.15n 0 220.1n 0 220.15n {vdd})
Vk2 k_src2 0 pwl(0 0 140.1n 0 140.15n {vdd})
.csparam supply='vdd'
.csparam units=5

.control
save sn0 sn2
tran 0.1n 300n 0 100p

* Word 56 holds '1' on sn0 and sn2; read both 0.1 ns before sae
let worst = 0
let at_k2 = 0
let k = 1
while k le 7
  let when = 2*k*20e-9 + 11.9e-9
  meas tran sn0_level find v(sn0) at=$&when
  meas tran sn2_level find v(sn2) at=$&when
  let vcs = (sn0_level + sn2_level)/2
  let ideal = k/(units + k)*supply
  let error = 100*abs(vcs - ideal)/ideal
  echo "K $&k: V_CS $&vcs V against $&ideal V, off by $&error %"
  if error gt worst
    let worst = error
  end
  if k eq 2
    let at_k2 = error
  end
  let k = k + 1
end

* K = 2 is the search's result at every corner in CI
let vcs_error_pct = at_k2
let vcs_error_worst_pct = worst
print vcs_error_pct vcs_error_worst_pct
.endc
.end
