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

.subckt allodet_phases_nand3 a b c out vdd vss
xna out a mid1 vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.6u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa out a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpc out c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

.subckt allodet_phases_nor a b out vdd vss wn=0.3u wp=1.2u
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb out b mid vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* static latch, transparent while g is high, output inverted
* the feedback is switched off while the latch is transparent, so writes never fight it
.subckt allodet_phases_latch d qb g gb vdd vss wn=0.3u wp=0.6u
xtn d g x vss sg13_lv_nmos w=0.3u l=0.13u
xtp d gb x vdd sg13_lv_pmos w=0.3u l=0.13u
xfwd x qb vdd vss allodet_phases_inv wn={wn} wp={wp}
xback qb q vdd vss allodet_phases_inv
xfn q gb x vss sg13_lv_nmos w=0.15u l=0.13u
xfp q g x vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

.subckt allodet_phases vdd vss clk run rst_req phi1 phi1_b phi2 phi2_b latch latch_b rst

* local clock, stopped while no request is pending
* enable rises only while clk may be high and falls only just after a rising edge, so ck
* gets at most a late rising edge or a short high pulse that no phase can follow
xidle run rst_req idle vdd vss allodet_phases_nor
xrise_b active_rise active_rise_b vdd vss allodet_phases_inv
xenable idle active_fall_b active_rise_b clock_on vdd vss allodet_phases_nand3
xgate clk clock_on ck_b vdd vss allodet_phases_nand
xck ck_b ck vdd vss allodet_phases_inv wn=0.5u wp=1u

* requests, sampled on the falling edge and again on the rising one
* active_fall changes only at falling edges, so it gates phi1 cleanly;
* active_rise and run_rise change only at rising edges, so they gate the low-half phases
xla1 idle active_master ck ck_b vdd vss allodet_phases_latch
xla2 active_master active_fall_b ck_b ck vdd vss allodet_phases_latch
xla3 active_fall_b active_rise ck ck_b vdd vss allodet_phases_latch
xlr1 run run_master_b ck ck_b vdd vss allodet_phases_latch
xlr2 run_master_b run_fall ck_b ck vdd vss allodet_phases_latch
xlr3 run_fall rst ck ck_b vdd vss allodet_phases_latch wn=0.6u wp=1.2u
xrun_rise rst run_rise vdd vss allodet_phases_inv

* non-overlap
* each phase starts one long-channel inverter delay after the other one ends
xhigh ck late_low_b high_b vdd vss allodet_phases_nand
xlow ck late_high low vdd vss allodet_phases_nor
xdelay_high high_b late_high vdd vss allodet_phases_inv wn=0.15u wp=0.3u l=8u
xdelay_low low late_low_b vdd vss allodet_phases_inv wn=0.15u wp=0.3u l=8u

* gated phases and drivers
* phi1_b drives s1 and the pmos half of s3
xg1 high_b active_fall_b phi1 vdd vss allodet_phases_nor wn=0.6u wp=2u
xd1 phi1 phi1_b vdd vss allodet_phases_inv wn=0.6u wp=1.2u
xg2 low run_rise phi2_b vdd vss allodet_phases_nand
xd2 phi2_b phi2 vdd vss allodet_phases_inv
xg3 low active_rise latch_b vdd vss allodet_phases_nand
xd3 latch_b latch vdd vss allodet_phases_inv wn=0.6u wp=1.2u

* estimated wiring
cw_ck_b ck_b vss 2f
cw_ck ck vss 2f
cw_high_b high_b vss 2f
cw_low low vss 2f
cw_active_fall_b active_fall_b vss 2f
cw_active_rise active_rise vss 2f
cw_run_rise run_rise vss 2f
.ends
