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
parallel. The residue is now 0.26 mV after a full-scale jump. The NMOS stays at 1.2 um for leakage.

**Hold droop changed with the time step (0.039, 0.066, 0.092 LSB at 4, 0.5, 1 ns).** Cause: ngspice does not keep
the charge of a floating node tied to 512 cap_cmim units well enough (each unit has a 55 mohm series resistor);
tighter tolerances, trap and backward Euler did not help. Fix: the hold deck holds the top plate with a source and
integrates the leakage current instead.

**Operating point failed at tt in the DAC decks.** Cause: with s_top = 0 at t = 0 the top plate floats at DC. Fix:
the decks start with s_top = 1, and the stress deck starts from power-up with `uic`.

## Trim DAC and whole circuit

**A trim bench run took over 10 minutes for 27 us.** Cause: a print step of 0.2 ns in `.tran` also capped the
internal step at 0.2 ns. Fix: a 20 ns print step; the step control still resolves every latch decision.

**The static 64:1 trim tree costs 85 % of a comparator-and-trim transient.** Cause: its 252 PSP devices are
evaluated at every step although they never switch during a trial. Fix: none in the circuit; the trim and ramp
benches simulate as few cycles as the measurement allows (one threshold at mid code plus the measured trim voltage
gives the untrimmed offset, and the settle wait is 6 cycles, over 9 filter time constants at slow).

**Timestep too small on the clock node.** Cause: the bench clock drove a few femtofarads of gate through 50 ohm.
Fix: the bench clock has 100 ohm of source resistance and 50 fF of wire.

**The operating point of the whole circuit failed.** Cause: gmin and source stepping cannot settle the latches and
the bootstrap loops together with the logic's outputs still unknown. Fix: the ramp bench starts from power-up, as
the specification asks anyway: the supplies ramp from zero in 100 ns with `uic`, and reset is held 24 cycles while
vcm's decoupling charges.

## Logic

**A 48-bit output assigned to a 47-bit port.** Cause: 3 + 34 + 10 + 1 control and data bits are 48, not 47. Fix: 48
bits.

**ngspice hung at full load from the first step with the 48-bit output of the logic.** Cause: ngspice's Icarus link
keeps each port's value in one 32-bit word, and a wider port makes its output loop spin forever. Fix: the wrapper has
two 24-bit output ports, most significant half first; the instance's bit list is unchanged.

**Verilator rejected a comment that began with the tool's own name.** Cause: Verilator reads such comments as
pragmas. Fix: the comment was reworded.

## Comparator

**The trim range bench stopped at tt with 'timestep too small' on the cascode bias node.** Seen 21 ns after a
falling clock edge, when the restoring latch fired while the trim voltage was still settling towards the input.
Cause: the cascode bias node ncasc (1 uA into a long PMOS diode) had nothing on it but the two cascodes' gates, so
the latch nodes' full swing coupled straight onto it, and through it from one side of the preamp to the other.
Fix: 0.15 pF cap_cmim from ncasc and from the folding bias node nfold to vdd. The same bench then ran through
(trim_range 27.7 mV at tt, schematic, run `signoff sim signoff/adc.toml trimrange --corner tt`).
The fix did not hold at slow: in the first clean-clone `signoff run`, the trimrange bench at slow stopped the same
way on ncasc, and 15 of the 80 trim samples stopped on the ibias node. This failure is still open.

**Cascode headroom at slow is below the plan's figure.** The latch bench at slow prints cascode_vsd_min = 0.165 V
(schematic) against the 0.26 V that the plan's headroom budget gave; the latch nodes sit at 0.35 V in reset and
0.64 V after integration, and the folding node at 0.81 V. The pre-gain (21 at slow) and tau (0.56 ns) still meet
their marks, so nothing was changed in this first cut; the margin is for the next pass on the comparator.
