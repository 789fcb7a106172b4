Allodet conversion: a 10 pF baseline, a second 10 pF conversion, then 11 pF with a probe

.include harness.sp

* probe of 1 pF, attached by the soc stand-in after the second conversion while the pin is in reset
sprobe pad probe_tip probe 0 probe_switch
cprobe probe_tip 0 1p
rprobe probe_tip 0 1g
.model probe_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e13

* wake, two conversions at 10 pF and one at 11 pF, each allowed 10 % over its expected count
.param run_end={1.1u + (52 + 3*8 + 1.1*count10*(2 + 11.6/10.6)) * 250n}
.tran 5n {run_end}
.csparam stop_time={run_end}
.csparam conversions=3

.control
let charge = integ(-vdda#branch)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.xchannel.phi1 xanalog.xchannel.latch xanalog.xchannel.rst xanalog.vref charge trip decision
.endc
.end
