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
                     bottom plates to vref/vss, top plates to vcm        | latch: integrate 3 ns, regenerate, restore, RS |
                                                                         +-----^------------------------------------------+
 trim[5:0] --> [trimdac: rhigh string across vref, 64:1 tree, filters] --> vtrp, vtrn; vcm
 clk rst_n tm, cmp --> [sar_logic.sv] --> s_in s_top cen ctl[33:0] to the blocks; dout[9:0] valid
```

| file | block |
|---|---|
| blocks/bootswitch.spice | bootstrapped input switch |
| blocks/cdac.spice | one side's capacitor DAC: 512 unit capacitors by a doubling hierarchy, split-capacitor drivers, top-plate switches |
| blocks/preamp.spice, blocks/latch.spice, blocks/comparator.spice | preamp with correction pair, clamped latch with integration phase, the comparator cell |
| blocks/trimdac.spice | 6-bit trim DAC with matched filters and the vcm tap |
| blocks/sar10_analog.spice | the analog level above, with the logic's signals as ports |
| rtl/sar_logic.sv | the SAR controller: conversion, test mode, reset sequence |
| sar10/ | the trim procedure, trip-point search, ramp fit, noise weighting and ngspice runner |
| benches/ | ngspice decks and bench commands |

## Results

Figures of `signoff run signoff/adc.toml` (through `make test`) on a clean clone, twice on 2026-12-22 with the
same figures (fixed seeds), all on the schematic (no layout is drawn or extracted yet); doc/datasheet.md has more.
The first run ended SIGNOFF FAIL only because the trim_offset row's reason was not yet in signoff/pending; the
second, with that row, ended SIGNOFF OPEN.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| conversion_tt, conversion: ramp error from the best-fit line | ≤ 2 LSB | 0.45 | 0.88 | 0.45 |
| power (tt only in the specification) | ≤ 48 µW | 39.6 | 33.6 | 47.2 |
| trim_range: reach from mid code, smaller side | ≥ 25 mV | 27.7 | 27.2 | 28.5 |
| latch_tau | ≤ 1 ns | 0.589 | 0.570 | 0.619 |
| comparator_noise, an estimate from .noise | ≤ 0.4 mV | 0.285 | 0.244 | 0.342 |
| trim_offset, 40 samples at slow and fast | ±1 mV | | 0.01 to 0.85 | 0.02 to 0.85 |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | |
| sndr, model_match, flow rows | | not built yet | | |

trim_offset stays open: 10 of its 80 runs stopped with ngspice's 'timestep too small' at a latch clock edge and
were run again by the bench with a tighter truncation check, and signoff voids a run whose output reports such a
stop; the range above is of all 80 completed runs. The planted fault trim_string_bends (bends added to the trim
string's outer resistors without shortening them, which halves the trim window) is caught by the trim_range row.

## Commands

Two commands do all the set-up on a fresh machine (Debian packages for any missing simulator, and numpy, scipy
and pytest from PyPI):

    make convert    # the main job: one whole conversion run at the typical corner (power-up, trim, 16-sample ramp)
    make test       # the tests: pytest, then `signoff run` on every configuration in signoff/

`.ci/run` runs `make test` and passes with an empty HOME. The two whole runs took 58 and 60 minutes on 8
cores; the whole-circuit ramp at each corner (about 55 minutes) is the longest part.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed, with
its reason, in signoff/pending; that list is printed by every run and holds every row, cell and fault of the
specification that is not met or not built yet.

## Documents

- doc/datasheet.md: the figures, each with the run that made it.
- doc/design_review.rst: the review of the plan, each finding with its covering test or run.
- doc/failures.md: design failures seen, their causes and fixes.
