.subckt allodet_reference vdd vss enable wake vref

* enable and boost decoding
xen_inv_p enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xen_inv_n enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xboost_nand_pa boost_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xboost_nand_pb boost_b wake vdd vdd sg13_lv_pmos w=1u l=0.13u
xboost_nand_na boost_b enable boost_series vss sg13_lv_nmos w=1u l=0.13u
xboost_nand_nb boost_series wake vss vss sg13_lv_nmos w=1u l=0.13u
xboost_inv_p boost boost_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xboost_inv_n boost boost_b vss vss sg13_lv_nmos w=1u l=0.13u

* main stack
xmain_top main_top enable_b vdd vdd sg13_lv_pmos w=5u l=0.13u     $ 2 mv drop at ff, equal to the bottom switch
xmain_1 main_1 main_1 main_top main_top sg13_lv_pmos w=28u l=1u ng=3     $ 0.6 ua at tt, 21 na and tau 9 us at ss
xmain_2 vref vref main_1 main_1 sg13_lv_pmos w=28u l=1u ng=3     $ 28 um2 each, 0.4 mv sigma on vref
xmain_3 main_3 main_3 vref vref sg13_lv_pmos w=28u l=1u ng=3
xmain_4 main_bottom main_bottom main_3 main_3 sg13_lv_pmos w=28u l=1u ng=3
xmain_bottom main_bottom enable vss vss sg13_lv_nmos w=2u l=0.13u     $ same drop as the top switch

* wake-up boost stack
xboost_top boost_top boost_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=3     $ 2 mv drop at ff, equal to the bottom switch
xboost_1 boost_1 boost_1 boost_top boost_top sg13_lv_pmos w=80u l=0.5u ng=8     $ 4 to 5x the main current, 2 us tau at ss
xboost_2 boost_middle boost_middle boost_1 boost_1 sg13_lv_pmos w=80u l=0.5u ng=8     $ 40 um2 each, close match to the main stack
xboost_3 boost_3 boost_3 boost_middle boost_middle sg13_lv_pmos w=80u l=0.5u ng=8
xboost_4 boost_bottom boost_bottom boost_3 boost_3 sg13_lv_pmos w=80u l=0.5u ng=8
xboost_bottom boost_bottom boost vss vss sg13_lv_nmos w=10u l=0.13u     $ same drop as the top switch

* The boost midpoint is cut from vref when released, so charge left in the idle stack cannot leak onto the filter.
xboost_pass_n vref boost boost_middle vss sg13_lv_nmos w=2u l=0.13u     $ wide, near threshold at midrail at ss
xboost_pass_p vref boost_b boost_middle vdd sg13_lv_pmos w=4u l=0.13u

* filter and discharge
xfilter vref vss cap_cmim w=62u l=62u     $ 5.8 pf, at least 5 pf at bcs against comparator kickback
xdischarge vref enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u     $ shortest leaks least (halo implants): 0.20 na at ff, 70 c, 0.66 v against 2.68 na at 1 um
.ends
