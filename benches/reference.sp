Reference level against half the share level, at K = 2

* K = 2, the search's result at every corner in CI
.include path_tb.inc
Vk0 k_src0 0 0
Vk1 k_src1 0 {vdd}
Vk2 k_src2 0 0

.control
save xcore.sn0 xcore.sn2 xcore.vh xcore.vl
tran 0.1n 80n 0 100p

* Word 56 holds '1' on sn0 and sn2; read both levels 0.1 ns before sae in the last two reads
let error = 0
let cycle = 2
while cycle lt 4
  let when = cycle*20e-9 + 11.9e-9
  meas tran sn0_level find v(xcore.sn0) at=$&when
  meas tran sn2_level find v(xcore.sn2) at=$&when
  meas tran vh_level find v(xcore.vh) at=$&when
  meas tran vl_level find v(xcore.vl) at=$&when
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
