# ------------------------------------------------------------------------------
# constraint.sdc    tester timing of the trim search
# ------------------------------------------------------------------------------

current_design trim_search

# The tester clocks the search at 1 MHz, ten times what the trim needs.
set clk_name      tester_clk
set clk_port_name clk
set clk_period    1000.0
set in_pct        0.5
set out_pct       0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]
set_clock_uncertainty 0.1 [get_clocks $clk_name]

# The tester gives start, cmp and rst_n up to half a period after the edge
# and may change them right at it, so hold is checked from zero delay.
set inputs [list [get_ports start] [get_ports cmp] [get_ports rst_n]]
set_input_delay -max [expr {$clk_period * $in_pct}] -clock $clk_name $inputs
set_input_delay -min 0.0 -clock $clk_name $inputs
set_output_delay -max [expr {$clk_period * $out_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0.0 -clock $clk_name [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05
