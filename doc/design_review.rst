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
     - ``noise`` bench; ``tests/test_noise.py`` feeds the weighting a white spectrum of known answer.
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
     - ``sampling`` deck prints ``ron_ohm`` and ``hd3_dbc`` at each corner. The model that reads it is not built
       yet (pending).
   * - R8
     - A large residue cuts off one cascode and its summing node takes about 130 ns of the 208 ns window to
       recover.
     - Degrades margin
     - Anti-collapse clamps on the summing nodes, 8 uA folding sources.
     - ``latch`` bench prints ``recovery_ok``: +1/4 LSB decided right after a -0.5 V residue.
   * - R9
     - Two cycles a trial leave 9-16 % of a 30 mV trim step on the filtered vtrp, so a die lands 1.4 mV off.
     - Breaks a binding row and the tester procedure
     - The procedure waits a named number of cycles after each code change (``SETTLE_CYCLES`` = 6, over 9 time
       constants of the filter at slow).
     - ``tests/test_trim.py`` with a synthetic comparator lagging by the filter's time constant (a one-cycle wait
       lands wrong there); ``ramp`` trims the whole circuit in one transient with the real filter.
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
