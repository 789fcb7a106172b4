.subckt allodet_comparator vdd vss clk clk_b inp inn clear trip

* first stage
xin_p stage_p inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2   $ 2 um2 a side for offset, long l for avt
xin_n stage_n inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2   $ matches xin_p
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=2u            $ weak, so the first stage integrates for about 2 ns
xreset_p stage_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ precharge only, kept small
xreset_n stage_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ matches xreset_p
xintegrate_p stage_p vss cap_cmim w=2.2u l=2.2u            $ 7 fF, noise against precharge energy
xintegrate_n stage_n vss cap_cmim w=2.2u l=2.2u            $ matches xintegrate_p

* second stage
xtop latch_top clk_b vdd vdd sg13_lv_pmos w=0.3u l=1u      $ weak, limits the current while the first stage integrates
xlatch_pp out_p out_n latch_top vdd sg13_lv_pmos w=1u l=0.26u  $ l doubled for matching
xlatch_pn out_n out_p latch_top vdd sg13_lv_pmos w=1u l=0.26u
xlatch_np out_p out_n vss vss sg13_lv_nmos w=1u l=0.26u  $ l doubled for matching
xlatch_nn out_n out_p vss vss sg13_lv_nmos w=1u l=0.26u
xhold_p out_p stage_p vss vss sg13_lv_nmos w=2u l=0.26u    $ outweighs xtop until the stage is near vth, so the first-stage gain is used
xhold_n out_n stage_n vss vss sg13_lv_nmos w=2u l=0.26u    $ matches xhold_p

* latch outputs to the sr latch, gated by the clear
xset_pa set_b out_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ minimum nand, same load on both latch outputs
xset_pb set_b clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xset_na set_b out_p set_mid vss sg13_lv_nmos w=0.6u l=0.13u
xset_nb set_mid clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xreset_pa reset_b out_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ matches the set nand
xreset_pb reset_b clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xreset_na reset_b out_n reset_mid vss sg13_lv_nmos w=0.6u l=0.13u
xreset_nb reset_mid clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xclear_p clear_b clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclear_n clear_b clear vss vss sg13_lv_nmos w=0.3u l=0.13u

* output latch
xtrip_p1 trip set_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ nand2, drives one buffer input and wire
xtrip_p2 trip trip_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtrip_n1 trip set_b trip_mid vss sg13_lv_nmos w=0.6u l=0.13u
xtrip_n2 trip_mid trip_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xtripb_p1 trip_b reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ nand3 with the clear
xtripb_p2 trip_b trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtripb_p3 trip_b clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtripb_n1 trip_b reset_b tripb_mid1 vss sg13_lv_nmos w=0.9u l=0.13u
xtripb_n2 tripb_mid1 trip tripb_mid2 vss sg13_lv_nmos w=0.9u l=0.13u
xtripb_n3 tripb_mid2 clear_b vss vss sg13_lv_nmos w=0.9u l=0.13u
.ends allodet_comparator
