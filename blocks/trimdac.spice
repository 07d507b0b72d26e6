.subckt trimdac trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd vss

* bit buffers, sel follows the pin
xbn0 sel0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp0 sel0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn0 sel0 sel0_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp0 sel0 sel0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 sel1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 sel1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn1 sel1 sel1_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp1 sel1 sel1_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 sel2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 sel2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn2 sel2 sel2_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp2 sel2 sel2_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn3 sel3_n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp3 sel3_n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn3 sel3 sel3_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp3 sel3 sel3_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn4 sel4_n trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp4 sel4_n trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn4 sel4 sel4_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp4 sel4 sel4_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn5 sel5_n trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp5 sel5_n trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn5 sel5 sel5_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp5 sel5 sel5_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* string, 56 steps of 0.89 mV centred on vref/2, every step the same unit resistor
* vtrp taps s0 to s56, 8 steps apart; vtrn taps s24h to s31h, one step apart and half a step off that grid,
* made by the 16 half steps between s24 and s32, each two units in parallel
xrtop vref s56 vss rhigh w=0.5u l=75.7u $ 0.475 vref above the window
xr56 s56 s55 vss rhigh w=8u l=2.6u $ one step; 2.6 um long, so contacts are 4 % of it and the step moves 2 % over corners
xr55 s55 s54 vss rhigh w=8u l=2.6u
xr54 s54 s53 vss rhigh w=8u l=2.6u
xr53 s53 s52 vss rhigh w=8u l=2.6u
xr52 s52 s51 vss rhigh w=8u l=2.6u
xr51 s51 s50 vss rhigh w=8u l=2.6u
xr50 s50 s49 vss rhigh w=8u l=2.6u
xr49 s49 s48 vss rhigh w=8u l=2.6u
xr48 s48 s47 vss rhigh w=8u l=2.6u
xr47 s47 s46 vss rhigh w=8u l=2.6u
xr46 s46 s45 vss rhigh w=8u l=2.6u
xr45 s45 s44 vss rhigh w=8u l=2.6u
xr44 s44 s43 vss rhigh w=8u l=2.6u
xr43 s43 s42 vss rhigh w=8u l=2.6u
xr42 s42 s41 vss rhigh w=8u l=2.6u
xr41 s41 s40 vss rhigh w=8u l=2.6u
xr40 s40 s39 vss rhigh w=8u l=2.6u
xr39 s39 s38 vss rhigh w=8u l=2.6u
xr38 s38 s37 vss rhigh w=8u l=2.6u
xr37 s37 s36 vss rhigh w=8u l=2.6u
xr36 s36 s35 vss rhigh w=8u l=2.6u
xr35 s35 s34 vss rhigh w=8u l=2.6u
xr34 s34 s33 vss rhigh w=8u l=2.6u
xr33 s33 s32 vss rhigh w=8u l=2.6u
xq32a s32 s31h vss rhigh w=8u l=2.6u $ half a step
xq32b s32 s31h vss rhigh w=8u l=2.6u
xq31ha s31h s31 vss rhigh w=8u l=2.6u
xq31hb s31h s31 vss rhigh w=8u l=2.6u
xq31a s31 s30h vss rhigh w=8u l=2.6u
xq31b s31 s30h vss rhigh w=8u l=2.6u
xq30ha s30h s30 vss rhigh w=8u l=2.6u
xq30hb s30h s30 vss rhigh w=8u l=2.6u
xq30a s30 s29h vss rhigh w=8u l=2.6u
xq30b s30 s29h vss rhigh w=8u l=2.6u
xq29ha s29h s29 vss rhigh w=8u l=2.6u
xq29hb s29h s29 vss rhigh w=8u l=2.6u
xq29a s29 s28h vss rhigh w=8u l=2.6u
xq29b s29 s28h vss rhigh w=8u l=2.6u
xq28ha s28h s28 vss rhigh w=8u l=2.6u
xq28hb s28h s28 vss rhigh w=8u l=2.6u
xq28a s28 s27h vss rhigh w=8u l=2.6u
xq28b s28 s27h vss rhigh w=8u l=2.6u
xq27ha s27h s27 vss rhigh w=8u l=2.6u
xq27hb s27h s27 vss rhigh w=8u l=2.6u
xq27a s27 s26h vss rhigh w=8u l=2.6u
xq27b s27 s26h vss rhigh w=8u l=2.6u
xq26ha s26h s26 vss rhigh w=8u l=2.6u
xq26hb s26h s26 vss rhigh w=8u l=2.6u
xq26a s26 s25h vss rhigh w=8u l=2.6u
xq26b s26 s25h vss rhigh w=8u l=2.6u
xq25ha s25h s25 vss rhigh w=8u l=2.6u
xq25hb s25h s25 vss rhigh w=8u l=2.6u
xq25a s25 s24h vss rhigh w=8u l=2.6u
xq25b s25 s24h vss rhigh w=8u l=2.6u
xq24ha s24h s24 vss rhigh w=8u l=2.6u
xq24hb s24h s24 vss rhigh w=8u l=2.6u
xr24 s24 s23 vss rhigh w=8u l=2.6u
xr23 s23 s22 vss rhigh w=8u l=2.6u
xr22 s22 s21 vss rhigh w=8u l=2.6u
xr21 s21 s20 vss rhigh w=8u l=2.6u
xr20 s20 s19 vss rhigh w=8u l=2.6u
xr19 s19 s18 vss rhigh w=8u l=2.6u
xr18 s18 s17 vss rhigh w=8u l=2.6u
xr17 s17 s16 vss rhigh w=8u l=2.6u
xr16 s16 s15 vss rhigh w=8u l=2.6u
xr15 s15 s14 vss rhigh w=8u l=2.6u
xr14 s14 s13 vss rhigh w=8u l=2.6u
xr13 s13 s12 vss rhigh w=8u l=2.6u
xr12 s12 s11 vss rhigh w=8u l=2.6u
xr11 s11 s10 vss rhigh w=8u l=2.6u
xr10 s10 s9 vss rhigh w=8u l=2.6u
xr9 s9 s8 vss rhigh w=8u l=2.6u
xr8 s8 s7 vss rhigh w=8u l=2.6u
xr7 s7 s6 vss rhigh w=8u l=2.6u
xr6 s6 s5 vss rhigh w=8u l=2.6u
xr5 s5 s4 vss rhigh w=8u l=2.6u
xr4 s4 s3 vss rhigh w=8u l=2.6u
xr3 s3 s2 vss rhigh w=8u l=2.6u
xr2 s2 s1 vss rhigh w=8u l=2.6u
xr1 s1 s0 vss rhigh w=8u l=2.6u
xrbot s0 vss vss rhigh w=0.5u l=75.7u

* vtrp: 8:1 tree on the coarse taps by trim5:3; l = 1 um keeps leakage and injection off the filter
xnp0_0e s0 sel3_n p0_0 vss sg13_lv_nmos w=1u l=1u
xpp0_0e s0 sel3 p0_0 vdd sg13_lv_pmos w=2u l=1u
xnp0_0o s8 sel3 p0_0 vss sg13_lv_nmos w=1u l=1u
xpp0_0o s8 sel3_n p0_0 vdd sg13_lv_pmos w=2u l=1u
xnp0_1e s16 sel3_n p0_1 vss sg13_lv_nmos w=1u l=1u
xpp0_1e s16 sel3 p0_1 vdd sg13_lv_pmos w=2u l=1u
xnp0_1o s24 sel3 p0_1 vss sg13_lv_nmos w=1u l=1u
xpp0_1o s24 sel3_n p0_1 vdd sg13_lv_pmos w=2u l=1u
xnp0_2e s32 sel3_n p0_2 vss sg13_lv_nmos w=1u l=1u
xpp0_2e s32 sel3 p0_2 vdd sg13_lv_pmos w=2u l=1u
xnp0_2o s40 sel3 p0_2 vss sg13_lv_nmos w=1u l=1u
xpp0_2o s40 sel3_n p0_2 vdd sg13_lv_pmos w=2u l=1u
xnp0_3e s48 sel3_n p0_3 vss sg13_lv_nmos w=1u l=1u
xpp0_3e s48 sel3 p0_3 vdd sg13_lv_pmos w=2u l=1u
xnp0_3o s56 sel3 p0_3 vss sg13_lv_nmos w=1u l=1u
xpp0_3o s56 sel3_n p0_3 vdd sg13_lv_pmos w=2u l=1u
xnp1_0e p0_0 sel4_n p1_0 vss sg13_lv_nmos w=1u l=1u
xpp1_0e p0_0 sel4 p1_0 vdd sg13_lv_pmos w=2u l=1u
xnp1_0o p0_1 sel4 p1_0 vss sg13_lv_nmos w=1u l=1u
xpp1_0o p0_1 sel4_n p1_0 vdd sg13_lv_pmos w=2u l=1u
xnp1_1e p0_2 sel4_n p1_1 vss sg13_lv_nmos w=1u l=1u
xpp1_1e p0_2 sel4 p1_1 vdd sg13_lv_pmos w=2u l=1u
xnp1_1o p0_3 sel4 p1_1 vss sg13_lv_nmos w=1u l=1u
xpp1_1o p0_3 sel4_n p1_1 vdd sg13_lv_pmos w=2u l=1u
xnp2_0e p1_0 sel5_n vtrp vss sg13_lv_nmos w=1u l=1u
xpp2_0e p1_0 sel5 vtrp vdd sg13_lv_pmos w=2u l=1u
xnp2_0o p1_1 sel5 vtrp vss sg13_lv_nmos w=1u l=1u
xpp2_0o p1_1 sel5_n vtrp vdd sg13_lv_pmos w=2u l=1u

* vtrn: the same tree on the fine taps by trim2:0; they run down the string, so vtrp - vtrn = (code - 31.5) steps
xnn0_0e s31h sel0_n n0_0 vss sg13_lv_nmos w=1u l=1u
xpn0_0e s31h sel0 n0_0 vdd sg13_lv_pmos w=2u l=1u
xnn0_0o s30h sel0 n0_0 vss sg13_lv_nmos w=1u l=1u
xpn0_0o s30h sel0_n n0_0 vdd sg13_lv_pmos w=2u l=1u
xnn0_1e s29h sel0_n n0_1 vss sg13_lv_nmos w=1u l=1u
xpn0_1e s29h sel0 n0_1 vdd sg13_lv_pmos w=2u l=1u
xnn0_1o s28h sel0 n0_1 vss sg13_lv_nmos w=1u l=1u
xpn0_1o s28h sel0_n n0_1 vdd sg13_lv_pmos w=2u l=1u
xnn0_2e s27h sel0_n n0_2 vss sg13_lv_nmos w=1u l=1u
xpn0_2e s27h sel0 n0_2 vdd sg13_lv_pmos w=2u l=1u
xnn0_2o s26h sel0 n0_2 vss sg13_lv_nmos w=1u l=1u
xpn0_2o s26h sel0_n n0_2 vdd sg13_lv_pmos w=2u l=1u
xnn0_3e s25h sel0_n n0_3 vss sg13_lv_nmos w=1u l=1u
xpn0_3e s25h sel0 n0_3 vdd sg13_lv_pmos w=2u l=1u
xnn0_3o s24h sel0 n0_3 vss sg13_lv_nmos w=1u l=1u
xpn0_3o s24h sel0_n n0_3 vdd sg13_lv_pmos w=2u l=1u
xnn1_0e n0_0 sel1_n n1_0 vss sg13_lv_nmos w=1u l=1u
xpn1_0e n0_0 sel1 n1_0 vdd sg13_lv_pmos w=2u l=1u
xnn1_0o n0_1 sel1 n1_0 vss sg13_lv_nmos w=1u l=1u
xpn1_0o n0_1 sel1_n n1_0 vdd sg13_lv_pmos w=2u l=1u
xnn1_1e n0_2 sel1_n n1_1 vss sg13_lv_nmos w=1u l=1u
xpn1_1e n0_2 sel1 n1_1 vdd sg13_lv_pmos w=2u l=1u
xnn1_1o n0_3 sel1 n1_1 vss sg13_lv_nmos w=1u l=1u
xpn1_1o n0_3 sel1_n n1_1 vdd sg13_lv_pmos w=2u l=1u
xnn2_0e n1_0 sel2_n vtrn vss sg13_lv_nmos w=1u l=1u
xpn2_0e n1_0 sel2 vtrn vdd sg13_lv_pmos w=2u l=1u
xnn2_0o n1_1 sel2 vtrn vss sg13_lv_nmos w=1u l=1u
xpn2_0o n1_1 sel2_n vtrn vdd sg13_lv_pmos w=2u l=1u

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
