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

Figures of one `signoff run signoff/adc.toml` on a clean clone (2026-12-22), all on the schematic (no layout is
extracted yet). That run ended SIGNOFF FAIL: the rows marked "no value" did not complete (see signoff/pending and
doc/failures.md).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| conversion_tt, conversion: ramp error from the best-fit line | ≤ 2 LSB | 0.453 | 0.883 | 0.452 |
| power (tt only in the specification) | ≤ 48 µW | 39.6 | 33.6 | 47.2 |
| latch_tau (worst of the three corners) | ≤ 1 ns | | | 0.619 worst |
| comparator_noise, an estimate from .noise (worst of three) | ≤ 0.4 mV | | | 0.342 worst |
| trim_offset, 40 samples at slow and fast | ±1 mV | no value: 15 of 80 runs stopped with 'timestep too small' | | |
| trim_range | ≥ 25 mV | 27.7 (`signoff sim` at tt) | no value in the run | |
| sndr, model_match, logic and flow rows | | not built or not run yet | | |

## Commands

Two commands do all the set-up on a fresh machine (Debian packages for any missing simulator, and numpy, scipy
and pytest from PyPI):

    make convert    # the main job: one whole conversion run at the typical corner (power-up, trim, 16-sample ramp)
    make test       # the tests: pytest, then `signoff run` on every configuration in signoff/

`.ci/run` runs `make test` and passes with an empty HOME. The whole run takes about an hour and a half on 8 cores;
the whole-circuit ramp at each corner is the longest part.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed, with
its reason, in signoff/pending; that list is printed by every run and holds every row, cell and fault of the
specification that is not met or not built yet.

## Documents

- doc/datasheet.md: the figures, each with the run that made it.
- doc/design_review.rst: the review of the plan, each finding with its covering test or run.
- doc/failures.md: design failures seen, their causes and fixes.
