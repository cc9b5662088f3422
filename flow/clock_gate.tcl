# Clock gate mapping

# Map the gate while it is still one instance, before flattening.
# The slang frontend names the module after its instance, so match it by prefix.
# sg13g2_lgcp_1 is on the platform's dont-use list, which keeps the mapper and
# the resizer from choosing it, and an instance placed here stays.
chtype -set rom_cal_clock_gate {t:rom_cal_clock_gate*}
techmap -map $::env(ROM_CLOCK_GATE_MAP)
hierarchy -check -top $::env(DESIGN_NAME)

# Stop here unless exactly one kit gate replaced the behavioural one
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-none {t:rom_cal_clock_gate*}
