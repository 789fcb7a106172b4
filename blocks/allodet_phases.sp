* allodet_phases: non-overlapping phases and switch drivers

.subckt allodet_phases_inv in out vdd vss wn=0.3u wp=0.6u l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={l}
xp out in vdd vdd sg13_lv_pmos w={wp} l={l}
.ends

.subckt allodet_phases_nand a b out vdd vss wn=0.6u wp=0.6u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt allodet_phases_nor a b out vdd vss
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends

* static latch, transparent while g is high
.subckt allodet_phases_latch d q qb g gb vdd vss
xtn d g x vss sg13_lv_nmos w=0.3u l=0.13u
xtp d gb x vdd sg13_lv_pmos w=0.3u l=0.13u
xfwd x qb vdd vss allodet_phases_inv
xback qb q vdd vss allodet_phases_inv
xfn q gb x vss sg13_lv_nmos w=0.15u l=0.13u
xfp q g x vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

.subckt allodet_phases vdd vss clk run rst_req phi1 phi1_b phi2 phi2_b latch latch_b rst

* local clock
xck1 clk ck_b vdd vss allodet_phases_inv wn=0.5u wp=1u
xck2 ck_b ck vdd vss allodet_phases_inv wn=0.5u wp=1u

* requests, sampled on the falling edge and again on the rising one
* active_fall and run_fall change only at falling edges, so they gate phi1 cleanly;
* active_rise and run_rise change only at rising edges, so they gate the low-half phases
xactive run rst_req idle vdd vss allodet_phases_nor
xidle idle active vdd vss allodet_phases_inv
xla1 active active_m active_mb ck ck_b vdd vss allodet_phases_latch
xla2 active_m active_fall active_fallb ck_b ck vdd vss allodet_phases_latch
xla3 active_fall active_rise active_riseb ck ck_b vdd vss allodet_phases_latch
xlr1 run run_m run_mb ck ck_b vdd vss allodet_phases_latch
xlr2 run_m run_fall run_fallb ck_b ck vdd vss allodet_phases_latch
xlr3 run_fall run_rise run_riseb ck ck_b vdd vss allodet_phases_latch

* non-overlap
* the gap is the nor delay plus two long-channel inverters, 3 ns at ff and under 15 ns at ss
xnorh ck_b late_low high vdd vss allodet_phases_nor
xnorl ck late_high low vdd vss allodet_phases_nor
xdh1 high dh vdd vss allodet_phases_inv wn=0.15u wp=0.3u l=2.5u
xdh2 dh late_high vdd vss allodet_phases_inv wn=0.15u wp=0.3u l=2.5u
xdl1 low dl vdd vss allodet_phases_inv wn=0.15u wp=0.3u l=2.5u
xdl2 dl late_low vdd vss allodet_phases_inv wn=0.15u wp=0.3u l=2.5u

* gated phases and drivers
* phi1_b drives s1 and the pmos half of s3, so its nand is sized for about 8 fF plus wire
xg1 high active_fall phi1_b vdd vss allodet_phases_nand wn=1.2u wp=1.2u
xd1 phi1_b phi1 vdd vss allodet_phases_inv wn=0.6u wp=1.2u
xg2 low run_rise phi2_b vdd vss allodet_phases_nand
xd2 phi2_b phi2 vdd vss allodet_phases_inv
xg3 low active_rise latch_b vdd vss allodet_phases_nand
xd3 latch_b latch vdd vss allodet_phases_inv wn=0.6u wp=1.2u
xr run_rise rst vdd vss allodet_phases_inv wn=0.6u wp=0.6u

* estimated wiring
cw_ck_b ck_b vss 2f
cw_ck ck vss 2f
cw_high high vss 2f
cw_low low vss 2f
cw_active_fall active_fall vss 2f
cw_active_rise active_rise vss 2f
cw_run_rise run_rise vss 2f
.ends
