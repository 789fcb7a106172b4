.subckt allodet_pin pad vdd vss
rseries pad far 100
csense far vss 10p
.ends
