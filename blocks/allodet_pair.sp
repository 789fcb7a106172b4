* allodet_pair: the pair variant, two channels on one reference

.include allodet_channel.sp

* both channels take the same phase gates, and channel b has its own clock enable, so it idles with rst
* high and its pin at ground while the control runs channel a alone
.subckt allodet_pair vdd vss clk clock_on clock_on_b phi1_on phi2_on latch_on ref_on wake pin pin_b trip trip_b
xchannel vdd vss clk clock_on phi1_on phi2_on latch_on vref pin trip allodet_channel
xchannel_b vdd vss clk clock_on_b phi1_on phi2_on latch_on vref pin_b trip_b allodet_channel
xreference vdd vss ref_on wake vref allodet_reference

* estimated route of vref to each comparator
cw_vref vref vss 10f
cw_vref_b vref vss 10f
.ends
