# ------------------------------------------------------------------------------
# constraint.sdc    timing of the trim search on the tester
#
# The tester clocks the search at 1 MHz (one compare strobe each 10 us needs
# only 100 kHz). It gives start, cmp and rst_n up to half a period after the
# rising edge (the compare is read between edges) and may change them right at
# the edge, so the minimum input delay is 0 and hold is repaired. code drives
# the macro's trim pins and done goes back to the tester, within a fifth of a
# period. 5 % derate, early and late, at both Liberty corners.
# ------------------------------------------------------------------------------
current_design trim_search

set clk_name      tester_clk
set clk_port_name clk
set clk_period    1000.0
set in_pct        0.5
set out_pct       0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]
set_clock_uncertainty 0.1 [get_clocks $clk_name]

set inputs [list [get_ports start] [get_ports cmp] [get_ports rst_n]]
set_input_delay -max [expr {$clk_period * $in_pct}] -clock $clk_name $inputs
set_input_delay -min 0.0 -clock $clk_name $inputs
set_output_delay -max [expr {$clk_period * $out_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0.0 -clock $clk_name [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
