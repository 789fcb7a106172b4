* conversion control in icarus through d_cosim
* clk and trip enter, and the four controls leave, through kit buffers because they meet the analog blocks;
* rst_n and enable come straight from the bench's sources, and count, valid, tamper and probe only go back to the bench

.subckt allodet_control_cosim vdd vss clk rst_n enable trip wake ref_on run rst_req valid tamper probe
+ count0 count1 count2 count3 count4 count5 count6 count7 count8

* inputs
xbuf_clk clk_x clk vdd vss sg13g2_buf_1
xbuf_trip trip_x trip vdd vss sg13g2_buf_1

* equal thresholds keep x off the verilog inputs, where 0 to x would count as a clock edge
aadc [clk_x rst_n enable trip_x] [clk_d rst_n_d enable_d trip_d] allodet_in
.model allodet_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* verilog ports in list order, vectors msb first
asoc [clk_d rst_n_d enable_d trip_d]
+ [wake_d ref_on_d run_d rst_req_d
+  count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  valid_d tamper_d probe_d] allodet_soc
.model allodet_soc d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/allodet_soc.vvp"] delay=10p

* outputs
adac [wake_d ref_on_d run_d rst_req_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ valid_d tamper_d probe_d]
+ [wake_a ref_on_a run_a rst_req_a
+ count8 count7 count6 count5 count4 count3 count2 count1 count0
+ valid tamper probe] allodet_out
.model allodet_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

xbuf_wake wake wake_a vdd vss sg13g2_buf_1
xbuf_ref_on ref_on ref_on_a vdd vss sg13g2_buf_1
xbuf_run run run_a vdd vss sg13g2_buf_1
xbuf_rst_req rst_req rst_req_a vdd vss sg13g2_buf_1
.ends
