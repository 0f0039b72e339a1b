# dco_ctrl: one clock, the 50 MHz reference (20 ns). The host port is synchronous to it; the DCO's
# pins are static between writes and are not sampled by this clock, so their budget is generous.
current_design dco_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set host_inputs [get_ports {rst_n enable wr wdata[*]}]
set dco_outputs [all_outputs]

# the host's and the DCO's side of each port: a buf_4 drives each input, each output sees 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $host_inputs
set_load 0.010 $dco_outputs
set_max_fanout 8 [current_design]

# host port: its data settles within 30% of the period after the edge and holds 0.1 ns after it
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $host_inputs
set_input_delay -min 0.1 -clock clk $host_inputs
# DCO pins (and ready, band_refused to the host): 30% of the period left outside
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk $dco_outputs
set_output_delay -min 0.0 -clock clk $dco_outputs
