# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the three
corners do not cover: `make crossings` (`signoff sim crossings/crossings.toml latch noise trimrange hold sampling
stress`) on commit 48c3089, on 2026-12-23. The comparator is its extraction from the drawn layout; the bootstrapped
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
| latch_tau (ns) | ≤ 1 (plan ≤ 0.8) | 0.437 | 0.360 | 0.368 | 0.269 |
| largest deviation of the tau fit's slopes (%) | | 43.6 | 44.7 | 45.7 | 48.4 |
| pre-gain | | 10.2 | 8.3 | 12.5 | 10.0 |
| integration window (ns) | | 4.18 | 3.92 | 3.73 | 3.74 |
| smaller cascode headroom, inputs 1-100 mV (V) | ≥ 0.1 | 0.117 | 0.272 | 0.139 | 0.470 |
| decision held past the rising edge, recovery after -0.5 V | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| kickback on floating plates over a cycle (µV) | | 6.3 | 5.0 | 8.8 | 3.9 |
| comparator noise, an estimate from .noise (mV rms) | ≤ 0.4 | 0.283 | 0.309 | 0.244 | 0.302 |
| trim range, smaller side (mV) | ≥ 25 | 28.09 | 28.72 * | 28.54 | 28.13 |
| trim steps, all 64 codes (mV) | 0.86-0.94 | 0.895 | 0.914-0.915 * | 0.914 | 0.889-0.901 |
| top-plate droop, plate near 0 V (LSB) | ≤ 0.1 | 0.006 | 0.073 | 0.001 | 0.075 |
| top-plate droop, plate near 1 V (LSB) | | 0.004 | 0.053 | 0.000 | 0.022 |
| both plates at full scale (LSB) | ≤ 0.1 | 0.002 | **0.126** | 0.000 | 0.052 |
| bootstrap terminal voltage, largest (V) | ≤ 1.65 | 1.448 | 1.345 | 1.483 | 1.455 |
| input switch resistance at mid-rail (kΩ) | ≤ 10 | 3.52 | 1.88 | 4.04 | 1.02 |
| third harmonic of the sampled 19 kHz sine (dBc) | | -93.9 | -104.0 | -90.0 | -96.2 |

\* At ff_low the trim range bench's first run stopped with ngspice's 'timestep too small' 0.0 ns after a falling
clock edge (6.458 µs) and ran through again with trtol 3; signoff voids such a run, so these two figures are the
rerun's.

Every block works at every crossing. One figure misses its bound: at ff 1.08 V 70 °C the top-plate switch leaks
0.77 nA at the plate near 0 V (NMOS) and 0.94 nA at the plate near 1 V (PMOS, whose gate is only 80 mV above the
plate at 1.08 V), so at full scale the two droops add to 0.126 LSB against the plan's 0.1 LSB. It is not mended
yet: a shorter or narrower PMOS must keep its pull-back of a plate above vcm at slow (Design failures, Sampling
switch and DAC). The tau fit on the extracted comparator is uneven (slopes 44-48 % apart; Design failures,
Layout), so the fitted tau probably reads low; the noise deck's own estimate of tau at tt on the extraction was
0.58 ns (a single run while designing), also under the limit.
