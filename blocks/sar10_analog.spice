.subckt sar10_analog vinp vinn vref ibias clk s_in s_top cen
+ ctlb33 ctlb32 ctlb31 ctlb30 ctlb29 ctlb28 ctlb27 ctlb26 ctlb25 ctlb24 ctlb23 ctlb22 ctlb21 ctlb20 ctlb19 ctlb18 ctlb17
+ ctlb16 ctlb15 ctlb14 ctlb13 ctlb12 ctlb11 ctlb10 ctlb9 ctlb8 ctlb7 ctlb6 ctlb5 ctlb4 ctlb3 ctlb2 ctlb1 ctlb0
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss

* sampling switches
xswitchp vinp busp s_in vdd vss bootswitch
xswitchn vinn busn s_in vdd vss bootswitch

* capacitor arrays
xdacp topp busp vcm s_in s_top
+ ctlb33 ctlb32 ctlb31 ctlb30 ctlb29 ctlb28 ctlb27 ctlb26 ctlb25 ctlb24 ctlb23 ctlb22 ctlb21 ctlb20 ctlb19 ctlb18 ctlb17
+ vref vdd vss cdac
xdacn topn busn vcm s_in s_top
+ ctlb16 ctlb15 ctlb14 ctlb13 ctlb12 ctlb11 ctlb10 ctlb9 ctlb8 ctlb7 ctlb6 ctlb5 ctlb4 ctlb3 ctlb2 ctlb1 ctlb0
+ vref vdd vss cdac

* trim and common mode
xtrim trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd vss trimdac

* the top plates cross, so cmp = 1 when vinp - vinn is above the DAC level
xcomparator topn topp vtrp vtrn clk cen ibias cmp cmpb vdd vss comparator

* wire loads
xwiretrimp vtrp vss cparasitic c=5f
xwiretrimn vtrn vss cparasitic c=5f
xwirecmp cmp vss cparasitic c=5f
.ends
