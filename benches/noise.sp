* comparator input-referred noise, an estimate from .noise
* The latch is clocked, and ngspice has no periodic noise analysis, so the figure is an estimate. .noise gives
* the differential short-circuit current noise of the preamp into its latch nodes, held at their reset level by
* sources; python3 -m sar10.noise weights it by the integration window and the regeneration, refers it to the
* input by the low-frequency transconductance, and adds (n+2)kT/C_L of the latch over the pre-gain squared.
* C_L, the integration time, the pre-gain and tau come from a transient of the comparator in this deck.

.param vhold=0.3
.param dv=20u

* supplies and bias, the bias sources on their own supply
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vref vref 0 {vref}
ibiasn vddb ibiasn {ibias}
ibiasq vddb ibiasq {ibias}
ibiast vddb ibiast {ibias}

* trim dac at code 32, the nearest to the window centre
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xtrim trim5 trim4 trim3 trim2 trim1 trim0 vtrp vtrn vcm vref vdd 0 trimdac
xcvcm vcm 0 cap_cmim w=20u l=20u

* top plates at vcm; the source resistance is noiseless because its noise is sampled kT/C, not the comparator's
vinp inps 0 dc 0.5 ac 0.5
vinn inns 0 dc 0.5 ac -0.5
rinp inps inp 2k noisy=0
rinn inns inn 2k noisy=0
xctopp inp 0 cap_cmim w=46u l=46u
xctopn inn 0 cap_cmim w=46u l=46u

* preamp with its latch nodes held at the reset level; series sources inject the trim signal for gm_ratio
vtacp vtrp vtrpn dc 0 ac 0
vtacn vtrn vtrnn dc 0 ac 0
xpre inp inn vtrpn vtrnn lpn lnn ibiasn vdd 0 preamp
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
xpreq inp inn vtrpq vtrnq lpq lnq ibiasq vdd 0 preamp
vholdpq lpq 0 {vhold}
vholdnq lnq 0 {vhold}
hsensepq senseq_p 0 vholdpq 1
hsensenq senseq_n 0 vholdnq 1

* comparator for the transient figures, clock high at the start so it begins in reset, trim inputs at the
* window centre through the string and filter impedance
vtrimt vtrts 0 0.5
rtrpt vtrts vtrpt 250k
rtrnt vtrts vtrnt 250k
xctrpt vtrpt 0 cap_cmim w=36u l=36u
xctrnt vtrnt 0 cap_cmim w=36u l=36u
vtp inpts 0 {0.5+dv/2}
vtn innts 0 {0.5-dv/2}
rtp inpts inpt 2k
rtn innts innt 2k
xctoppt inpt 0 cap_cmim w=46u l=46u
xctopnt innt 0 cap_cmim w=46u l=46u
vclk clks 0 pulse({vdd} 0 300n 1n 1n 207.3n 416.67n)
rclk clks clk 1k
vcen cens 0 {vdd}
rcen cens cen 1k
xcmp inpt innt vtrpt vtrnt clk cen ibiast outp outn vdd 0 comparator
xloadp outp 0 cap_cmim w=2u l=2u
xloadn outn 0 cap_cmim w=2u l=2u

.control
set noaskquit

* reset level, integration window, latch node capacitance, pre-gain and tau
tran 20p 330n
let vhalf = v(vdd)[0] / 2
let vdiff = v(xcmp.ln) - v(xcmp.lp)
meas tran reset_level_v find v(xcmp.lp) at=295n
meas tran toff when v(xcmp.xlatch.tailon)=vhalf fall=1
meas tran ton when v(xcmp.xlatch.tailon)=vhalf rise=1 td=300n
let tint_ns = (ton - toff) * 1e9
print tint_ns
let tfirst = toff + 0.3n
let tlast = toff + 0.3n + 0.5 * (ton - toff)
meas tran vdiff_first find vdiff at=$&tfirst
meas tran vdiff_last find vdiff at=$&tlast
meas tran vdiff_int find vdiff at=ton
meas tran t_small when vdiff=1m rise=1 td=300n
meas tran t_large when vdiff=10m rise=1 td=300n
let tau_ns = (t_large - t_small) / ln(10) * 1e9
print tau_ns
let dvin = @vtp[dc] - @vtn[dc]
let pregain_measured = vdiff_int / dvin
print pregain_measured
set curplot = const
let vhold = tran1.reset_level_v
let tint = tran1.ton - tran1.toff
let tau = tran1.tau_ns * 1e-9
let dvin = tran1.dvin
let slope = (tran1.vdiff_last - tran1.vdiff_first) / (tran1.tlast - tran1.tfirst)
let gm = 0
let c_l = 0
let pregain = 0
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

* latch node capacitance from the early differential slope, pre-gain of the linear integration
let c_l_ff = const.gm * const.dvin / const.slope * 1e15
let pregain = const.gm * const.tint / (c_l_ff * 1e-15)
print c_l_ff pregain
let const.c_l = c_l_ff * 1e-15
let const.pregain = pregain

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
echo pregain $&pregain >> noise_figures.txt
echo tau $&tau >> noise_figures.txt
echo nfactor $&nfactor >> noise_figures.txt
.endc
.end
