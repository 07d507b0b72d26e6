# sar10 datasheet

sar10 is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on IHP SG13G2 for a wearable ECG and PPG chip.
Its comparator offset is trimmed on every die by a correction pair in the preamp, driven from a 6-bit rhigh string
DAC (trim[5:0]).

Every figure below names the run that made it. All are **schematic** simulations (no layout is drawn or extracted
yet); the rows judged on extracted netlists in the specification are held to the schematic until then, and that
stands in signoff/pending.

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

## Operating corners

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 °C | typical |
| slow | ss | 1.08 V | 0 °C | worst case |
| fast | ff | 1.32 V | 70 °C | best case |

vref is 1.0 V and ibias 10 µA at every corner.

## Trim procedure

In test mode the tester sets a code, waits 6 clock cycles for the trim filter to settle (over 9 of its time
constants at slow), counts 32 decisions, and searches the six bits from the top: a trial with at most half ones
keeps its bit. Finally it keeps whichever of the last code and the next one up has its count nearer half. The
procedure is sar10/trim.py; in the noiseless simulations one decision stands for the 32.

## Results

All figures come from one `signoff run signoff/adc.toml` of `make test` on a clean clone on 2026-12-22 (58 min on
8 cores), schematic netlists, the specification's three corners.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| conversion_tt, conversion: largest ramp code error from the best-fit line | ≤ 2 LSB | 0.45 | 0.88 | 0.45 |
| ramp gain error | | -0.005 % | -0.069 % | -0.005 % |
| ramp offset error | | -0.34 LSB | -1.41 LSB | -0.34 LSB |
| power, core supply and reference (the specification sets it at tt) | ≤ 48 µW | 39.6 | 33.6 | 47.2 |
| trim code chosen by the ramp bench's test-mode trim | | 31 | 31 | 31 |
| trim_range: trim reach from mid code, smaller side | ≥ 25 mV | 27.7 | 27.2 | 28.5 |
| trim steps (all 64 codes, from operating points) | monotonic | 0.882-0.892 mV | 0.865-0.870 mV | 0.897-0.938 mV |
| correction-to-input gain of the trim | 1 | 0.9999 | 0.9999 | 1.0007 |
| latch_tau: regeneration time constant | ≤ 1 ns | 0.589 | 0.570 | 0.619 |
| latch recovery after a -0.5 V residue (finding R8) | decides right | yes | yes | yes |
| comparator_noise: input-referred rms, an estimate from .noise | ≤ 0.4 mV | 0.285 | 0.244 | 0.342 |
| trim_offset: offset after trim, 40 mismatch samples | ±1 mV | | 0.01 to 0.85 | 0.02 to 0.85 |
| offset before trim, same samples | | | -5.6 to +7.7 | -5.6 to +7.7 |
| logic_bench, logic_reset: failures, unknown outputs after reset | 0, 0 | 0, 0 | | |

The trim_offset row stands open in signoff/pending: 10 of its 80 runs stopped once or twice with ngspice's
'timestep too small' at a latch clock edge and were run again by the bench with a tighter truncation check, and
signoff voids a run whose output reports such a stop. The range above is of all 80 completed runs. The offset
before trim is the trimmed trip point plus the trim voltage of the chosen code (the correction pair's gain is
1.000 within 0.1 %, above). In these noiseless runs the final choice between two codes is a tie, and the lower
code wins, so every residual is positive and under one step.

Not yet characterised: SNDR and the behavioural model, the logic's layout flow, the comparator's layout and
every extracted figure; each stands in signoff/pending.

## Plots

Drawn by `python3 scripts/plots.py build/signoff/adc doc/plots` from the same run (schematic).

![Ramp code error, tt](plots/ramp_error.png)

![Trip point against trim code, tt](plots/trim_codes.png)

![Offset before and after trim, slow and fast](plots/trim_offsets.png)
