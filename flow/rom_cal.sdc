# rom_cal constraints

source /opt/signoff/sdc.tcl

# Clock at 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set controller_inputs [get_ports {clk rst_n addr[*]}]
set macro_inputs [get_ports {dout[*]}]
set macro_outputs [get_ports {a[*] k[*]}]
set controller_outputs [get_ports {cal_done cal_fail}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $controller_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $macro_inputs
set_load 0.01 [concat $macro_outputs $controller_outputs]

# Count port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Take addr and rst_n from the controller's registers early in the cycle
set_input_delay {*}$outside -max 1.5 [get_ports {rst_n addr[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {rst_n addr[*]}]

# Take dout late from the sense amplifiers
# It settles by 16 ns (evaluate at 9.5 ns plus the 6 ns access limit) and holds
# until the next evaluate phase, so it cannot change before 9.5 ns.
set_input_delay {*}$outside -max 16.0 $macro_inputs
set_input_delay {*}$outside -min 9.5 $macro_inputs

# Settle a and k by 3 ns
# The word-line driver latches a, and the dummy bank decodes k, while pchg
# is high (0.5 to 4.5 ns), so both need 1.5 ns of margin before pchg falls.
set_output_delay {*}$outside -max 17.0 $macro_outputs
set_output_delay {*}$outside -min 0.0 $macro_outputs

# Give the controller half the cycle for cal_done and cal_fail
set_output_delay {*}$outside -max 10.0 $controller_outputs
set_output_delay {*}$outside -min 0.0 $controller_outputs
