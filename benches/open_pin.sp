Allodet open pin: the pad alone, window mode with a stored baseline of 160, one conversion

.include ../blocks/allodet_analog.sp
.include pin.sp
.include control_cosim.sp
.include drive.sp

* window high, the baseline of 160 stored at enrolment, and channel a alone; no probe is attached
xlogic vddd 0 clk_logic rst_n enable trip 0 vddd vddd 0 wake ref_on clock_on clock_on_b phi1_on phi2_on latch_on rst_req
+ valid tamper probe count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8 allodet_control_cosim
xanalog vdda 0 clk clock_on phi1_on phi2_on latch_on ref_on wake pad trip allodet_analog
xpin pad vdda 0 allodet_pin_open

* wake and one conversion of up to 40 counts
.param run_end={1.1u + (52 + 8 + 40) * 250n}
.tran 5n {run_end}
.csparam stop_time={run_end}
.csparam conversions=1

.control
let charge = integ(-vdda#branch)
set wr_singlescale
set wr_vecnames
wrdata open_pin.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.xchannel.phi1 xanalog.xchannel.latch xanalog.xchannel.rst xanalog.vref charge decision
.endc
.end
