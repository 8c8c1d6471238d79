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

The integrator and the detector are drawn. Their leaves (ota, cmfb, intcap with the integrating capacitors and their switches, inres, zcd) are simulated from their extracted layouts wherever a bench uses them, and the bias, the divider and the canceller are still schematics with estimated wire loads. Because of those schematic blocks, signoff labels every figure of the main configuration "on the schematic". The figures below come from the CI run of commit 4242f42 (`.ci/run` on a clean clone, `signoff run` of each configuration, fixed seeds). Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with wcs passives; fast is ff, 1.32 V, 70 C with bcs passives. The binding limits are the specification's, and rows marked as the project's own hold the plan's budgets.

| Figure | Bench | Source | typ | slow | fast | Limit |
|---|---|---|---|---|---|---|
| Codes for -0.5, 0, +0.5 V | convert | extracted core | -617, -1, 616 | -569, -1, 568 | -667, -1, 666 | |
| Distance from the best-fit line | convert | extracted core | 0.33 LSB | 0.33 LSB | 0.33 LSB | 4 LSB |
| Same at a 4 MHz clock (stretch) | convert | extracted core | 0.33 LSB | | | 4 LSB |
| Longest conversion | convert | extracted core | 79 clocks | 68 clocks | 68 clocks | 104 clocks |
| Supply current, clock running | convert | extracted core | 84.3 uA | 59.4 uA | 125.3 uA | 170 uA at typ |
| Fine-to-coarse ratio error, no mismatch | ratio | extracted core | 0.14% (*) | | | 1.5% |
| Fine-to-coarse ratio error, worst of 40 mismatch samples | ratio | extracted core | 1.62% (not met, one sample stopped) | | | 1.5% |
| Auto-zero residual, worst of 40 samples | ratio | extracted core | 128 uV (not met) | | | 50 uV (project row) |
| OTA gain in the loop | loop | extracted leaves | 80.5 dB | 81.7 dB (*) | 67.0 dB | 62 dB |
| Loop phase margin | loop | extracted leaves | 99.5 deg | 98.3 deg (*) | 100.2 deg | 55 deg |
| CMFB loop phase margin | loop | extracted leaves | 89.6 deg | 88.6 deg (*) | 88.6 deg | 45 deg |
| Detector noise at 70 C (.noise estimate) | noise | extracted zcd | 36.8 uV | 75.8 uV | 50.0 uV | 150 uV (100 uV stretch) |
| Detector delay, coarse and fine slope | detector | extracted zcd | 16.2, 35.8 ns | 19.9, 44.6 ns | 13.8, 42.0 ns | 20, 100 ns (project rows) |
| Bias settling after a 10 us supply ramp | startup | schematic | 5.1 us | 6.0 us | 4.3 us | 20 us |
| Conversion from drifted auto-zero gates and CMFB node, code difference | drift | extracted core | 0 LSB (*) | 0 LSB | 0 LSB | 1 LSB (project row) |
| Canceller loop phase margin | cmloop | schematic | 65.5 deg | 67.3 deg | 64.6 deg | 45 deg (project row) |
| Summing-node common-mode drift, input common mode vcm +- 0.1 V | cmloop | schematic | 1.37 mV | 1.46 mV | 1.59 mV | 3 mV (project row) |
| Same, worst of 10 mismatch samples | cmloop | schematic | 5.03 mV (not met) | | | 3 mV (project row) |
| Leakage into each summing node | leakage | extracted inres | 1.6 pA | 0.3 pA | 17.0 pA | 30 pA (project row) |
| Divider ratio error alone, worst of 40 samples | divider | schematic | 0.67% | | | 0.9% (project row) |
| Integrator alone, OTA gain | intloop | extracted leaves | 80.7 dB | 80.5 dB | 71.0 dB | 62 dB (integrator configuration) |

Figures marked (*) come from `signoff sim` runs of one bench at one corner, made with the retry script and the loop sequence's new operating point in place: loop at slow, drift at typical (first setting) and ratio at typical (second setting, after the first stopped at 19.5 us).

The detector noise is an estimate: ngspice has no periodic noise analysis, so the bench integrates the .noise output of the detector over its bandwidth and refers it to the input. The drawn detector's wiring narrows that bandwidth, so at typical and fast its figure is lower than the schematic's (67 and 70 uV) at the same preamp gain; at slow it is higher (75.8 against 67.8 uV on the schematic). Both planted faults are caught: bias_settle reads 60 us with the start-up leg of the bias opened, and LVS of intcap fails with a capacitor unit left unconnected.

The CI run of commit 4242f42 ended in SIGNOFF FAIL on the main configuration, because three runs stopped on a too-small timestep and left their rows unmeasured. Runs that carry the state machine stop now and then at a detector flip with the leaves extracted, and which runs stop changes with the solver setting (design failure notes, Top level). Solver settings chosen per bench still left one stopped run at typical in the CI run of commit 911a93b. The convert, ratio and drift benches now run through `benches/tran_retry.py`, which starts the deck afresh at the next setting of a fixed list when one stops and prints the setting that finished as `solver_attempt`.

### Layout

| Leaf | Size | Area |
|---|---|---|
| ota | 51.7 x 49.3 um | 2,546 um2 |
| cmfb | 37.8 x 23.4 um | 884 um2 |
| intcap | 455.7 x 451.4 um | 205,700 um2 |
| inres | 63.8 x 210.2 um | 13,401 um2 |
| zcd | 68.7 x 19.2 um | 1,317 um2 |

Each leaf passes the kit's DRC deck with no error and matches its schematic in LVS (configurations `integrator` and `detector`, both SIGNOFF PASS in the CI run). The integrator's leaves, side by side (intcap, ota, cmfb, inres):

![integrator leaves](doc/layout_integrator.png)

The detector:

![detector](doc/layout_detector.png)

### Open items

Everything that is not met or not built is listed in `signoff/pending`, which CI prints: the real-number model and its rows, the logic bench and reset test, the stock flow of the state machine, two planted faults that come with them, the datasheet, the fine-to-coarse ratio under mismatch with the core extracted (1.62% against 1.5%, after three recorded attempts), the auto-zero residual and the canceller's drift under mismatch, and the CI time.

The CI run of commit 4242f42 took 42 minutes (2521 s on 8 cores); its three slowest benches were ratio (43 whole-converter runs, about 238 CPU minutes), convert (four runs of three conversions, 39) and drift (three runs of two conversions, 13), read off the run folders. The run of commit 911a93b, with the ratio and drift benches at trtol 2, took 66 minutes (3982 s), the run of commit 8440971 67 minutes (4042 s), and the run of commit 9737ee9, the first with the retry script, 67 minutes (4010 s), over the 40-minute mark. In that run the main configuration ended in SIGNOFF OPEN with only pending rows failing, and all 43 ratio runs were measured, two of them (typical and sample 38) at the second setting. The ratio bench's runs take 500 to 545 s each under a full load, and its 40 mismatch samples are the rows' own coverage, so the CI time is listed as open.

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
| Icarus Verilog 13 | Compiles the state machine for d_cosim, and runs the model, the logic testbench and the reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | Takes the state machine through the stock flow for ihp-sg13g2 and times it at the slow and fast Liberty corners (`flow/run.py`) |
| KLayout 0.30 | Runs the layout scripts on the kit's PCells and draws the layout pictures |
| IHP SG13G2 PDK under `$PDK_ROOT` | Devices, models, PCells and the sg13g2 standard cells |
| Python 3, make, patch | Bench post-processing and its tests, the build, the planted faults |
| Debian's python3-matplotlib | `make plots` only, for the datasheet's plots; CI does not draw them |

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
| `make plots` | the model bench at every corner and the leakage bench at 0, 27 and 70 C, then the datasheet's plots in `doc/` | Datasheet |

## Files

| Folder | Holds |
|---|---|
| spice/ | One subcircuit a block, sizes explained above the devices; integrator.sp wires the ota, cmfb and intcap leaves, tidslope.sp is the top level |
| layout/ | klayout.db scripts that draw the leaves from the kit's PCells (sg13.py holds the shared routines, picture.py the pictures) |
| benches/ | ngspice decks, their post-processing and the retry script of the converter benches; fixtures/ and measure/ hold the parts and measurements that several decks share |
| rtl/ | The state machine and its d_cosim wrapper |
| tb/ | The state machine's self-checking testbench around the model, and its reset test |
| model/ | The real-number model of the analog part, its ramp testbench, and the block runs and measurements that give it its parameters |
| flow/ | The stock-flow configuration of the state machine, its timing script and `run.py`, which runs both |
| signoff/ | tidslope.toml (every row), integrator.toml and detector.toml (the drawn blocks), the locked limits copy and the pending list |
| sweeps/ | The configurations of the crossing and mismatch targets |
| doc/ | Datasheet with its plots and `plots.py`, which draws them, design review table, design failure notes, the sweep, crossing and mismatch records, layout pictures |
| tests/ | Unit tests of the measurement scripts, known-answer decks of the bench measurements, planted faults |
