# tidslope datasheet

tidslope is a 10-bit differential triple-slope integrating ADC for the sensor inputs of a microcontroller, on IHP SG13G2 thin-oxide devices. It runs from one supply of 1.08 to 1.32 V between 0 and 70 C. A conversion takes at most 104 clocks of 2 MHz and returns a sign and a 10-bit magnitude as an 11-bit two's-complement code.

The input is integrated for 32 clocks on a fully differential RC integrator. A coarse reference current Itop then removes the charge in whole clocks, and a current of Itop/32 measures what the last coarse clock overshot. One zero-crossing detector ends both ramps and the state machine counts, so the code is 32 Nc - Nf for Nc coarse and Nf fine clocks. The linearity rests on one integrator and on the 1/32 ratio of an R-2R divider, not on capacitor matching.

```
 inp --[inres]-- sump --+---------+                         vcm (bias)
        |               |  [ota]  |-- outp --+--[zcd]-- zcd --+
 inn --[inres]-- sumn --+ [cmfb]  |-- outn --+                 |
        |        cint (2 x 40 pF) across, auto-zero caps at the gates
  [cmcancel] --> sump / sumn during Integrate                   |
 iref --[refdiv]--> sump / sumn / vcm  <-- steering --[ctrl]<--+-- clk, rst_n, start
 [bias] --> ota, cmfb, zcd, cmcancel, vcm                ctrl --> code[10:0], done, ovr
```

| Block | Function |
|---|---|
| bias | Beta multiplier with its start-up leg, and vcm = vdd/2 from a bypassed divider |
| ota, cmfb | Folded-cascode OTA with a Miller second stage and switched-capacitor common-mode feedback |
| intcap | 2 x 40 pF integrating capacitors (8 units of 5 pF a side in a common-centroid array), auto-zero capacitors and the clear and auto-zero switches |
| inres | 400 kOhm input resistors in rppd with T-switches to the input or to vcm |
| cmcancel | Feeds the opposite of the input common-mode current into the summing nodes during Integrate |
| refdiv | Cascode mirror of iref and a sourcing and a sinking R-2R ladder with their steering switches |
| zcd | Subthreshold differential preamplifier and two inverters |
| ctrl | State machine and counters (rtl/tidslope_ctrl.sv) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | Differential input, +-0.5 V, common mode vdd/2 +- 0.1 V |
| iref | analog in | 1.0 uA reference current into the pin |
| clk | in | Conversion clock, 2 MHz |
| rst_n | in | Asynchronous reset, active low |
| start | in | Sampled on the rising clock edge; held high, conversions follow back to back |
| code[10:0] | out | Signed result in two's complement |
| done | out | High for one clock when code is valid |
| ovr | out | No usable measurement: no detector flip by the 33rd coarse edge, no flip back by the 36th fine edge, or a magnitude above 1023. The code is clamped to 1023 or -1024 |

## Conversion timing

Every phase starts on a rising clock edge.

| Phase | Clocks | Action |
|---|---|---|
| Idle | any | Auto-zero configuration held, CMFB phases running |
| Auto-zero | 2 | Begins at the edge that samples start. The gate-side switches open on the falling edge inside the second clock and the summing-node switches at its end. Neither CMFB phase runs in the second clock |
| Integrate | 32 | Input resistors on inp and inn, canceller on. The detector's level at the closing edge is the sign |
| Coarse | up to 33 | Itop against the sign until the first edge that finds the detector flipped |
| Fine | up to 36 | Itop/32 the other way until the first edge that finds it flipped back |
| Done | 1 | code and ovr latched, done high for this clock, Cint cleared |

A conversion ends within 2 + 32 + 33 + 36 + 1 = 104 clocks. The longest conversion of the transistor runs took 88 clocks (convert bench, slow, in the run named under Electrical characteristics). code and ovr change at the rising edge that raises done and hold until the next conversion's Done clock, so the host can read them on the falling edge while done is high or any time before the next done.

The magnitude is 32 Nc - Nf. Because the detector's fine delay and the count quantisation fold the transfer back at zero, negative codes are shifted down by one code (`NEG_SHIFT`), which leaves a step under half an LSB at zero. ovr is set when no flip comes by the 33rd coarse edge or the magnitude exceeds 1023, so the top codes of both signs exist, and also when the fine ramp reaches its 36th clock without the detector flipping back, which only a fault (a stuck detector, say) can cause.

After a reset the state machine clears Cint for one clock and waits 32 idle clocks before it takes a start, which gives the CMFB time to settle. A reset during a conversion abandons it without a done pulse. start is synchronous to clk.

## Electrical characteristics

Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with worst-case passives; fast is ff, 1.32 V, 70 C with best-case passives. "Extracted" means that the drawn leaves (ota, cmfb, intcap, inres, zcd, bias, refdiv) were simulated from their extracted layouts, with the canceller as a schematic. Figures come from the CI run of commit 64cb51a (`signoff run signoff/tidslope.toml`), except the codes, distance from the line, conversion length and analog supply current, which come from a `signoff sim signoff/tidslope.toml convert agree --corner typ,slow,fast` run after the convert deck's start went back to a supply ramp.

| Parameter | Condition | typ | slow | fast | Limit | Source |
|---|---|---|---|---|---|---|
| Resolution | | 10 bits and sign | | | | |
| Codes for -0.5 and +0.5 V | | -626, 625 | -575, 574 | -680, 679 | | extracted |
| Code at 0 V | | 0 | 0 | 0 | | extracted |
| Distance of the codes for -0.5, 0, +0.5 V from their best-fit line | | 0.33 LSB | 0.33 LSB | 0.33 LSB | 4 LSB | extracted |
| Longest conversion | | 70 clocks | 88 clocks | 82 clocks | 104 clocks | extracted |
| Supply current of the analog part, clock running | | 84.3 uA | 59.3 uA | 123.9 uA | 170 uA at typ | extracted |
| Supply current of the state machine | 2 MHz, typical Liberty | 6.9 uA | | | | routed netlist |
| Fine-to-coarse ratio error | no mismatch | 0.23% | 0.08% | 0.37% | 1.5% | extracted |
| Fine-to-coarse ratio error | worst of 40 mismatch samples | 1.09% | | | 1.5% | extracted |
| OTA gain in the integrator loop | | 80.5 dB | 81.7 dB | 67.1 dB | 62 dB | extracted |
| Loop phase margin | | 99.9 deg | 98.6 deg | 100.7 deg | 55 deg | extracted |
| CMFB phase margin | | 91.1 deg | 89.9 deg | 90.4 deg | 45 deg | extracted |
| Detector noise, input-referred, at 70 C | .noise estimate over its bandwidth | 36.8 uV | 76.0 uV | 52.7 uV | 150 uV | extracted |
| Detector delay, coarse and fine slope | | 15.9, 34.6 ns | 19.5, 43.1 ns | 13.6, 41.1 ns | 20, 60 ns | extracted |
| Bias settling after a 10 us supply ramp | to 1% | 5.1 us | 6.0 us | 4.3 us | 20 us | extracted |
| Leakage into each summing node | 70 C at fast, corner's temperature elsewhere | 1.6 pA | 0.3 pA | 17.0 pA | 30 pA | extracted inres, schematic canceller |
| Model INL over a full-scale ramp | | | 0.15 LSB | 0.17 LSB | 1.5 LSB | model (block runs extracted) |
| Model DNL, most negative | | | -0.13 LSB | -0.13 LSB | -0.9 LSB | model (block runs extracted) |
| Model against transistor codes | +1.5 mV, -0.5 V, +0.5 V | 0 LSB | 0 LSB | 0 LSB | 1 LSB | model and extracted |

The detector noise is an estimate: ngspice has no periodic noise analysis, so the bench integrates the detector's .noise output over its bandwidth and refers it to the input. CI runs the model bench at slow and fast only, the corners of its rows.

## Code error over the range

The real-number model in model/ runs the state machine unchanged around the integrator, the two reference currents with their measured ratio in each polarity, the OTA's finite gain, the summing-node leakage and the detector's delays and offset. Its parameters come from block runs at the same corner through the transistor netlists (benches/model.py). A full-scale ramp through the model gives the code error below.

Each corner's ramp converts 17,040 inputs, eight a LSB, from 4% below to 4% above full scale, so every code from -1024 to 1023 is met. INL is taken against the least-squares line through the code transition levels, and DNL is each code's width over the mean width. The figures below come from `signoff sim signoff/tidslope.toml model --corner C` runs of the design at commit 65b7f2f (typ and slow in one run, fast in another), before the bias and the divider were drawn, and the plot is of the same runs. They were not run again on the present netlists, where the CI run of commit 64cb51a reads 0.15 and 0.17 LSB of INL and -0.13 LSB of DNL at slow and fast. DNL reads in steps of 1/8 LSB, the ramp's step. The plot is drawn by doc/plots.py (`make plots`).

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| INL, largest magnitude | 0.13 LSB | 0.14 LSB | 0.16 LSB | 1.5 LSB at slow and fast |
| DNL, most negative | -0.13 LSB | -0.13 LSB | -0.13 LSB | -0.9 LSB at slow and fast |
| Conversion gain, integrate against coarse slope | 1.2216 /V | 1.1222 /V | 1.3290 /V | |
| Fine-to-coarse ratio, p and n | 1/32.06, 1/32.06 | 1/32.03, 1/32.02 | 1/32.10, 1/32.12 | |
| Integrator droop at rest | 29 /s | 21 /s | 67 /s | |
| Detector delay, coarse and fine, mean of both directions | 15.7, 31.5 ns | 19.6, 41.3 ns | 12.9, 21.3 ns | |

The droop is the rate at which the integrator's output decays at rest, from the OTA's finite gain and the coupling of the output into the OTA's gates. It bends the transfer into an odd-symmetric S, which three conversions at -0.5, 0 and +0.5 V can't show, and it is most of the INL above. The layout keeps the gate tracks away from the output tracks for this reason (design failure notes, Layout).

![Code error of the model over a full-scale ramp](code_error.png)

## Leakage against temperature

The switches on the summing nodes and the canceller leak into sump and sumn outside Integrate. The leakage bench reads each node's current with int low, inputs at the ends of the range. The runs below are `signoff sim signoff/tidslope.toml leakage --corner C --at temp=0,27,70` with inres extracted.

| Corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| slow (ss, 1.08 V) | 0.30 pA | 0.44 pA | 6.78 pA |
| typ (tt, 1.2 V) | 5.68 pA | 1.63 pA | 9.46 pA |
| fast (ff, 1.32 V) | 5.13 pA | 6.35 pA | 17.04 pA |

Equal leakage into both nodes only moves the common mode. What reaches the code is the difference between the nodes, at most the larger node current when the two leak apart. One LSB is a charge of Itop T/32 = 15.6 fC, so 17 pA flowing for a whole 104-clock conversion (52 us) is 0.88 fC, 0.057 LSB, and the same current scales the 31 nA fine current by 0.055%, which moves the largest fine count of 32 by 0.02 LSB. At every corner and temperature the leakage costs under 0.08 LSB.

![Summing-node leakage against temperature](leakage.png)

## Layout

| Leaf | Size | Area |
|---|---|---|
| ota | 51.7 x 49.3 um | 2,546 um2 |
| cmfb | 37.8 x 23.4 um | 884 um2 |
| intcap | 455.7 x 451.4 um | 205,700 um2 |
| inres | 63.8 x 210.2 um | 13,401 um2 |
| zcd | 68.7 x 19.2 um | 1,317 um2 |

Each drawn leaf passes the kit's DRC deck with no error and matches its schematic in LVS (configurations `integrator` and `detector`). The bias, the divider and the canceller are not drawn yet.

![Integrator leaves](layout_integrator.png)

![Detector](layout_detector.png)

## State machine

The state machine (rtl/tidslope_ctrl.sv) is checked in Icarus around the model by a self-checking testbench (tb/tidslope_ctrl_tb.sv). The testbench computes each expected code, done pulse, ovr flag and conversion length from the converter's equations and compares them with the state machine's outputs. Its 335 cases are zero from both sides, both ends of the range, over-range of each sign, resets in Integrate and in each ramp, start held and pulsed, back-to-back conversions and 300 random inputs from a fixed seed. A reset test drives every input unknown during reset and checks every output bit a quarter clock either side of each rising edge afterwards.

The same RTL goes through the stock OpenROAD flow for ihp-sg13g2 (flow/run.py) at 2 MHz, with both Liberty corners in every repair, and is timed after routing with one corner loaded at a time and a 5% derate.

| Figure | Value | Limit |
|---|---|---|
| Testbench failures | 0 of 341 cases | 0 |
| Outputs unknown after reset | 0 | 0 |
| Setup slack, worst of slow and fast Liberty | 148.8 ns | 0 ns or more |
| Hold slack, worst of slow and fast Liberty | 0.15 ns | 0 ns or more |
| Routing, antenna, slew, capacitance and fanout violations, and steering ports not driven by a flip-flop | 0 | 0 |
| Standard cells | 351 | |
| Power and supply current at 2 MHz, typical Liberty, ten conversions of +0.5 V | 8.3 uW, 6.9 uA | |
| Core area | 14,005 um2 in a 160 x 160 um die | |

These figures come from the CI run of commit 64cb51a, and the cell count and power from a `signoff sim signoff/tidslope.toml flow` run of the same RTL. Both planted faults of the logic side are caught there (the faults check). In runs made while building, the fine ramp stopped on the wrong detector level gave 172 failures of the testbench, and the fine tap of the divider moved one ladder node gave a DNL of -1 LSB at slow and fast.

## Open items

Everything not met is listed in `signoff/pending`, which CI prints.

- The summing-node common-mode drift of the canceller under mismatch reads 4.88 mV worst of 10 samples against the project's own 3 mV budget. The drift without mismatch is 1.37 mV, and the specification's ratio rows, which this budget serves, hold.
- The auto-zero residual reads 81.8 uV worst of 40 samples against the project's own 50 uV budget; the ratio row it serves holds at 1.09%.
- The canceller is not drawn, so it enters every figure as a schematic with estimated wire loads.
- A detector flip inside the spread of the steering flip-flops' input paths can split the steering lines for one clock, worth up to 32 LSB in that conversion. Its rate is not measured.
