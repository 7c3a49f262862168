set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS
# pd is in the list, so the recovery and removal of the clear that it
# releases are timed against clk. The minimum of 0 lets an input change at
# the clock edge itself, the hardest case for hold.
set inputs [get_ports {en pd code[*]}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_input_transition 0.2 [all_inputs]

# OUTPUTS
# The cells capture after the falling edge, so the thermometer has half a
# period. Each output drives its 30 fF wire and one cell input.
set outputs [get_ports {therm[*]}]
set_output_delay -clock clk [expr {0.5 * $clk_period}] $outputs
set_load 0.035 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
