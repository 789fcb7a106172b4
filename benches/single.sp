Allodet single conversion: wake and one conversion, 10 pF unless cpin is set

.include harness.sp

.tran 5n {1.1u + (68 + 8 + 1.1*count_pin) * 250n} 0 10n

.control
save enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad vdda#branch xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref
run
let charge = integ(-vdda#branch)
linearize enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge
set wr_singlescale
set wr_vecnames
wrdata single.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge
.endc
.end
