* stand-ins for the kit's cells and diodes and for the blocks, with offsets set by parameters

.subckt diodevdd_2kv vdd pad vss
rleak pad vss 1g
.ends

.subckt diodevss_2kv vdd pad vss
rleak pad vss 1g
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS v = v(A, VSS) > v(VDD, VSS) / 2 ? 0 : v(VDD, VSS)
.ends

.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = v(A, VSS) > v(VDD, VSS) / 2 ? v(VDD, VSS) : 0
.ends

.subckt allodet_reference vdd vss enable wake vref
btarget target vss v = v(vdd, vss) / 2 + ratio_offset + (v(wake, vss) > v(vdd, vss) / 2 ? boost_offset : 0)
rfilter target vref 10k
cfilter vref vss 10p
.ends

.subckt allodet_comparator vdd vss clk clk_b inp inn clear trip
btrip trip vss v = v(inp, inn) > comparator_offset ? v(vdd, vss) : 0
.ends
