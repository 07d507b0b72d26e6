# sar10 datasheet

sar10 is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on IHP SG13G2 for a wearable ECG and PPG chip.
The input is sampled on the bottom plates of two binary-weighted cap_cmim arrays through bootstrapped switches,
and a folded-cascode comparator with a clamped regenerative latch decides each bit. Its offset is trimmed on every
die by a correction pair in the preamp, a replica of the input pair, driven from a 6-bit rhigh string DAC
(trim[5:0]), so a trim code moves the threshold one to one.

Every figure below names the run that made it and says whether it comes from the behavioural model, from a
transistor run with the comparator extracted from its drawn layout or on its schematic, or from the routed logic.
The analog blocks other than the comparator are schematics with no layout. The model predicts an SNDR of 60.1 dB
for the worst of 40 mismatch samples at the worst corner, and a trimmed yield of 40 of 40 at every corner.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | core 1.08-1.32 V, analog and logic |
| vref | in | 1.0 V: the DAC's high level and the top of the trim string |
| ibias | in | 10 µA sunk into an NMOS diode |
| vinp, vinn | in | 2 Vpp differential full scale, common mode 0.5 V ± 50 mV, through 1 kΩ |
| clk, rst_n | in | 2.4 MHz, 12 cycles a conversion; asynchronous reset, active low |
| tm | in | test mode: inputs shorted at vcm, DAC at mid state, the comparator decides every cycle |
| trim[5:0] | in | comparator trim code, held outside the macro |
| dout[9:0], valid | out | offset-binary code and a one-cycle strobe |
| cmp | out | the comparator's decision each cycle, read by the trim procedure in test mode |

## Operating conditions

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 °C | typical |
| slow | ss | 1.08 V | 0 °C | worst case |
| fast | ff | 1.32 V | 70 °C | best case |

vref is 1.0 V and ibias 10 µA at every corner. The crossings of these ranges are in doc/crossings.md.

## Timing

A conversion takes 12 clock cycles. The input is tracked in cycles 0 and 1 and sampled when s_top opens on the
falling edge of cycle 1. The comparator resets while clk is high; when clk falls it integrates the preamp's
current on the latch nodes until their common mode closes the window (2.3-4.2 ns), then regenerates, and a
restoring latch fires about 20-30 ns later and sets the RS latch, which holds the decision until the next one is
restored. The logic registers it on the rising edge that ends the cycle and switches one split half on each side;
its controls leave as complements (ctl_b), which drive each bottom plate's clocked inverter directly.
dout and valid follow one conversion later.

The top plates follow the input with a time constant of 68 ns at slow, 16 ns at tt and 10 ns at fast at mid-rail
(the model bench's tracking runs without mismatch in the CI run named under Results, over the whole loop of the
1 kΩ source, the bootstrapped switch, the input switches and the top-plate switch), so the input is sampled that
much before s_top opens (an aperture delay). On the ramp bench's slope it reads as about 0.9 LSB of offset at slow;
at 19 kHz it is a phase delay, and only its spread with the input level (a few ns) distorts.

In test mode (tm high) the input switches are off, every split pair sits at its mid state and the top plates are
held at vcm, so the comparator sees its own offset; cen stays high and cmp shows a decision every cycle, valid
from about 20-30 ns after the falling edge until the next decision is restored. tm and the release of rst_n pass
two flip-flops, and a tm edge restarts the frame without a valid strobe.

## Trim procedure

In test mode the tester sets a code, waits 3 clock cycles for the trim filters to settle (vtrp - vtrn within
40 µV of its final value after a 28 mV step at slow), counts 32 decisions, and searches the six bits from the top:
a trial with at most half ones keeps its bit. Finally it keeps whichever of the last code and the next one up has
its count nearer half, and writes it. A die whose threshold lies beyond code 0 or code 63 is reported out of reach
(sar10/trim.py, TrimResult.in_reach) and is binned. Seven trials of 35 cycles take about 250 cycles, 0.10 ms at
2.4 MHz.

The trim DAC's steps are equal by construction: one string of equal rhigh units, vtrp on coarse taps eight steps
apart (trim[5:3]) and vtrn on fine taps one step apart around the centre (trim[2:0], inverted), so
vtrp - vtrn = step x (code - 31.5). Each side is an 8:1 tree of NMOS switches (l = 1 µm), since at taps near 0.5 V
a PMOS would add little conductance, and the trim pins drive the switches directly, through one inverter for the
complement.

In the noiseless simulations one decision stands for the 32, and the final choice is the code whose trip point
is nearer zero, which is what the count picks on average. The whole-circuit ramp bench makes that choice by what
the latch nodes' difference gains over the comparator's own integration window, from its reset release to its
window close, which is the residual offset times one gain for both codes; the trimchoice bench checks that choice
with two dies on either side of the midpoint between codes 31 and 32 (row trim_choice).

## Results

Figures marked **extracted** come from `signoff run signoff/adc.toml` in `.ci/run` on a clean clone of commit
6c87dfc on 2026-12-24 (the CI run), with the comparator extracted from its drawn layout (Magic, capacitance only)
and the other blocks as schematics. Figures marked **schematic** come from `signoff sim signoff/adc.toml latch
noise trimrange --schematic` on commit cae3b0d, whose circuits are the same, with the comparator's schematic (no
wire loads) in its place. The trim search and the ramp were not run on the schematic. Figures marked **model**
come from the behavioural model in the same CI run (next section), **routed** from the logic's flow in it.

| figure | limit | tt | slow | fast | kind |
|---|---|---|---|---|---|
| ramp error from the best-fit line, 16 codes (LSB) | ≤ 2 | 0.45 | 0.76 | 0.45 | extracted |
| ramp gain error (%) | | -0.005 | -0.031 | -0.005 | extracted |
| ramp offset error (LSB) | | -0.34 | -1.09 | -0.34 | extracted |
| power from the core supply and the reference (µW) | ≤ 48 at tt | 41.5 | 34.8 | 49.7 | extracted |
| trim code chosen by the ramp's test-mode trim | | 31 | 31 | 31 | extracted |
| trim range, smaller side (mV) | ≥ 25 | 28.31 | 28.05 | 28.70 | extracted |
| trim steps, all 64 codes (mV) | | 0.902-0.903 | 0.895 | 0.911-0.918 | extracted |
| correction-to-input gain of the trim | | 1.0000 | 0.9999 | 0.9999 | extracted |
| latch regeneration time constant tau (ns) | ≤ 1 | 0.510 | 0.640 | 0.483 | extracted |
| largest deviation of the tau fit's slopes (%) | ≤ 10 for a tau | 2.1 | 2.1 | 3.0 | extracted |
| decision's trip point less the window's, the kick after the window (µV) | | 6.8 | 6.7 | 6.0 | extracted |
| pre-gain of the integration | | 10.8 | 12.6 | 10.5 | extracted |
| integration window (ns) | | 3.68 | 3.70 | 3.76 | extracted |
| smaller cascode headroom, inputs 1-100 mV (V) | | 0.310 | 0.144 | 0.478 | extracted |
| decision ready after the falling edge (ns) | | 25.7 | 31.4 | 24.8 | extracted |
| kickback on floating plates over a cycle (µV) | | 6.6 | 7.8 | 5.8 | extracted |
| recovery after a -0.5 V residue, decision held past the edge | | yes, yes | yes, yes | yes, yes | extracted |
| comparator noise, input-referred, an estimate from .noise, preamp schematic, latch extracted (mV rms) | ≤ 0.4 | 0.260 | 0.233 | 0.306 | preamp schematic, latch extracted |
| measured pre-gain against gm t_int / C_L, the noise estimate's linearity check (%) | ≤ 15 | +3.2 | +10.9 | +13.6 | extracted |
| offset after trim, 40 samples (mV) | ±1 | | -0.44 to +0.43 | -0.45 to +0.46 | extracted |
| offset after trim, mean and sigma of the 40 (mV) | | | +0.00, 0.26 | -0.02, 0.28 | extracted |
| offset before trim, same samples (mV) | | | -8.3 to +6.0 | -8.7 to +6.0 | extracted |
| dies either side of a code midpoint that keep the nearer code (trimchoice) | 2 | | 2 | 2 | extracted |
| trim range, smaller side (mV) | ≥ 25 | 28.31 | 28.06 | 28.70 | schematic |
| latch tau (ns), largest slope deviation under 1 % | ≤ 1 | 0.405 | 0.495 | 0.380 | schematic |
| pre-gain of the integration | | 6.7 | 7.9 | 5.8 | schematic |
| integration window (ns) | | 2.25 | 2.32 | 2.25 | schematic |
| smaller cascode headroom, inputs 1-100 mV (V) | | 0.339 | 0.185 | 0.489 | schematic |
| comparator noise, an estimate from .noise (mV rms) | ≤ 0.4 | 0.320 | 0.279 | 0.383 | schematic |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |

tau is fitted to the decision times at 3, 10, 30 and 100 µV above the decision's own trip point, which the latch
bench finds by bisection on the latched sign; no tau is printed when the bisection does not see both signs or the
fit's slopes differ by more than 10 %. The extracted tau is above the schematic's at every corner, as it should be
with 8 fF more on each latch node.

The comparator noise is an estimate: .noise of the preamp alone (its schematic, since the drawn comparator is one
flat cell) gives the short-circuit noise current into the latch nodes, weighted by the integration window and the
regeneration of the extracted comparator's own transient, referred to the input by the transconductance, plus
(n+2)kT/C_L of the latch over the measured pre-gain; 88-89 % of its variance is the preamp's, so the figure is
labelled "preamp schematic, latch extracted". The estimate stands only while the measured pre-gain agrees with
gm t_int / C_L within 15 %. Since C_L is itself derived from gm and the early slope, gm cancels in that check: it
tests that the integration is linear over the window, not gm or C_L.

The offset before trim is the trimmed trip point plus the trim voltage of the chosen code (the correction pair's
gain is 1.000 within 0.1 %, above). The offset after trim is the trip point of the chosen code, the nearer of the
two codes around the threshold. Every one of the 80 lies within the stretch row's ±0.5 mV, and no run retried in
the simulator.

The ramp's offset at slow lies 0.75 LSB below that at tt and fast; the aperture delays above differ by 52 ns
between slow and tt, which is 0.70 LSB on the ramp's slope.

## Behavioural model

The model (sar10/model.py) converts with the equations of the circuit: each side's top plate holds the input
at t - tau(v) with kT/C of its whole capacitance, each bottom plate adds its own measured capacitance times its
level, the top plate's parasitic to ground divides the result, and the comparator decides on the difference of
the two plates against its trip point after trim, with Gaussian noise each decision. The decisions follow the
logic's split switching. Every parameter comes from short block simulations that the model bench runs at its own
corner and mismatch seed (sar10/blocks.py), with the comparator extracted:

| parameter | block simulation |
|---|---|
| each bottom plate's capacitance to its top plate, the dummy and the top plate's parasitic | ac analyses of both capacitor DACs, one plate at a time at vref |
| tracking lag tau(v) at 11 pin levels from 0 to 1 V | transient of the 1 kΩ source, bootstrapped switch, input switches and top-plate switch, on a rising and a falling ramp, so that a static error cancels |
| vtrp - vtrn at each of the 64 codes | dc sweep of the code on the trim DAC |
| comparator offset | first integration window at the two codes about balance, from operating points |
| comparator noise, an estimate | .noise of the preamp (schematic) weighted by the extracted comparator's integration window; the regeneration's weighting is left out, so it reads 6.5-7.6 % above the noise bench |

The model then trims its comparator with the product procedure (32 decisions a trial, with the noise) and
converts a 4096-point coherent record of a full-scale sine of 18.994 kHz (389 cycles, the coherent frequency
nearest 19 kHz) at 200 kS/s. sar10/sndr.py measures SNDR, SFDR and ENOB from its FFT: a rectangular window,
the signal in its own bin, DC left out, and harmonics folded into the first Nyquist zone. A sample is good after
trim when its SNDR is at least 56 dB and its offset after trim is within ±1 mV.

| figure | limit | tt | slow | fast | kind |
|---|---|---|---|---|---|
| SNDR, 40 mismatch samples, worst / median / best (dB) | ≥ 56, stretch 59 | 60.29 / 60.74 / 60.92 | 60.35 / 60.85 / 61.09 | 60.09 / 60.46 / 60.79 | model |
| SNDR, standard deviation over the 40 (dB) | | 0.12 | 0.13 | 0.13 | model |
| ENOB, worst / median of the 40 (bits) | | 9.72 / 9.80 | 9.73 / 9.82 | 9.69 / 9.75 | model |
| SFDR, worst of the 40 (dB) | | 72.9 | 72.7 | 73.8 | model |
| HD3, worst of the 40 (dBc) | | -76.0 | -75.0 | -74.2 | model |
| SNDR without mismatch, row sndr_nominal (dB) | ≥ 56 | 60.71 | 60.94 | 60.52 | model |
| trimmed yield: samples good after trim | | 40 of 40 | 40 of 40 | 40 of 40 | model |
| offset before trim, 40 samples (mV) | | -7.84 to +6.08 | -7.71 to +6.08 | -8.05 to +6.05 | model |
| offset after the tester's trim, 40 samples (mV) | ±1 | -0.35 to +0.51 | -0.41 to +0.49 | -0.57 to +0.53 | model |
| model against the transistor ramp, mean absolute code difference (LSB) | ≤ 1 | 0.00 | 0.00 | 0.00 | model, extracted |
| tracking lag at 0.5 V, without mismatch / over the 40 (ns) | | 15.7 / 14.5-17.0 | 67.6 / 52.0-85.1 | 9.8 / 9.6-10.0 | model parameter |
| sampling network's resistance at 0.5 V, source included (kΩ) | | 4.85 | 19.1 | 3.35 | model parameter |
| unit capacitor, top-plate parasitic a side (fF) | | 6.32, 86.7 | 6.92, 95.3 | 5.72, 78.5 | model parameter |
| kT/C of a top plate (µV rms) | | 35 | 32 | 40 | model parameter |
| comparator noise as the model takes it, an estimate (mV rms) | | 0.277 / 0.260-0.290 | 0.251 / 0.233-0.264 | 0.326 / 0.310-0.339 | model parameter |

With no failing sample in 40 at any corner, the trimmed yield is 100 % of the samples; 40 samples bound a
failure rate only below 7 % (95 % confidence). The SNDR lies about 1 dB below the quantisation limit of 61.9 dB
without mismatch, mostly from the comparator noise; the capacitor mismatch costs the worst sample a few tenths
of a dB more, and the sampling network's signal-dependent lag puts HD3 at -81 to -83 dBc without mismatch. On the
ramp, the model gives the transistors' 16 codes at every corner with the sampling lag; without it the difference
would be 0.19, 0.94 and 0.19 LSB at tt, slow and fast (a design run of the model against the codes of the CI run
of cae3b0d), since the top plates' lag of 68 ns at slow is about 0.9 LSB on the ramp's slope. Some inputs sit
0.03-0.10 LSB from a model transition, so the exact match is no wide margin (the same design run).

Figure of merit (Walden, P / (2^ENOB f_s)) at tt, with the worst sample's ENOB of the model: 335 fJ per
conversion step with the core, reference and logic power (41.5 µW extracted and 15.1 µW routed), and
246 fJ with the analog power alone.

## Logic

The SAR logic (rtl/sar_logic.sv) goes through the kit's stock OpenROAD flow at 2.4 MHz (flow/, `make flow`),
placed, routed and timed at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate
on every cell and net; those Liberty corners lie outside the specification's 0-70 °C on both sides. Its ports
are budgeted in flow/constraint.sdc: each half cycle gives the logic 20 ns and the analog blocks the rest, and
tm and rst_n are asynchronous inputs to two-register synchronisers.

| figure | limit | value | kind |
|---|---|---|---|
| routing and DRC violations (router, antenna, the flow's KLayout block rules) | 0 | 0 | routed |
| worst setup slack, slow / fast Liberty (ns) | ≥ 0 | 18.40 / 19.24 | routed |
| worst hold slack, slow / fast Liberty (ns) | ≥ 0 | 0.315 / 0.103 | routed |
| logic power, typical Liberty 1.2 V 25 °C, 48 conversions of a full-scale sine (µW) | | 15.1 | routed |
| area of the routed logic: die / core (µm²) | | 18,735 / 9,954 | routed |
| standard cells, registers among them | | 290, 58 | routed |

The power is that of the routed netlist with its extracted parasitics, with each pin's activity from a zero-delay
gate-level simulation of 48 conversions (flow/activity_tb.sv, every code checked), so glitches are not counted.
The flow's KLayout deck also flags 13 chip-level density rules (windows of up to 800 µm), which a block
of this size can't meet alone; they are printed apart and left to the chip's fill. The flow's LVS was not
run, since its `make lvs` fails as installed.

## Layout

The comparator is drawn by layout/comparator.py from the kit's PCells: the input and correction pairs each a
common-centroid quad with dummies, inside a ring of substrate ties, the latch pair and clamps interleaved, the
differential core mirrored about its axis. Every quad band swaps its tracks at the axis, as the latch band does,
so each p net runs the near track on one half and the far one on the other, and the bias and tail verticals of
the preamp come in mirrored pairs. The cell is 48.4 µm by 185.9 µm, 9,046 µm² (signoff's figure
comparator.area_um2), with DRC 0 and an LVS match in `signoff run signoff/comparator.toml` of the CI run named
above. The latch bench prints the balance of the extracted wiring (its post script, on the same run):

| nets | p side / n side (fF) | difference |
|---|---|---|
| latch nodes lp / ln, whole wiring | 8.00 / 7.97 | +0.3 % |
| summing nodes sp / sn | 40.72 / 40.41 | +0.8 % |
| inputs inp / inn | 10.16 / 10.32 | -1.6 % |
| correction inputs vtrp / vtrn | 10.66 / 10.76 | -0.9 % |
| help tail to lp / ln | 0.322 / 0.323 | -0.2 % |
| reset gate to lp / ln | 0.090 / 0.090 | 0.0 % |
| latch tail to lp / ln | 0.367 / 0.366 | +0.2 % |
| window node to lp / ln | 0.058 / 0.056 | +2.5 % |
| summing nodes into vtrp / vtrn | 4.43 / 4.47 | -1.0 % |

Of the latch nodes' 8.0 fF, 2.3 fF lies between them, against the plan's 5 fF a node; four attempts to lower it
are recorded in the design failures (Layout), and the figure stands in signoff/pending. latch_tau on the
extraction is within its limit at every corner and crossing. The tail and window nets keep one vertical each:
a mirrored pair lengthened the integration and broke the noise estimate's linearity check (Design failures,
Layout). The neutralisation devices' source and drain share one net, and Magic's netlist counts that diffusion
twice, about 15 fF a summing node, alike on both sides.

![Drawn comparator](plots/comparator_layout.png)

## Plots

Drawn by `python3 scripts/plots.py build/signoff/adc doc/plots` from the CI run named above (comparator
extracted, model with its parameters from that run), and the routed logic by scripts/logic_layout.py from that
run's GDS of the flow.

![Ramp code error, tt, transistors and model](plots/ramp_error.png)

![Trip point against trim code, tt](plots/trim_codes.png)

![Offset before and after trim, slow and fast](plots/trim_offsets.png)

![SNDR of the model over the 40 samples at each corner](plots/model_sndr.png)

![Spectrum of the model's lowest sample](plots/model_spectrum.png)

![Routed logic](plots/logic_layout.png)
