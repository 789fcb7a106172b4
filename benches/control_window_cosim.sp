* conversion control in window mode, in icarus through d_cosim: baseline 160, threshold 5, window high
* the same bridges as allodet_control_cosim, with no probe output

.subckt allodet_control_window_cosim vdd vss clk rst_n enable trip wake ref_on clock_on phi1_on phi2_on latch_on
+ rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8

ctrip trip vss 2f

aadc [clk rst_n enable trip] [clk_d rst_n_d enable_d trip_d] allodet_window_in
.model allodet_window_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* verilog ports in list order, vectors msb first
asoc [clk_d rst_n_d enable_d trip_d]
+ [wake_d ref_on_d clock_on_d phi1_on_d phi2_on_d latch_on_d rst_req_d
+  count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  valid_d tamper_d] allodet_soc_window
.model allodet_soc_window d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/allodet_soc_window.vvp"] delay=10p

adac [wake_d ref_on_d clock_on_d phi1_on_d phi2_on_d latch_on_d rst_req_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ valid_d tamper_d]
+ [wake ref_on clock_on phi1_on phi2_on latch_on rst_req
+ count8 count7 count6 count5 count4 count3 count2 count1 count0
+ valid tamper] allodet_window_out
.model allodet_window_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
.ends
