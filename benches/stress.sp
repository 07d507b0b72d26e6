bootstrap stress: terminal voltages of every bootswitch device from power-up through full-scale steps and the sine

.param period=416.67n
.param first={8*period}
.param second={first+12*period}
.param third={first+24*period}
.param fourth={first+36*period}

* supplies ramp up over 1 us from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vref})
ibias vdd ibias {ibias}

* trim dac at code 32: its vcm tap holds the top plates through their switches
vtrim5 trim5s 0 pwl(0 0 1u {vdd})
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

* input through 1 kohm: full scale for the first conversion, steps to 0 and back to 1 V after each sampling
* instant, then a 19 kHz full-scale sine through its steepest part for four conversions
vsteps steps 0 pwl(0 0 1u 1 {first+2*period+10n} 1 {first+2*period+11n} 0 {second+2*period+10n} 0
+ {second+2*period+11n} 1 {third+2*period+10n} 1 {third+2*period+11n} 0.5)
vsine pin_source steps sin(0 0.5 19k {fourth})
rsource pin_source vin 1k

* reset until first (s_in = 0, s_top = 1, mid state), then seven conversions of 12 periods
vs_in s_in_source 0 pwl(0 0
+ {first} 0 {first+1n} {vdd} {first+2*period} {vdd} {first+2*period+1n} 0
+ {second} 0 {second+1n} {vdd} {second+2*period} {vdd} {second+2*period+1n} 0
+ {third} 0 {third+1n} {vdd} {third+2*period} {vdd} {third+2*period+1n} 0
+ {fourth} 0 {fourth+1n} {vdd} {fourth+2*period} {vdd} {fourth+2*period+1n} 0
+ {fourth+12*period} 0 {fourth+12*period+1n} {vdd} {fourth+14*period} {vdd} {fourth+14*period+1n} 0
+ {fourth+24*period} 0 {fourth+24*period+1n} {vdd} {fourth+26*period} {vdd} {fourth+26*period+1n} 0
+ {fourth+36*period} 0 {fourth+36*period+1n} {vdd} {fourth+38*period} {vdd} {fourth+38*period+1n} 0)
rs_in s_in_source s_in 1k
vs_top s_top_source 0 pwl(0 0 1u {vdd}
+ {first+1.5*period} {vdd} {first+1.5*period+1n} 0 {second} 0 {second+1n} {vdd}
+ {second+1.5*period} {vdd} {second+1.5*period+1n} 0 {third} 0 {third+1n} {vdd}
+ {third+1.5*period} {vdd} {third+1.5*period+1n} 0 {fourth} 0 {fourth+1n} {vdd}
+ {fourth+1.5*period} {vdd} {fourth+1.5*period+1n} 0 {fourth+12*period} 0 {fourth+12*period+1n} {vdd}
+ {fourth+13.5*period} {vdd} {fourth+13.5*period+1n} 0 {fourth+24*period} 0 {fourth+24*period+1n} {vdd}
+ {fourth+25.5*period} {vdd} {fourth+25.5*period+1n} 0 {fourth+36*period} 0 {fourth+36*period+1n} {vdd}
+ {fourth+37.5*period} {vdd} {fourth+37.5*period+1n} 0)
rs_top s_top_source s_top 1k

* the dac ends each step conversion at its code, all ones after 1 V and all zeros after 0 V, so the bus
* starts the next tracking phase a full scale away; the sine conversions stay at mid state. The dac's control
* pins take the complements of those bits.
vlower lower_b_source 0 pwl(0 0 1u {vdd} {first+3*period} {vdd} {first+3*period+1n} 0 {second+12*period} 0
+ {second+12*period+1n} {vdd} {third+3*period} {vdd} {third+3*period+1n} 0 {third+12*period} 0
+ {third+12*period+1n} {vdd})
rlower lower_b_source lower_b 1k
vupper upper_b_source 0 pwl(0 0 {second+3*period} 0 {second+3*period+1n} {vdd} {second+12*period} {vdd}
+ {second+12*period+1n} 0)
rupper upper_b_source upper_b 1k

xboot vin bus s_in vdd 0 bootswitch
xdac top bus vcm s_in s_top upper_b lower_b upper_b lower_b upper_b lower_b upper_b lower_b upper_b lower_b
+ upper_b lower_b upper_b lower_b upper_b lower_b lower_b vref vdd 0 cdac

* the other side mirrored: its input and split halves are the complements (its lsb stays low), so the two
* plates' charge cancels on vcm as in the macro
bpinn pinn_source 0 v=1-v(pin_source)
rsourcen pinn_source vinn 1k
bloweren lowern_b 0 v=v(vdd)-v(upper_b)
bupperen uppern_b 0 v=v(vdd)-v(lower_b)
xbootn vinn busn s_in vdd 0 bootswitch
xdacn other busn vcm s_in s_top uppern_b lowern_b uppern_b lowern_b uppern_b lowern_b uppern_b lowern_b uppern_b
+ lowern_b uppern_b lowern_b uppern_b lowern_b uppern_b lowern_b vdd vref vdd 0 cdac

* the comparator on the two plates, cen low as in the sampling cycles
vclk clk 0 0
vcen cen 0 0
xcomp top other vtrp vtrn clk cen ibias outp outn vdd 0 comparator
xloadp outp 0 cap_cmim w=2u l=2u
xloadn outn 0 cap_cmim w=2u l=2u

.save v(vdd) v(vin) v(bus) v(s_in) v(xboot.gate) v(xboot.upper) v(xboot.lower) v(xboot.pull) v(xboot.guard)
+ v(xboot.slew) v(xboot.discharge) v(xboot.phase) v(xboot.phase_b) v(top) v(vcm)

.control
tran 1n 40.2u uic

* every terminal pair of every bootswitch device, gate, drain, source and body
let span = vector(37)*0
let span[0] = vecmax(abs(v(xboot.phase_b)-v(s_in)))
let span[1] = vecmax(abs(v(xboot.phase_b)-0))
let span[2] = vecmax(abs(v(s_in)-0))
let span[3] = vecmax(abs(v(xboot.phase_b)-v(vdd)))
let span[4] = vecmax(abs(v(s_in)-v(vdd)))
let span[5] = vecmax(abs(v(xboot.phase)-v(xboot.phase_b)))
let span[6] = vecmax(abs(v(xboot.phase)-0))
let span[7] = vecmax(abs(v(xboot.phase)-v(vdd)))
let span[8] = vecmax(abs(v(xboot.discharge)-v(xboot.phase)))
let span[9] = vecmax(abs(v(xboot.discharge)-0))
let span[10] = vecmax(abs(v(xboot.discharge)-v(vdd)))
let span[11] = vecmax(abs(v(xboot.gate)-v(bus)))
let span[12] = vecmax(abs(v(vin)-v(bus)))
let span[13] = vecmax(abs(v(xboot.lower)-v(bus)))
let span[14] = vecmax(abs(v(xboot.gate)-v(vin)))
let span[15] = vecmax(abs(v(xboot.gate)-v(xboot.lower)))
let span[16] = vecmax(abs(v(xboot.lower)-v(vin)))
let span[17] = vecmax(abs(v(xboot.lower)-v(xboot.upper)))
let span[18] = vecmax(abs(v(xboot.discharge)-v(xboot.lower)))
let span[19] = vecmax(abs(v(xboot.lower)-0))
let span[20] = vecmax(abs(v(xboot.gate)-v(xboot.upper)))
let span[21] = vecmax(abs(v(xboot.upper)-v(vdd)))
let span[22] = vecmax(abs(v(xboot.gate)-v(vdd)))
let span[23] = vecmax(abs(v(xboot.gate)-v(xboot.guard)))
let span[24] = vecmax(abs(v(xboot.guard)-v(vdd)))
let span[25] = vecmax(abs(v(xboot.discharge)-v(xboot.guard)))
let span[26] = vecmax(abs(v(xboot.guard)-0))
let span[27] = vecmax(abs(v(xboot.pull)-v(xboot.slew)))
let span[28] = vecmax(abs(v(xboot.slew)-v(xboot.upper)))
let span[29] = vecmax(abs(v(xboot.pull)-v(xboot.upper)))
let span[30] = vecmax(abs(v(xboot.gate)-v(xboot.slew)))
let span[31] = vecmax(abs(v(xboot.gate)-v(xboot.pull)))
let span[32] = vecmax(abs(v(xboot.lower)-v(xboot.pull)))
let span[33] = vecmax(abs(v(xboot.phase)-v(xboot.pull)))
let span[34] = vecmax(abs(v(xboot.pull)-0))
let span[35] = vecmax(abs(v(xboot.lower)-v(xboot.phase)))
let span[36] = vecmax(abs(v(xboot.pull)-v(vdd)))
let max_vterm = vecmax(span)
echo "max_vterm_v = $&max_vterm"

* top plate against vcm at the third sampling instant, after the bottom plates jumped a full scale
let tsample = 8*416.67n + 25.5*416.67n - 1n
meas tran vtrack find v(top) at=$&tsample
meas tran vcmv find v(vcm) at=$&tsample
let track_mv = (vtrack - vcmv)*1e3
echo "top_track_mv = $&track_mv"

* gate rise on the third conversion, 1 V tracked from a bus at 0 V
let tthird = 8*416.67n + 24*416.67n
let tlate = tthird + 200n
meas tran gate_final find v(xboot.gate) at=$&tlate
let g10 = 0.1*gate_final
let g90 = 0.9*gate_final
meas tran t10 when v(xboot.gate)=$&g10 rise=1 from=$&tthird
meas tran t90 when v(xboot.gate)=$&g90 rise=1 from=$&tthird
let rise = (t90 - t10)*1e9
echo "gate_rise_ns = $&rise"
.endc

.end
