Allodet pair probe: pin a at 11 pF and pin b at 10 pF, equal stored baselines, one pair conversion

.include pair_harness.sp

.param cpin=11p
.param cpin_b=10p

* wake and one conversion, allowed 10 % over the larger pin's expected count
.param run_end={1.1u + (52 + 8 + 1.1*count_pin) * 250n}
.tran 5n {run_end}
.csparam stop_time={run_end}
.csparam conversions=1

.control
let charge = integ(-vdda#branch)
set wr_singlescale
set wr_vecnames
wrdata pair_probe.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8 pad pad_b xanalog.xchannel.phi1 xanalog.xchannel.latch xanalog.xchannel.rst xanalog.vref charge decision decision_b
.endc
.end
