* allodet_analog: the single variant, one channel and the reference

.include allodet_channel.sp

.subckt allodet_analog vdd vss clk clock_on phi1_on phi2_on latch_on ref_on wake pin trip
xchannel vdd vss clk clock_on phi1_on phi2_on latch_on vref pin trip allodet_channel
xreference vdd vss ref_on wake vref allodet_reference

* estimated route of vref to the comparator
cw_vref vref vss 10f
.ends
