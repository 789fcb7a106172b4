* conversion control in icarus through d_cosim
* no kit buffers: the control's outputs meet only gate inputs of the phase generator and the reference,
* whose latches take them half a cycle away from the edges that read them, so no row depends on their drive

.subckt allodet_control_cosim vdd vss clk rst_n enable trip window stored wake ref_on clock_on phi1_on phi2_on latch_on rst_req
+ valid tamper probe count0 count1 count2 count3 count4 count5 count6 count7 count8

* the input of the trip synchroniser, about a kit buffer's gate
ctrip trip vss 2f

* equal thresholds keep x off the verilog inputs, where 0 to x would count as a clock edge
aadc [clk rst_n enable trip window stored] [clk_d rst_n_d enable_d trip_d window_d stored_d] allodet_in
.model allodet_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* verilog ports in list order, vectors msb first
asoc [clk_d rst_n_d enable_d trip_d window_d stored_d]
+ [wake_d ref_on_d clock_on_d phi1_on_d phi2_on_d latch_on_d rst_req_d
+  count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  valid_d tamper_d probe_d] allodet_soc
.model allodet_soc d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/allodet_soc.vvp"] delay=10p

* outputs
adac [wake_d ref_on_d clock_on_d phi1_on_d phi2_on_d latch_on_d rst_req_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ valid_d tamper_d probe_d]
+ [wake ref_on clock_on phi1_on phi2_on latch_on rst_req
+ count8 count7 count6 count5 count4 count3 count2 count1 count0
+ valid tamper probe] allodet_out
.model allodet_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
.ends
