# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the three
corners do not cover: `make crossings` (`signoff sim crossings/crossings.toml latch noise trimrange hold sampling
stress -j 4`) on commit 430b45d, on 2026-12-23, in 9.2 min on 8 cores (36 min of CPU). The comparator is its
extraction from the drawn layout; the bootstrapped switch, capacitor DAC, top-plate switch and trim DAC are
schematics. The hold, sampling and stress decks hold the top plates at the trim DAC's vcm tap and load them with
the comparator, as the comparator benches do. The slow corner (ss, 1.08 V, 0 °C, worst-case passives) is the CI's
own and is in the README.

| crossing | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 70 °C | worst case |
| ff_low | ff | 1.08 V | 70 °C | best case |
| ss_bcs | ss | 1.08 V | 0 °C | best case |
| ff_wcs | ff | 1.32 V | 70 °C | worst case |

| figure | bound | ss_hot | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| latch_tau (ns) | ≤ 1 (plan ≤ 0.8) | 0.734 | 0.612 | 0.640 | 0.483 |
| largest deviation of the tau fit's slopes (%) | ≤ 10 for a tau | 1.4 | 1.5 | 2.0 | 3.1 |
| decision's trip point less the window's (µV) | | 9.2 | 7.8 | 6.7 | 6.0 |
| pre-gain | | 10.2 | 8.5 | 12.6 | 10.5 |
| integration window (ns) | | 4.16 | 3.91 | 3.71 | 3.76 |
| smaller cascode headroom, inputs 1-100 mV (V) | ≥ 0.1 | 0.122 | 0.277 | 0.144 | 0.478 |
| decision held past the rising edge, recovery after -0.5 V | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| kickback on floating plates over a cycle (µV) | | 6.8 | 5.9 | 9.7 | 4.5 |
| comparator noise, an estimate from .noise, preamp schematic, latch extracted (mV rms) | ≤ 0.4 | 0.279 | 0.306 | 0.241 | 0.299 |
| noise deck: measured pre-gain against gm t_int / C_L (%) | ≤ 15 | +8.4 | +1.9 | +10.9 | +13.6 |
| noise deck: growth of the latch-node difference from 1 to 10 mV, as a time constant (ns) | | 0.898 | 0.774 | 0.757 | 0.644 |
| trim range, smaller side (mV) | ≥ 25 | 28.09 | 28.70 | 28.63 | 28.11 |
| trim steps, all 64 codes (mV) | 0.86-0.94 | 0.895 | 0.913-0.915 | 0.914 | 0.889-0.901 |
| top-plate droop, plate near 0 V (LSB) | ≤ 0.1 | 0.006 | 0.070 | 0.001 | 0.069 |
| top-plate droop, plate near 1 V (LSB) | | 0.018 | 0.014 | 0.011 | 0.017 |
| both plates at full scale (LSB) | ≤ 0.1 | 0.024 | 0.084 | 0.012 | 0.052 |
| top plate against vcm after a full-scale jump (mV) | | -0.060 | +0.014 | +0.001 | +0.020 |
| bootstrap terminal voltage, largest (V) | ≤ 1.65 | 1.449 | 1.351 | 1.487 | 1.456 |
| input switch resistance at mid-rail (kΩ) | ≤ 10 | 3.50 | 1.86 | 4.03 | 1.02 |
| third harmonic of the sampled 19 kHz sine (dBc) | | -95.9 | -97.4 | -92.2 | -92.2 |

No run stopped in the simulator and no bench retried with a tighter truncation check. Every block works at every
crossing and every figure is within its bound.

tau is fitted to the decision times at 3, 10, 30 and 100 µV above the decision's own trip point, which the bench
finds by bisection on the latched sign; it differs from the trip point read when the window closes by the kick
that follows (the third line). The noise deck's growth figure is taken earlier in the regeneration, from 1 to
10 mV of the latch-node difference, and reads 18-33 % above the fitted tau here; at slow, in a design run of the
same deck, the growth from 10 to 100 mV gave 0.660 ns against the fitted 0.640 ns, so the rate of growth is
still rising over the first nanoseconds after the window closes.

With the trim DAC's vcm tap in place of the ideal 0.5 V, the plates sit 0.49-0.52 V; the comparator's input pair
now loads them as in a conversion. A first version of the stress deck gave the comparator to one plate only, and
its one-sided load pulled the vcm tap to 0.611 V at fast; both plates now carry their side of the comparator.
