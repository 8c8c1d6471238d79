# Crossings of the ranges

The three sign-off corners pair fast transistors with high temperature, high supply and low-resistance passives, and slow transistors with the opposite. The specification's ranges also allow the pairs to cross, so each block's shortest bench and one conversion were run at four more corners with `make crossings` (configuration `sweeps/crossings.toml`, which adds the corners below to the sign-off configuration).

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| fast_low | ff | 1.08 V | 70 C | bcs |
| slow_bcs | ss | 1.08 V | 0 C | bcs |
| fast_wcs | ff | 1.32 V | 70 C | wcs |
| typ_high_cold | tt | 1.32 V | 0 C | typical |

The noise bench runs at 70 C at every corner, as its row asks, so at typ_high_cold it runs at 1.32 V and 70 C.

## Results

Run of `make crossings` on 2026-12-23, on the schematic (every block as transistors with estimated wire loads; the drawn leaves were not yet in the configuration). Every row held at every crossing. Its bias settling row comes from the earlier start-up bench, the bias alone with unit loads; the start-up bench now runs the whole converter, and `make crossings` has not been run with it.

| Figure | fast_low | slow_bcs | fast_wcs | typ_high_cold | Limit |
|---|---|---|---|---|---|
| Codes for -0.5, 0, +0.5 V | -684, -1, 683 | -699, 0, 698 | -560, -1, 559 | -628, -1, 627 | |
| Distance from the best-fit line (LSB) | 0.33 | 0.33 | 0.33 | 0.33 | 4 |
| Same at 4 MHz (LSB) | 0.33 | 0.33 | 0.33 | 0.33 | 4 (stretch) |
| Longest conversion (clocks) | 78 | 69 | 70 | 69 | 104 |
| Longest conversion at 4 MHz (clocks) | 78 | 94 | 70 | 69 | 104 |
| Supply current (uA) | 109.7 | 75.6 | 96.6 | 80.8 | 170 at typ |
| OTA gain in the loop (dB) | 68.6 | 80.1 | 70.4 | 83.7 | 62 |
| Loop phase margin (deg) | 101.9 | 99.4 | 106.8 | 104.1 | 55 |
| CMFB loop phase margin (deg) | 91.5 | 88.3 | 99.6 | 94.4 | 45 |
| Detector noise at 70 C (uV, .noise estimate) | 74.3 | 79.8 | 60.8 | 65.0 | 150 (100 stretch) |
| Detector delay, coarse and fine slope (ns) | 11.1, 23.3 | 13.5, 37.1 | 12.9, 41.5 | 12.6, 34.1 | 20, 100 |
| Bias settling after a 10 us ramp (us) | 4.3 | 4.2 | 6.1 | 5.1 | 20 |
| Canceller loop phase margin (deg) | 68.0 | 68.1 | 68.2 | 67.0 | 45 |
| Summing-node common-mode drift (mV) | 1.99 | 2.16 | 1.21 | 1.20 | 3 |
| Leakage into each summing node (pA) | 13.9 | 0.3 | 17.0 | 1.4 | 30 |
| Divider ratio error alone (%) | 0.07 | 0.07 | 0.22 | 0.04 | 0.9 |

The gain of the fast corners is set by the low supply or by the heat: fast_low at 1.08 V and 70 C reads 68.6 dB, against 67.4 dB at the fast sign-off corner. The 4 MHz conversion at slow_bcs takes 94 clocks, the longest seen anywhere, and its codes are the largest (700 at 0.5 V), because its low-resistance input resistors draw the largest input current against the bench's fixed reference current.
