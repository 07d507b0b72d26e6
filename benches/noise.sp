* comparator input-referred noise, an estimate from .noise
* The latch is clocked, and ngspice has no periodic noise analysis, so the figure is an estimate. .noise gives
* the differential short-circuit current noise of the preamp into its latch nodes, held at their reset level by
* sources; python3 -m sar10.noise weights it by the integration window and the regeneration, refers it to the
* input by the low-frequency transconductance, and adds (n+2)kT/C_L of the latch over the pre-gain squared.
* C_L, the integration time, the pre-gain and tau come from a transient of the comparator in this deck; the
* estimate stands only while the pre-gain that the transient measures agrees with gm t_int / C_L.

.param vhold=0.3
* the top-plate switch, from the dac's netlist
.include ../blocks/cdac.spice
* the preamp alone for .noise, from its schematic: the drawn comparator is one flat cell, whose extraction serves
* the transient below
.include ../blocks/preamp.spice

.param dv=1m
.param tfall=20n

* supplies and bias; the neighbours and the bias sources on their own supplies
vss vss 0 0
vsup vdd 0 {vdd}
vsupx vddx 0 {vdd}
vref vref 0 {vref}
ibiasn vddx ibiasn {ibias}
ibiasq vddx ibiasq {ibias}
ibiast vddx ibiast {ibias}

* trim dac at code 32, a mid code; its vcm tap holds every top plate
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
xtrim trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vddx vss trimdac

* top plates held at vcm by their switches, the ac input in series at the far side; the switches' noise, the
* plates' kT/C, falls in the preamp's part: a conversion samples it, test mode has it
vtop s_tops 0 {vdd}
rtop s_tops s_top 1k
vinp vcmp vcm dc 0 ac 0.5
vinn vcmn vcm dc 0 ac -0.5
xswitchp inp vcmp s_top vddx vss cdac_topswitch
xswitchn inn vcmn s_top vddx vss cdac_topswitch
xplatep inp vss cap_cmim w=46u l=46u
xplaten inn vss cap_cmim w=46u l=46u

* preamp with its latch nodes held at the reset level; series sources inject the trim signal for gm_ratio
vtacp vtrp vtrpn dc 0 ac 0
vtacn vtrn vtrnn dc 0 ac 0
xpre inp inn vtrpn vtrnn lpn lnn ibiasn vdd vss preamp
vholdp lpn 0 {vhold}
vholdn lnn 0 {vhold}
hsensep sensep 0 vholdp 1
hsensen sensen 0 vholdn 1

* same preamp with noiseless trim inputs, to separate the trim dac's part
etrp vtrpq0 0 vtrp 0 1
etrn vtrnq0 0 vtrn 0 1
rtrpq vtrpq0 vtrpq 1k noisy=0
rtrnq vtrnq0 vtrnq 1k noisy=0
ctrpq vtrpq 0 1
ctrnq vtrnq 0 1
xpreq inp inn vtrpq vtrnq lpq lnq ibiasq vdd vss preamp
vholdpq lpq 0 {vhold}
vholdnq lnq 0 {vhold}
hsensepq senseq_p 0 vholdpq 1
hsensenq senseq_n 0 vholdnq 1

* comparator for the transient figures, on plates and switches of its own and the same trim dac; the clock
* starts high and cen low, so it begins in reset. The clock is the latch bench's repeating pwl, with flat
* corners every 0.5 ns through the decision, as ngspice's pulse can lose the breakpoint at an edge's end; these
* runs end before the rising edge, the first corner that a long run of 20 ps steps could land a rounding error
* short of.
vtp vcmpt vcm {dv/2}
vtn vcmnt vcm {-dv/2}
xswitchpt inpt vcmpt s_top vddx vss cdac_topswitch
xswitchnt innt vcmnt s_top vddx vss cdac_topswitch
xplatept inpt vss cap_cmim w=46u l=46u
xplatent innt vss cap_cmim w=46u l=46u
vclk clks 0 pwl(0 {vdd} {tfall/2} {vdd} {tfall} {vdd} {tfall+0.5n} {vdd/2} {tfall+1n} 0
+ {tfall+1.5n} 0 {tfall+2n} 0 {tfall+2.5n} 0 {tfall+3n} 0 {tfall+3.5n} 0 {tfall+4n} 0 {tfall+4.5n} 0 {tfall+5n} 0
+ {tfall+5.5n} 0 {tfall+6n} 0 {tfall+6.5n} 0 {tfall+7n} 0 {tfall+7.5n} 0 {tfall+8n} 0 {tfall+8.5n} 0 {tfall+9n} 0
+ {tfall+9.5n} 0 {tfall+10n} 0 {tfall+10.5n} 0 {tfall+11n} 0 {tfall+11.5n} 0 {tfall+12n} 0 {tfall+12.5n} 0
+ {tfall+13n} 0 {tfall+208.33n} 0 {tfall+208.83n} {vdd/2} {tfall+209.33n} {vdd} {tfall/2+416.67n} {vdd}) r={tfall/2}
rclk clks clk 100
cclk clk 0 50f
vcen cens 0 pwl(0 0 {tfall/2} 0 {tfall/2+1n} {vdd})
rcen cens cen 1k
xcmp inpt innt vtrp vtrn clk cen ibiast outp outn vdd vss comparator
xwirep outp vss cparasitic c=5f
xwiren outn vss cparasitic c=5f
xloadp outp vss cap_cmim w=2u l=2u
xloadn outn vss cap_cmim w=2u l=2u

.control
set noaskquit
save v(vdd) v(xcmp.lp) v(xcmp.ln) v(xcmp.xlatch.tailon) v(xcmp.xlatch.reset)
set curplot = const
let vint = vector(2)
let slope = vector(2)
let tint = 0
let tau = 0
let vhold = 0

* integration at +-1 mV: the mid code leaves half a trim step on the correction pair, so the pre-gain, the
* early slope that gives C_L, and the trip point come from the difference of the two runs
let run = 0
foreach d 1e-3 -1e-3
  alterparam dv=$d
  reset
  tran 20p 30n
  let vhalf = v(vdd)[0] / 2
  let vdiff = v(xcmp.ln) - v(xcmp.lp)
  meas tran reset_level_v find v(xcmp.lp) at=18n
  meas tran toff when v(xcmp.xlatch.tailon)=vhalf fall=1
  meas tran topen when v(xcmp.xlatch.reset)=vhalf fall=1
  meas tran ton when v(xcmp.xlatch.tailon)=vhalf rise=1
  let tfirst = topen + 0.1n
  let tlast = topen + 0.1n + 0.5 * (ton - topen)
  meas tran vdiff_first find vdiff at=$&tfirst
  meas tran vdiff_last find vdiff at=$&tlast
  meas tran vdiff_int find vdiff at=ton
  let const.vint[const.run] = vdiff_int
  let const.slope[const.run] = (vdiff_last - vdiff_first) / (tlast - tfirst)
  let const.tint = ton - topen
  let const.vhold = reset_level_v
  let const.run = const.run + 1
end
set curplot = const
let t_int_ns = tint * 1e9
let pregain_measured = (vint[0] - vint[1]) / 2e-3
let trip = -1e-3 * (vint[0] + vint[1]) / (vint[0] - vint[1])
let trip_point_uv = trip * 1e6
print t_int_ns pregain_measured trip_point_uv

* tau from the regeneration of 20 uV above the trip point
let dvx = trip + 20e-6
alterparam dv=$&dvx
reset
tran 20p 40n
let vdiff = v(xcmp.ln) - v(xcmp.lp)
meas tran t_small when vdiff=1m rise=1
meas tran t_large when vdiff=10m rise=1
let tau_ns = (t_large - t_small) / ln(10) * 1e9
print tau_ns
let const.tau = tau_ns * 1e-9
set curplot = const
let gm = 0
let c_l = 0
let nfactor = 1.4

* hold the latch nodes at the reset level
alterparam vhold=$&vhold
reset
op
let cascode_current_ua = i(vholdp) * 1e6
print cascode_current_ua

* transconductance, input and correction pair
ac lin 1 1k 1k
let gm_us = mag(v(sensep) - v(sensen)) * 1e6
print gm_us
let const.gm = gm_us / 1e6
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vtacp[acmag] = 0.5
alter @vtacn[acmag] = -0.5
ac lin 1 1k 1k
let gm_corr = mag(v(sensep) - v(sensen))
let gm_ratio = gm_corr / const.gm
print gm_ratio
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
alter @vtacp[acmag] = 0
alter @vtacn[acmag] = 0

* latch node capacitance from the early slopes, and the pre-gain of a linear integration over t_int, which
* the measured one must match
set curplot = const
let c_l_ff = gm * 2e-3 / (slope[0] - slope[1]) * 1e15
let pregain_linear = gm * tint / (c_l_ff * 1e-15)
print c_l_ff pregain_linear
let c_l = c_l_ff * 1e-15

* current noise density into the held nodes, with and without the trim dac
noise v(sensep, sensen) vinp dec 20 100 10g
setplot previous
wrdata noise_density.txt onoise_spectrum
noise v(senseq_p, senseq_n) vinp dec 20 100 10g
setplot previous
wrdata noise_density_quiet.txt onoise_spectrum

* figures for the weighting
set curplot = const
echo gm $&gm > noise_figures.txt
echo c_l $&c_l >> noise_figures.txt
echo t_int $&tint >> noise_figures.txt
echo pregain $&pregain_measured >> noise_figures.txt
echo tau $&tau >> noise_figures.txt
echo nfactor $&nfactor >> noise_figures.txt
.endc
.end
