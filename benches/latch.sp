* comparator latch: decision time against input and recovery after a large residue

.param dv=1m
.param vstep=0
.param tstep=5u

* supplies and bias, the bias source on its own supply
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ibias vddb ibias {ibias}

* top plates, driven like the dac through its switch resistance
vinp inps 0 pwl(0 {0.5+vstep/2} {tstep} {0.5+vstep/2} {tstep+2n} 0.5 10u 0.5)
vinn inns 0 pwl(0 {0.5-vstep/2} {tstep} {0.5-vstep/2} {tstep+2n} 0.5 10u 0.5)
vdvp inpd inps {dv/2}
vdvn innd inns {-dv/2}
rinp inpd inp 2k
rinn innd inn 2k
xctopp inp 0 cap_cmim w=46u l=46u
xctopn inn 0 cap_cmim w=46u l=46u

* trim inputs at the window centre through the string and filter impedance
vtrim vtrims 0 0.5
rtrp vtrims vtrp 250k
rtrn vtrims vtrn 250k
xctrp vtrp 0 cap_cmim w=36u l=36u
xctrn vtrn 0 cap_cmim w=36u l=36u

* clock and enable with real edges
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 207.3n 416.67n)
rclk clks clk 1k
vcen cens 0 {vdd}
rcen cens cen 1k

xdut inp inn vtrp vtrn clk cen ibias outp outn vdd 0 comparator

* next stage: a logic flip-flop input each
xloadp outp 0 cap_cmim w=2u l=2u
xloadn outn 0 cap_cmim w=2u l=2u

.ic v(xdut.xlatch.qa)=0 v(xdut.xlatch.qb)=0 v(outp)=0 v(outn)={vdd}

.control
set noaskquit

* integration window, pre-gain and clamp swing at 1 mV
tran 20p 330n
let vdiff = v(xdut.ln) - v(xdut.lp)
let vhalf = v(vdd)[0] / 2
meas tran tfall when v(clk)=vhalf fall=1
meas tran toff when v(xdut.xlatch.tailon)=vhalf fall=1
meas tran ton when v(xdut.xlatch.tailon)=vhalf rise=1 td=300n
let integration_ns = (ton - toff) * 1e9
print integration_ns
meas tran vdiff_int find vdiff at=ton
let pregain = vdiff_int / 1e-3
print pregain
meas tran clamp_swing_v max vdiff from=ton to=325n
meas tran reset_level_v find v(xdut.lp) at=300n
meas tran top_level_v find v(xdut.lp) at=ton
meas tran sum_level_v find v(xdut.xpreamp.sp) at=300n
let cascode_vsd_min = sum_level_v - top_level_v
print cascode_vsd_min
let kick = abs(v(inp) - v(inn) - 1e-3)
meas tran kick_max max kick from=tfall to=330n
let kickback_uv = kick_max * 1e6
print kickback_uv
meas tran idd avg i(vsup) from=150n to=300n
meas tran ibb avg i(vsupb) from=150n to=300n
let comparator_current_ua = -idd * 1e6
let bias_current_ua = -ibb * 1e6
print comparator_current_ua bias_current_ua

* decision time against input, threshold 0.1 V on the latch nodes
set curplot = const
let fits = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
foreach d 10e-6 30e-6 100e-6 300e-6 1e-3
  alterparam dv=$d
  reset
  tran 20p 330n
  let vdiff = v(xdut.ln) - v(xdut.lp)
  let vhalf = v(vdd)[0] / 2
  meas tran tclk when v(clk)=vhalf fall=1
  meas tran tdec when vdiff=0.1 rise=1 td=305n
  let decision_ns = (tdec - tclk) * 1e9
  print decision_ns
  let lx = ln($d)
  let const.fits = const.fits + 1
  let const.sx = const.sx + lx
  let const.sy = const.sy + decision_ns
  let const.sxx = const.sxx + lx * lx
  let const.sxy = const.sxy + lx * decision_ns
end
let tau_ns = -(const.fits * const.sxy - const.sx * const.sy) / (const.fits * const.sxx - const.sx * const.sx)
print tau_ns

* recovery: -0.5 V for one cycle, then +1/4 lsb
alterparam dv=0.49e-3
alterparam vstep=-0.5
alterparam tstep=516.67e-9
reset
tran 50p 935n
let vhalf = v(vdd)[0] / 2
meas tran out_low find v(outp) at=516n
meas tran out_high find v(outp) at=932n
let recovery_ok = (out_low lt vhalf) * (out_high gt vhalf)
print recovery_ok
.endc
.end
