* The cells of bench latch
.subckt comparator inp inn vtrp vtrn clk cen ibias outp outn vdd vss
xpreamp inp inn vtrp vtrn lp ln ibias vdd vss preamp
xlatch lp ln clk cen outp outn vdd vss latch
.ends comparator
