Allodet false alarm: a 10 pF conversion at a supply and temperature extreme, then at 1.2 V and 27 C

.include harness.sp

* wake and one conversion, allowed 10 % over its expected count
.tran 5n {1.1u + (68 + 8 + 1.1*count10) * 250n}

.control
save enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad vdda#branch xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref
run
let charge = integ(-vdda#branch)
linearize enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge
set wr_singlescale
set wr_vecnames
wrdata extreme.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge

* the same process corner at 1.2 V and 27 C; option temp must follow reset, which restores the deck's own
alterparam vdd=1.2
reset
option temp=27
save enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad vdda#branch xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref
run
let charge = integ(-vdda#branch)
linearize enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge
wrdata nominal.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge
.endc
.end
