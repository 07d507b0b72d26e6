sampling network: bootswitch and one cdac side tracking a full-scale 19 kHz sine

.param tsine={1/19e3}
.param tone=1u
.param ttwo={tone+tsine}

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vvcm vcm_source 0 0.5
rvcm vcm_source vcm 1k
cvcm vcm 0 10p

* input, 0 to 1 V through 1 kohm
* the sine crosses mid-rail rising at tone and ttwo; the ramp after ttwo sets a known current for ron
vsine sine 0 sin(0.5 0.5 19k 0 0 {-360*19e3*tone})
vramp pin_source sine pwl(0 0 {ttwo} 0 {ttwo+200n} 0.1)
rsource pin_source vin 1k

* controls through 1 kohm with 1 ns edges
* s_in rises at 300 ns after the bootstrap capacitor has charged; sampling and conversion follow ttwo
vs_in s_in_source 0 pwl(0 0 300n 0 301n {vdd} {ttwo+460n} {vdd} {ttwo+461n} 0)
rs_in s_in_source s_in 1k
vs_top s_top_source 0 pwl(0 {vdd} {ttwo+250n} {vdd} {ttwo+251n} 0)
rs_top s_top_source s_top 1k
* the dac's control pins take complements: b8l switches up after the msb half step
vb8l b8l_b_source 0 pwl(0 {vdd} {ttwo+900n} {vdd} {ttwo+901n} 0)
rb8l b8l_b_source b8l_b 1k
vhigh high_b 0 0
vlow low_b 0 {vdd}

xboot vin bus s_in vdd 0 bootswitch
xdac top bus vcm s_in s_top high_b b8l_b high_b low_b high_b low_b high_b low_b high_b low_b high_b low_b
+ high_b low_b high_b low_b low_b vref vdd 0 cdac

* comparator input pair gate, w*l = 8 um2, source near 0.25 V
vtail tail 0 0.25
xload tail top tail 0 sg13_lv_nmos w=8u l=1u

.save v(vin) v(bus) v(top) v(vref) v(xdac.plate8u) v(xdac.pass) v(xdac.enable) i(vsine)

.control
let step = 1/19e3/5000
tran $&step 56u

* third harmonic over one period of the tracked msb plate, 5000 uniform points from tone
setplot tran1
linearize v(xdac.plate8u)
let first = 95
let last = first + 4999
let plate = v(xdac.plate8u)[first,last]
let t = time[first,last]
let w = 2*pi*19e3
let a1 = 2*mean(plate*sin(w*t))
let b1 = 2*mean(plate*cos(w*t))
let a3 = 2*mean(plate*sin(3*w*t))
let b3 = 2*mean(plate*cos(3*w*t))
let hd3 = 10*log10((a3*a3+b3*b3)/(a1*a1+b1*b1))
echo "hd3_dbc = $&hd3"

* ron near mid-rail, late in the ramp; the msb half takes 128/512 of the current
setplot tran1
let tr = 1u + 1/19e3 + 190n
meas tran vpin find v(vin) at=$&tr
meas tran vbus find v(bus) at=$&tr
meas tran vplate find v(xdac.plate8u) at=$&tr
meas tran ipin find i(vsine) at=$&tr
let current = abs(ipin)
let ron_boot = (vpin - vbus)/current
let ron_tg = (vbus - vplate)/(current*128/512)
let ron = ron_boot + ron_tg
echo "ron_ohm = $&ron"
echo "ron_boot_ohm = $&ron_boot"
echo "ron_tg_ohm = $&ron_tg"

* msb half step settling on the top plate to 1/4 lsb, 1 lsb = 1.953 mV at the input
let tstep = 1u + 1/19e3 + 900n
let tbefore = tstep - 2n
let tend = tstep + 100n
meas tran vbefore find v(top) at=$&tbefore
meas tran vafter find v(top) at=$&tend
meas tran vrefv find v(vref) at=$&tend
let gain = (vafter - vbefore)/(vrefv*128/512)
let threshold = 0.25*1.953e-3*gain
let error = abs(v(top) - vafter)
meas tran tsettled when error=$&threshold fall=last
let settle = (tsettled - tstep)*1e9
echo "top_gain = $&gain"
echo "settle_ns = $&settle"

* non-overlap of input switches and drivers when s_in falls
let tfall = 1u + 1/19e3 + 460n
meas tran tpass when v(xdac.pass)=0.5 fall=1 from=$&tfall
meas tran tdrive when v(xdac.enable)=0.5 rise=1 from=$&tfall
let gap = (tdrive - tpass)*1e9
echo "nonoverlap_ns = $&gap"
.endc

.end
