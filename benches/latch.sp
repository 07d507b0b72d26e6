* comparator latch among its neighbours: integration window, decision time against input, decision held,
* kickback on floating plates, and recovery after a large residue

* the top-plate switch, from the dac's netlist
.include ../blocks/cdac.spice

.param dv=0
.param tfall=20n
.param tfloat=1
.param vres=0

* supplies, reference and bias; the neighbours and the bias source on their own supplies
vss vss 0 0
vsup vdd 0 {vdd}
vsupx vddx 0 {vdd}
vsupb vddb 0 {vdd}
vref vref 0 {vref}
ibias vddb ibias {ibias}

* trim dac at code 32, a mid code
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
xdac trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vddx vss trimdac

* top plates held at vcm by their switches, the input difference in series at the far side; s_top falls at
* tfloat, and the plates float as in a conversion
vtop s_tops 0 pwl(0 {vdd} {tfloat} {vdd} {tfloat+1n} 0)
rtop s_tops s_top 1k
vinp vcmp vcm {dv/2}
vinn vcmn vcm {-dv/2}
xswitchp inp vcmp s_top vddx vss cdac_topswitch
xswitchn inn vcmn s_top vddx vss cdac_topswitch

* the array's 3.2 pF each; the bottom plates step a residue of vres onto floating plates, as the dac's drivers
* do, before the first decision, and step back 7 ns after its rising edge; through the switch (22 kohm at slow,
* 70 ns) a 0.5 V step would not settle to 1/4 lsb within a reset half
xplatep inp botp cap_cmim w=46u l=46u
xplaten inn botn cap_cmim w=46u l=46u
vbotp botp 0 pwl(0 0 {tfall-10n} 0 {tfall-8n} {vres/2} {tfall+215n} {vres/2} {tfall+217n} 0)
vbotn botn 0 pwl(0 0 {tfall-10n} 0 {tfall-8n} {-vres/2} {tfall+215n} {-vres/2} {tfall+217n} 0)

* clock from the logic, starting high, 416.67 ns a period; cen low for the first reset. ngspice's pulse can lose
* the breakpoint at an edge's end and step over the edge, so the clock is a repeating pwl whose period starts in
* the high phase, with flat corners every 0.5 ns through the decision. Every corner sits on a 10 ps grid and every
* run steps at most 50 ps: a run of full steps from one corner then lands 25 ps off that grid, never a rounding
* error short of the next corner, where the step left to reach it is too small to converge and the run stops
* (it did at 20 ps).
vclk clks 0 pwl(0 {vdd} {tfall/2} {vdd} {tfall} {vdd} {tfall+0.5n} {vdd/2} {tfall+1n} 0
+ {tfall+1.5n} 0 {tfall+2n} 0 {tfall+2.5n} 0 {tfall+3n} 0 {tfall+3.5n} 0 {tfall+4n} 0 {tfall+4.5n} 0 {tfall+5n} 0
+ {tfall+5.5n} 0 {tfall+6n} 0 {tfall+6.5n} 0 {tfall+7n} 0 {tfall+7.5n} 0 {tfall+8n} 0 {tfall+8.5n} 0 {tfall+9n} 0
+ {tfall+9.5n} 0 {tfall+10n} 0 {tfall+10.5n} 0 {tfall+11n} 0 {tfall+11.5n} 0 {tfall+12n} 0 {tfall+12.5n} 0
+ {tfall+13n} 0 {tfall+208.33n} 0 {tfall+208.83n} {vdd/2} {tfall+209.33n} {vdd} {tfall/2+416.67n} {vdd}) r={tfall/2}
rclk clks clk 100
cclk clk 0 50f
vcen cens 0 pwl(0 0 {tfall/2} 0 {tfall/2+1n} {vdd})
rcen cens cen 1k

xdut inp inn vtrp vtrn clk cen ibias outp outn vdd vss comparator

* next stage: wire and a logic input on each output
xwirep outp vss cparasitic c=5f
xwiren outn vss cparasitic c=5f
xloadp outp vss cap_cmim w=2u l=2u
xloadn outn vss cap_cmim w=2u l=2u

.control
set noaskquit
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(xdut.lp) v(xdut.ln) v(xdut.xpreamp.sp) v(xdut.xpreamp.sn)
save v(xdut.xlatch.tailon) v(xdut.xlatch.reset) v(xdut.xlatch.fireb) i(vsup) i(vsupb)
set curplot = const
let trip = 0
let vint_plus = 0
let vint_minus = 0
let vsd_min = 10

* the window's trip point and the pre-gain from the integration at +-1 mV: the mid code leaves half a trim step
* on the correction pair, so the difference of the two runs is taken
foreach d 1e-3 -1e-3
  alterparam dv=$d
  reset
  tran 50p 30n
  let vdiff = v(xdut.ln) - v(xdut.lp)
  let vhalf = v(vdd)[0] / 2
  meas tran ton when v(xdut.xlatch.tailon)=vhalf rise=1
  meas tran vdiff_int find vdiff at=ton
  if $d gt 0
    let const.vint_plus = vdiff_int
  else
    let const.vint_minus = vdiff_int
  end
end
set curplot = const
let pregain = (vint_plus - vint_minus) / 2e-3
let trip = -1e-3 * (vint_plus + vint_minus) / (vint_plus - vint_minus)

* the same at +-100 uV about it, so the curvature at 1 mV leaves the window's trip point within a microvolt
foreach d 100e-6 -100e-6
  let dvx = const.trip + ($d)
  alterparam dv=$&dvx
  reset
  tran 50p 30n
  let vdiff = v(xdut.ln) - v(xdut.lp)
  let vhalf = v(vdd)[0] / 2
  meas tran ton when v(xdut.xlatch.tailon)=vhalf rise=1
  meas tran vdiff_int find vdiff at=ton
  if $d gt 0
    let const.vint_plus = vdiff_int
  else
    let const.vint_minus = vdiff_int
  end
end
set curplot = const
let trip = trip - 100e-6 * (vint_plus + vint_minus) / (vint_plus - vint_minus)
let window_trip_uv = trip * 1e6
print pregain window_trip_uv

* the decision's own trip point, which a kick after the window closes moves away from the window's: bisection on
* the sign of the latch nodes 19.5 ns after the falling edge, over 128 uV about the window's trip point in 11 steps
* to 0.06 uV, far below the 3 uV input of the fit. The difference grows from the window on without changing its
* sign, so its sign is the decision's whether or not it has latched yet when read (read_min_v says how far it
* had); a bracket that never decides both ways gives no trip point and no tau.
let low = const.trip - 64e-6
let high = const.trip + 64e-6
let seen_low = 0
let seen_high = 0
let read_min = 10
repeat 11
  set curplot = const
  let dvx = (low + high) / 2
  alterparam dv=$&dvx
  reset
  tran 50p 41n
  let vdiff = v(xdut.ln) - v(xdut.lp)
  let vhalf = v(vdd)[0] / 2
  meas tran tclk when v(clk)=vhalf fall=1
  let tread = tclk + 19.5n
  meas tran vdiff_read find vdiff at=$&tread
  let const.read_min = (const.read_min + abs(vdiff_read) - abs(const.read_min - abs(vdiff_read))) / 2
  if vdiff_read gt 0
    let const.high = const.dvx
    let const.seen_high = 1
  else
    let const.low = const.dvx
    let const.seen_low = 1
  end
end
set curplot = const
let bracketed = seen_low * seen_high
let read_min_v = read_min
print read_min_v
let trip = (low + high) / 2
if bracketed gt 0
  let trip_point_uv = trip * 1e6
  let kick_shift_uv = trip_point_uv - window_trip_uv
  print trip_point_uv kick_shift_uv
end

* cascode headroom, the smaller side over the whole window, at 10 and 100 mV (1 mV below)
foreach d 10e-3 100e-3
  let dvx = const.trip - ($d)
  alterparam dv=$&dvx
  reset
  tran 50p 30n
  let vhalf = v(vdd)[0] / 2
  meas tran toff when v(xdut.xlatch.tailon)=vhalf fall=1
  meas tran ton when v(xdut.xlatch.tailon)=vhalf rise=1
  let headroom_p = v(xdut.xpreamp.sp) - v(xdut.lp)
  let headroom_n = v(xdut.xpreamp.sn) - v(xdut.ln)
  meas tran vsd_p min headroom_p from=toff to=ton
  meas tran vsd_n min headroom_n from=toff to=ton
  let vsd = (vsd_p + vsd_n - abs(vsd_p - vsd_n)) / 2
  let const.vsd_min = (const.vsd_min + vsd - abs(const.vsd_min - vsd)) / 2
end

* one whole cycle at 1 mV below the trip point, so the decision is low against the high that cen left; the
* plates float from 5 ns, as in a conversion
let dvx = const.trip - 1e-3
alterparam dv=$&dvx
alterparam tfloat=5e-9
reset
tran 50p 440n
let vdiff = v(xdut.ln) - v(xdut.lp)
let vhalf = v(vdd)[0] / 2
meas tran tfall when v(clk)=vhalf fall=1
meas tran trise when v(clk)=vhalf rise=1
meas tran tnext when v(clk)=vhalf fall=2

* integration window, switch order, headroom
meas tran toff when v(xdut.xlatch.tailon)=vhalf fall=1
meas tran topen when v(xdut.xlatch.reset)=vhalf fall=1
meas tran ton when v(xdut.xlatch.tailon)=vhalf rise=1
let reset_after_tail_ps = (topen - toff) * 1e12
let integration_ns = (ton - topen) * 1e9
print reset_after_tail_ps integration_ns
let headroom_p = v(xdut.xpreamp.sp) - v(xdut.lp)
let headroom_n = v(xdut.xpreamp.sn) - v(xdut.ln)
meas tran vsd_p min headroom_p from=toff to=ton
meas tran vsd_n min headroom_n from=toff to=ton
let vsd = (vsd_p + vsd_n - abs(vsd_p - vsd_n)) / 2
let cascode_vsd_min = (const.vsd_min + vsd - abs(const.vsd_min - vsd)) / 2
print cascode_vsd_min
let vdiff_low = -vdiff
meas tran clamp_swing_v max vdiff_low from=ton to=trise
let tlevel = tfall - 2n
meas tran reset_level_v find v(xdut.lp) at=$&tlevel

* the decision is read 5 ns before the rising edge and must stand 100 ns into the next reset
let tread = trise - 5n
let tlate = trise + 100n
meas tran out_read find v(outp) at=$&tread
meas tran out_late find v(outp) at=$&tlate
let decision_held = (out_read lt vhalf) * (out_late lt vhalf)
print decision_held
meas tran tfire when v(xdut.xlatch.fireb)=vhalf fall=1
meas tran trelease when v(xdut.xlatch.fireb)=vhalf rise=1
let decision_ready_ns = (tfire - tfall) * 1e9
let decision_hold_ns = (trelease - trise) * 1e9
print decision_ready_ns decision_hold_ns
meas tran idd avg i(vsup) from=$&tfall to=$&tnext
meas tran ibb avg i(vsupb) from=$&tfall to=$&tnext
let comparator_current_ua = -idd * 1e6
let bias_current_ua = -ibb * 1e6
print comparator_current_ua bias_current_ua

* kickback: the plate difference on the floating plates over the cycle, from just before its falling edge
let vplates = v(inp) - v(inn)
let tstart = tfall - 1n
let tend = tnext - 1n
meas tran vplates_start find vplates at=$&tstart
meas tran vplates_end find vplates at=$&tend
let kick = abs(vplates - vplates_start)
meas tran kick_max max kick from=$&tstart to=$&tend
let kickback_uv = kick_max * 1e6
let kickback_net_uv = (vplates_end - vplates_start) * 1e6
print kickback_uv kickback_net_uv

* decision time against input about the decision's trip point, threshold 0.1 V on the latch nodes; inputs small
* enough to regenerate from the small-signal regime, so every step of ln(dv) should take the same time. tau only
* where the three slopes agree within 10 %
alterparam tfloat=1
set curplot = const
let fits = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let xs = vector(4)
let ys = vector(4)
foreach d 3e-6 10e-6 30e-6 100e-6
  let dvx = const.trip + ($d)
  alterparam dv=$&dvx
  reset
  tran 50p 45n
  let vdiff = v(xdut.ln) - v(xdut.lp)
  let vhalf = v(vdd)[0] / 2
  meas tran tclk when v(clk)=vhalf fall=1
  meas tran tdec when vdiff=0.1 rise=1
  let decision_ns = (tdec - tclk) * 1e9
  print decision_ns
  let lx = ln($d)
  let const.xs[const.fits] = lx
  let const.ys[const.fits] = decision_ns
  let const.fits = const.fits + 1
  let const.sx = const.sx + lx
  let const.sy = const.sy + decision_ns
  let const.sxx = const.sxx + lx * lx
  let const.sxy = const.sxy + lx * decision_ns
end
set curplot = const
let tau_fit_ns = -(fits * sxy - sx * sy) / (fits * sxx - sx * sx)
let slopes = -(ys[1,3] - ys[0,2]) / (xs[1,3] - xs[0,2])
let tau_slope_dev_pct = 100 * vecmax(abs(slopes - tau_fit_ns)) / tau_fit_ns
print tau_slope_dev_pct
if (bracketed gt 0) and (tau_slope_dev_pct le 10) and (tau_fit_ns gt 0)
  let tau_ns = tau_fit_ns
  print tau_ns
end

* recovery: the plates, set 1/4 lsb above the trip point, float from 5 ns; the bottom plates put -0.5 V on
* them for the first decision and take it off after it, so the second decision sees the 1/4 lsb and whatever
* charge the first left
let dvx = const.trip + 0.49e-3
alterparam dv=$&dvx
alterparam tfloat=5e-9
alterparam vres=-0.5
reset
tran 50p 650n
let vhalf = v(vdd)[0] / 2
let vplates = v(inp) - v(inn)
meas tran trise when v(clk)=vhalf rise=1
meas tran tnext when v(clk)=vhalf fall=2
meas tran trise2 when v(clk)=vhalf rise=2
let tread = trise - 5n
let tread2 = trise2 - 5n
let tsecond = tnext - 0.5n
meas tran out_low find v(outp) at=$&tread
meas tran out_high find v(outp) at=$&tread2
meas tran vplates_second find vplates at=$&tsecond
let recovery_input_uv = (vplates_second - const.trip) * 1e6
let recovery_ok = (out_low lt vhalf) * (out_high gt vhalf)
print recovery_input_uv recovery_ok
.endc
.end
