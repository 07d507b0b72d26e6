top-plate hold: leakage into a cdac top plate held near 0 V for one bit cycle and near vcm for nine

* the top plate is held by a source instead of floating: on a floating node tied to 512 cap_cmim units ngspice
* drifts by tens of uV with the time step, while the source current is the leakage itself.
* droop referred to the input = leaked charge / dac capacitance, 1 lsb = 1.953 mV

.param period=416.67n

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vvcm vcm_source 0 0.5
rvcm vcm_source vcm 1k
cvcm vcm 0 10p

* converting: s_in = 0, s_top = 0, bootswitch idle on a mid-scale input
vpin pin_source 0 0.5
rsource pin_source vin 1k
vs_in s_in 0 0
vs_top s_top 0 0

* top plate at 0 V (full-scale input, mid state) for two periods, then 1 mV below vcm
vtop top 0 pwl(0 0 {2*period} 0 {2*period+1n} 0.499)

* lower halves and b0 rise 100 ns later: their charge gives the dac capacitance
vlower lower_source 0 pwl(0 0 {2*period+100n} 0 {2*period+101n} {vdd})
rlower lower_source lower 1k
vhigh high 0 {vdd}

xboot vin bus s_in vdd 0 bootswitch
xdac top bus vcm s_in s_top high lower high lower high lower high lower high lower high lower high lower high lower lower vref vdd 0 cdac

* comparator input pair gate, w*l = 8 um2, source near 0.25 V
vtail tail 0 0.25
xload tail top tail 0 sg13_lv_nmos w=8u l=1u

.save i(vtop) v(vref)

.control
tran 1n 2.0834u

* leakage into the top plate, positive when it charges the plate up
let low_from = 0.5*416.67n
let low_to = 2*416.67n - 5n
let high_from = 3*416.67n
let high_to = 5*416.67n - 5n
meas tran ilow avg i(vtop) from=$&low_from to=$&low_to
meas tran ihigh avg i(vtop) from=$&high_from to=$&high_to

* charge of the lower halves and b0, 256 of 512 units, stepped by vref
let step_from = 2*416.67n + 90n
let step_to = 2*416.67n + 300n
meas tran charge integ i(vtop) from=$&step_from to=$&step_to
meas tran vrefv find v(vref) at=$&step_to
let cdac = abs(charge)*512/256/vrefv

let leaked = ilow*416.67n + ihigh*9*416.67n
let droop = leaked/cdac
let droop_lsb = abs(droop)/1.953e-3
let ilow_na = ilow*1e9
let ihigh_na = ihigh*1e9
let cdac_pf = cdac*1e12
let droop_uv = droop*1e6
echo "leak_low_na = $&ilow_na"
echo "leak_high_na = $&ihigh_na"
echo "cdac_pf = $&cdac_pf"
echo "droop_uv = $&droop_uv"
echo "droop_lsb = $&droop_lsb"
.endc

.end
