.subckt trimdac trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd vss

* bit buffers
xbn0 trim0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp0 trim0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn0 sel0 trim0_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp0 sel0 trim0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn0 sel0_n sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp0 sel0_n sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 trim1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 trim1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn1 sel1 trim1_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp1 sel1 trim1_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn1 sel1_n sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp1 sel1_n sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 trim2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 trim2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn2 sel2 trim2_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp2 sel2 trim2_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn2 sel2_n sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp2 sel2_n sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn3 trim3_n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp3 trim3_n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn3 sel3 trim3_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp3 sel3 trim3_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn3 sel3_n sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp3 sel3_n sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn4 trim4_n trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp4 trim4_n trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn4 sel4 trim4_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp4 sel4 trim4_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn4 sel4_n sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp4 sel4_n sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn5 trim5_n trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp5 trim5_n trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn5 sel5 trim5_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp5 sel5 trim5_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn5 sel5_n sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp5 sel5_n sel5 vdd vdd sg13_lv_pmos w=1u l=0.13u

* string, 64 taps 0.889 mV apart centred on vref/2
xrtop vref tap63 vss rhigh w=0.5u l=81u $ 0.472 vref above the window
xrs63 tap63 tap62 vss rhigh w=4u l=1.3u $ one step, wide for ratio tracking
xrs62 tap62 tap61 vss rhigh w=4u l=1.3u
xrs61 tap61 tap60 vss rhigh w=4u l=1.3u
xrs60 tap60 tap59 vss rhigh w=4u l=1.3u
xrs59 tap59 tap58 vss rhigh w=4u l=1.3u
xrs58 tap58 tap57 vss rhigh w=4u l=1.3u
xrs57 tap57 tap56 vss rhigh w=4u l=1.3u
xrs56 tap56 tap55 vss rhigh w=4u l=1.3u
xrs55 tap55 tap54 vss rhigh w=4u l=1.3u
xrs54 tap54 tap53 vss rhigh w=4u l=1.3u
xrs53 tap53 tap52 vss rhigh w=4u l=1.3u
xrs52 tap52 tap51 vss rhigh w=4u l=1.3u
xrs51 tap51 tap50 vss rhigh w=4u l=1.3u
xrs50 tap50 tap49 vss rhigh w=4u l=1.3u
xrs49 tap49 tap48 vss rhigh w=4u l=1.3u
xrs48 tap48 tap47 vss rhigh w=4u l=1.3u
xrs47 tap47 tap46 vss rhigh w=4u l=1.3u
xrs46 tap46 tap45 vss rhigh w=4u l=1.3u
xrs45 tap45 tap44 vss rhigh w=4u l=1.3u
xrs44 tap44 tap43 vss rhigh w=4u l=1.3u
xrs43 tap43 tap42 vss rhigh w=4u l=1.3u
xrs42 tap42 tap41 vss rhigh w=4u l=1.3u
xrs41 tap41 tap40 vss rhigh w=4u l=1.3u
xrs40 tap40 tap39 vss rhigh w=4u l=1.3u
xrs39 tap39 tap38 vss rhigh w=4u l=1.3u
xrs38 tap38 tap37 vss rhigh w=4u l=1.3u
xrs37 tap37 tap36 vss rhigh w=4u l=1.3u
xrs36 tap36 tap35 vss rhigh w=4u l=1.3u
xrs35 tap35 tap34 vss rhigh w=4u l=1.3u
xrs34 tap34 tap33 vss rhigh w=4u l=1.3u
xrs33 tap33 tap32 vss rhigh w=4u l=1.3u
xrmid1 tap32 mid vss rhigh w=4u l=0.6u $ two halves of one step, shorter for the extra head
xrmid2 mid tap31 vss rhigh w=4u l=0.6u
xrs31 tap31 tap30 vss rhigh w=4u l=1.3u
xrs30 tap30 tap29 vss rhigh w=4u l=1.3u
xrs29 tap29 tap28 vss rhigh w=4u l=1.3u
xrs28 tap28 tap27 vss rhigh w=4u l=1.3u
xrs27 tap27 tap26 vss rhigh w=4u l=1.3u
xrs26 tap26 tap25 vss rhigh w=4u l=1.3u
xrs25 tap25 tap24 vss rhigh w=4u l=1.3u
xrs24 tap24 tap23 vss rhigh w=4u l=1.3u
xrs23 tap23 tap22 vss rhigh w=4u l=1.3u
xrs22 tap22 tap21 vss rhigh w=4u l=1.3u
xrs21 tap21 tap20 vss rhigh w=4u l=1.3u
xrs20 tap20 tap19 vss rhigh w=4u l=1.3u
xrs19 tap19 tap18 vss rhigh w=4u l=1.3u
xrs18 tap18 tap17 vss rhigh w=4u l=1.3u
xrs17 tap17 tap16 vss rhigh w=4u l=1.3u
xrs16 tap16 tap15 vss rhigh w=4u l=1.3u
xrs15 tap15 tap14 vss rhigh w=4u l=1.3u
xrs14 tap14 tap13 vss rhigh w=4u l=1.3u
xrs13 tap13 tap12 vss rhigh w=4u l=1.3u
xrs12 tap12 tap11 vss rhigh w=4u l=1.3u
xrs11 tap11 tap10 vss rhigh w=4u l=1.3u
xrs10 tap10 tap9 vss rhigh w=4u l=1.3u
xrs9 tap9 tap8 vss rhigh w=4u l=1.3u
xrs8 tap8 tap7 vss rhigh w=4u l=1.3u
xrs7 tap7 tap6 vss rhigh w=4u l=1.3u
xrs6 tap6 tap5 vss rhigh w=4u l=1.3u
xrs5 tap5 tap4 vss rhigh w=4u l=1.3u
xrs4 tap4 tap3 vss rhigh w=4u l=1.3u
xrs3 tap3 tap2 vss rhigh w=4u l=1.3u
xrs2 tap2 tap1 vss rhigh w=4u l=1.3u
xrs1 tap1 tap0 vss rhigh w=4u l=1.3u
xrbot tap0 vss vss rhigh w=0.5u l=81u

* 64:1 tree, L = 1 um keeps leakage and injection off the filter
xn0_0e tap0 sel0_n n0_0 vss sg13_lv_nmos w=1u l=1u
xp0_0e tap0 sel0 n0_0 vdd sg13_lv_pmos w=2u l=1u
xn0_0o tap1 sel0 n0_0 vss sg13_lv_nmos w=1u l=1u
xp0_0o tap1 sel0_n n0_0 vdd sg13_lv_pmos w=2u l=1u
xn0_1e tap2 sel0_n n0_1 vss sg13_lv_nmos w=1u l=1u
xp0_1e tap2 sel0 n0_1 vdd sg13_lv_pmos w=2u l=1u
xn0_1o tap3 sel0 n0_1 vss sg13_lv_nmos w=1u l=1u
xp0_1o tap3 sel0_n n0_1 vdd sg13_lv_pmos w=2u l=1u
xn0_2e tap4 sel0_n n0_2 vss sg13_lv_nmos w=1u l=1u
xp0_2e tap4 sel0 n0_2 vdd sg13_lv_pmos w=2u l=1u
xn0_2o tap5 sel0 n0_2 vss sg13_lv_nmos w=1u l=1u
xp0_2o tap5 sel0_n n0_2 vdd sg13_lv_pmos w=2u l=1u
xn0_3e tap6 sel0_n n0_3 vss sg13_lv_nmos w=1u l=1u
xp0_3e tap6 sel0 n0_3 vdd sg13_lv_pmos w=2u l=1u
xn0_3o tap7 sel0 n0_3 vss sg13_lv_nmos w=1u l=1u
xp0_3o tap7 sel0_n n0_3 vdd sg13_lv_pmos w=2u l=1u
xn0_4e tap8 sel0_n n0_4 vss sg13_lv_nmos w=1u l=1u
xp0_4e tap8 sel0 n0_4 vdd sg13_lv_pmos w=2u l=1u
xn0_4o tap9 sel0 n0_4 vss sg13_lv_nmos w=1u l=1u
xp0_4o tap9 sel0_n n0_4 vdd sg13_lv_pmos w=2u l=1u
xn0_5e tap10 sel0_n n0_5 vss sg13_lv_nmos w=1u l=1u
xp0_5e tap10 sel0 n0_5 vdd sg13_lv_pmos w=2u l=1u
xn0_5o tap11 sel0 n0_5 vss sg13_lv_nmos w=1u l=1u
xp0_5o tap11 sel0_n n0_5 vdd sg13_lv_pmos w=2u l=1u
xn0_6e tap12 sel0_n n0_6 vss sg13_lv_nmos w=1u l=1u
xp0_6e tap12 sel0 n0_6 vdd sg13_lv_pmos w=2u l=1u
xn0_6o tap13 sel0 n0_6 vss sg13_lv_nmos w=1u l=1u
xp0_6o tap13 sel0_n n0_6 vdd sg13_lv_pmos w=2u l=1u
xn0_7e tap14 sel0_n n0_7 vss sg13_lv_nmos w=1u l=1u
xp0_7e tap14 sel0 n0_7 vdd sg13_lv_pmos w=2u l=1u
xn0_7o tap15 sel0 n0_7 vss sg13_lv_nmos w=1u l=1u
xp0_7o tap15 sel0_n n0_7 vdd sg13_lv_pmos w=2u l=1u
xn0_8e tap16 sel0_n n0_8 vss sg13_lv_nmos w=1u l=1u
xp0_8e tap16 sel0 n0_8 vdd sg13_lv_pmos w=2u l=1u
xn0_8o tap17 sel0 n0_8 vss sg13_lv_nmos w=1u l=1u
xp0_8o tap17 sel0_n n0_8 vdd sg13_lv_pmos w=2u l=1u
xn0_9e tap18 sel0_n n0_9 vss sg13_lv_nmos w=1u l=1u
xp0_9e tap18 sel0 n0_9 vdd sg13_lv_pmos w=2u l=1u
xn0_9o tap19 sel0 n0_9 vss sg13_lv_nmos w=1u l=1u
xp0_9o tap19 sel0_n n0_9 vdd sg13_lv_pmos w=2u l=1u
xn0_10e tap20 sel0_n n0_10 vss sg13_lv_nmos w=1u l=1u
xp0_10e tap20 sel0 n0_10 vdd sg13_lv_pmos w=2u l=1u
xn0_10o tap21 sel0 n0_10 vss sg13_lv_nmos w=1u l=1u
xp0_10o tap21 sel0_n n0_10 vdd sg13_lv_pmos w=2u l=1u
xn0_11e tap22 sel0_n n0_11 vss sg13_lv_nmos w=1u l=1u
xp0_11e tap22 sel0 n0_11 vdd sg13_lv_pmos w=2u l=1u
xn0_11o tap23 sel0 n0_11 vss sg13_lv_nmos w=1u l=1u
xp0_11o tap23 sel0_n n0_11 vdd sg13_lv_pmos w=2u l=1u
xn0_12e tap24 sel0_n n0_12 vss sg13_lv_nmos w=1u l=1u
xp0_12e tap24 sel0 n0_12 vdd sg13_lv_pmos w=2u l=1u
xn0_12o tap25 sel0 n0_12 vss sg13_lv_nmos w=1u l=1u
xp0_12o tap25 sel0_n n0_12 vdd sg13_lv_pmos w=2u l=1u
xn0_13e tap26 sel0_n n0_13 vss sg13_lv_nmos w=1u l=1u
xp0_13e tap26 sel0 n0_13 vdd sg13_lv_pmos w=2u l=1u
xn0_13o tap27 sel0 n0_13 vss sg13_lv_nmos w=1u l=1u
xp0_13o tap27 sel0_n n0_13 vdd sg13_lv_pmos w=2u l=1u
xn0_14e tap28 sel0_n n0_14 vss sg13_lv_nmos w=1u l=1u
xp0_14e tap28 sel0 n0_14 vdd sg13_lv_pmos w=2u l=1u
xn0_14o tap29 sel0 n0_14 vss sg13_lv_nmos w=1u l=1u
xp0_14o tap29 sel0_n n0_14 vdd sg13_lv_pmos w=2u l=1u
xn0_15e tap30 sel0_n n0_15 vss sg13_lv_nmos w=1u l=1u
xp0_15e tap30 sel0 n0_15 vdd sg13_lv_pmos w=2u l=1u
xn0_15o tap31 sel0 n0_15 vss sg13_lv_nmos w=1u l=1u
xp0_15o tap31 sel0_n n0_15 vdd sg13_lv_pmos w=2u l=1u
xn0_16e tap32 sel0_n n0_16 vss sg13_lv_nmos w=1u l=1u
xp0_16e tap32 sel0 n0_16 vdd sg13_lv_pmos w=2u l=1u
xn0_16o tap33 sel0 n0_16 vss sg13_lv_nmos w=1u l=1u
xp0_16o tap33 sel0_n n0_16 vdd sg13_lv_pmos w=2u l=1u
xn0_17e tap34 sel0_n n0_17 vss sg13_lv_nmos w=1u l=1u
xp0_17e tap34 sel0 n0_17 vdd sg13_lv_pmos w=2u l=1u
xn0_17o tap35 sel0 n0_17 vss sg13_lv_nmos w=1u l=1u
xp0_17o tap35 sel0_n n0_17 vdd sg13_lv_pmos w=2u l=1u
xn0_18e tap36 sel0_n n0_18 vss sg13_lv_nmos w=1u l=1u
xp0_18e tap36 sel0 n0_18 vdd sg13_lv_pmos w=2u l=1u
xn0_18o tap37 sel0 n0_18 vss sg13_lv_nmos w=1u l=1u
xp0_18o tap37 sel0_n n0_18 vdd sg13_lv_pmos w=2u l=1u
xn0_19e tap38 sel0_n n0_19 vss sg13_lv_nmos w=1u l=1u
xp0_19e tap38 sel0 n0_19 vdd sg13_lv_pmos w=2u l=1u
xn0_19o tap39 sel0 n0_19 vss sg13_lv_nmos w=1u l=1u
xp0_19o tap39 sel0_n n0_19 vdd sg13_lv_pmos w=2u l=1u
xn0_20e tap40 sel0_n n0_20 vss sg13_lv_nmos w=1u l=1u
xp0_20e tap40 sel0 n0_20 vdd sg13_lv_pmos w=2u l=1u
xn0_20o tap41 sel0 n0_20 vss sg13_lv_nmos w=1u l=1u
xp0_20o tap41 sel0_n n0_20 vdd sg13_lv_pmos w=2u l=1u
xn0_21e tap42 sel0_n n0_21 vss sg13_lv_nmos w=1u l=1u
xp0_21e tap42 sel0 n0_21 vdd sg13_lv_pmos w=2u l=1u
xn0_21o tap43 sel0 n0_21 vss sg13_lv_nmos w=1u l=1u
xp0_21o tap43 sel0_n n0_21 vdd sg13_lv_pmos w=2u l=1u
xn0_22e tap44 sel0_n n0_22 vss sg13_lv_nmos w=1u l=1u
xp0_22e tap44 sel0 n0_22 vdd sg13_lv_pmos w=2u l=1u
xn0_22o tap45 sel0 n0_22 vss sg13_lv_nmos w=1u l=1u
xp0_22o tap45 sel0_n n0_22 vdd sg13_lv_pmos w=2u l=1u
xn0_23e tap46 sel0_n n0_23 vss sg13_lv_nmos w=1u l=1u
xp0_23e tap46 sel0 n0_23 vdd sg13_lv_pmos w=2u l=1u
xn0_23o tap47 sel0 n0_23 vss sg13_lv_nmos w=1u l=1u
xp0_23o tap47 sel0_n n0_23 vdd sg13_lv_pmos w=2u l=1u
xn0_24e tap48 sel0_n n0_24 vss sg13_lv_nmos w=1u l=1u
xp0_24e tap48 sel0 n0_24 vdd sg13_lv_pmos w=2u l=1u
xn0_24o tap49 sel0 n0_24 vss sg13_lv_nmos w=1u l=1u
xp0_24o tap49 sel0_n n0_24 vdd sg13_lv_pmos w=2u l=1u
xn0_25e tap50 sel0_n n0_25 vss sg13_lv_nmos w=1u l=1u
xp0_25e tap50 sel0 n0_25 vdd sg13_lv_pmos w=2u l=1u
xn0_25o tap51 sel0 n0_25 vss sg13_lv_nmos w=1u l=1u
xp0_25o tap51 sel0_n n0_25 vdd sg13_lv_pmos w=2u l=1u
xn0_26e tap52 sel0_n n0_26 vss sg13_lv_nmos w=1u l=1u
xp0_26e tap52 sel0 n0_26 vdd sg13_lv_pmos w=2u l=1u
xn0_26o tap53 sel0 n0_26 vss sg13_lv_nmos w=1u l=1u
xp0_26o tap53 sel0_n n0_26 vdd sg13_lv_pmos w=2u l=1u
xn0_27e tap54 sel0_n n0_27 vss sg13_lv_nmos w=1u l=1u
xp0_27e tap54 sel0 n0_27 vdd sg13_lv_pmos w=2u l=1u
xn0_27o tap55 sel0 n0_27 vss sg13_lv_nmos w=1u l=1u
xp0_27o tap55 sel0_n n0_27 vdd sg13_lv_pmos w=2u l=1u
xn0_28e tap56 sel0_n n0_28 vss sg13_lv_nmos w=1u l=1u
xp0_28e tap56 sel0 n0_28 vdd sg13_lv_pmos w=2u l=1u
xn0_28o tap57 sel0 n0_28 vss sg13_lv_nmos w=1u l=1u
xp0_28o tap57 sel0_n n0_28 vdd sg13_lv_pmos w=2u l=1u
xn0_29e tap58 sel0_n n0_29 vss sg13_lv_nmos w=1u l=1u
xp0_29e tap58 sel0 n0_29 vdd sg13_lv_pmos w=2u l=1u
xn0_29o tap59 sel0 n0_29 vss sg13_lv_nmos w=1u l=1u
xp0_29o tap59 sel0_n n0_29 vdd sg13_lv_pmos w=2u l=1u
xn0_30e tap60 sel0_n n0_30 vss sg13_lv_nmos w=1u l=1u
xp0_30e tap60 sel0 n0_30 vdd sg13_lv_pmos w=2u l=1u
xn0_30o tap61 sel0 n0_30 vss sg13_lv_nmos w=1u l=1u
xp0_30o tap61 sel0_n n0_30 vdd sg13_lv_pmos w=2u l=1u
xn0_31e tap62 sel0_n n0_31 vss sg13_lv_nmos w=1u l=1u
xp0_31e tap62 sel0 n0_31 vdd sg13_lv_pmos w=2u l=1u
xn0_31o tap63 sel0 n0_31 vss sg13_lv_nmos w=1u l=1u
xp0_31o tap63 sel0_n n0_31 vdd sg13_lv_pmos w=2u l=1u
xn1_0e n0_0 sel1_n n1_0 vss sg13_lv_nmos w=1u l=1u
xp1_0e n0_0 sel1 n1_0 vdd sg13_lv_pmos w=2u l=1u
xn1_0o n0_1 sel1 n1_0 vss sg13_lv_nmos w=1u l=1u
xp1_0o n0_1 sel1_n n1_0 vdd sg13_lv_pmos w=2u l=1u
xn1_1e n0_2 sel1_n n1_1 vss sg13_lv_nmos w=1u l=1u
xp1_1e n0_2 sel1 n1_1 vdd sg13_lv_pmos w=2u l=1u
xn1_1o n0_3 sel1 n1_1 vss sg13_lv_nmos w=1u l=1u
xp1_1o n0_3 sel1_n n1_1 vdd sg13_lv_pmos w=2u l=1u
xn1_2e n0_4 sel1_n n1_2 vss sg13_lv_nmos w=1u l=1u
xp1_2e n0_4 sel1 n1_2 vdd sg13_lv_pmos w=2u l=1u
xn1_2o n0_5 sel1 n1_2 vss sg13_lv_nmos w=1u l=1u
xp1_2o n0_5 sel1_n n1_2 vdd sg13_lv_pmos w=2u l=1u
xn1_3e n0_6 sel1_n n1_3 vss sg13_lv_nmos w=1u l=1u
xp1_3e n0_6 sel1 n1_3 vdd sg13_lv_pmos w=2u l=1u
xn1_3o n0_7 sel1 n1_3 vss sg13_lv_nmos w=1u l=1u
xp1_3o n0_7 sel1_n n1_3 vdd sg13_lv_pmos w=2u l=1u
xn1_4e n0_8 sel1_n n1_4 vss sg13_lv_nmos w=1u l=1u
xp1_4e n0_8 sel1 n1_4 vdd sg13_lv_pmos w=2u l=1u
xn1_4o n0_9 sel1 n1_4 vss sg13_lv_nmos w=1u l=1u
xp1_4o n0_9 sel1_n n1_4 vdd sg13_lv_pmos w=2u l=1u
xn1_5e n0_10 sel1_n n1_5 vss sg13_lv_nmos w=1u l=1u
xp1_5e n0_10 sel1 n1_5 vdd sg13_lv_pmos w=2u l=1u
xn1_5o n0_11 sel1 n1_5 vss sg13_lv_nmos w=1u l=1u
xp1_5o n0_11 sel1_n n1_5 vdd sg13_lv_pmos w=2u l=1u
xn1_6e n0_12 sel1_n n1_6 vss sg13_lv_nmos w=1u l=1u
xp1_6e n0_12 sel1 n1_6 vdd sg13_lv_pmos w=2u l=1u
xn1_6o n0_13 sel1 n1_6 vss sg13_lv_nmos w=1u l=1u
xp1_6o n0_13 sel1_n n1_6 vdd sg13_lv_pmos w=2u l=1u
xn1_7e n0_14 sel1_n n1_7 vss sg13_lv_nmos w=1u l=1u
xp1_7e n0_14 sel1 n1_7 vdd sg13_lv_pmos w=2u l=1u
xn1_7o n0_15 sel1 n1_7 vss sg13_lv_nmos w=1u l=1u
xp1_7o n0_15 sel1_n n1_7 vdd sg13_lv_pmos w=2u l=1u
xn1_8e n0_16 sel1_n n1_8 vss sg13_lv_nmos w=1u l=1u
xp1_8e n0_16 sel1 n1_8 vdd sg13_lv_pmos w=2u l=1u
xn1_8o n0_17 sel1 n1_8 vss sg13_lv_nmos w=1u l=1u
xp1_8o n0_17 sel1_n n1_8 vdd sg13_lv_pmos w=2u l=1u
xn1_9e n0_18 sel1_n n1_9 vss sg13_lv_nmos w=1u l=1u
xp1_9e n0_18 sel1 n1_9 vdd sg13_lv_pmos w=2u l=1u
xn1_9o n0_19 sel1 n1_9 vss sg13_lv_nmos w=1u l=1u
xp1_9o n0_19 sel1_n n1_9 vdd sg13_lv_pmos w=2u l=1u
xn1_10e n0_20 sel1_n n1_10 vss sg13_lv_nmos w=1u l=1u
xp1_10e n0_20 sel1 n1_10 vdd sg13_lv_pmos w=2u l=1u
xn1_10o n0_21 sel1 n1_10 vss sg13_lv_nmos w=1u l=1u
xp1_10o n0_21 sel1_n n1_10 vdd sg13_lv_pmos w=2u l=1u
xn1_11e n0_22 sel1_n n1_11 vss sg13_lv_nmos w=1u l=1u
xp1_11e n0_22 sel1 n1_11 vdd sg13_lv_pmos w=2u l=1u
xn1_11o n0_23 sel1 n1_11 vss sg13_lv_nmos w=1u l=1u
xp1_11o n0_23 sel1_n n1_11 vdd sg13_lv_pmos w=2u l=1u
xn1_12e n0_24 sel1_n n1_12 vss sg13_lv_nmos w=1u l=1u
xp1_12e n0_24 sel1 n1_12 vdd sg13_lv_pmos w=2u l=1u
xn1_12o n0_25 sel1 n1_12 vss sg13_lv_nmos w=1u l=1u
xp1_12o n0_25 sel1_n n1_12 vdd sg13_lv_pmos w=2u l=1u
xn1_13e n0_26 sel1_n n1_13 vss sg13_lv_nmos w=1u l=1u
xp1_13e n0_26 sel1 n1_13 vdd sg13_lv_pmos w=2u l=1u
xn1_13o n0_27 sel1 n1_13 vss sg13_lv_nmos w=1u l=1u
xp1_13o n0_27 sel1_n n1_13 vdd sg13_lv_pmos w=2u l=1u
xn1_14e n0_28 sel1_n n1_14 vss sg13_lv_nmos w=1u l=1u
xp1_14e n0_28 sel1 n1_14 vdd sg13_lv_pmos w=2u l=1u
xn1_14o n0_29 sel1 n1_14 vss sg13_lv_nmos w=1u l=1u
xp1_14o n0_29 sel1_n n1_14 vdd sg13_lv_pmos w=2u l=1u
xn1_15e n0_30 sel1_n n1_15 vss sg13_lv_nmos w=1u l=1u
xp1_15e n0_30 sel1 n1_15 vdd sg13_lv_pmos w=2u l=1u
xn1_15o n0_31 sel1 n1_15 vss sg13_lv_nmos w=1u l=1u
xp1_15o n0_31 sel1_n n1_15 vdd sg13_lv_pmos w=2u l=1u
xn2_0e n1_0 sel2_n n2_0 vss sg13_lv_nmos w=1u l=1u
xp2_0e n1_0 sel2 n2_0 vdd sg13_lv_pmos w=2u l=1u
xn2_0o n1_1 sel2 n2_0 vss sg13_lv_nmos w=1u l=1u
xp2_0o n1_1 sel2_n n2_0 vdd sg13_lv_pmos w=2u l=1u
xn2_1e n1_2 sel2_n n2_1 vss sg13_lv_nmos w=1u l=1u
xp2_1e n1_2 sel2 n2_1 vdd sg13_lv_pmos w=2u l=1u
xn2_1o n1_3 sel2 n2_1 vss sg13_lv_nmos w=1u l=1u
xp2_1o n1_3 sel2_n n2_1 vdd sg13_lv_pmos w=2u l=1u
xn2_2e n1_4 sel2_n n2_2 vss sg13_lv_nmos w=1u l=1u
xp2_2e n1_4 sel2 n2_2 vdd sg13_lv_pmos w=2u l=1u
xn2_2o n1_5 sel2 n2_2 vss sg13_lv_nmos w=1u l=1u
xp2_2o n1_5 sel2_n n2_2 vdd sg13_lv_pmos w=2u l=1u
xn2_3e n1_6 sel2_n n2_3 vss sg13_lv_nmos w=1u l=1u
xp2_3e n1_6 sel2 n2_3 vdd sg13_lv_pmos w=2u l=1u
xn2_3o n1_7 sel2 n2_3 vss sg13_lv_nmos w=1u l=1u
xp2_3o n1_7 sel2_n n2_3 vdd sg13_lv_pmos w=2u l=1u
xn2_4e n1_8 sel2_n n2_4 vss sg13_lv_nmos w=1u l=1u
xp2_4e n1_8 sel2 n2_4 vdd sg13_lv_pmos w=2u l=1u
xn2_4o n1_9 sel2 n2_4 vss sg13_lv_nmos w=1u l=1u
xp2_4o n1_9 sel2_n n2_4 vdd sg13_lv_pmos w=2u l=1u
xn2_5e n1_10 sel2_n n2_5 vss sg13_lv_nmos w=1u l=1u
xp2_5e n1_10 sel2 n2_5 vdd sg13_lv_pmos w=2u l=1u
xn2_5o n1_11 sel2 n2_5 vss sg13_lv_nmos w=1u l=1u
xp2_5o n1_11 sel2_n n2_5 vdd sg13_lv_pmos w=2u l=1u
xn2_6e n1_12 sel2_n n2_6 vss sg13_lv_nmos w=1u l=1u
xp2_6e n1_12 sel2 n2_6 vdd sg13_lv_pmos w=2u l=1u
xn2_6o n1_13 sel2 n2_6 vss sg13_lv_nmos w=1u l=1u
xp2_6o n1_13 sel2_n n2_6 vdd sg13_lv_pmos w=2u l=1u
xn2_7e n1_14 sel2_n n2_7 vss sg13_lv_nmos w=1u l=1u
xp2_7e n1_14 sel2 n2_7 vdd sg13_lv_pmos w=2u l=1u
xn2_7o n1_15 sel2 n2_7 vss sg13_lv_nmos w=1u l=1u
xp2_7o n1_15 sel2_n n2_7 vdd sg13_lv_pmos w=2u l=1u
xn3_0e n2_0 sel3_n n3_0 vss sg13_lv_nmos w=1u l=1u
xp3_0e n2_0 sel3 n3_0 vdd sg13_lv_pmos w=2u l=1u
xn3_0o n2_1 sel3 n3_0 vss sg13_lv_nmos w=1u l=1u
xp3_0o n2_1 sel3_n n3_0 vdd sg13_lv_pmos w=2u l=1u
xn3_1e n2_2 sel3_n n3_1 vss sg13_lv_nmos w=1u l=1u
xp3_1e n2_2 sel3 n3_1 vdd sg13_lv_pmos w=2u l=1u
xn3_1o n2_3 sel3 n3_1 vss sg13_lv_nmos w=1u l=1u
xp3_1o n2_3 sel3_n n3_1 vdd sg13_lv_pmos w=2u l=1u
xn3_2e n2_4 sel3_n n3_2 vss sg13_lv_nmos w=1u l=1u
xp3_2e n2_4 sel3 n3_2 vdd sg13_lv_pmos w=2u l=1u
xn3_2o n2_5 sel3 n3_2 vss sg13_lv_nmos w=1u l=1u
xp3_2o n2_5 sel3_n n3_2 vdd sg13_lv_pmos w=2u l=1u
xn3_3e n2_6 sel3_n n3_3 vss sg13_lv_nmos w=1u l=1u
xp3_3e n2_6 sel3 n3_3 vdd sg13_lv_pmos w=2u l=1u
xn3_3o n2_7 sel3 n3_3 vss sg13_lv_nmos w=1u l=1u
xp3_3o n2_7 sel3_n n3_3 vdd sg13_lv_pmos w=2u l=1u
xn4_0e n3_0 sel4_n n4_0 vss sg13_lv_nmos w=1u l=1u
xp4_0e n3_0 sel4 n4_0 vdd sg13_lv_pmos w=2u l=1u
xn4_0o n3_1 sel4 n4_0 vss sg13_lv_nmos w=1u l=1u
xp4_0o n3_1 sel4_n n4_0 vdd sg13_lv_pmos w=2u l=1u
xn4_1e n3_2 sel4_n n4_1 vss sg13_lv_nmos w=1u l=1u
xp4_1e n3_2 sel4 n4_1 vdd sg13_lv_pmos w=2u l=1u
xn4_1o n3_3 sel4 n4_1 vss sg13_lv_nmos w=1u l=1u
xp4_1o n3_3 sel4_n n4_1 vdd sg13_lv_pmos w=2u l=1u
xn5_0e n4_0 sel5_n vtrp vss sg13_lv_nmos w=1u l=1u
xp5_0e n4_0 sel5 vtrp vdd sg13_lv_pmos w=2u l=1u
xn5_0o n4_1 sel5 vtrp vss sg13_lv_nmos w=1u l=1u
xp5_0o n4_1 sel5_n vtrp vdd sg13_lv_pmos w=2u l=1u

* vtrn path, six always-on gates matching the tree
xnc0 mid vdd c0 vss sg13_lv_nmos w=1u l=1u
xpc0 mid vss c0 vdd sg13_lv_pmos w=2u l=1u
xnc1 c0 vdd c1 vss sg13_lv_nmos w=1u l=1u
xpc1 c0 vss c1 vdd sg13_lv_pmos w=2u l=1u
xnc2 c1 vdd c2 vss sg13_lv_nmos w=1u l=1u
xpc2 c1 vss c2 vdd sg13_lv_pmos w=2u l=1u
xnc3 c2 vdd c3 vss sg13_lv_nmos w=1u l=1u
xpc3 c2 vss c3 vdd sg13_lv_pmos w=2u l=1u
xnc4 c3 vdd c4 vss sg13_lv_nmos w=1u l=1u
xpc4 c3 vss c4 vdd sg13_lv_pmos w=2u l=1u
xnc5 c4 vdd vtrn vss sg13_lv_nmos w=1u l=1u
xpc5 c4 vss vtrn vdd sg13_lv_pmos w=2u l=1u

* matched filters on the outputs
xcfp vtrp vss cap_cmim w=36.5u l=36.5u $ 2 pF, string noise under 0.05 mV
xcfn vtrn vss cap_cmim w=36.5u l=36.5u

* common-mode tap
xrcm1 vref vcm vss rhigh w=0.5u l=154u $ 500 kohm, 1 uA from vref
xrcm2 vcm vss vss rhigh w=0.5u l=154u
xccm1 vcm vss cap_cmim w=50u l=50u $ 3.8 pF, holds vcm while the top plates switch
xccm2 vcm vss cap_cmim w=50u l=50u
xwcm vcm vss cparasitic c=20f
.ends
