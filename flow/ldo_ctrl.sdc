current_design ldo_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# dead-zone decisions
# The comparators are clocked from the clk pin itself, latch on its falling edge and
# decide within 3 ns at ss, so above and below count from that edge and not from the tree.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {above below}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {above below}]

# code and arm to the unit drivers
# The code must reach the drivers within 6 ns of the rising edge at the slow corner,
# so that the new units have turned before the comparators sample on the falling edge.
set_output_delay -clock clk -max 14.0 [get_ports {on[*] arm}]
set_output_delay -clock clk -min 0.0 [get_ports {on[*] arm}]

# Both clock gates keep the dlclkp setup and hold checks on GATE, and the flops that
# run releases keep their recovery and removal checks. The exceptions are the three
# inputs below, which arrive with no relation to clk.

# en clears every flop at once. Its release passes the run_gate latch and the two
# enable_sync flops before any other flop leaves reset, so it is bounded, not timed.
set_max_delay $period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# flag comes from the assist comparator at any time and sets the catch flop through
# SET_B, with flag_stage and flag_synced as its synchroniser. The clear on each rising
# edge and the catch output into flag_stage stay ordinary register paths.
set_max_delay $period -ignore_clock_latency -from [get_ports flag]
set_false_path -hold -from [get_ports flag]

# test is set by the tester and held for many clocks. A change close to an edge
# costs at most one clock of code, so it is bounded to a period.
set_max_delay $period -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]
