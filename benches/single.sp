Allodet single conversion: wake and one conversion, 10 pF unless cpin is set

.include harness.sp

.param run_end={1.1u + (52 + 8 + 1.1*count_pin) * 250n}
.tran 5n {run_end}
.csparam stop_time={run_end}
.csparam conversions=1

.control
let charge = integ(-vdda#branch)
set wr_singlescale
set wr_vecnames
wrdata single.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.xchannel.phi1 xanalog.xchannel.latch xanalog.xchannel.rst xanalog.vref charge decision
.endc
.end
