# Design failures

Each entry is what was seen, its cause and its fix. Figures are schematic simulations unless they say otherwise.

## Sampling switch and DAC

**Bootstrapped gate dipped to -0.25 V at turn-on (fast).** The dip put 1.64 V across the charging PMOS. Cause:
the long, weak PMOS that slowed the gate drew about 4 fC out of the gate while its channel formed. Fix: a short
PMOS with rhigh in series sets the slow rise.

**Guard node jumped to 2.1 V at turn-off.** Cause: the discharge switch had been made long (L = 2 um) to slow it,
and its channel charge was pushed onto the small guard node. Fix: a minimum-size discharge switch under a wide
(2 um) guard device.

**Top plate 180 mV above vcm at the sampling instant (slow).** Cause: an NMOS-only top-plate switch has 0.58 V of
gate drive with its source at vcm at slow, and a plate pushed above vcm slewed back too slowly. Fix: an 8 um PMOS in
parallel. The residue was then 0.26 mV after a full-scale jump (0.04 mV since the PMOS was lengthened, below). The
NMOS stays at 1.2 um for leakage.

**Hold droop changed with the time step (0.039, 0.066, 0.092 LSB at 4, 0.5, 1 ns).** Cause: ngspice does not keep
the charge of a floating node tied to 512 cap_cmim units well enough (each unit has a 55 mohm series resistor);
tighter tolerances, trap and backward Euler did not help. Fix: the hold deck holds the top plate with a source and
integrates the leakage current instead.

**Operating point failed at tt in the DAC decks.** Cause: with s_top = 0 at t = 0 the top plate floats at DC. Fix:
the decks start with s_top = 1, and the stress deck starts from power-up with `uic`.

**The stress deck's comparator on one plate pulled vcm.** When the hold, sampling and stress decks were given the
trim DAC's vcm tap and the comparator in place of an ideal 0.5 V and one NMOS, the first stress deck loaded only
one plate with the comparator, and at fast the one-sided load pulled the vcm tap to 0.611 V. Fix: the second plate
carries its side of the comparator too; the plates then sit at 0.49-0.52 V at every crossing (`make crossings`).

## Trim DAC and whole circuit

**A trim bench run took over 10 minutes for 27 us.** Cause: a print step of 0.2 ns in `.tran` also capped the
internal step at 0.2 ns. Fix: a 20 ns print step; the step control still resolves every latch decision.

**The static 64:1 trim tree costs 85 % of a comparator-and-trim transient.** Cause: its 252 PSP devices are
evaluated at every step although they never switch during a trial. Fix: none in the circuit; the trim and ramp
benches simulate as few cycles as the measurement allows (see "Run time" below; the settle wait is 6 cycles, over 9
filter time constants at slow).

**Timestep too small on the clock node.** Cause: the bench clock drove a few femtofarads of gate through 50 ohm.
Fix: the bench clock has 100 ohm of source resistance and 50 fF of wire.

**The operating point of the whole circuit failed.** Cause: gmin and source stepping cannot settle the latches and
the bootstrap loops together with the logic's outputs still unknown. Fix: the ramp bench starts from power-up, as
the specification asks anyway: the supplies ramp from zero in 100 ns with `uic`, and reset is held 24 cycles while
vcm's decoupling charges.

**Trim steps spread 4 % over the corners with 1.3 um string units.** Cause: rhigh's contact resistance does not
follow the sheet corner, so a short unit's resistance moves differently from the top and bottom resistors'. Fix:
every step is one 8/2.6 um unit; the steps are now 0.902-0.903 mV at tt, 0.895 mV at slow and 0.911-0.918 mV at
fast (operating points of all 64 codes, schematic).

**The trim settle wait was sized on a time constant that was not the slowest.** The 0.26 us in the procedure's
comment was the differential part. vtrp and vtrn also move together, by up to 23 mV, and that common mode settles
with the string's resistance and both filter capacitors: 1.25 us at slow in the old DAC and 0.94 us in the new one,
against about 0.1 us for vtrp - vtrn. The correction pair's own tail rejects the common mode, so the 6-cycle wait
(25 differential time constants) stands; the comment says both.

**Merged DAC capacitors cannot be drawn.** A cap_cmim with the area and perimeter of n 2 x 2 um units is about
1.0-1.17 um wide, under the kit's 1.14 um minimum for most weights. The merged devices model the drawn units
(an AC check gave 732.2755 fF against 732.2760 fF for 128 units); the array is still drawn of units.

**The ramp's offset was -1.41 LSB at slow against -0.34 LSB at tt and fast.** Cause: the top-plate switch is about
24 kohm at slow, so with the array's 3.3 pF the top plates trail the input with about 80 ns (8.4 ns at tt, 2.9 ns at
fast). The converter samples the input that much before s_top opens, while the ramp bench records the input at the
s_top edge; at the ramp's 26.3 mV/us that is 1.1 LSB. A DC input at slow puts the 511/512 transition at +0.46 mV.
Fix: none in the circuit; the datasheet states the aperture delay, which costs nothing at 19 kHz. Since the
switch's PMOS was lengthened (next entry) it conducts better at slow, and the ramp's offset there is -0.78 LSB.

**Top-plate hold at ff 1.08 V 70 C.** With the plate near 1 V the 8 um PMOS of the top-plate switch leaked about
0.9 nA (its gate is only 80 mV above the plate at 1.08 V), the NMOS about 0.8 nA at the other plate, and at full
scale the two droops added to 0.126 LSB (0.062 LSB at fast 1.32 V), over the plan's 0.1 LSB. The first hold deck held
the comparator's gate with its source pinned at 0.25 V and added 1.5 nA of gate tunnelling that the real circuit,
whose tail follows the higher gate, does not see; the deck now loads the plate with the input pair and its tail.
Cause: the PMOS had the kit's minimum length, where its threshold is highest and its subthreshold slope worst.
Fix: l = 0.25 um at the same width, which leaks 0.16 nA there (operating point) and conducts better at slow
(11 against 19 kohm near vcm). The pair's droop at ff 1.08 V 70 C is now 0.073 LSB, and the plate's deviation from
vcm after a full-scale jump at slow 0.04 mV (hold and stress decks, schematic).

## Logic

**A 48-bit output assigned to a 47-bit port.** Cause: 3 + 34 + 10 + 1 control and data bits are 48, not 47. Fix: 48
bits.

**ngspice hung at full load from the first step with the 48-bit output of the logic.** Cause: ngspice's Icarus link
keeps each port's value in one 32-bit word, and a wider port makes its output loop spin forever. Fix: the wrapper has
two 24-bit output ports, most significant half first; the instance's bit list is unchanged.

**Verilator rejected a comment that began with the tool's own name.** Cause: Verilator reads such comments as
pragmas. Fix: the comment was reworded.

## Logic flow

**The clock tree's root buffer drove 16 leaf buffers against the Liberty fanout limit of 8.** Cause: with 100 um
between buffers, the tree builder put no buffer between the root and the 16 clusters of the 58 registers, so the
routed block ended with one fanout violation. Fix: CTS_BUF_DISTANCE of 50 um, which gives the root a fanout of 4.

**tm and rst_n had no input delay.** Cause: they had only their bound (set_max_delay), and the flow's check found
two inputs without set_input_delay. Fix: an input delay of 0 beside the bound, so each is timed against clk.

**The flow stopped at once in CI with 'No rule to make target ... 2_1_floorplan.sdc'** (CI run of afa1f4b).
Cause: make test started running the configurations in parallel with make -j, whose MAKEFLAGS (-j and the
jobserver) reached the flow's own make through signoff and the bench, and the flow's stages raced. Fix:
flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow.

## Comparator

**The trim range bench stopped at tt with 'timestep too small' on the cascode bias node.** Seen 21 ns after a
falling clock edge, when the restoring latch fired while the trim voltage was still settling towards the input.
Cause: the cascode bias node ncasc (1 uA into a long PMOS diode) had nothing on it but the two cascodes' gates, so
the latch nodes' full swing coupled straight onto it, and through it from one side of the preamp to the other.
Fix: 0.15 pF cap_cmim from ncasc and from the folding bias node nfold to vdd. The same bench then ran through
(trim_range 27.7 mV at tt, schematic, run `signoff sim signoff/adc.toml trimrange --corner tt`).
The fix did not hold at slow: in the first clean-clone `signoff run`, the trimrange bench at slow stopped the same
way on ncasc, and 15 of the 80 trim samples stopped on the ibias node. The cause given above is not borne out; see
the next entry.

**Trim runs at slow stopped with 'timestep too small' at two fixed instants.** After the decoupling above, 8 of 40
trim runs at slow still stopped (`signoff sim signoff/adc.toml trim --corner slow`). The node that ngspice names
changes from run to run (ibias, ncasc, inp, the trim DAC's sel5_n) and none of them moves before the stop, but the
instant does not: 0.3 ns or 22-23 ns after a falling clock edge, when the latch is released and when the restoring
latch fires. A replayed failing run stopped at the same instant with trap, with reltol 5e-5 and with reltol 1e-3,
and ran through with a tighter truncation check (trtol 1 or 3), a tighter chgtol, gmin 1e-10, or almost any small
change to the circuit, so it is a numerical event of the simulator at those edges, not a circuit fault. Tried in
the circuit: an RC filter between the bias pin and the mirror gates (kept, for the bias noise it keeps off the tails)
and wire loads on the restoring latch's nets (kept, as estimates of real wiring); 4 and 5 of 40 runs still stopped.
With trtol 3 in every run (a quarter more time steps), 1 of the first 9 runs at slow still stopped, at 0.3 ns
after an edge. Fix, for the simulation only: the trim and trim range benches run once with the configuration's
options and, only after a 'timestep too small' stop, again from the start with trtol 3 and then 1; each retry is
printed in the run's log, and a run that stops three times, or fails any other way, fails. The cause in the
simulator or the kit's models is not found.

**Cascode headroom at slow is below the plan's figure.** The latch bench at slow prints cascode_vsd_min = 0.165 V
(schematic) against the 0.26 V that the plan's headroom budget gave; the latch nodes sit at 0.35 V in reset and
0.64 V after integration, and the folding node at 0.81 V. The pre-gain (21 at slow) and tau (0.56 ns) still meet
their marks, so nothing was changed in this first cut; the margin is for the next pass on the comparator.

**'timestep too small' with the RS latch removed (first of three screens).** The NAND RS latch, which the
operating point leaves balanced, was replaced by inverters of the restoring latch, the restoring latch's tail node
was given a reset device, the integration was ended by the latch nodes' common mode and the reset switch was opened
only after the tail is off. The trim bench at slow, 40 samples (`signoff sim signoff/adc.toml trim --corner slow
--samples 40`, schematic), still stopped twice: sample 11 22.9 ns after a falling clock edge (the restoring latch
firing) and sample 39 0.4 ns after one (latch release). The other 38 trimmed to -0.45 to +0.43 mV. Cause: not
found; the restoring latch firing stays one of the two instants. The output inverters also broke the tester's
reading: both outputs went high while the restoring latch was reset, 20-30 ns after every rising edge, so a
strobe later in the cycle read a one whatever was decided.

**'timestep too small' with a NOR RS latch forced by cen (second of three screens).** An RS latch of NOR gates
(set by qa, reset by qb, which are never both high) came back, so the decision holds through the next reset, and
cen low forces it, so no run starts it balanced; the restoring latch's tail was made long (0.5/1 um) so that it
fires over a few nanoseconds. The trim bench ran 40 of 40 samples at slow without a stop (after trim -0.41 to
+0.44 mV, schematic), but stopped 4 of 40 at fast: sample 6 at the start of a falling clock edge, samples 23, 29
and 40 18.7 ns after one, when the restoring latch fires. Cause: not found. The restoring latch's tail turns on
while its reset devices still conduct, since both hang on fireb.

**'timestep too small' with the restoring latch's tail gated apart from its resets (third of three screens).**
The restoring latch's tail was switched by a NAND of fire and its delay, so it turned on three gate delays after
the resets let go and off one delay after they took hold again (ten more devices). The trim bench at fast stopped
2 of the first 21 samples: sample 16 19.2 ns after a rising clock edge (the restoring latch's reset) and sample 17
18.3 ns after a falling one (its firing). Cause: not found; every stop in the three screens falls at a clock edge,
at latch release, or when the restoring latch fires or resets. The change was taken out again (the circuit of the
second screen is the one drawn), and the trim bench keeps its retry with a tighter truncation check, which signoff
still voids; see signoff/pending.

**'timestep too small' after the trim DAC and settle-wait changes.** With the NMOS-only trim DAC and the
three-cycle settle wait (Run time), the trim bench over 40 samples at slow and 40 at fast (`signoff sim
signoff/adc.toml trim --corner slow,fast`, extracted comparator) stopped once at each: slow sample 37 4 ns after a
falling clock edge (ngspice named ibias) and fast sample 10 at the start of one (it named clk). Both ran through
with trtol 3. The stop rate is the same as before, one run in forty, and the record of the three screens above
stands.

**KLU did not remove the stops.** A fourth attempt ran the trim bench with `.options klu` (KLU in place of
Sparse) over the same 80 samples: 32 of them failed, most at fast with 'timestep too small' and slow sample 5 with
a singular matrix at a PSP noise node, against one in forty with Sparse. Sparse stays.

**No stop in the CI run of the present circuit.** In the clean-clone CI run of commit a8afbc1 none of the 80 trim
runs, the three trim-range runs, the three ramps and the fault's three trim-range runs stopped, so trim_offset is
met there and no longer stands in signoff/pending. The stops are not gone: on the same circuit the trim-range bench
stopped at ss 1.08 V 70 C (`make crossings`) and at fast on the comparator's schematic (`--schematic`), and the
fast-corner stop fell at 6.458 us, 15.5 clock periods, where fast sample 10 of the trim screen above and the
ff 1.08 V 70 C trim-range run of the earlier crossings had stopped too. The benches keep their retry with a tighter
truncation check for such runs, and signoff voids any run that prints one.

**Cascode headroom fell with the input.** With the window ended by a 0.15/1.5 um sense pair, the smaller cascode
headroom at slow was 0.137 V at 1 mV of input but 0.051 V at 100 mV (0.045 V at ss 1.08 V 70 C), because one
rising node alone has to discharge the window node, so it rises further before the window closes. Fix: a
0.3/1.5 um sense pair. Headroom at 1, 10 and 100 mV is now 0.218, 0.187 and 0.124 V at slow and 0.195, 0.168 and
0.110 V at ss 1.08 V 70 C; the pre-gain falls from 14.2 to 10.2 at slow and to 7.2 at fast (schematic, first-cycle
transients of the latch bench's deck).

**A deck could not find the top-plate switch.** Seen: "unknown subckt cdac_topswitch" in the latch and noise decks.
Cause: signoff gives a deck only the cells that it instantiates by name, and cdac_topswitch is not a listed cell.
Fix: both decks include the capacitor DAC's file; signoff drops its copy of the listed cell cdac and keeps
cdac_topswitch. The switch is therefore simulated on its schematic in every configuration.

**tau read low at slow once the trim DAC fed the comparator.** Code 32 leaves half a trim step on the correction
pair, so the trip point sits at about -450 uV, and a trip point taken from +-1 mV alone was 0.4 uV off, which
matters against a 3 uV input (0.523 ns with a 4 % slope spread). Fix: the latch bench refines the trip point at
+-100 uV and sets every input relative to it.

**tau's fit sat on the wrong trip point.** The latch bench set its four inputs (3-100 uV) about the trip point that
the integration gives when the window closes, but a kick after the window closes moves the decision's own trip
point by a few microvolts (5.8 uV at slow on the extraction, this drawing), comparable with the 3 uV input, so the
decision times did not fall on one line (slopes 43-48 % apart) and the fitted tau read about 40 % low (0.366 ns
at slow against 0.64 ns). Fix: the bench finds the decision's trip point by bisection on the sign of the latch
nodes 19.5 ns after the falling edge (11 steps over +-64 uV) and sets the inputs about it; it prints no tau
when the bisection does not see both signs or the slopes differ by more than 10 %. On the extraction the slopes
now lie within 2-3 % (latch bench at tt, slow and fast, `signoff sim signoff/comparator.toml latch`).

**The ramp's trim kept the farther code.** Its choice between the last two codes took the rise of the latch
nodes' difference 1.0 to 2.5 ns after the clock fell, which starts while the comparator is still in reset, and
carried an input-independent 0.30-0.44 mV (Review of the drawn comparator, D3). Fix: the rise is taken from the
comparator's own reset release (its reset gate through 5 % of the supply) to its window close (the window node
through half the supply), found on saved nets in each cycle. The trimchoice bench puts a die 0.30 mV below code
31's trip point and one 0.60 mV below; both keep the nearer code at slow and fast, and the rise's input-referred
bias is 0.012-0.015 mV.

**The PULSE clock let ngspice step over an edge.** Seen in this design pass: the whole-circuit ramp at tt on the
present circuit, with the PULSE clock and everything else as in the product, stopped with 'timestep too small' at
76.875 us, a falling clock edge (cycle 184.5). Cause: ngspice's pulse source can lose the breakpoint at an edge's
end, so one step crosses the whole edge, and a Newton iterate diverges as the latch switches (Review of the drawn
comparator, D7). Fix: every clocked bench uses a repeating PWL whose period starts in the high phase, with a
corner every 0.5 ns for 12 ns after each falling edge. The same ramp with that clock ran through (trim code 31,
ramp error 0.45 LSB). Breakpoints over the restoring latch's reset as well (14-48 ns after each rising edge) gave
the same four fast trim samples at 1.45 times the CPU (340 s against 235 s), so they are not used. The PWL clock
itself costs 12 % more CPU in the trim bench and 17 % more in the ramp (14.6 against 12.4 min at slow, the same 16
codes).

## Layout

**The first drawing turned latch-node asymmetry into offset.** Rows of devices with every net that spans rows on one
trunk column at the right edge gave lp 13.9 fF and ln 16.0 fF of wiring and put 18-28 fF on the latch's timing nets.
On the extraction at tt the integration window was 5.5 ns, the decision came 65 ns after the clock fell, and at
+1 mV the latch nodes ended 13 mV apart with the wrong sign: an integrating latch turns unequal node capacitance
under its common-mode ramp into offset. Fix: the differential core is drawn for one half and mirrored, lp and ln
share one channel between the cascode and latch rows and change tracks on the axis, and the small logic sits in its
own bands with local routes. lp and ln are now 7.95 and 7.91 fF (2.3 fF of it between them), still over the plan's
5 fF: about 13 device terminals hang on each node, and the kit's PCells give no shared diffusion between the latch
and clamp devices.

**Latch-node wiring stays at 7.9 fF a node against the plan's 5 fF (three attempts).** Each variant was drawn by a
scratch copy of layout/comparator.py and extracted with Magic in the settings of signoff's extraction (capacitance
only), outside signoff; each figure is lp's whole wiring capacitance and, in brackets, its part between lp and ln.
As drawn: 7.95 fF (2.31). First attempt, the latch channel's track pitch at 0.6, 1.0, 1.5 or 3.0 um in place of
2.0: 9.3 (4.3), 8.1 (2.9), 7.9 (2.5) and 8.3 fF (2.2). Second, its tracks 0.2 um wide in place of 0.24: 7.9 fF
(2.3). Third, shared diffusions (the kit's PCells abutted): the clamps in one chain ln-lp-ln and the pair in one
chain lp-tail-ln with gate contacts over the fingers, 8.3 fF (3.6); the pair alone abutted, 8.3 fF (3.1). Cause:
the clamps, the reset switch and the cross-coupled pair each join lp to ln, so every unit puts an lp strip beside
an ln strip, and a tighter drawing turns capacitance to ground into capacitance between the nodes, which counts
twice in regeneration. Estimated from the drawn net's shapes with Magic's coefficients, lp's wiring is about
3.1 fF in the channel (metal2 tracks 1.7, metal1 stubs 1.4), 3.1 fF in the latch row (gate poly 1.5, metal1 1.6)
and 1.0 fF in the cascode row. A floorplan with each node's devices on its own side of a point-symmetric chain
would need about 4 fF by the same kind of estimate; the next entry tries it. The drawing stays, and the figure
stands in signoff/pending. latch_tau is 0.27-0.44 ns on the extraction at every corner and crossing against the
0.8 ns aim; at C5's 0.025-0.030 ns a fF, the 2.9 fF over the plan cost about 0.08 ns.

**A point-symmetric latch core met most of the wiring aim but broke two margins (fourth attempt).** The latch
core was redrawn so that lp's wiring lies above the latch devices and ln's below: the clamps and the pair in one
diffusion of 1 um fingers (strips lp ln tail lp ln tail ln lp tail ln lp), each node's gates and strips on a
metal1 comb, the reset switches and window sense devices at the two ends, and each half the other turned 180
degrees. Figures from `signoff run signoff/comparator.toml` (DRC 0, LVS match, extracted) and from
`signoff sim crossings/crossings.toml latch noise trimrange` on that drawing, outside CI; the drawing was not
kept. lp and ln carried 5.34 and 5.37 fF of wiring, 1.23 fF of it between them (was 7.95, 2.31), and the tau fit
became even: latch_tau 0.43 / 0.56 / 0.43 ns at tt, slow and fast with the fit's slopes within 15-22 % (was
0.31 / 0.37 / 0.27 ns with 43-48 %), 0.41-0.58 ns at the crossings. Two slips tried in that drawing (one end's
reset route turned inwards across the ln comb, or one window sense drain dropped across it) moved the trip point
by about 250 uV, spread the slopes to 39-67 % and made tau read 0.24-0.30 ns, so it is unequal kicks as the
window closes, not regeneration, that make the present drawing's fitted tau low. But with less capacitance on
the latch nodes they rose further within the window, and the window, reset and help-tail nodes, routed from both
ends, grew to 11.3, 10.8 and 10.2 fF (6.0, 4.2 and 6.6 drawn): the integration shortened to 3.3 ns (3.7), the
smaller cascode headroom at ss 1.08 V 70 C fell to 0.094 V against the 0.1 V bound, and at ff with worst-case
passives the pre-gain measured 11.11 against gm t_int / C_L = 9.12 (+22 %), so the noise deck gives no estimate.
Not adopted: a drawing under 5 fF needs the window sense pair and the integration sized again for the smaller
capacitance, a change to the comparator's circuit with its own review. The mirrored drawing stays.

**The window node is six times the schematic's estimate.** Drawn, the window node carries about 6 fF and each
firing-delay node about 4 fF, against 0.5-1 fF estimated, so on the extraction the window closed later (4.3 ns at
slow against 2.6 ns) and the cascode headroom at slow fell to 0.071 V. Fix: a 0.5/1.5 um sense pair; the
extraction at slow then keeps 0.140 V (latch bench deck on the extracted netlist).

**tau's fit on the extraction is uneven.** The decision-time slopes over 3-100 uV differ by 25-46 % on the
extraction against 1-2 % on the schematic. Cause: couplings of 0.01-0.05 fF from the help pair's tail and the reset
switch reach lp and ln unequally and kick the latch as the window closes. The help tail now crosses the latch
channel on both sides. The unevenness itself came from the fit's trip point, now found by bisection on the
decision (Comparator, tau's fit sat on the wrong trip point); the slopes lie within 2-3 % on the extraction.

**A layout script error left a stale cell.** `klayout -zz` exits 0 when a script stops with SystemExit, so an old
GDS passed for a new one. Fix: the script raises an error, and `make layout` deletes the cell first and checks
that a new one exists.

**Each quad band ran its tracks in one order.** The input and correction quads were true cross-quads, but every
quad band ran its tracks in the same order on both halves and the bias verticals sat on one side: sp/sn 34.25 /
37.22 fF, inp/inn 6.01 / 8.80 fF and vtrp/vtrn 6.83 / 10.48 fF, the summing nodes reaching vtrp and vtrn with
2.20 / 3.61 fF (extracted). Fix: every quad band swaps its tracks at the axis, as the latch band does, with the
bands below listing their pairs the other way round, and the bias and tail verticals come in mirrored pairs:
40.72 / 40.41, 10.16 / 10.32 and 10.66 / 10.76 fF, 4.43 / 4.47 fF into vtrp and vtrn (latch bench's post on the
extraction at slow). The ports are labelled once, and Magic no longer warns of shorted ports.

**The help tail reached ln 19 % more than lp.** With the help tail's verticals at +-3.7 um, 0.259 / 0.312 fF to
lp / ln. Cause: the latch nodes' crossover has a metal3 leg that is one node's alone, and the vertical on that
side lay within Magic's 8 um side halo of it. Fix: the verticals at +-9 um; 0.322 / 0.323 fF.

**Mirrored tail and window verticals broke the noise deck's pre-gain check.** With the tail and window nets also
given mirrored verticals, the noise deck's measured pre-gain exceeded gm t_int / C_L by 15.4 % at slow and 19.3 %
at fast, beyond its 15 % bound, so it gave no noise figure; the integration lengthened from 3.72 to 3.88 ns at
slow. The second verticals added 0.95 fF to the window node and 0.64 fF to the tail node; with either one alone
taken out the check still read +16 % at fast, with both out +13.1 %. Fix: one vertical each, as before; they reach
lp and ln within 0.2 % (tail, 0.367 / 0.366 fF) and 2.5 % (window, 0.058 / 0.056 fF), and the check reads
+10.9 % at slow and +13.6 % at fast (noise deck, design runs). The reset gate keeps its mirrored pair.

**The extraction counts a neutralisation device's diffusion twice.** Each summing node's neutralisation device
has its source and drain on the same net, and Magic's netlist gives that net's whole diffusion to the device's
drain and again to its source, about 15 fF a node. It is the same on both sides, in the netlist only; the drawing
is unchanged.

**The planted latch-node fault's first drawing failed DRC.** Its dead-end metal3 lines beside the supply straps,
drawn at the 0.21 um minimum spacing, gave two M3.e violations: the rule asks 0.24 um where a wire wider than
0.195 um (the 0.4 um strap) runs beside another for more than 1 um. Fix: 0.25 um. The coupling to the strap grows
steeply as the gap closes (with 100 um of line, 34.7 fF a node at 0.21 um, 46.8 fF at 0.15 um), so the length,
not the gap, sets the fault's capacitance; lines run up into the capacitor band, which is not mirrored, loaded lp
and ln up to 2 % apart, so they stop below it.

## Run time

**The project's CI did not finish within its two hours.** The trim bench took about 230 s a sample on a loaded
8-core machine, 80 samples, 88 clock cycles each: a threshold search at mid code for the untrimmed offset (22
cycles), the trim search (49) and a threshold search after trim (17). Fix: the untrimmed offset is the trimmed trip
point plus the trim voltage of the chosen code (the correction pair moves the trip point one to one), the search
after trim starts within +-2 mV, and a threshold search does not wait again for a code that has already settled:
about 60 cycles and 130-170 s a sample. Tried and dropped: reltol 1e-3 took 2.4 times fewer iterations, but one
sample's trim search ended on a code with no threshold within +-20 mV, so reltol stays 1e-4.

**The trim DAC was half of a trim run's CPU.** With the 80-device trim DAC, a 24-cycle stretch of the trim deck
(slow sample 1, extracted comparator) took 31.6 s, and 16.7 s with the trim DAC replaced by fixed sources; its 90
rhigh were 5 s of it and the comparator layout's eight dummies 2 s. Cause: the trees were transmission gates, and
near 0.5 V a PMOS of twice the NMOS width conducts about a twentieth of it at slow (200-450 against 12-14 kohm),
so half the trees' devices did almost nothing; a second inverter on each pin only buffered it. Fix: NMOS-only
trees, the pin itself on the odd switches and one inverter for the even ones, 40 PSP devices in all. The steps
(0.895 mV at slow) and the reach did not change.

**The trim bench waited six cycles at every code.** After a 28 mV step at slow, vtrp - vtrn is within 0.85 mV
after one cycle, 37 uV after three and 9 uV after six (a transient of the trim DAC alone); the rest is a tail of
about 0.9 us that follows the string's common mode. A decision can only be wrong within that error of a trip point,
where the neighbouring code trims as well. Fix: the procedure waits three cycles. On eight samples at slow the
chosen codes were the same as with six and the offsets after trim within 17 uV. A threshold search now starts
within +-1 mV of zero for the first candidate and within +-0.1 mV of the trip point that the trim voltage predicts
for the second (each widens if its ends do not bracket), and only code 0 is counted after the search, to tell a
die beyond the reach. A trim run is now about 28 resumes and 50 s of CPU (80 samples at slow and fast, 66 CPU-min,
8.9 min on 8 cores).

**The whole-circuit ramp took 16.5-20 min of CPU a corner.** It took 52 min at tt on this machine before (the
review measured 42 min). The two-tree trim DAC, the merged capacitor weights, reltol 1e-3 (the 16 codes at tt
were the same), fewer saved nodes and no idle cycles brought it to 16.5 min at tt, 17.9 at slow and 19.9 at fast
on a loaded machine. With the NMOS-only trim DAC and the three-cycle settle wait it took 13.5 min at tt on a quiet
machine, with the same 16 codes, against the 12 min aim. The capacitor DAC was then 362 of the macro's 525 PSP
devices, and 38 of them were inverters that turned each control bit into the complement that its plate's clocked
inverter takes. Fix: the logic puts out the complements (ctl_b), the local inverters are gone, and each
non-overlap delay is two l = 3.2 um inverters in place of four of 2 um (5.9, 7.3 and 5.5 ns at tt, slow and fast
against 6.0, 7.3 and 5.6 ns, sampling deck). That is 92 devices fewer; the ramp at tt took 12.0 min with the
inverters gone and 10.8 min with the shorter delays too, the same 16 codes both times.

**CI took about an hour.** The clean-clone `.ci/run` of commit 48c3089 took 61.6 min on 8 cores and 289 min
of CPU, with other jobs beside it for part of the time, and that of ddf55fb 38.0 min and 253 min of CPU. The 80 trim
samples (about 105 s of CPU each) and the three whole-circuit ramps were most of it. Fix: the two entries above.

**The logic bench failed in a clean clone.** Verilator could not write into build/logic/verilator. Cause: Verilator
does not make a missing -Mdir path (checked with a one-line module), and a clean clone has no build/logic.
Fix: the bench makes the folder first.

**CI took 33.2 min once the model and the flow were in.** The clean-clone `.ci/run` of a8af5d9 spent 1486 s on the
converter's rows, 183 s on its faults and about four minutes on the comparator's configuration after it. Cause: 123
model runs of 15-18 s each, the trim-choice runs (about 130 s) started last because their row came after the
specification's, and the comparator's configuration ran alone on three of the eight cores. Fix: the DAC's weights
read both sides from one ac analysis (19 operating points a run in place of 38, the same weights), the project's
own rows are included first, and make test runs the two configurations side by side: 27.0 min for 6c87dfc.


## Model

**The comparator's offset from operating points was 1.2-2.1 mV off the trim bench's.** With the comparator held in
reset, the input at which ln - lp balances gave -1.58 and +5.07 mV on tt mismatch samples 1 and 2 of the trim
bench's deck, whose clocked trim found -0.41 and +2.96 mV. Cause: in reset the latch pair carries the tail current
with its nodes shorted, so its own mismatch counts about as much as the input pair's, where in a decision it is
divided by the pre-gain. Fix: the operating points give only the trim gain and the two codes about that balance;
the offset comes from the first integration window at those two codes, where ln - lp is the residual offset times
the pre-gain: -0.17 and +2.29 mV on the same samples. The 0.2-0.7 mV left is not explained here; the window leaves
out what follows it (the regeneration and the kick), which a clocked search includes.

**The capacitor DAC's weights took 11 s of CPU a run.** Each of the 19 ac analyses starts from an operating point,
which here converges only by gmin stepping after a failed direct Newton solve (193 iterations). Fix: `.option
noopiter` in that deck goes straight to gmin stepping (92 iterations), 2.5 s in all.

**The trim voltages by 64 operating points took 15 s of CPU beside the comparator.** Every operating point of the
comparator's deck needs gmin stepping, and the trim DAC alone met a singular matrix on the way to some solutions
(code 23 of tt sample 1, and at other codes of other draws). Fix: a dc sweep of the code on the trim DAC alone,
whose points each start from the last one's solution, with rshunt = 1e12: 0.3 s. Its instance comes first in both
decks, so it draws the same mismatch as in the comparator's deck (operating points of the two decks gave the same
vtrp - vtrn to 2e-10 V on tt sample 1; the sweep's points agree with them within the solver's tolerance, a few uV).

**The model's trim steps read 0.855-0.950 mV at tt without mismatch**, where the trim-range bench finds
0.902-0.903 mV (CI run of a8af5d9). Cause: the dc sweep of the code ran at the runs' reltol of 1e-4, which solves
each tap near 0.5 V only to about 50 uV. Fix: reltol 1e-7 in that small deck alone; the steps then read
0.9015-0.9030 mV, and the trim code and the offsets before and after trim at tt are unchanged.

**The tracking ramps were too short for the slow corner's lag.** They started 0.1 V beyond the levels where the
lag is read, about five time constants of 67 ns at their slope, and slow samples reach 85 ns; on a synthetic
first-order record of 60 ns the lag at 0 and 1 V was still 35 uV from settled. Fix: ramps from -0.2 to 1.2 V, eight
time constants of 85 ns.
