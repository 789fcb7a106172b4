* allodet_phases: non-overlapping phases and switch drivers

.subckt allodet_phases_inv in out vdd vss wn=0.3u wp=0.6u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt allodet_phases_nand a b out vdd vss wn=0.6u wp=0.6u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u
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

.subckt allodet_phases vdd vss clk clock_on phi1_on phi2_on latch_on phi1 phi1_b phi2 phi2_b latch latch_b rst

* local clock, running only while the control enables it
* clock_on changes just after a rising edge, so ck can start late in a high half or end in a runt,
* and no gate moves across either
xgate clk clock_on ck_b vdd vss allodet_phases_nand
xck ck_b ck vdd vss allodet_phases_inv wn=0.5u wp=1u         $ six latch clock gates and the loop

* gate latches, each open only in the half cycle in which its phases are off
* the control moves each gate half a cycle before the latch closes, so a quarter cycle of skew
* between the two clocks neither cuts nor moves a phase
xhold1 phi1_on phi1_off ck_b ck vdd vss allodet_phases_latch
xhold2 phi2_on rst ck ck_b vdd vss allodet_phases_latch wn=0.6u wp=1.2u  $ drives rst into four reset switches and the clear
xhold3 latch_on latch_off ck ck_b vdd vss allodet_phases_latch

* phi1, gated in the non-overlap nor
xphi1_n1 phi1 ck_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphi1_n2 phi1 late_low vss vss sg13_lv_nmos w=0.6u l=0.13u
xphi1_n3 phi1 phi1_off vss vss sg13_lv_nmos w=0.6u l=0.13u
xphi1_p1 phi1_mid1 ck_b vdd vdd sg13_lv_pmos w=2u l=0.13u        $ three in series, together about one 0.7 um device into phi1
xphi1_p2 phi1_mid2 late_low phi1_mid1 vdd sg13_lv_pmos w=2u l=0.13u
xphi1_p3 phi1 phi1_off phi1_mid2 vdd sg13_lv_pmos w=2u l=0.13u
xd1 phi1 phi1_b vdd vss allodet_phases_inv wn=0.6u wp=1.2u      $ phi1_b drives s1 and the 4 um pmos of s3

* non-overlap delays
* only the device that times a gap is long, and at the minimum width, which gives a gap for the least gate
* area on phi1 and low_b
xdelay_high_n late_high_b phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdelay_high_p late_high_b phi1 vdd vdd sg13_lv_pmos w=0.15u l=6u   $ phi1 to phi2 and latch, 3.9 ns at ff, 0 C, 1.32 V
xlow ck_b late_high_b low_b vdd vss allodet_phases_nand
xdelay_low_n late_low low_b vss vss sg13_lv_nmos w=0.15u l=15u   $ phi2 and latch to phi1, 3.9 ns at ff, 0 C, 1.32 V
xdelay_low_p late_low low_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* low-half phases and drivers
xg2 low_b rst phi2 vdd vss allodet_phases_nor
xd2 phi2 phi2_b vdd vss allodet_phases_inv                       $ s2 is a 0.3 um pair
xg3 low_b latch_off latch vdd vss allodet_phases_nor wn=0.6u wp=2.4u  $ the comparator's 2 um long tail and its clock gates
xd3 latch latch_b vdd vss allodet_phases_inv

.ends
