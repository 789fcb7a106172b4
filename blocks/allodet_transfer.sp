* allodet_transfer: two-stage charge transfer into the sensed pin

.subckt allodet_transfer vdd vss phi1 phi1_b phi2 phi2_b rst pin

* s1, precharge of cp1
* narrow and short: every fF on node pump adds to cp1 one for one
xs1 pump phi1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* cp1, 5.55 um square
* drawn 47.1 fF: with the 2.8 fF of wire and coupling that extraction puts on pump, this equals the
* 48 fF and 2 fF wire estimate with which the schematic centred the count at 160
xcp1 pump vss cap_cmim w=5.55u l=5.55u

* s2, cp1 to cp2
xs2n pump phi2 share vss sg13_lv_nmos w=0.3u l=0.13u
xs2p pump phi2_b share vdd sg13_lv_pmos w=0.3u l=0.13u

* cp2, ten 50 fF units
xcp2a share vss cap_cmim w=5.72u l=5.72u
xcp2b share vss cap_cmim w=5.72u l=5.72u
xcp2c share vss cap_cmim w=5.72u l=5.72u
xcp2d share vss cap_cmim w=5.72u l=5.72u
xcp2e share vss cap_cmim w=5.72u l=5.72u
xcp2f share vss cap_cmim w=5.72u l=5.72u
xcp2g share vss cap_cmim w=5.72u l=5.72u
xcp2h share vss cap_cmim w=5.72u l=5.72u
xcp2i share vss cap_cmim w=5.72u l=5.72u
xcp2j share vss cap_cmim w=5.72u l=5.72u

* s3, cp2 to the pin
* wide because at ss, 0 C, 1.08 V both halves see only 0.54 V of overdrive at mid-rail; its load is cp2 and the pin
xs3n share phi1 pin vss sg13_lv_nmos w=2u l=0.13u
xs3p share phi1_b pin vdd sg13_lv_pmos w=4u l=0.13u

* reset of the pin and cp2
* stacks of two minimum-length devices: halo doping makes longer channels leak more, and the stack keeps
* each node's leakage near 65 pA at ff, 70 C, against 5 nA for one 1u/0.5u device; 6.5 kohm at ss
* gives the pin a 70 ns time constant, so four reset cycles leave it at zero
xrpin_top pin rst pin_mid vss sg13_lv_nmos w=0.3u l=0.13u
xrpin_bottom pin_mid rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xrshare_top share rst share_mid vss sg13_lv_nmos w=0.3u l=0.13u
xrshare_bottom share_mid rst vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
