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

Every analog leaf is drawn: the integrator's (ota, cmfb, intcap with the integrating capacitors and their switches, inres), the detector (zcd), the bias, the reference divider (refdiv) and the canceller (cmcancel). They are simulated from their extracted layouts wherever a bench uses them, with the fingers of each transistor merged into one device (`make merged`, `layout/fingers.py`). The kit's buffer and inverter cells that drive the switches come from the kit's SPICE netlists, so signoff labels the main configuration's figures "on the schematic". The figures below come from the CI run of commit 11d2ee6 (`.ci/run` on a clean clone with an empty HOME, 8 cores, which runs `signoff run` on every configuration with fixed seeds), which ended in SIGNOFF PASS for every configuration. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with wcs passives; fast is ff, 1.32 V, 70 C with bcs passives. The binding limits are the specification's, and rows marked as the project's own hold the plan's budgets. The datasheet gives the same figures for a user of the IP.

| Figure | Bench | Source | typ | slow | fast | Limit |
|---|---|---|---|---|---|---|
| Codes for -0.5, 0, +0.5 V | convert | extracted core | -626, -1, 625 | -576, -1, 574 | -681, -1, 680 |  |
| Distance from the best-fit line | convert | extracted core | 0.33 LSB | 0 LSB | 0.33 LSB | 4 LSB |
| Same at a 4 MHz clock (stretch) | convert | extracted core | 0.33 LSB |  |  | 4 LSB |
| Longest conversion | convert | extracted core | 70 clocks | 88 clocks | 81 clocks | 104 clocks |
| Supply current of the analog part, clock running | convert | extracted core | 83.0 uA | 58.9 uA | 120.3 uA | 170 uA at typ |
| Supply current of the state machine at 2 MHz | flow | routed netlist, typical Liberty (1.2 V, 25 C) | 9.2 uA (11.0 uW) |  |  | not in the row above |
| Fine-to-coarse ratio error, no mismatch | ratio | extracted core | 0.19% | 0.07% | 0.30% | 1.5% |
| Fine-to-coarse ratio error, worst of 40 mismatch samples | ratio | extracted core | 0.72% (sample 12) |  |  | 1.5% |
| Auto-zero residual, worst of 40 samples | ratio | extracted core | 43.6 uV (sample 10) |  |  | 50 uV (project row) |
| Model INL over a full-scale ramp | model | model, block runs on the extracted core |  | 0.16 LSB | 0.16 LSB | 1.5 LSB at slow and fast |
| Model DNL, most negative | model | model, block runs on the extracted core |  | -0.13 LSB | -0.13 LSB | -0.9 LSB at slow and fast |
| Model against transistor codes, +1.5 mV, -0.5 V, +0.5 V | agree | model and extracted core | 1 LSB | 1 LSB | 1 LSB | 1 LSB |
| OTA gain in the loop | loop | extracted leaves | 80.5 dB | 81.7 dB | 67.1 dB | 62 dB |
| Loop phase margin | loop | extracted leaves | 99.8 deg | 98.5 deg | 100.6 deg | 55 deg |
| CMFB loop phase margin | loop | extracted leaves | 91.0 deg | 89.7 deg | 90.3 deg | 45 deg |
| Detector noise at 70 C (.noise estimate) | noise | extracted zcd | 36.8 uV | 76.0 uV | 52.7 uV | 150 uV (100 uV stretch) |
| Detector delay, coarse and fine slope | detector | extracted zcd | 15.9, 34.6 ns | 19.5, 43.1 ns | 13.6, 41.1 ns | 20, 48 ns (project rows) |
| Bias lines and vcm settling to 1% after a 10 us supply ramp, clock running, reset released at the end of the ramp | startup | extracted core | 9.1 us | 10.4 us | 7.6 us | 20 us |
| Conversion from drifted auto-zero gates and CMFB node, code difference | drift | extracted core | 0 LSB | 0 LSB | 0 LSB | 1 LSB (project row) |
| Canceller loop phase margin | cmloop | extracted canceller | 54.5 deg | 61.2 deg | 48.4 deg | 45 deg (project row) |
| Summing-node common-mode drift, input common mode vcm +- 0.1 V | cmloop | extracted canceller | 0.52 mV | 0.80 mV | 0.79 mV | 3 mV (project row) |
| Same, worst of 10 mismatch samples | cmloop | extracted canceller | 1.24 mV (sample 2) |  |  | 3 mV (project row) |
| Leakage into each summing node | leakage | extracted inres and canceller | 1.1 pA | 6.1 pA | 14.0 pA | 30 pA (project row) |
| Divider ratio error alone, no mismatch | divider | extracted divider and bias | 0.03% | 0.08% | 0.12% | 0.9% (project row) |
| Divider ratio error alone, worst of 40 samples | divider | extracted divider and bias | 0.76% (sample 33) |  |  | 0.9% (project row) |
| Failures of the logic testbench | logic | RTL and model | 0 of 341 cases |  |  | 0 |
| Outputs unknown after reset | logic | RTL | 0 |  |  | 0 |
| Setup and hold slack after routing, slow and fast Liberty, 5% derate | flow | routed state machine | 1.51, 0.14 ns |  |  | 0 ns or more |
| Routing and design-rule violations, steering ports not driven by a flip-flop, and flip-flops other than zff that sample the detector | flow | routed state machine | 0 |  |  | 0 |

The supply-current row of the specification reads i(vsup), which leaves out the state machine, because it runs in d_cosim and draws nothing there. The flow gives the logic's figure from a gate-level run of the routed netlist over ten conversions of +0.5 V at 2 MHz (zero delay, so glitch power is not counted), and the two add to about 92 uA at typical. The steering clock's delay line toggles at 2 MHz and is about a sixth of the logic's figure.

The setup slack is small because the paths from clk into the steering flip-flops have only the delay line's shortest delay, 4 ns, to settle (design review DR-32). The model reads one code further from zero than the transistors at -0.5 or +0.5 V at every corner, which the model_agreement row allows; a conversion gain in the model 0.1% high would do it, and its cause was not looked for. The zero input of the convert bench reads -1 at every corner, one side of the step at zero, where the earlier design read 0.

The detector noise is an estimate: ngspice has no periodic noise analysis, so the bench integrates the .noise output of the detector over its bandwidth and refers it to the input. The model's parameters come from block runs at each corner through the same netlists (model/), and `agree` converts +1.5 mV, -0.5 V and +0.5 V on transistors and on the model (the zero input sits 1.5 mV off so that its sign is clean). The model bench runs at slow and fast, the corners of its rows. The logic and flow rows have no corner: the testbench runs in Icarus and the flow times its own slow and fast Liberty corners.

All five planted faults are caught: the start-up leg of the bias opened fails bias_settle (in the bias and the main configurations), a capacitor unit left unconnected fails LVS of intcap, a fine ladder unit of the divider connected to the wrong node fails LVS of refdiv, the fine tap of the divider moved one ladder node fails model_dnl at slow and fast, and the fine ramp stopped on the wrong detector level fails the logic testbench.

### Layout

| Leaf | Size | Area |
|---|---|---|
| ota | 51.7 x 49.3 um | 2,546 um2 |
| cmfb | 37.8 x 23.4 um | 884 um2 |
| intcap | 455.7 x 451.4 um | 205,700 um2 |
| inres | 63.8 x 210.2 um | 13,401 um2 |
| zcd | 68.7 x 19.2 um | 1,317 um2 |
| bias | 122.5 x 98.6 um | 12,078 um2 |
| refdiv | 102.9 x 263.7 um | 27,125 um2 |
| cmcancel | 108.1 x 243.4 um | 26,318 um2 |

Each leaf passes the kit's DRC deck with no error and matches its schematic in LVS (configurations `integrator`, `detector`, `bias`, `refdiv` and `cmcancel`, each SIGNOFF PASS in the run named above, with one row on the leaf alone in each). The bias configuration's row is the start-up of the bias alone, loaded by unit mirrors and 20 pF on vcm, which settles in 5.1, 6.0 and 4.3 us at typical, slow and fast. The integrator's leaves, side by side (intcap, ota, cmfb, inres):

![integrator leaves](doc/layout_integrator.png)

The detector:

![detector](doc/layout_detector.png)

The bias, with its four cap_cmim bypass capacitors over the devices:

![bias](doc/layout_bias.png)

The reference divider: the cascode mirrors at the top, the two ladders in one row of rhigh units, and the steering switches below them, each branch end's switches in a column under its unit:

![reference divider](doc/layout_refdiv.png)

The canceller: the sense, feedback and matched-pair resistor arrays above, the amplifier and its switches in two rows below them:

![canceller](doc/layout_cmcancel.png)

### Open items

Everything that is not met is listed in `signoff/pending`, which CI prints. It holds one row, the CI time. The project's two rows that stayed open longest are met: the auto-zero residual, once neither CMFB phase runs in the last auto-zero clock (design failure notes, CMFB phase at the gate opening), and the canceller's drift under mismatch, with the canceller storing its amplifier's offset and a tail for each input pair.

The CI run named above took 2182 s (36 min) on 8 cores, with the block configurations beside the main one, against the specification's aim of 30 minutes. The main configuration's spec check took 1989 s and its faults 134 s. Most of that is the ratio bench (43 converter runs, about 138 CPU minutes of ngspice transient, 27.7 minutes from first to last). The convert bench (4 runs, about 25 CPU minutes) and the agree bench (3 runs with the model's block runs) each span about 10 minutes, and each of the start-up bench's three whole-converter runs takes about 2.4 minutes. The converter benches start with the supply up where they can, stop in the last done clock, use KLU, and simulate the extracted leaves with their fingers merged (design failure notes, Benches and Layout). signoff notes that the leakage bench's operating point converged only through ngspice's fallback. The bench measures over the last 5 us of a 20 us transient, and that note was not looked into further.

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
| ovr | out | over-range: no detector flip by the 33rd coarse edge, no flip back by the 36th fine edge, or a magnitude above 1023; code is clamped |

## Conversion

| Phase | Clocks | What happens |
|---|---|---|
| Idle | any | OTA closed on itself through the gate-side switches, CMFB phases running. The summing nodes are tied to vcm for the first two idle clocks and then rest on vcm through the input resistors alone |
| Auto-zero | 2 | From the edge that samples start, with the summing nodes tied to vcm. The gate-side switches open on the falling edge inside the second clock, the summing-node switches at its end. Neither CMFB phase runs in the second clock |
| Integrate | 32 | Input resistors on inp and inn, canceller on. The detector's level at the closing edge is the sign |
| Coarse | up to 33 | Itop against the sign until the first edge that finds the detector flipped |
| Fine | up to 36 | Itop/32 the other way until the first edge that finds it flipped back |
| Done | 1 | code and ovr latched, done high, Cint cleared |

The magnitude is 32 Nc - Nf. Negative codes are shifted down by k (`NEG_SHIFT`, 1 while the fine detector delay and the steering clock's delay together stay under 62.5 ns, which the row detector_fine_delay holds at 48 ns and the flow's constraints at 14 ns), which removes the fold of the transfer at zero. A conversion ends within 2 + 32 + 33 + 36 + 1 = 104 clocks. A fine ramp that reaches its 36th clock without the detector flipping back (a stuck detector, for example) ends with ovr set, so a code with ovr low is always a measurement. The detector is sampled by one flip-flop (zff). Each steering line (rp, rn, rz, tp, tn, tz) comes from its own flip-flop on clk_steer, which is clk behind a delay line of 18 of the kit's delay cells in the state machine (4.2 to 11.3 ns over the Liberty corners, 5 ns in d_cosim). These flip-flops load the decode of the registers that the rising edge has just settled, so all six lines take the same detector sample and change once, a few ns after the edges of the table above. The delay line takes clk on a pin of its own (clk_line) and gives it back on clk_late, and the top level (in simulation the d_cosim wrapper) ties clk_line to clk and clk_late to clk_steer. A reset holds every switch in its clear state. ph1 keeps following the clock during reset but ph2 stays low, so the CMFB holds its last correction. After the reset the state machine holds Cint cleared for 16 clocks and then idles 17 clocks before it takes a start. The summing nodes stay off vcm while Cint is cleared, so the CMFB brings the output common mode to vcm without pulling vcm along through Cint. Idle ties them to vcm for two clocks only and then leaves them on the input resistors, because the 80 pF of Cint hung on vcm, which is also the CMFB's reference, makes the two ring together for tens of microseconds. The gates stay on the outputs through idle, so a conversion from idle starts from a settled auto-zero. start is treated as synchronous to clk.

## Tools

The project needs these tools on the machine, and `.ci/run` checks for each:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `signoff run` runs every bench at every corner and holds each figure to its row; for the drawn blocks it also runs DRC, LVS and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | Circuit simulation; the state machine runs inside it through d_cosim |
| Icarus Verilog 13 | Compiles the state machine for d_cosim, and runs the model, the logic testbench and the reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | Takes the state machine through the stock flow for ihp-sg13g2 and times it at the slow and fast Liberty corners (`flow/run.py`) |
| KLayout 0.30 | Runs the layout scripts on the kit's PCells and draws the layout pictures |
| `signoff extract` | Extracts each drawn leaf through its own configuration, which matches it against its schematic; `layout/fingers.py` then merges each transistor's fingers for the main configuration (`make merged`) |
| IHP SG13G2 PDK under `$PDK_ROOT` | Devices, models, PCells and the sg13g2 standard cells |
| Python 3, make, patch | Bench post-processing and its tests, the build, the planted faults |
| Debian's python3-matplotlib | `make plots` only, for the datasheet's plots; CI does not draw them |

## Use

Build the layouts of the drawn leaves into `build/gds/`:

    make layout

Run the convert bench at the typical corner (three conversions at 2 MHz and again at 4 MHz):

    make convert-typ

Convert three inputs of your own, in volts differential and in order, at one corner (typ, slow or fast). The codes print as code_0, code_m and code_p for the first, second and third input, and the run's logs go to `build/convert_CORNER/`:

    make convert X="0.1 -0.2 0.3" CORNER=slow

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
| flow/ | The stock-flow configuration of the state machine, its constraints (with the steering clock's delay line and the hook that keeps its cells), its timing script and `run.py`, which runs both |
| signoff/ | tidslope.toml (every row), integrator.toml, detector.toml, bias.toml, refdiv.toml and cmcancel.toml (the drawn blocks), the locked limits copy and the pending list |
| sweeps/ | The configurations of the crossing and mismatch targets |
| doc/ | Datasheet with its plots and `plots.py`, which draws them, design review table, design failure notes, the sweep, crossing and mismatch records, layout pictures |
| tests/ | Unit tests of the measurement scripts, known-answer decks of the bench measurements, planted faults |
