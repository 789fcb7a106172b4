* whole circuit: analog blocks, control logic, bench pin, and their drive

.include ../blocks/allodet_analog.sp
.include pin.sp
.include control_cosim.sp

* Trapezoidal runs 1.6 times as fast as gear. Side by side with 1e-4 at tt, ss and ff, reltol 2e-4 kept
* every count and moved the interpolated crossing by under 0.01 count, where 5e-4 moved it by 0.15 count at
* ff and changed the count at ss. The decks cap the step at 10 ns rather than the 5 ns of their .tran step.
* xmu=0.45 damps the trapezoidal rule. Each ESD diode's series resistance and junction form an internal
* node with a time constant near 0.25 ps, on which the undamped rule rings until the step collapses: with
* a 25 ns cap the 10 pF run at ss stopped at 33 us with 'timestep too small', and with xmu=0.45 the 20 pF
* run at ss still stopped at 23.5 us in the upper diode, which a 10 ns cap cured. xmu=0.3 moved the
* 20 pF count at ss by 3.
.option method=trap reltol=2e-4 xmu=0.45

* At ss, 0 C and reltol 1e-4 the operating point fails on the pad's ESD diodes, whose reverse current is
* under 1e-17 A. One picoampere per volt on every node cures it and adds 0.6 pA to the pin, 0.001 count.
.option rshunt=1e12

* sensed capacitance, and the expected counts for this corner's capacitor spread
.param cpin=10p
.param capscale={cap_carea/1.5e-15}
.param count10={160/capscale}
.param count_pin={count10*(cpin + 0.6p)/10.6p}

* supplies: the analog blocks alone on vdda
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock, reset and enable through kit buffers
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
rclk clk_source clk_in 1k
xclk clk clk_in vddd 0 sg13g2_buf_4
vrst rst_source 0 pwl(0 0 0.5u 0 0.5002u {vdd})
rrst rst_source rst_in 1k
xrst rst_n rst_in vddd 0 sg13g2_buf_1
ven enable_source 0 pwl(0 0 1.1u 0 1.1002u {vdd})
ren enable_source enable_in 1k
xen enable enable_in vddd 0 sg13g2_buf_1

xlogic vddd 0 clk rst_n enable trip wake ref_on run rst_req valid tamper probe
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 allodet_control_cosim
xanalog vdda 0 clk run rst_req ref_on wake pad trip allodet_analog
xpin pad vdda 0 allodet_pin cpin={cpin}
