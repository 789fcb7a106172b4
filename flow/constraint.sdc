current_design allodet_control

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs on clk, including the release of rst_n
set synchronous [get_ports {rst_n baseline[*] baseline_b[*] threshold[*] window pair}]
set_input_delay -max [expr 0.2 * $clk_period] -clock clk $synchronous
set_input_delay -min 0 -clock clk $synchronous

# enable and both trips are asynchronous and meet two-register synchronisers, so they keep
# only a bound on their wires and no hold check
set asynchronous [get_ports {enable trip trip_b}]
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# status outputs
set status [get_ports {wake ref_on run rst_req count[*] count_b[*] valid tamper}]
set_output_delay -max [expr 0.2 * $clk_period] -clock clk $status
set_output_delay -min 0 -clock clk $status

# phase gates
# each gate meets a latch in the phase generator that closes at the end of the half cycle
# after its launch edge. a quarter cycle of skew between this clock and the block's is
# allowed either way, so a gate must settle a quarter cycle before that edge and may change
# up to a quarter cycle after the edge before it.
set skew [expr 0.25 * $clk_period]
set rising_gates [get_ports {clock_on clock_on_b phi2_on latch_on}]
set_output_delay -max $skew -clock clk -clock_fall $rising_gates
set_output_delay -min [expr -$skew] -clock clk -clock_fall $rising_gates
set_output_delay -max $skew -clock clk [get_ports phi1_on]
set_output_delay -min [expr -$skew] -clock clk [get_ports phi1_on]
