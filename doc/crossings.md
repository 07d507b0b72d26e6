# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the three
corners do not cover: `make crossings` (`signoff sim crossings/crossings.toml latch noise trimrange hold sampling
stress`) on commit e21bb10 (NMOS-only trim DAC, three-cycle trim settle wait,
0.25 um top-plate PMOS), on 2026-12-23, and the hold, sampling and stress decks again on commit 8156e39, after the
capacitor DAC's drivers changed. The comparator is its extraction from the drawn layout; the bootstrapped
switch, capacitor DAC, top-plate switch and trim DAC are schematics. The slow corner (ss, 1.08 V, 0 °C, worst-case
passives) is the CI's own and is in the README.

| crossing | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 70 °C | worst case |
| ff_low | ff | 1.08 V | 70 °C | best case |
| ss_bcs | ss | 1.08 V | 0 °C | best case |
| ff_wcs | ff | 1.32 V | 70 °C | worst case |

| figure | bound | ss_hot | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| latch_tau (ns) | ≤ 1 (plan ≤ 0.8) | 0.437 | 0.360 | 0.367 | 0.269 |
| largest deviation of the tau fit's slopes (%) | | 43.6 | 44.7 | 45.6 | 48.4 |
| pre-gain | | 10.2 | 8.3 | 12.5 | 10.0 |
| integration window (ns) | | 4.18 | 3.92 | 3.73 | 3.74 |
| smaller cascode headroom, inputs 1-100 mV (V) | ≥ 0.1 | 0.117 | 0.272 | 0.139 | 0.470 |
| decision held past the rising edge, recovery after -0.5 V | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| kickback on floating plates over a cycle (µV) | | 6.3 | 5.0 | 8.8 | 3.9 |
| comparator noise, an estimate from .noise (mV rms) | ≤ 0.4 | 0.282 | 0.308 | 0.244 | 0.302 |
| trim range, smaller side (mV) | ≥ 25 | 28.10 * | 28.72 | 28.66 | 28.13 |
| trim steps, all 64 codes (mV) | 0.86-0.94 | 0.895 * | 0.913-0.915 | 0.914 | 0.889-0.901 |
| top-plate droop, plate near 0 V (LSB) | ≤ 0.1 | 0.006 | 0.073 | 0.001 | 0.075 |
| top-plate droop, plate near 1 V (LSB) | | 0.004 | 0.000 | 0.000 | 0.022 |
| both plates at full scale (LSB) | ≤ 0.1 | 0.002 | 0.073 | 0.000 | 0.052 |
| top plate against vcm after a full-scale jump (mV) | | 0.000 | 0.000 | 0.006 | 0.000 |
| bootstrap terminal voltage, largest (V) | ≤ 1.65 | 1.450 | 1.340 | 1.489 | 1.457 |
| input switch resistance at mid-rail (kΩ) | ≤ 10 | 3.52 | 1.88 | 4.04 | 1.02 |
| third harmonic of the sampled 19 kHz sine (dBc) | | -93.9 | -104.0 | -90.0 | -96.2 |

\* At ss_hot the trim range bench's first run stopped with ngspice's 'timestep too small' (7.297 µs, 0.5 ns
after a falling clock edge) and ran through again with trtol 3; signoff voids such a run, so these two figures are
the rerun's.

Every block works at every crossing and every figure is within its bound. In the previous run the top-plate
switch's minimum-length PMOS leaked 0.94 nA at ff 1.08 V 70 °C with the plate near 1 V, and the two plates' droops
added to 0.126 LSB against the plan's 0.1 LSB; with the PMOS 0.25 um long it leaks 0.22 nA there and the pair's
droop is 0.073 LSB (Design failures, Sampling switch and DAC). The tau fit on the extracted comparator is uneven
(slopes 44-48 % apart; Design failures, Layout), so the fitted tau probably reads low; the noise deck's own
estimate of tau on the extraction is 0.57-0.75 ns at these crossings, also under the limit.
