* The cells of bench latch
* comparator, extracted by Magic
.subckt comparator inp inn vtrp vtrn clk cen ibias outp outn vdd vss
X0 lp ln xlatch_tail vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u
+ w=1.5u l=0.5u pre_layout=0
X1 xlatch_window lp vss vss sg13_lv_nmos w=0.5u l=1.5u
X2 lp xlatch_reset ln vss sg13_lv_nmos w=0.5u l=0.13u
X3 xpreamp_sp inp xpreamp_taili vss sg13_lv_nmos w=4u l=0.5u
X4 xpreamp_sn inn xpreamp_taili vss sg13_lv_nmos w=4u l=0.5u
X5 xlatch_htail clk vdd vdd sg13_lv_pmos w=0.3u l=2u
Cw0 lp vss 6f
Cw1 lp ln 2e-15
Cw2 ln vss 4.0f
Cw3 xpreamp_sp vss 30f
Cw4 xpreamp_sn vss 36f
Cw5 inp xpreamp_sp 1f
Cw6 inn vss 3f
Cw7 vtrp xpreamp_sp 2f
Cw8 vtrn xpreamp_sn 1.5f
Cw9 vtrn xpreamp_sp
Cw10 xlatch_htail lp 0.3f
Cw11 xlatch_htail ln 0.1f
Cw12 xlatch_reset lp 0.05f
Cw13 xlatch_reset ln 0.15f
Cw14 xlatch_tail lp 0.2f
Cw15 ln xlatch_tail 0.2f
Cw16 lp xlatch_htail 1e-16
Rfloat0 net_n1 0 1e15
.ends comparator

* a neighbour's capacitors are not the comparator's
.subckt cdac_topswitch top vcm s_top vdd vss
Cw0 top vss 1p
Cw1 lp ln 1p
.ends cdac_topswitch
