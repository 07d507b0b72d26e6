.subckt sar10_analog vinp vinn vref ibias clk s_in s_top cen
+ ctl33 ctl32 ctl31 ctl30 ctl29 ctl28 ctl27 ctl26 ctl25 ctl24 ctl23 ctl22 ctl21 ctl20 ctl19 ctl18 ctl17
+ ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss

* sampling switches
xswitchp vinp busp s_in vdd vss bootswitch
xswitchn vinn busn s_in vdd vss bootswitch

* capacitor arrays
xdacp topp busp vcm s_in s_top
+ ctl33 ctl32 ctl31 ctl30 ctl29 ctl28 ctl27 ctl26 ctl25 ctl24 ctl23 ctl22 ctl21 ctl20 ctl19 ctl18 ctl17
+ vref vdd vss cdac
xdacn topn busn vcm s_in s_top
+ ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0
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
