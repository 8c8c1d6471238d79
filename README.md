# tidslope

tidslope is a 10-bit differential triple-slope integrating ADC for the sensor inputs of a microcontroller, on IHP SG13G2 thin-oxide devices. It runs from 1.08 to 1.32 V between 0 and 70 C and converts in at most 104 clocks of 2 MHz. A fully differential RC integrator takes the input for 32 clocks, a coarse reference current Itop removes the charge in whole clocks, and a current of Itop/32 measures what the last coarse clock overshot. One zero-crossing detector ends both ramps and a state machine counts, so the linearity rests on the integrator and on the 1/32 ratio of an R-2R divider rather than on capacitor matching.

```
 inp --[inres]-- sump --+---------+                         vcm (bias)
        |               |  [ota]  |-- outp --+--[zcd]-- zcd --+
 inn --[inres]-- sumn --+ [cmfb]  |-- outn --+                 |
        |        cint (2 x 40 pF) across, auto-zero caps at the gates
  [cmcancel] --> sump / sumn during Integrate                   |
 iref --[refdiv]--> sump / sumn / vcm  <-- steering --[ctrl]<--+-- clk, rst_n, start
 [bias] --> ota, cmfb, zcd, cmcancel, vcm                ctrl --> code[10:0], done, ovr
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads; nothing is drawn yet). The binding limits are the specification's, and rows marked as the project's own hold the plan's budgets.

All figures come from `signoff run signoff/tidslope.toml` (fixed seeds), on the schematic. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with res and cap wcs; fast is ff, 1.32 V, 70 C with bcs.

| Figure | Bench | typ | slow | fast | Limit |
|---|---|---|---|---|---|
| Codes for -0.5, 0, +0.5 V | convert | -626, -1, 625 | -575, 0, 574 | -681, -1, 680 | |
| Distance from the best-fit line | convert | 0.33 LSB | 0.33 LSB | 0.33 LSB | 4 LSB |
| Same at a 4 MHz clock (stretch) | convert | 0.33 LSB | | | 4 LSB |
| Longest conversion | convert | 70 clocks | 88 clocks | 81 clocks | 104 clocks |
| Supply current, clock running | convert | 83.9 uA | 59.3 uA | 121.9 uA | 170 uA at typ |
| Fine-to-coarse ratio error, worst of 40 mismatch samples | ratio | 1.18% | | | 1.5% |
| Same, no mismatch, worse polarity | ratio | 0.19% | 0.07% | 0.31% | 1.5% |
| Auto-zero residual, worst of 40 samples | ratio | 81 uV (not met) | | | 50 uV (project row) |
| OTA gain in the loop | loop | 80.2 dB | 81.4 dB | 67.4 dB | 62 dB |
| Loop phase margin | loop | 102.9 deg | 101.3 deg | 104.2 deg | 55 deg |
| CMFB loop phase margin | loop | 93.8 deg | 92.8 deg | 93.5 deg | 45 deg |
| Detector noise at 70 C (.noise estimate) | noise | 67 uV | 68 uV | 70 uV | 150 uV (100 uV stretch) |
| Detector delay, coarse and fine slope | detector | 12.6, 30.0 ns | 15.3, 37.6 ns | 10.9, 38.6 ns | 20, 100 ns (project rows) |
| Bias settling after a 10 us supply ramp | startup | 5.1 us | 6.0 us | 4.3 us | 20 us |
| Canceller loop phase margin | cmloop | 67.9 deg | 69.6 deg | 67.1 deg | 45 deg (project row) |
| Summing-node common-mode drift, input common mode vcm +- 0.1 V | cmloop | 1.45 mV | 1.53 mV | 1.70 mV | 3 mV (project row) |
| Same, worst of 10 mismatch samples | cmloop | 7.99 mV (not met) | | | 3 mV (project row) |
| Leakage into each summing node | leakage | 1.6 pA | 0.3 pA | 17 pA | 30 pA (project row) |
| Divider ratio error alone, worst of 40 samples | divider | 0.67% | | | 0.9% (project row) |

The detector noise is an estimate: ngspice has no periodic noise analysis, so the bench integrates the .noise output of the detector over its bandwidth and refers it to the input. The planted fault (start-up leg of the bias opened) is caught by bias_settle at slow, which reads 60 us.

The supply current at fast is high because the beta multiplier's currents rise roughly in proportion to absolute temperature, and every block mirrors them.

### Open items

Everything that is not met or not built is listed in `signoff/pending`, which CI prints. In short: the real-number model and its rows, the logic bench and reset test, the stock flow of the state machine, the drawn integrator and detector, three of the four planted faults, the datasheet, the crossing runs, and two budgets of the plan that the first cut misses under mismatch (the auto-zero residual and the canceller's drift). The loop bench copies the integrator's network by hand, because its probes must sit at the OTA outputs inside the integrator, and its operating point at slow only converges through ngspice's transient fallback (signoff prints a note).

The whole CI run (`.ci/run` on a clean clone, 8 cores) took 35 minutes (2120 s); the convert bench alone at typical (both clock rates in parallel) took 7.5 minutes (`make convert-typ`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, common mode vdd/2 +- 0.1 V, +-0.5 V differential |
| iref | analog in | 1.0 uA reference current, flowing into the pin |
| clk | in | 2 MHz conversion clock (4 MHz tested) |
| rst_n | in | asynchronous reset, active low |
| start | in | sampled on the rising clock edge; held high, conversions follow back to back |
| code[10:0] | out | signed result, two's complement, LSB = Vfs/1024 with Vfs about 0.8 V |
| done | out | high for one clock when code is valid |
| ovr | out | over-range: no detector flip by the 33rd coarse edge or a magnitude above 1023; code is clamped |

## Conversion

| Phase | Clocks | What happens |
|---|---|---|
| Idle | any | Auto-zero configuration held (summing nodes at vcm, OTA closed on itself), CMFB phases running |
| Auto-zero | 2 | From the edge that samples start. The gate-side switches open on the falling edge inside the second clock, the summing-node switches at its end |
| Integrate | 32 | Input resistors on inp and inn, canceller on. The detector's level at the closing edge is the sign |
| Coarse | up to 33 | Itop against the sign until the first edge that finds the detector flipped |
| Fine | up to 36 | Itop/32 the other way until the first edge that finds it flipped back |
| Done | 1 | code and ovr latched, done high, Cint cleared |

The magnitude is 32 Nc - Nf. Negative codes are shifted down by k (`NEG_SHIFT`, 1 for a fine detector delay under 60 ns), which removes the fold of the transfer at zero. A conversion ends within 2 + 32 + 33 + 36 + 1 = 104 clocks. A reset holds every switch in its clear state. ph1 keeps following the clock during reset but ph2 stays low, so the CMFB holds its last correction. After the reset the state machine clears Cint for one clock and then waits 32 idle clocks before it takes a start, to give the CMFB time to settle before the first conversion. start is treated as synchronous to clk.

## Tools

The project needs these tools on the machine, and `.ci/run` checks for each:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `signoff run` runs every bench at every corner and holds each figure to its row; for the drawn blocks it also runs DRC, LVS and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | Circuit simulation; the state machine runs inside it through d_cosim |
| Icarus Verilog 13 | Compiles the state machine for d_cosim |
| KLayout 0.30 | Runs the layout scripts on the kit's PCells and draws the layout pictures |
| IHP SG13G2 PDK under `$PDK_ROOT` | Devices, models, PCells and the sg13g2 standard cells |
| Python 3, make, patch | Bench post-processing and its tests, the build, the planted faults |

## Use

Build the layouts of the drawn leaves into `build/gds/`:

    make layout

Run the convert bench at the typical corner (three conversions at 2 MHz and again at 4 MHz):

    make convert-typ

Run the tests, which CI runs through `.ci/run` (the unit tests of the measurement scripts and of the benches' ngspice measurements, then `signoff run` whole on every configuration in `signoff/`):

    make test

Make targets outside CI, each with its record in `doc/`:

| Target | Runs | Record |
|---|---|---|
| `make sweeps` | conversions at input common mode vcm - 0.1 V and vcm + 0.1 V, 0.3 LSB either side of zero and one LSB inside each end of the range, at typical | Sweeps |
| `make crossings` | every block bench and a conversion at four corners where the ranges cross | Crossings of the ranges |
| `make mismatch` | 10 mismatch samples of the ratio at slow and fast and of a conversion at typical | Mismatch records |
| `make pictures` | the layer pictures of the drawn blocks in `doc/` | |

## Files

| Folder | Holds |
|---|---|
| spice/ | One subcircuit a block, sizes explained above the devices; integrator.sp wires the ota, cmfb and intcap leaves, tidslope.sp is the top level |
| layout/ | klayout.db scripts that draw the leaves from the kit's PCells (sg13.py holds the shared routines, picture.py the pictures) |
| benches/ | ngspice decks and their post-processing; fixtures/ and measure/ hold the parts and measurements that several decks share |
| rtl/ | The state machine and its d_cosim wrapper |
| signoff/ | tidslope.toml (every row), integrator.toml and detector.toml (the drawn blocks), the locked limits copy and the pending list |
| sweeps/ | The configurations of the crossing and mismatch targets |
| doc/ | Design review table, design failure notes, the sweep, crossing and mismatch records, layout pictures |
| tests/ | Unit tests of the measurement scripts, known-answer decks of the bench measurements, planted faults |
