Allodet transfer step: the transfer network on the phase generator's timing, into the pin

.include pin.sp

.option method=gear reltol=1e-4 rshunt=1e12

vsupply vdd 0 {vdd}

* Kit buffers drive the switches on the phase generator's timing at tt, 1.2 V and 27 C, because the
* phase generator would make each of the thirty samples several times as long.
vphi1 phi1_source 0 pulse(0 {vdd} 806.0n 0.15n 0.15n 119.4n 250n)
vphi1_b phi1_b_source 0 pulse({vdd} 0 805.9n 0.2n 0.2n 119.4n 250n)
vphi2 phi2_source 0 pulse(0 {vdd} 1931.1n 0.15n 0.15n 119.5n 250n)
vphi2_b phi2_b_source 0 pulse({vdd} 0 1931.0n 0.2n 0.2n 119.5n 250n)
vrst rst_source 0 pwl(0 {vdd} 1800.4n {vdd} 1800.6n 0)
rphi1 phi1_source phi1_in 1k
rphi1_b phi1_b_source phi1_b_in 1k
rphi2 phi2_source phi2_in 1k
rphi2_b phi2_b_source phi2_b_in 1k
rrst rst_source rst_in 1k
xphi1 phi1 phi1_in vdd 0 sg13g2_buf_4
xphi1_b phi1_b phi1_b_in vdd 0 sg13g2_buf_4
xphi2 phi2 phi2_in vdd 0 sg13g2_buf_4
xphi2_b phi2_b phi2_b_in vdd 0 sg13g2_buf_4
xrst rst rst_in vdd 0 sg13g2_buf_4

* latch and rst_req drive nothing here, and only mark the decisions and the start for the measurement
vlatch latch 0 pulse(0 {vdd} 931.1n 0.15n 0.15n 119.5n 250n)
vrst_req rst_req 0 pwl(0 0 551n 0 551.2n {vdd} 1551n {vdd} 1551.2n 0)

xtransfer vdd 0 phi1 phi1_b phi2 phi2_b rst pad allodet_transfer

* the comparator's input capacitance below 0.2 V, and the route to the pad
cinput pad 0 7f
cw_pin pad 0 50f
xpin pad vdd 0 allodet_pin cpin=10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pad phi1 phi2 latch rst rst_req

* four cycles of reset, then 42 transfers
tran 25n 12.3u
wrdata transfer.txt pad phi1 phi2 latch rst rst_req
.endc
.end
