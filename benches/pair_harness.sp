* whole pair: two channels on one reference, control logic in pair mode, two bench pins, and their drive

.include ../blocks/allodet_pair.sp
.include pin.sp
.include control_cosim.sp

* channel b's nodes, beside those that drive.sp saves for channel a
.control
save pad_b trip_b decision_b xanalog.xchannel_b.phi1 xanalog.xchannel_b.latch xanalog.xchannel_b.rst
save count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8
.endc

.include drive.sp

* expected count of the larger pin for this corner's capacitor spread; the including deck sets cpin and cpin_b
.param capscale={cap_carea/1.5e-15}
.param count10={160/capscale}
.param count_pin={count10*(max(cpin, cpin_b) + 0.6p)/10.6p}

* window low, both baselines stored at 160, pair mode
xlogic vddd 0 clk_logic rst_n enable trip trip_b 0 vddd vddd wake ref_on clock_on clock_on_b phi1_on phi2_on latch_on rst_req
+ valid tamper probe count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8 allodet_control_cosim
xanalog vdda 0 clk clock_on clock_on_b phi1_on phi2_on latch_on ref_on wake pad pad_b trip trip_b allodet_pair
xpin pad vdda 0 allodet_pin cpin={cpin}
xpin_b pad_b vdda 0 allodet_pin cpin={cpin_b}

* the pins run side by side in the package
cmutual pad pad_b 0.5p

* channel b's decision probe, as drive.sp makes channel a's
bdecision_b decision_b 0 v = (v(xanalog.xchannel_b.xcomparator.out_p) - v(xanalog.xchannel_b.xcomparator.out_n))
+ * 0.5 * (1 + tanh((v(pad_b) - 0.9 * v(xanalog.vref)) / 10m))
cdecision_b decision_b 0 1n
