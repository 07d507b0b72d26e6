Design review
=============

The plan of sar10 was reviewed before any circuit was drawn. Each finding below gives its failing case, its
severity, the fix that went into the plan, and the test or run in this project that covers it. Where the covering
part is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2.5 uA correction tail against an 8 uA input tail cancels at most 19.8 mV at slow, whatever the trim
       voltage, so the trim range row fails.
     - Breaks a binding row
     - The correction pair is a replica of the input pair (same unit devices, equal tails from one mirror, weak
       inversion), so a trim voltage moves the threshold 1:1.
     - ``trimrange`` bench at every corner (row trim_range, and ``trim_gain``, the threshold shift over the trim
       voltage shift); ``noise`` bench prints ``gm_ratio`` of the two pairs.
   * - R2
     - Reset kT/C of the latch and the cascode noise above the summing-node pole bring the noise to 0.37-0.43 mV
       against the 0.4 mV limit at fast.
     - Breaks a binding row
     - The latch integrates the preamp current for about 3 ns before it regenerates (pre-gain about 8).
     - ``noise`` bench (row comparator_noise) prints each part; ``latch`` bench prints tau.
   * - R3
     - Companded trim steps leave up to 1.2 mV after trim on a die beyond 12 mV.
     - Degrades margin
     - Uniform 0.889 mV steps, 1:1 to the input, reach of 28 mV.
     - ``trimrange`` prints the smallest and largest step of all 64 codes and whether they are monotonic, at
       every corner; ``trim`` bench on 40 samples at slow and fast (row trim_offset).
   * - R4
     - vtrn taken straight off a high-impedance tap adds 0.08-0.14 mV of noise and follows vref steps that vtrp
       does not.
     - Degrades margin
     - vtrp and vtrn sit behind matched 2 pF filters, each after six series transmission gates.
     - The ``noise`` deck includes the trim DAC and prints its part.
   * - R5
     - .noise of the latch held in reset and integrated to an arbitrary stop frequency gives anything from
       0.17 mV to 4.3 mV.
     - Breaks the check of a binding row
     - The short-circuit noise current into the latch nodes is weighted by the integration and regeneration
       windows and divided by the transconductance; (n+2)kT/C over the pre-gain is added.
     - ``noise`` bench; ``tests/test_noise.py`` feeds the weighting a white spectrum of known answer. The
       ``model`` bench takes its decision noise from the same method without the regeneration weighting, so it
       reads 6.5-7.6 % above the noise bench at tt, slow and fast, and prints it as an estimate.
   * - R6
     - Test mode kept the DAC switching under held top plates, a tm edge mid-frame produced a valid code of the
       DAC's own state, and reset with the input switches on left the bootstrap capacitors empty.
     - Breaks the function
     - In test mode and reset the input switches are off, the DAC sits at mid state and the top plates at vcm,
       and valid stays low; tm and rst_n pass two flip-flops; a tm edge restarts the frame.
     - ``logic`` bench (rows logic_bench and logic_reset): the self-checking bench toggles tm at all 12 cycle
       positions and resets mid-frame, the Icarus reset test checks every output for unknowns; ``ramp`` powers
       up, trims in test mode and judges the first conversion after it.
   * - R7
     - A minimum-length transmission gate passing 0.5 V at slow is near threshold and its signal-dependent lag
       sets the third harmonic; the model only assumed -70 dBc.
     - Breaks the function, unfounded budget
     - Input switches at most 10 kohm at slow mid-rail; trim tree at L = 1 um; the model takes its distortion
       from a transistor run of the 19 kHz sine.
     - ``sampling`` deck prints ``ron_ohm`` and ``hd3_dbc`` at each corner. The ``model`` bench measures the
       tracking lag tau(v) of the bootstrapped switch, the DAC's input switches and the top plate's switch at
       11 pin levels in each run's own transistor simulation (rising and falling ramps, so a static error
       cancels), and its sine carries that lag, which sets its HD3; ``tests/test_model.py`` checks the lag's
       equation.
   * - R8
     - A large residue cuts off one cascode and its summing node takes about 130 ns of the 208 ns window to
       recover.
     - Degrades margin
     - Anti-collapse clamps on the summing nodes, 8 uA folding sources.
     - ``latch`` bench prints ``recovery_ok``: +1/4 LSB decided right after a -0.5 V residue.
   * - R9
     - Two cycles a trial leave 9-16 % of a 30 mV trim step on the filtered vtrp, so a die lands 1.4 mV off.
     - Breaks a binding row and the tester procedure
     - The procedure waits a named number of cycles after each code change (``SETTLE_CYCLES`` = 3, about 10 time
       constants of vtrp - vtrn at slow, with a common-mode tail that leaves under 40 uV after a 28 mV step).
     - ``tests/test_trim.py`` with a synthetic comparator lagging as the trim DAC's transient at slow does, fast
       part and tail (a one-cycle wait lands outside the band there); ``trim`` at slow chose the same codes with
       waits of 3 and 6 cycles on eight samples; ``ramp`` trims the whole circuit in one transient with the real
       filter.
   * - R10
     - One decision a trial with 0.27 mV of noise misreads 7 % of trials near the threshold; about 3.5 % of dies
       end outside 1 mV on a tester.
     - Breaks the requirement that every die is made good
     - Count 32 decisions a trial against 16, and finally keep whichever of the two neighbouring codes has its
       count nearer half.
     - ``tests/test_trim.py``: 300 noisy synthetic dies all end within 1 mV with counting, single decisions do
       worse; both orders of the final choice are tested.
   * - R11
     - With the low top plate near 0 V and 0.5 V across its off switch, a switch that conducts well at slow
       leaks about 10 nA at fast 70 C: 0.5-1.7 LSB.
     - Degrades margin, can break conversion
     - A small top-plate switch leaking about 1 nA.
     - ``hold`` deck at fast prints ``droop_lsb``.
   * - R12
     - The bootstrapped gate reaches vin + vdd in about 1 ns while the bus holds the previous sample: up to
       2.2 V across a device at fast 1.32 V against the kit's 1.65 V.
     - Degrades reliability
     - The gate rises over three bus time constants or more.
     - ``stress`` deck at fast prints ``max_vterm_v``.

Review of the first circuit
---------------------------

The first circuit on the schematic was reviewed as netlists and benches, with runs at single corners, at two
crossings, with extra wire on chosen nodes and on windows of the whole-circuit transient. Each finding below has
its failing case, severity, fix and covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI took 58-60 min on 8 cores and the whole-circuit ramp 42 min of CPU at tt; device evaluation follows the
       PSP count, and the trim DAC's 64:1 tree held 252 of the macro's ~780 devices.
     - Breaks CI
     - The trim DAC's 64:1 tree became two 8:1 trees of NMOS switches (vtrp on coarse taps eight steps apart, vtrn on fine taps one step apart): 40 PSP devices in place of 300. Each binary weight of the capacitor DAC is one cap_cmim of its units' area and perimeter, and its plate drivers take the logic's complemented controls without local inverters. The whole-circuit ramp runs at reltol 1e-3, saves fewer nodes and skips idle cycles. The trim procedure waits 3 cycles a code (R9), and the benches' threshold searches start about a predicted trip point.
     - Each bench's CPU time from the CI run, in the README. The ramp's 16 codes at tt were the same before and after these changes. The ramp remains above its 12 min aim (see Design failures, Run time).
   * - C2
     - 10 of 80 trim runs and one whole-circuit window stopped with 'timestep too small' at latch release or when
       the restoring latch fired; the NAND RS latch started balanced, and the latch's reset and tail switches moved
       together.
     - Breaks the check of a binding row
     - The reset switch opens only once the tail is off (reset = tailon AND window). The RS latch is of NOR gates, set and reset by the restoring latch's outputs, which are never both high, and forced by cen low, so no run starts it balanced. Three screens of 40 samples and a fourth attempt with KLU were recorded (Design failures, Comparator). In the CI run of the present circuit no run stopped, so trim_offset is met; outside CI about one run in forty still stops (a crossing and a schematic run of the trim range bench), so the trim benches keep a retry with a tighter truncation check, which signoff voids, and the stops stand in signoff/pending as a 'tool:' row, simulator_stops.
     - ``trim`` at slow and fast, 40 samples each, and ``trimrange``: every stop is printed, and signoff voids the run.
   * - C3
     - The integration window had no bound: at slow the latch nodes ended 0.097 V below the summing node, and 2 fF
       on the delay nodes stretched the window 34 %.
     - Degrades margin, can break the function once extracted
     - The integration ends when the latch nodes' common mode discharges the window node through a 0.3/1.5 um sense pair; the tail turns on and reset stays open.
     - ``latch`` prints ``integration_ns`` and ``cascode_vsd_min``, the smaller headroom of the two sides over the window for inputs of 1, 10 and 100 mV, at every corner; ``make crossings`` at the crossings (doc/crossings.md).
   * - C4
     - The noise estimate used the formula pre-gain (23.5) where the transient showed 9.2 at ss 1.08 V 70 C:
       0.259 mV printed against about 0.40 mV re-weighted.
     - Can hide a break of comparator_noise
     - The noise estimate uses the pre-gain that the transient measures and fails when it differs from gm T/C_L by more than 15 %.
     - ``noise`` bench; ``tests/test_noise.py`` (ratios of 0.84 and 1.16 fail, 0.86 and 1.14 pass).
   * - C5
     - tau grows 0.025-0.030 ns for each fF on a latch node; 6 fF more took it from 0.57 to 0.72 ns at slow.
     - Degrades margin of latch_tau once extracted
     - A small PMOS regeneration-help pair, switched on after integration. The drawn latch nodes are mirror-symmetric, 7.9 fF each on the extraction, over the 5 fF aim. Three attempts to lower it (channel pitch, track width, shared diffusions) gave 7.9-9.3 fF, since a tighter drawing moves capacitance between the nodes; a fourth, point-symmetric drawing reached 5.4 fF with an even tau fit (0.43-0.56 ns) but cut the cascode headroom at ss 1.08 V 70 C to 0.094 V and failed the noise deck's pre-gain check at a crossing, and was not kept (Design failures, Layout). The figure stands in signoff/pending as latch_node_wiring.
     - ``latch`` on the extracted comparator in both configurations (rows latch_tau).
   * - C6
     - The comparator benches fed the inputs from an ideal source through 2 kohm, replaced the trim DAC by an ideal
       source, left the outputs unloaded, read the cascode headroom on one side and kickback over 21 ns.
     - Binding rows judged on stand-ins
     - The trim, trimrange, latch and noise benches feed each comparator input from a 3.2 pF top plate held at vcm by its own top-plate switch (cdac_topswitch), with the trim DAC's vcm, vtrp and vtrn, and 5 fF of wire and a logic input on each output. A stimulus is a source in series at the switch's far side; trip points are the plate difference when the clock fell. Kickback is taken on floating plates over a whole cycle.
     - ``trim``, ``trimrange``, ``latch`` and ``noise`` benches.
   * - C7
     - A noiseless trim kept the lower of two tied codes, so every residual lay in [0, one step); the middle step,
       made of two shorter halves, was 0.938 mV at fast.
     - The datasheet misstates a tested part; margin of trim_offset
     - In simulation the procedure keeps the candidate whose trip point is nearer zero (what a tester's count
       picks on average); every step of the trim DAC is built the same way.
     - ``tests/test_trim.py`` (the choice by trip point both ways, at most half a step left); ``trim`` bench
       (rows trim_offset and trim_offset_stretch); ``trimrange`` prints the smallest and largest step.
   * - C8
     - A die beyond the trim reach got code 0 or 63 with no sign that it was out of reach.
     - Breaks the tester procedure
     - The result of the procedure says whether the threshold was bracketed by the codes (``in_reach``), so the
       tester bins the die.
     - ``tests/test_trim.py``: dies at +-30 mV, at +-27.9 mV and +-28.1 mV (the reach's edge), noiseless and
       counted with noise.
   * - C9
     - The ramp's offset error was -1.41 LSB at slow against -0.34 LSB at tt and fast.
     - Degrades the trim's purpose
     - Cause found: the top-plate switch is about 24 kohm at slow, so with the array's 3.3 pF the plates trail the input by about 80 ns (8.4 ns at tt, 2.9 ns at fast). The converter samples the input that much before s_top opens while the ramp bench records it at the edge, which reads as 1.1 LSB of offset on the ramp's slope at slow. The test-mode trim cannot see it, since the bottom plates do not move there. It is stated in the datasheet as an aperture delay; it costs nothing at 19 kHz. The longer top-plate PMOS of C10 conducts better at slow and brought the offset to -0.78 LSB.
     - ``ramp`` at slow (``offset_err_lsb``); a DC transition near mid-scale at slow sits at +0.46 mV.
   * - C10
     - At ff 1.08 V 70 C the top-plate PMOS leaks 0.9-2 nA with its plate near 1 V; the hold deck covered only the
       NMOS with the plate at 0 V.
     - Degrades margin
     - The hold deck covers both polarities, the plate near 0 V (NMOS leaking) and near 1 V (PMOS leaking), at fast and at ff 1.08 V 70 C, and prints both and their sum. The PMOS is 0.25 um long instead of the minimum, which leaks a fifth as much there and conducts better at slow.
     - ``hold`` deck at fast and in ``make crossings`` at ff 1.08 V 70 C (doc/crossings.md); ``stress`` prints the plate's deviation from vcm after a full-scale jump at slow.
   * - C11
     - ``make convert`` ended with make Error 1 because the ramp bench prints no model_mad_lsb.
     - Breaks the main command
     - The ramp bench runs the model on its own 16 inputs, with parameters from its own block simulations and the
       trim code of its transistor run, and prints model_mad_lsb; ``make convert`` then shows the codes, the fit,
       its log and its plot.
     - ``make convert``; the ``ramp`` bench in CI (row model_match at every corner).
   * - C12
     - The tau fit over 10 uV-1 mV included a large-signal point and read about 7 % low at slow.
     - The printed figure reads low
     - tau is fitted over 3, 10, 30 and 100 uV, set around the measured trip point, and the largest slope deviation is printed.
     - ``latch`` (``tau_slope_dev_pct``).

Review of the changed comparator and trim DAC
---------------------------------------------

The comparator's new latch and the two-tree trim DAC were read against the specification and the plan by a
reviewer who had no part in them, with short runs where a doubt needed one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With the RS latch replaced by inverters of the restoring latch, cmp was forced high for 190-210 ns of
       every cycle; a tester strobing 50 ns after the rising edge reads 32 ones at every code, ends on code 0 and
       bins every die.
     - Departs from the specification, breaks the tester procedure
     - An RS latch of NOR gates set by qa and reset by qb, forced by cen low.
     - ``latch`` reads outp 5 ns before and 100 ns after the rising edge (``decision_held``).
   * - N2
     - At slow the plate settles through the top-plate switch with about 79 ns, so 6.8 % of the last bisection
       step is left at the decision: trip points off by up to 0.14 mV in ``trim`` and 1 mV in ``trimrange``.
     - Breaks the check behind trim_offset and trim_range at slow
     - Each trial records the plate difference at the falling clock edge; the trip point is the mean of the
       plate differences of the last zero and the last one.
     - ``trim`` and ``trimrange``; ``tests/test_measurements.py`` (the bracket's ends).
   * - N3
     - Cascode headroom fell below 0.1 V for inputs of a few mV and up (0.051 V at 100 mV at slow, 0.045 V at
       ss 1.08 V 70 C), and the bench read only 1 mV.
     - Degrades margin
     - A 0.3/1.5 um sense pair closes the window earlier; the bench takes the minimum over 1, 10 and 100 mV.
     - ``latch`` (``cascode_vsd_min``) at every corner and crossing. On the extraction at slow the heavier window
       node leaves 0.071 V, still under the plan's bound (Design failures, Layout).
   * - N4
     - The whole-circuit trim called the search with one decision a trial and no trip point, so the tie kept the
       lower code and left 0 to +1 step of residual.
     - Degrades margin, misstates the ramp's offset
     - The ramp bench chooses between the last two codes by the rise of the latch nodes' difference over the
       comparator's own integration window, from its reset release to its window close, which is the residual
       times one pre-gain. (The first fix took the rise from 1.0 to 2.5 ns after the clock fell, which starts
       inside reset; see D3.)
     - ``ramp`` (``trim_code``, ``offset_err_lsb``).

Review of the drawn comparator
------------------------------

The landed macro was rerun whole on a clean clone, the drawn comparator was rendered and its extraction read net
by net, and the latch and ramp probes were rerun at slow. Each finding below is covered by the benches named; the
figures are from the CI run named in the README unless a row names a design run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - latch_tau on the extraction printed 0.309 / 0.366 / 0.270 ns (tt / slow / fast), below the schematic's
       although each latch node carries 8 fF more: the fit's inputs were set about the trip point read when the
       window closes, and a kick after the window moves the decision's own trip point by a few microvolts, so the
       decision times did not fall on a line (slopes 43-48 % apart).
     - The printed figure of a binding row read 40-45 % low
     - The latch bench finds the decision's own trip point by bisection on the sign of the latch nodes (11 steps
       over +-64 uV) and sets the 3-100 uV inputs about it; it prints no tau when the bisection does not see both
       signs or the slopes differ by more than 10 %. Extracted tau is now 0.510 / 0.640 / 0.483 (tt / slow / fast) ns with slopes within
       2.1-3.0 %, at or above the schematic's 0.405 / 0.495 / 0.380 (schematic run) ns at every corner. The noise deck's growth figure (1 to 10 mV
       of the difference) reads 0.695 / 0.757 / 0.644 ns, 18-36 % above; its growth from 10 to 100 mV gave 0.525 / 0.660 /
       0.499 ns, within 3 % of the fitted tau (design runs of the noise deck with that measure added), so the
       growth is slower in the first nanoseconds after the window closes, where the deck's 1-10 mV span lies, and
       the two figures are not the same quantity.
     - ``latch`` in signoff/comparator.toml and signoff/adc.toml at every corner, with ``--schematic``, and at the
       crossings (``trip_point_uv``, ``kick_shift_uv``, ``tau_slope_dev_pct``).
   * - D2
     - The layout fault help_tail_one_side was caught only because its run gave no value, and its mirror image
       passed every row.
     - No working layout fault
     - Replaced by latch_risers_by_straps: the latch nodes' track runs out past the rows into a dead-end metal3
       line beside each supply strap (about 35 fF more a node, equal on both; LVS still matches). The slope is
       about 0.015 ns a fF at slow (design runs of the patched layout).
     - The faults check of signoff/comparator.toml: latch_tau 1.178 ns at slow, beyond its 1 ns.
   * - D3
     - The ramp's choice between the last two trim codes probed the latch-node rise 1.0-2.5 ns after the clock
       edge, which starts inside reset, and carried an input-independent 0.30-0.44 mV, so some dies kept the
       farther code.
     - The ramp was not trimmed as the procedure trims
     - The rise is taken from the comparator's own reset release to its window close, found on saved nets each
       cycle (sar10/testbench.py, integration_rise).
     - ``trimchoice`` at slow and fast, row trim_choice (dies 0.30 mV and 0.60 mV below code 31's trip point
       keep codes 31 and 32, the nearer ones; bias of the rise 0.012-0.015 mV referred to the input);
       ``ramp``; tests/test_trim.py. Not covered: this deck (the comparator, trim DAC and top-plate switches, as
       in the trim bench) keeps the nearer codes with the old 1.0 and 2.5 ns probes too (bias under 0.01 mV,
       also at reltol 1e-3, design runs), so the 0.30-0.44 mV seen in the whole-circuit ramp is not reproduced
       here and the row would not have caught it.
   * - D4
     - Each quad band ran its tracks in one order and the bias verticals sat on one side: sp/sn 34.25 / 37.22 fF,
       inp/inn 6.01 / 8.80 fF, vtrp/vtrn 6.83 / 10.48 fF (extracted); four ports labelled twice.
     - The common-centroid matching was not carried into the wiring
     - Tracks swapped at the axis in every quad band, bias and tail verticals in mirrored pairs, the help tail's
       verticals clear of the latch crossover, ports labelled once, substrate ties around the pairs. The tail and
       window nets keep one vertical each (a mirrored pair broke the noise deck's pre-gain check, Design failures,
       Layout).
     - ``latch`` on the extraction prints the totals and couplings (``wiring_*``, ``coupling_*``): lp/ln 8.00 / 7.97 fF, sp/sn 40.72 / 40.41, inp/inn 10.16 / 10.32, vtrp/vtrn 10.66 / 10.76 (within 1.6 %); help tail, reset, tail and window to lp / ln 0.322 / 0.323, 0.090 / 0.090, 0.367 / 0.366 and 0.058 / 0.056 fF; summing nodes into vtrp / vtrn 4.43 / 4.47 fF.
   * - D5
     - comparator_noise was listed as extracted, but most of its variance comes from .noise of the preamp's
       schematic; the pre-gain check against gm t_int / C_L cancels gm, since C_L is derived from gm.
     - A figure labelled extracted is partly schematic; a margin hidden
     - The figure is labelled "preamp schematic, latch extracted" in the README, the datasheet and the crossings;
       the check is described as a test of the integration's linearity. It reads +3.2 / +10.9 / +13.6 % (tt / slow / fast) against its 15 %
       bound.
     - ``noise`` at every corner and crossing.
   * - D6
     - The hold, sampling and stress decks held the top plates with an ideal 0.5 V and loaded them with one NMOS
       and an ideal tail.
     - Crossing figures judged on stand-ins
     - The trim DAC's vcm tap and the comparator on both plates, as in the comparator benches.
     - ``hold``, ``sampling``, ``stress`` at every corner and in ``make crossings`` (doc/crossings.md).
   * - D7
     - The simulator_stops row misstated the cause: one Newton iterate diverges in a long step while a
       cross-coupled pair switches; the PULSE clock can lose the breakpoint at an edge's end and step over it.
       2 of 7 trim-range runs outside CI had stopped; in this pass the ramp at tt with the PULSE clock stopped at
       a falling edge (76.875 us).
     - A row's reason misstated; runs could be voided at any corner
     - Every clocked bench uses a repeating PWL clock whose period starts in the high phase, with corners every
       0.5 ns for 12 ns after each falling edge: the same trim codes and trip points within one 15.6 uV bisection
       step on four samples at slow and four at fast (one fast die, whose two codes leave +0.445 and -0.457 mV,
       now keeps the nearer), the same trim range within 0.3 uV and the same 16 ramp codes at slow, at 12 % more
       CPU in the trim bench (236 s against 211 s for four fast samples) and 17 % more in the ramp (14.6 against
       12.4 min at slow). Corners over the restoring latch's
       reset as well gave the same figures at 1.45 times the CPU and are not used; the trim benches keep their
       retry, and the row is reworded.
     - ``trim``, ``trimrange``, ``trimchoice``, ``ramp`` in CI and ``make crossings``, with each retry printed
       and counted in the README; tests/test_attempts.py (the clock's edges and corners).
