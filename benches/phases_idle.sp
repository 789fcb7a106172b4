Allodet phase generator at power-up and after enable drops in COUNT

.include ../blocks/allodet_phases.sp

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* The control's outputs as the logic sets them a nanosecond after its edges (rising edges at 50 ns and
* every 250 ns after). clock_on is high while rst_n is low and falls on the first rising edge after its
* release at 0.55 us. A conversion then starts at 2.05 us with rst_req, run follows four cycles later,
* and enable drops in COUNT, so the requests fall at 5.05 us and every gate idles a cycle later.
vclk clk_source 0 pulse(0 {vdd} 50n 200p 200p 124.8n 250n)
rclk clk_source clk_in 1k
xclk clk clk_in vdd 0 sg13g2_buf_4
vclock_on clock_on 0 pwl(0 {vdd} 801n {vdd} 801.2n 0 2051n 0 2051.2n {vdd} 5551n {vdd} 5551.2n 0)
vphi1_on phi1_on 0 pwl(0 0 2176n 0 2176.2n {vdd} 5176n {vdd} 5176.2n 0)
vlatch_on latch_on 0 pwl(0 0 2301n 0 2301.2n {vdd} 5301n {vdd} 5301.2n 0)
vphi2_on phi2_on 0 pwl(0 0 3301n 0 3301.2n {vdd} 5301n {vdd} 5301.2n 0)

xphases vdd 0 clk clock_on phi1_on phi2_on latch_on phi1 phi1_b phi2 phi2_b latch latch_b rst allodet_phases

* the switches' and the comparator's gates, as on the transfer bench
xlatch_load latch_load latch vdd 0 sg13g2_inv_4
xlatch_b_load latch_b_load latch_b vdd 0 sg13g2_inv_1
xclear_load clear_load rst vdd 0 sg13g2_inv_1
cphi1 phi1 0 15f
cphi1_b phi1_b 0 25f
cphi2 phi2 0 12f
cphi2_b phi2_b 0 12f
cw_latch latch 0 10f
cw_latch_b latch_b 0 10f
cw_rst rst 0 25f

* power-up with every gate latched on, the state that floats the pin and leaves s2 closed
.ic v(xphases.xhold1.x)={vdd} v(xphases.xhold2.x)={vdd} v(xphases.xhold3.x)={vdd}

.control
set num_threads=1
save phi1 phi2 latch rst phi1_b phi2_b latch_b
tran 5n 10u

* the forced state before the first clock edge, idle after power-up, live phases during the conversion,
* idle after enable drops
meas tran start_rst find v(rst) at=40n
meas tran start_latch find v(latch) at=40n
meas tran powerup_rst_min min v(rst) from=1u to=2u
meas tran powerup_phi1_max max v(phi1) from=1u to=2u
meas tran powerup_phi2_max max v(phi2) from=1u to=2u
meas tran powerup_latch_max max v(latch) from=1u to=2u
meas tran count_phi1_max max v(phi1) from=3.3u to=5u
meas tran count_phi2_max max v(phi2) from=3.3u to=5u
meas tran count_rst_min min v(rst) from=3.3u to=5u
meas tran dropped_rst_min min v(rst) from=6u to=10u
meas tran dropped_phi1_max max v(phi1) from=6u to=10u
meas tran dropped_phi2_max max v(phi2) from=6u to=10u
meas tran dropped_latch_max max v(latch) from=6u to=10u
.endc
.end
