sampling network: bootswitch and one cdac side tracking a full-scale 19 kHz sine

.param tsine={1/19e3}
.param tone=1u
.param ttwo={tone+tsine}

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

* the comparator on this plate; the other input on its own top-plate switch and the array's 3.2 pF, as the
* other side; cen low, as in the sampling cycles
xswitchn other vcm s_top vdd 0 cdac_topswitch
xplaten other 0 cap_cmim w=46u l=46u
vclk clk 0 0
vcen cen 0 0
xcomp top other vtrp vtrn clk cen ibias outp outn vdd 0 comparator
xloadp outp 0 cap_cmim w=2u l=2u
xloadn outn 0 cap_cmim w=2u l=2u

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
