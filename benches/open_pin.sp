Allodet open pin: the pad alone, window mode with a stored baseline of 160, one conversion

.include ../blocks/allodet_analog.sp
.include control_window_cosim.sp

* pin cut behind the pad: the kit's ESD pair stays, with the 50 fF route inside allodet_analog
.subckt allodet_pad pad vdd vss
xesd_up vdd pad vss diodevdd_2kv
xesd_down vdd pad vss diodevss_2kv
.ends

* solver settings of harness.sp
.option method=trap reltol=1e-4 xmu=0.45 abstol=1e-11
.option rshunt=1e12

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clocks and controls, as in harness.sp without skew
vclk clk 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
vclk_logic clk_logic 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
vrst rst_n 0 pwl(0 0 0.5u 0 0.5002u {vdd})
ven enable 0 pwl(0 0 1.1u 0 1.1002u {vdd})

xlogic vddd 0 clk_logic rst_n enable trip wake ref_on clock_on phi1_on phi2_on latch_on rst_req valid tamper
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 allodet_control_window_cosim
xanalog vdda 0 clk clock_on phi1_on phi2_on latch_on ref_on wake pad trip allodet_analog
xpad pad vdda 0 allodet_pad

* decision probe of harness.sp
bdecision decision 0 v = (v(xanalog.xcomparator.out_p) - v(xanalog.xcomparator.out_n))
+ * 0.5 * (1 + tanh((v(pad) - 0.9 * v(xanalog.vref)) / 10m))
cdecision decision 0 1n

* wake and one conversion of up to 40 counts; the run stops 0.4 us after the rst_req that ends it
.param run_end={1.1u + (52 + 8 + 40) * 250n}
.tran 5n {run_end}
.csparam stop_time={run_end}

.control
save enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad vdda#branch xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref trip decision
stop when time > 1.2u
run
let edges = 0
let rising = 1
while edges < 3
  let now = time[length(time) - 1]
  if now > stop_time - 1e-9
    break
  end
  delete all
  if rising
    stop when v(rst_req) > 0.6
  else
    stop when v(rst_req) < 0.6
  end
  resume
  let rising = 1 - rising
  let edges = edges + 1
end
let now = time[length(time) - 1]
if now < stop_time - 1e-9
  delete all
  let last = now + 0.4u
  stop when time > $&last
  resume
end
delete all

let charge = integ(-vdda#branch)
set wr_singlescale
set wr_vecnames
wrdata open_pin.txt enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad xanalog.phi1 xanalog.latch xanalog.rst xanalog.vref charge decision
.endc
.end
