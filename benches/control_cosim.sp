* conversion control in icarus through d_cosim
* The outputs that reach the blocks leave through 6.4 kohm, the output resistance of the sg13g2_buf_1 on
* each port of the routed control (50% delay slope from 1 to 21 fF, the cell's transistors at ss). A resistor
* stands in for the cell, since no row depends on these edges: the latches take the phase gates half a cycle
* from the edges that read them, clock_on moves just after a rising edge, and ref_on and wake are static in a conversion.

.subckt allodet_control_cosim vdd vss clk rst_n enable trip trip_b window stored pair
+ wake ref_on clock_on clock_on_b phi1_on phi2_on latch_on rst_req valid tamper probe
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8

* the input of the trip synchroniser, about a kit buffer's gate
ctrip trip vss 2f
ctrip_b trip_b vss 2f

* equal thresholds keep x off the verilog inputs, where 0 to x would count as a clock edge
aadc [clk rst_n enable trip trip_b window stored pair] [clk_d rst_n_d enable_d trip_d trip_b_d window_d stored_d pair_d] allodet_in
.model allodet_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* verilog ports in list order, vectors msb first
asoc [clk_d rst_n_d enable_d trip_d trip_b_d window_d stored_d pair_d]
+ [wake_d ref_on_d clock_on_d clock_on_b_d phi1_on_d phi2_on_d latch_on_d rst_req_d
+  count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  count_b8_d count_b7_d count_b6_d count_b5_d count_b4_d count_b3_d count_b2_d count_b1_d count_b0_d
+  valid_d tamper_d probe_d] allodet_soc
.model allodet_soc d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/allodet_soc.vvp"] delay=10p

* outputs
adac [wake_d ref_on_d clock_on_d clock_on_b_d phi1_on_d phi2_on_d latch_on_d rst_req_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ count_b8_d count_b7_d count_b6_d count_b5_d count_b4_d count_b3_d count_b2_d count_b1_d count_b0_d
+ valid_d tamper_d probe_d]
+ [wake_cell ref_on_cell clock_on_cell clock_on_b_cell phi1_on_cell phi2_on_cell latch_on_cell rst_req
+ count8 count7 count6 count5 count4 count3 count2 count1 count0
+ count_b8 count_b7 count_b6 count_b5 count_b4 count_b3 count_b2 count_b1 count_b0
+ valid tamper probe] allodet_out
.model allodet_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

* output cells and the estimated route to the blocks
rwake wake_cell wake 6.4k
rref_on ref_on_cell ref_on 6.4k
rclock_on clock_on_cell clock_on 6.4k
rclock_on_b clock_on_b_cell clock_on_b 6.4k
rphi1_on phi1_on_cell phi1_on 6.4k
rphi2_on phi2_on_cell phi2_on 6.4k
rlatch_on latch_on_cell latch_on 6.4k
cw_wake wake vss 10f
cw_ref_on ref_on vss 10f
cw_clock_on clock_on vss 10f
cw_clock_on_b clock_on_b vss 10f
cw_phi1_on phi1_on vss 10f
cw_phi2_on phi2_on vss 10f
cw_latch_on latch_on vss 10f
.ends
