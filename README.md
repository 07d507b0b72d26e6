# sar10

sar10 is a 10-bit, 200 kS/s fully differential successive-approximation ADC hard macro for a wearable ECG and PPG
sensor chip on IHP SG13G2 (sg13_lv MOS, cap_cmim and rhigh only). It runs from a 1.08-1.32 V core supply over
0-70 °C, takes a 2.4 MHz clock (12 cycles a conversion), a 1.0 V reference and a 10 µA bias current, and converts
2 Vpp differential full scale. Every die is made good by a production offset trim: a correction pair in the
comparator's preamp, a replica of its input pair, is driven from a 6-bit rhigh string DAC, so a trim code moves
the comparator's threshold 1:1 (after the comparator of *200 Megasample per second 6 bit A/D converter*, Leuthold,
sections 3-5).

## Block diagram

```
 vinp -1k-[bootswitch]--busp--[cdac: 512 units, split halves]--topp--+   +----------------- comparator -----------------+
                                                                     +-->| preamp: input pair  --+-- PMOS folded cascode  |
 vinn -1k-[bootswitch]--busn--[cdac: 512 units, split halves]--topn--+   |         correction pair +   --> latch nodes    |--> cmp
               bottom plates to vref/vss, top plates to vcm (cdac_topswitch)  | latch: integrate, regenerate, restore, RS  |
                                                                         +-----^------------------------------------------+
 trim[5:0] --> [trimdac: rhigh string across vref, two 8:1 trees, filters] --> vtrp, vtrn; vcm
 clk rst_n tm, cmp --> [sar_logic.sv] --> s_in s_top cen ctl_b[33:0] to the blocks; dout[9:0] valid
```

| file | block |
|---|---|
| blocks/bootswitch.spice | bootstrapped input switch |
| blocks/cdac.spice | one side's capacitor DAC: binary weights of unit capacitors, split-capacitor drivers, and the top-plate switch cdac_topswitch |
| blocks/preamp.spice, blocks/latch.spice, blocks/comparator.spice | preamp with correction pair; clamped latch with an integration window, restoring latch and NOR RS latch; the comparator cell |
| layout/comparator.py | the comparator's layout, drawn by script from the kit's PCells (`make layout`) |
| blocks/trimdac.spice | 6-bit trim DAC: one string of equal units, coarse taps to vtrp and fine taps to vtrn, matched filters and the vcm tap |
| blocks/sar10_analog.spice | the analog level above, with the logic's signals as ports |
| rtl/sar_logic.sv | the SAR controller: conversion, test mode, reset sequence |
| sar10/ | the trim procedure, trip-point search, ramp fit, noise weighting, SNDR measurement, the behavioural model and its block simulations, and the ngspice runner |
| flow/ | the logic's OpenROAD flow: configuration, constraints and the script that runs it |
| benches/, crossings/ | ngspice decks and bench commands; the crossings' configuration |

## Results

Figures of `signoff run signoff/adc.toml` in `.ci/run` on a clean clone of commit 6c87dfc on 2026-12-24 (CI run),
with the comparator extracted from its drawn layout and the other blocks as schematics, and of `signoff sim
signoff/adc.toml latch noise trimrange --schematic` on commit cae3b0d, whose circuits are the same (schematic
run), which simulates the comparator's schematic, without wire loads, in its place. The ramp and trim benches were
not run on the schematic. SNDR and the trimmed yield come from the behavioural model, with its parameters from
block simulations in the same CI run; the logic's figures come from its routed layout. Both configurations ended
SIGNOFF PASS: signoff/adc.toml with every row met and its three planted faults caught (trim_string_bends by
trim_range at 14.38 mV, weight_one_unit_short by sndr_nominal at 51.09 dB, split_window_short by logic_bench
with 21521 failures), and signoff/comparator.toml on the comparator alone (DRC 0, LVS match, latch_tau on the
extraction, its layout fault latch_risers_by_straps caught by latch_tau at 1.178 ns). signoff/pending still holds
three items of the project's own, none a row of the specification: latch_node_wiring (8.0 fF a latch node
against the plan's 5 fF), simulator_stops (the retry kept against ngspice's stops; none in this run) and
ci_time (CI at 27.0-30.6 min against its 30-minute budget, below).

| row | limit | schematic tt / slow / fast | extracted tt / slow / fast |
|---|---|---|---|
| conversion_tt, conversion: ramp error from the best-fit line (LSB) | ≤ 2 | | 0.45 / 0.76 / 0.45 |
| ramp offset error (LSB) | | | -0.34 / -1.09 / -0.34 |
| power, core supply and reference, tt only in the specification (µW) | ≤ 48 | | 41.5 / 34.8 / 49.7 |
| trim_range: reach from mid code, smaller side (mV) | ≥ 25 | 28.31 / 28.06 / 28.70 | 28.31 / 28.05 / 28.70 |
| latch_tau (ns), fit's slopes within 1 % (schematic) and 3 % (extracted) | ≤ 1 | 0.405 / 0.495 / 0.380 | 0.510 / 0.640 / 0.483 |
| comparator_noise, an estimate from .noise, preamp schematic, latch extracted (mV rms) | ≤ 0.4 | 0.320 / 0.279 / 0.383 (all schematic) | 0.260 / 0.233 / 0.306 |
| trim_offset: after trim, 40 samples (mV) | ±1 | | slow -0.44 to +0.43, fast -0.45 to +0.46 |
| offset before trim, same samples (mV) | | | slow -8.3 to +6.0, fast -8.7 to +6.0 |
| trim_choice: dies either side of the midpoint between two codes that keep the nearer one | 2 | | slow 2, fast 2 |
| sndr: model, 40 samples, worst / median (dB) | ≥ 56 (stretch 59) | model: 60.29 / 60.74, 60.35 / 60.85, 60.09 / 60.46 (tt, slow, fast) | |
| trimmed yield, model, SNDR ≥ 56 dB and offset after trim within ±1 mV | | model: 40 of 40 at every corner | |
| model_match: model against the transistor ramp, mean absolute code difference (LSB) | ≤ 1 | | 0.00 / 0.00 / 0.00 |
| logic_bench, logic_reset | 0, 0 | 0, 0 (RTL, no corner) | |
| flow_violations, flow_setup_slack, flow_hold_slack (ns), slow and fast Liberty, 5 % derate | 0, ≥ 0, ≥ 0 | routed: 0, 18.40 (slow), 0.103 (fast) | |
| logic power, routed netlist, typical Liberty, at 2.4 MHz (µW); routed logic area (µm²) | | routed: 15.1; die 18,735, core 9,954 | |

The extracted comparator's wiring is balanced (latch bench on the extraction, CI run): lp / ln 8.00 / 7.97 fF,
sp / sn 40.72 / 40.41 fF, inp / inn 10.16 / 10.32 fF, vtrp / vtrn 10.66 / 10.76 fF; the help tail, reset, tail
and window nets reach lp / ln with 0.322 / 0.323, 0.090 / 0.090, 0.367 / 0.366 and 0.058 / 0.056 fF.

tau is fitted to the decision times of four inputs set about the decision's own trip point, which the latch bench
finds by bisection; the extracted tau lies above the schematic's at every corner, as it should with 8 fF more on
each latch node. The comparator noise is an estimate: .noise of the preamp's schematic gives 88-89 % of its
variance, weighted by the extracted comparator's own transient, so it is labelled "preamp schematic, latch
extracted". Its validity check, the measured pre-gain against gm t_int / C_L, is a test of the integration's
linearity (gm cancels in it); it reads +3.2 / +10.9 / +13.6 % against its 15 % bound.

The model's parameters come from its own block simulations at each run's corner and seed (doc/datasheet.md,
Behavioural model); its SNDR of a full-scale 18.994 kHz sine at 200 kS/s is 60.09 dB for the worst of the 120
samples (fast sample 7), every sample is good after trim, and on the ramp it gives the transistors' 16 codes at
every corner. The figure of merit at tt is 335 fJ per conversion step with the logic's power and 246 fJ without
it (model ENOB, transistor and routed power).

No run in the CI run, in the schematic run or in `make crossings` stopped in the simulator: none of the trim,
trim-range and trim-choice runs retried with a tighter truncation check (0 retries in each). Every clocked bench
now uses a clock that ngspice cannot step over; with the former PULSE clock, the ramp at tt on the present
circuit stopped at a falling clock edge in a design run (doc/failures.md, Comparator). The retry stays for the
restoring latch's reset, which the design review found can still throw Newton iterates far off at fast
(signoff/pending, simulator_stops).

## Commands

Two commands do all the set-up on a fresh machine (Debian packages for any missing simulator, and numpy, scipy,
pytest and matplotlib from PyPI):

    make convert    # the main job: one whole conversion run at the typical corner (power-up, trim, 16-sample ramp)
    make test       # the tests: pytest, the comparator's layout, then `signoff run` on every configuration in signoff/

`make convert` prints the ramp's figures, its 16 codes beside the model's, the fit, and where its log and its
plot of the code error lie (build/convert). `make flow` runs the logic's OpenROAD flow alone (build/flow). `make crossings` runs each block's shortest bench
at the crossings of the specification's ranges (doc/crossings.md). `.ci/run` runs `make test` and passes with an
empty HOME.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed, with
its reason, in signoff/pending; that list is printed by every run and holds every row, cell and fault of the
specification that is not met or not built yet.

The whole `.ci/run` of commit 6c87dfc, on a clean clone with an empty HOME and nothing else running, took 27.0 min
on this 8-core machine and exited 0, with both configurations running side by side; the runs' wall times add up
to 207 min, which bounds their CPU time from above, since up to eleven runs shared the eight cores while the
comparator's configuration ran. On 2 cores CI would need about 105 min (an estimate from that sum; CI was not run
on 2 cores). The CI run of afa1f4b took 25.7 min with the flow bench failing at once (doc/failures.md, Logic
flow), and that of a8af5d9, with the configurations one after the other and the DAC's weights read one side at
a time, 33.2 min. `make convert` on a clean clone of 7c8ae65 with an empty HOME exited 0 in 19.8 min, printing the 16 codes, each
equal to the model's, and the fit of the CI run's ramp at tt; it ran beside that commit's `.ci/run`, which then took
31.0 min and exited 0 with the same figures. The `.ci/run` of dd5f086 (the same benches, with one crossing
measurement in place of two and the plots' reading shared), with nothing else running, exited 0 in 30.6 min with
the same figures; every bench's runs took 15-20 % longer than in the run of 6c87dfc (trim median 78 against
64 s, ramp 18.2-19.8 against 15.9-17.0 min), so the 30-minute budget stands in signoff/pending (ci_time). The ramp at slow took 14.5 min in a design run with nothing beside it. `make
crossings` on commit 430b45d took 9.2 min with 4 runs at once (36 min of CPU). The wall times below are a run's in
the CI run of 6c87dfc, read from its run folders; each run is one ngspice thread (the flow two cores), so a run's
wall time is close to its CPU time where no more runs than cores were going.

| bench | runs in CI | wall time a run in the CI run |
|---|---|---|
| ramp (whole circuit with the model's block simulations, one corner) | 3 | 15.9-17.0 min |
| trim (one mismatch sample) | 80 | 55-106 s, median 64 s |
| model (block simulations and the model, one sample) | 120 + 3 | 10.6-23.7 s, median 12.5 s |
| trimrange | 3 | 86-88 s |
| trimchoice | 2 | 175-184 s |
| latch | 3 + 3 in signoff/comparator.toml | 115-122 s, 167-188 s |
| noise | 3 | 19-21 s |
| logic | 1 | 9 s |
| flow (the OpenROAD flow of the logic, 2 cores) | 1 | 74 s (85 s of CPU) |
| faults: trim_string_bends (trimrange at 3 corners), weight_one_unit_short (model at 3 corners), split_window_short (logic) | 3 + 3 + 1 | 78-83 s, 10-11 s, 8 s |
| fault latch_risers_by_straps (latch at 3 corners, signoff/comparator.toml) | 3 | 168-176 s |

## Documents

- doc/datasheet.md: the reference manual, with every figure and the run that made it.
- doc/design_review.rst: the reviews of the plan, of the first circuit, of the changed comparator and of the drawn
  comparator, each finding with its covering test or run.
- doc/failures.md: design failures seen, their causes and fixes.
- doc/crossings.md: the blocks at the crossings of the specification's ranges.
