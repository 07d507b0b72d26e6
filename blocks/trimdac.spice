.subckt trimdac trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd vss

* pin inverters
xbn0 trim0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp0 trim0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 trim1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 trim1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 trim2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 trim2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn3 trim3_n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp3 trim3_n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn4 trim4_n trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp4 trim4_n trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn5 trim5_n trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp5 trim5_n trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u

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
* nmos only: near 0.5 V a pmos of twice the width conducts 1/20 of the nmos at slow
xnp0_0e s0 trim3_n p0_0 vss sg13_lv_nmos w=1u l=1u
xnp0_0o s8 trim3 p0_0 vss sg13_lv_nmos w=1u l=1u
xnp0_1e s16 trim3_n p0_1 vss sg13_lv_nmos w=1u l=1u
xnp0_1o s24 trim3 p0_1 vss sg13_lv_nmos w=1u l=1u
xnp0_2e s32 trim3_n p0_2 vss sg13_lv_nmos w=1u l=1u
xnp0_2o s40 trim3 p0_2 vss sg13_lv_nmos w=1u l=1u
xnp0_3e s48 trim3_n p0_3 vss sg13_lv_nmos w=1u l=1u
xnp0_3o s56 trim3 p0_3 vss sg13_lv_nmos w=1u l=1u
xnp1_0e p0_0 trim4_n p1_0 vss sg13_lv_nmos w=1u l=1u
xnp1_0o p0_1 trim4 p1_0 vss sg13_lv_nmos w=1u l=1u
xnp1_1e p0_2 trim4_n p1_1 vss sg13_lv_nmos w=1u l=1u
xnp1_1o p0_3 trim4 p1_1 vss sg13_lv_nmos w=1u l=1u
xnp2_0e p1_0 trim5_n vtrp vss sg13_lv_nmos w=1u l=1u
xnp2_0o p1_1 trim5 vtrp vss sg13_lv_nmos w=1u l=1u

* vtrn: the same tree on the fine taps by trim2:0; they run down the string, so vtrp - vtrn = (code - 31.5) steps
xnn0_0e s31h trim0_n n0_0 vss sg13_lv_nmos w=1u l=1u
xnn0_0o s30h trim0 n0_0 vss sg13_lv_nmos w=1u l=1u
xnn0_1e s29h trim0_n n0_1 vss sg13_lv_nmos w=1u l=1u
xnn0_1o s28h trim0 n0_1 vss sg13_lv_nmos w=1u l=1u
xnn0_2e s27h trim0_n n0_2 vss sg13_lv_nmos w=1u l=1u
xnn0_2o s26h trim0 n0_2 vss sg13_lv_nmos w=1u l=1u
xnn0_3e s25h trim0_n n0_3 vss sg13_lv_nmos w=1u l=1u
xnn0_3o s24h trim0 n0_3 vss sg13_lv_nmos w=1u l=1u
xnn1_0e n0_0 trim1_n n1_0 vss sg13_lv_nmos w=1u l=1u
xnn1_0o n0_1 trim1 n1_0 vss sg13_lv_nmos w=1u l=1u
xnn1_1e n0_2 trim1_n n1_1 vss sg13_lv_nmos w=1u l=1u
xnn1_1o n0_3 trim1 n1_1 vss sg13_lv_nmos w=1u l=1u
xnn2_0e n1_0 trim2_n vtrn vss sg13_lv_nmos w=1u l=1u
xnn2_0o n1_1 trim2 vtrn vss sg13_lv_nmos w=1u l=1u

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
