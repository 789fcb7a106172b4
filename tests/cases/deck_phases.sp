.subckt allodet_phases_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt allodet_phases vdd vss clk
xinv clk clk_b vdd vss allodet_phases_inv
.ends
