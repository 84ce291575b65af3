# aitrx_selftest: the 50 MHz test clock. Read by the flow before the tree, again
# after it (post_cts.tcl, with ::clock_tree_built 1), and by run.sh on the routed
# design at each Liberty corner.
source /opt/signoff/sdc.tcl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]   ;# jitter of the test clock and margin
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Liberty fanout limit
set_max_fanout 8 [current_design]

set inputs  [get_ports {rst_n st_start}]
set outputs [all_outputs]
# a buf_4 drives every input and the clock; 10 fF beside each output (injector switches and wire)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# budgets against the registers' mean clock arrival: 20% of the period for the
# outside logic, 0 at hold
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rxd comes from the comparator and en from the chiplet's logic, both asynchronous
# to clk, each into its two-flip-flop synchroniser: their wires are bounded, a
# quarter period, and their hold is no real check
set_input_delay  {*}$outside 0.0 [get_ports {rxd en}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rxd en}]
# asynchronous inputs: no hold relation to clk
set_false_path -hold -from [get_ports {rxd en}]
