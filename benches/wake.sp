Allodet wake: enable to the first valid conversion

.include harness.sp

* wake and two conversions, each allowed 10 % over its expected count
.param run_end={1.1u + (52 + 2*(8 + 1.1*count10)) * 250n}
.tran 5n {run_end}
.csparam stop_time={run_end}
.csparam conversions=2

.control
let charge = integ(-vdda#branch)
set wr_singlescale
set wr_vecnames
wrdata wake.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.xchannel.phi1 xanalog.xchannel.latch xanalog.xchannel.rst xanalog.vref charge decision
.endc
.end
