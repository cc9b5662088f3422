Reference level against half the share level, at K = 2

* K = 2, the search's result at every corner in CI
.include path_tb.inc

* The other drawn blocks come in as schematics, so their extracted wiring goes on their nets as
* lumps (signoff/rom_sa.toml and signoff/rom_dummy.toml pex): per sense node the amplifier's sn
* line and its four gate nets behind the isolation devices; the amplifiers' full-width vh and vl
* lines with four gate nets each; each dummy's route and four input copies' gate nets; the bus
Cdrawn_sn0 sn0 0 9.2f
Cdrawn_sn1 sn1 0 9.2f
Cdrawn_sn2 sn2 0 9.2f
Cdrawn_sn3 sn3 0 9.2f
Cdrawn_vh vh 0 22.6f
Cdrawn_vl vl 0 18.6f
Cdrawn_dbl0 dbl0 0 14.5f
Cdrawn_dbl1 dbl1 0 14.5f
Cdrawn_dbl2 dbl2 0 14.5f
Cdrawn_dbl3 dbl3 0 14.5f
Cdrawn_dbl4 dbl4 0 14.5f
Cdrawn_dbl5 dbl5 0 14.5f
Cdrawn_dbl6 dbl6 0 14.5f
Cdrawn_dbl7 dbl7 0 14.5f
Cdrawn_bus bus 0 12.9f
Vk0 k_src0 0 0
Vk1 k_src1 0 {vdd}
Vk2 k_src2 0 0

.control
save sn0 sn2 vh vl
tran 0.1n 80n 0 100p

* Word 56 holds '1' on sn0 and sn2; read both levels 0.1 ns before sae in the last two reads
let error = 0
let cycle = 2
while cycle lt 4
  let when = cycle*20e-9 + 11.9e-9
  meas tran sn0_level find v(sn0) at=$&when
  meas tran sn2_level find v(sn2) at=$&when
  meas tran vh_level find v(vh) at=$&when
  meas tran vl_level find v(vl) at=$&when
  let vcs = (sn0_level + sn2_level)/2
  let vref = (vh_level + vl_level)/2
  let miss = 1000*abs(vref - vcs/2)
  echo "read $&cycle: V_CS $&vcs V, V_REF $&vref V, off by $&miss mV"
  if miss gt error
    let error = miss
  end
  let cycle = cycle + 1
end
let vcs_v = vcs
let vref_v = vref
let vref_error_mv = error
print vcs_v vref_v vref_error_mv
.endc
.end
