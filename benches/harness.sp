* whole circuit: analog blocks, control logic, bench pin, and their drive

.include ../blocks/allodet_analog.sp
.include pin.sp
.include control_cosim.sp
.include drive.sp

* sensed capacitance, and the expected counts for this corner's capacitor spread
.param cpin=10p
.param capscale={cap_carea/1.5e-15}
.param count10={160/capscale}
.param count_pin={count10*(cpin + 0.6p)/10.6p}

* window low, the baseline enrolled from the first conversion, and channel a alone
xlogic vddd 0 clk_logic rst_n enable trip 0 0 0 0 wake ref_on clock_on clock_on_b phi1_on phi2_on latch_on rst_req
+ valid tamper probe count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8 allodet_control_cosim
xanalog vdda 0 clk clock_on phi1_on phi2_on latch_on ref_on wake pad trip allodet_analog
xpin pad vdda 0 allodet_pin cpin={cpin}
