* allodet_channel: phase generator, transfer network and comparator of one sensed pin

.subckt allodet_channel vdd vss clk clock_on phi1_on phi2_on latch_on vref pin trip
xphases vdd vss clk clock_on phi1_on phi2_on latch_on phi1 phi1_b phi2 phi2_b latch latch_b rst allodet_phases
xtransfer vdd vss phi1 phi1_b phi2 phi2_b rst pin allodet_transfer
xcomparator vdd vss latch latch_b pin vref rst trip allodet_comparator

* estimated wiring between the blocks, and the route to the pad
cw_phi1 phi1 vss 10f
cw_phi1_b phi1_b vss 10f
cw_phi2 phi2 vss 10f
cw_phi2_b phi2_b vss 10f
cw_latch latch vss 10f
cw_latch_b latch_b vss 10f
cw_rst rst vss 10f
cw_trip trip vss 10f
cw_pin pin vss 50f
.ends
