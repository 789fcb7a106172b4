Allodet transfer: phase generator and transfer network from reset into the pin

.include ../blocks/allodet_phases.sp
.include pin.sp

* The undamped trapezoidal method stopped with 'timestep too small' in the pad's upper ESD diode, and
* without rshunt the operating point failed on that diode at ss, 0 C, 1.32 V, whose reverse current is far
* below one picoampere there. The damped rule (xmu=0.45) at reltol 2e-4 gave the step, drift and gaps of
* gear at reltol 1e-4 within 0.01 count and 0.03 ns at ff, 1.32 V, 70 C, in two thirds of the time.
.option method=trap xmu=0.45 reltol=2e-4 rshunt=1e12

vsupply vdd 0 {vdd}

* the clock through a kit buffer, as a clock tree drives it, and the control's outputs as the logic sets
* them a nanosecond after its edges: rst_req and clock_on after the third rising clock edge, phi1_on at
* the next falling edge, latch_on a cycle after rst_req, and phi2_on a cycle after run, which takes over
* from rst_req four cycles later. rst_req drives nothing and marks the start for the measurement.
vclk clk_source 0 pulse(0 {vdd} 50n 200p 200p 124.8n 250n)
rclk clk_source clk_in 1k
xclk clk clk_in vdd 0 sg13g2_buf_4
vrst_req rst_req 0 pwl(0 0 551n 0 551.2n {vdd} 1551n {vdd} 1551.2n 0)
vclock_on clock_on 0 pwl(0 0 551n 0 551.2n {vdd})
vphi1_on phi1_on 0 pwl(0 0 676n 0 676.2n {vdd})
vlatch_on latch_on 0 pwl(0 0 801n 0 801.2n {vdd})
vphi2_on phi2_on 0 pwl(0 0 1801n 0 1801.2n {vdd})

xphases vdd 0 clk clock_on phi1_on phi2_on latch_on phi1 phi1_b phi2 phi2_b latch latch_b rst allodet_phases
xtransfer vdd 0 phi1 phi1_b phi2 phi2_b rst pad allodet_transfer

* The comparator is replaced by kit inverters with about the gate charge of its clock and clear inputs,
* and by its input capacitance below 0.2 V at the pad. Its kickback returns within each cycle and is judged
* on the comparator bench, and the comparator would add a third to the run time.
xlatch_load latch_load latch vdd 0 sg13g2_inv_4
xlatch_b_load latch_b_load latch_b vdd 0 sg13g2_inv_1
xclear_load clear_load rst vdd 0 sg13g2_inv_1
cinput pad 0 7f

* wiring between blocks and the route to the pad
cw_phi1 phi1 0 10f
cw_phi1_b phi1_b 0 10f
cw_phi2 phi2 0 10f
cw_phi2_b phi2_b 0 10f
cw_latch latch 0 10f
cw_latch_b latch_b 0 10f
cw_rst rst 0 10f
cw_pin pad 0 50f
xpin pad vdd 0 allodet_pin cpin=10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pad phi1 phi1_b phi2 phi2_b latch latch_b rst rst_req

* two idle cycles, four of reset, then 42 transfers
tran 25n 12.3u
wrdata transfer_corner.txt pad phi1 phi1_b phi2 phi2_b latch latch_b rst rst_req

* the same process corner at 1.2 V and 27 C; reset restores the deck's temperature, so it is set after
alterparam vdd=1.2
reset
option temp=27
tran 25n 12.3u
wrdata transfer_nominal.txt pad phi1 phi1_b phi2 phi2_b latch latch_b rst rst_req
.endc
.end
