current_design casel_logic

# CLOCKS
create_clock -name clk160 -period 6.25 [get_ports clk160]
create_clock -name clk320 -period 3.125 [get_ports clk320]
create_clock -name reg_clk -period 25.0 [get_ports reg_clk]

# clk160 is the divide-by-2 of clk320 and rises just after every other clk320 edge. The gearbox's
# setup from clk160 takes 0.5 ns for that divider delay, above the 180 ps that the logic bench
# assumes, and its hold takes none.
set_clock_uncertainty -setup 0.5 -from [get_clocks clk160] -to [get_clocks clk320]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
# A port to the host or the lane leaves 20% of its clock's period outside, which covers the tree
# and clock-to-output of a register like ours on the same clock (0.7 and 0.4 ns at slow for
# clk160). An input's least delay is that register's clock insertion alone at fast. Our own
# routed trees start at 0.19 ns there (clk160 and reg_clk alike), 0.18 ns with the early derate,
# and 0.15 ns stays under that.
set lane_inputs [get_ports {tx_valid tx_data[*] tx_k[*] rx_data[*]}]
set_input_delay -clock clk160 -max 1.25 $lane_inputs
set_input_delay -clock clk160 -min 0.15 $lane_inputs

set lane_outputs [get_ports {dcc_code[*] dcd_strobe dcd_swap}]
set_output_delay -clock clk160 -max 1.25 $lane_outputs
set_output_delay -clock clk160 -min 0.0 $lane_outputs

# The TSPC registers load word50 on the ck16 edge that leads the next clk320 edge at this port
# by the divide-by-5's delay, so its 0.6 ns cover that delay and the TSPC setup. At hold the
# same lead is taken as zero.
set_output_delay -clock clk320 -max 0.6 [get_ports {word50[*]}]
set_output_delay -clock clk320 -min 0.0 [get_ports {word50[*]}]

# The divider chain releases rst_lane_n 0.10 to 0.15 ns after a clk320 edge.
set_input_delay -clock clk320 -max 0.5 [get_ports rst_lane_n]
set_input_delay -clock clk320 -min 0.0 [get_ports rst_lane_n]

set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_input_delay -clock reg_clk -max 5.0 $host_inputs
set_input_delay -clock reg_clk -min 0.15 $host_inputs

set host_outputs [get_ports {reg_rdata[*] ffe_pre[*] ffe_post[*] tx_en ready error dac_saturated}]
set_output_delay -clock reg_clk -max 5.0 $host_outputs
set_output_delay -clock reg_clk -min 0.0 $host_outputs

# CLOCK-DOMAIN CROSSINGS
# reg_clk has no phase relation to clk160 and clk320. Every crossing is bounded with the clock
# trees left out, and its hold check dropped.

# Two-flop synchronisers of single levels (handshake requests and acknowledges, the calibration
# request and done, the watchdog's activity bit) get one clk160 period, which leaves the first
# stage most of a cycle to settle.
set synchroniser_bound 6.25
set into_lane [get_pins {control_handshake.request_synchroniser.first_q*/D
  checker_handshake.acknowledge_synchroniser.first_q*/D
  calibration_request_synchroniser.first_q*/D}]
set into_host [get_pins {control_handshake.acknowledge_synchroniser.first_q*/D
  checker_handshake.request_synchroniser.first_q*/D
  calibration_done_synchroniser.first_q*/D
  watchdog.activity_synchroniser.first_q*/D}]
set_max_delay $synchroniser_bound -ignore_clock_latency -from [get_clocks reg_clk] -to $into_lane
set_false_path -hold -from [get_clocks reg_clk] -to $into_lane
set_max_delay $synchroniser_bound -ignore_clock_latency -from [get_clocks clk160] -to $into_host
set_false_path -hold -from [get_clocks clk160] -to $into_host

# Held data gets one period of the clock that takes it. Handshake data stays still from the
# request toggle until the acknowledge returns, and is loaded two synchroniser stages after the
# request. The loop's codes stop on the clk160 edge that raises done, and the result registers
# take them on the third reg_clk edge after done reaches its synchroniser, so at least two
# reg_clk periods later. Nothing else in reg_clk reads the codes.
set control_held [get_cells {control_handshake.held_q*}]
set checker_held [get_cells {checker_handshake.held_q*}]
set loop_results [get_cells {loop.search_straight* loop.search_swapped* loop.dcc_code*}]
set result_registers [get_pins {results.dcc_final*/D results.straight_final*/D results.swapped_final*/D}]
set_max_delay 6.25 -ignore_clock_latency -from $control_held -to [get_clocks clk160]
set_false_path -hold -from $control_held -to [get_clocks clk160]
set_max_delay 25.0 -ignore_clock_latency -from $checker_held -to [get_clocks reg_clk]
set_false_path -hold -from $checker_held -to [get_clocks reg_clk]
set_max_delay 25.0 -ignore_clock_latency -from $loop_results -to $result_registers
set_false_path -hold -from $loop_results -to $result_registers

# ASYNCHRONOUS INPUTS
# rst_n is asserted at any time and released into the reset synchroniser. dcd_decision is the
# StrongARM's output into its two-flop synchroniser. Each is timed from the clock of the register
# it enters, under the synchroniser bound in place of a cycle.
set_input_delay -clock reg_clk 0.0 [get_ports rst_n]
set_input_delay -clock clk160 0.0 [get_ports dcd_decision]
set_max_delay $synchroniser_bound -ignore_clock_latency -from [get_ports {rst_n dcd_decision}]
set_false_path -hold -from [get_ports {rst_n dcd_decision}]
