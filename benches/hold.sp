top-plate hold: leakage into a cdac top plate held near 0 V or near 1 V for one bit cycle and near vcm for nine

* the top plate is held by a source instead of floating: on a floating node tied to 512 cap_cmim units ngspice
* drifts by tens of uV with the time step, while the source current is the leakage itself.
* droop referred to the input = leaked charge / dac capacitance, 1 lsb = 1.953 mV

.param period=416.67n

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}

* trim dac at code 32: its vcm tap holds the top plates through their switches
vtrim5 trim5s 0 {vdd}
vtrim4 trim4s 0 0
vtrim3 trim3s 0 0
vtrim2 trim2s 0 0
vtrim1 trim1s 0 0
vtrim0 trim0s 0 0
rtrim5 trim5s trim5 1k
rtrim4 trim4s trim4 1k
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
xtrim trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd 0 trimdac

* converting: s_in = 0, s_top = 0, bootswitch idle on a mid-scale input
vpin pin_source 0 0.5
rsource pin_source vin 1k
vs_in s_in 0 0
vs_top s_top 0 0

* top plate after the msb trial of a full-scale input: at 0 V, where the nmos switch leaks, for two periods;
* at 1 V, where the pmos switch leaks, for two; then 1 mV below vcm
vtop top 0 pwl(0 0 {2*period} 0 {2*period+1n} 1 {4*period} 1 {4*period+1n} 0.499)

* the dac's control pins take complements; lower halves and b0 switch up 100 ns later, and their charge
* gives the dac capacitance
vlower lower_b_source 0 pwl(0 {vdd} {4*period+100n} {vdd} {4*period+101n} 0)
rlower lower_b_source lower_b 1k
vhigh high_b 0 0

xboot vin bus s_in vdd 0 bootswitch
xdac top bus vcm s_in s_top high_b lower_b high_b lower_b high_b lower_b high_b lower_b high_b lower_b high_b lower_b
+ high_b lower_b high_b lower_b lower_b vref vdd 0 cdac

* the comparator on the plate, the other input on the other plate; held in reset (cen low), so its preamp is
* biased as in a conversion and the leakage is read without kickback. Its tail follows the higher gate, so a gate
* at 1 V sees about 0.4 V to its channel, not 0.75 V
bother other 0 v=1-v(top)
vclk clk 0 0
vcen cen 0 0
xcomp top other vtrp vtrn clk cen ibias outp outn vdd 0 comparator
xloadp outp 0 cap_cmim w=2u l=2u
xloadn outn 0 cap_cmim w=2u l=2u

.save i(vtop) v(vref)

.control
tran 1n 2.9167u

* leakage into the top plate, positive when it charges the plate up
let zero_from = 0.5*416.67n
let zero_to = 2*416.67n - 5n
let one_from = 2.5*416.67n
let one_to = 4*416.67n - 5n
let mid_from = 5*416.67n
let mid_to = 7*416.67n - 5n
meas tran izero avg i(vtop) from=$&zero_from to=$&zero_to
meas tran ione avg i(vtop) from=$&one_from to=$&one_to
meas tran imid avg i(vtop) from=$&mid_from to=$&mid_to

* charge of the lower halves and b0, 256 of 512 units, stepped by vref
let step_from = 4*416.67n + 90n
let step_to = 4*416.67n + 300n
meas tran charge integ i(vtop) from=$&step_from to=$&step_to
meas tran vrefv find v(vref) at=$&step_to
let cdac = abs(charge)*512/256/vrefv

* one period at either rail, then nine near vcm
let droop_low = (izero*416.67n + imid*9*416.67n)/cdac
let droop_high = (ione*416.67n + imid*9*416.67n)/cdac
let droop_low_lsb = abs(droop_low)/1.953e-3
let droop_high_lsb = abs(droop_high)/1.953e-3
let droop_lsb = droop_low_lsb
if droop_high_lsb > droop_low_lsb
  let droop_lsb = droop_high_lsb
end
* a full-scale input puts one plate low and the other high: their droops add in the difference
let droop_pair_lsb = abs(droop_low - droop_high)/1.953e-3
let izero_na = izero*1e9
let ione_na = ione*1e9
let imid_na = imid*1e9
let cdac_pf = cdac*1e12
let droop_low_uv = droop_low*1e6
let droop_high_uv = droop_high*1e6
echo "leak_low_na = $&izero_na"
echo "leak_one_na = $&ione_na"
echo "leak_mid_na = $&imid_na"
echo "cdac_pf = $&cdac_pf"
echo "droop_low_uv = $&droop_low_uv"
echo "droop_high_uv = $&droop_high_uv"
echo "droop_low_lsb = $&droop_low_lsb"
echo "droop_high_lsb = $&droop_high_lsb"
echo "droop_lsb = $&droop_lsb"
echo "droop_pair_lsb = $&droop_pair_lsb"
.endc

.end
