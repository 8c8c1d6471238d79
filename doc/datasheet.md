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
| cmcancel | Feeds the opposite of the input common-mode current into the summing nodes during Integrate, from an amplifier that stores its offset while int is low |
| refdiv | Cascode mirror of iref and a sourcing and a sinking R-2R ladder with their steering switches |
| zcd | Subthreshold differential preamplifier and two inverters |
| ctrl | State machine, counters and the steering clock's delay line (rtl/tidslope_ctrl.sv) |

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

Every phase starts on a rising clock edge. The steering lines of the coarse and fine ramps follow 4 to 14 ns later, on the state machine's delayed steering clock, so that all of them take the same detector sample.

| Phase | Clocks | Action |
|---|---|---|
| Idle | any | OTA closed on itself, CMFB phases running, summing nodes tied to vcm for two clocks and then resting on vcm through the input resistors |
| Auto-zero | 2 | Begins at the edge that samples start, with the summing nodes tied to vcm. The gate-side switches open on the falling edge inside the second clock and the summing-node switches at its end. Neither CMFB phase runs in the second clock |
| Integrate | 32 | Input resistors on inp and inn, canceller on. The detector's level at the closing edge is the sign |
| Coarse | up to 33 | Itop against the sign until the first edge that finds the detector flipped |
| Fine | up to 36 | Itop/32 the other way until the first edge that finds it flipped back |
| Done | 1 | code and ovr latched, done high for this clock, Cint cleared |

A conversion ends within 2 + 32 + 33 + 36 + 1 = 104 clocks. The longest conversion of the transistor runs took 88 clocks (convert bench, slow, in the run named under Electrical characteristics). code and ovr change at the rising edge that raises done and hold until the next conversion's Done clock, so the host can read them on the falling edge while done is high or any time before the next done.

The magnitude is 32 Nc - Nf. Because the detector's fine delay, the steering clock's delay and the count quantisation fold the transfer back at zero, negative codes are shifted down by one code (`NEG_SHIFT`), which leaves a step under half an LSB at zero. ovr is set when no flip comes by the 33rd coarse edge or the magnitude exceeds 1023, so the top codes of both signs exist, and also when the fine ramp reaches its 36th clock without the detector flipping back, which only a fault (a stuck detector, say) can cause.

After a reset the state machine holds Cint cleared for 16 clocks and idles 17 more before it takes a start. The CMFB settles the output common mode while Cint is cleared and the summing nodes are off vcm, so vcm is not pulled along. A reset during a conversion abandons it without a done pulse. start is synchronous to clk.

## Electrical characteristics

Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with worst-case passives; fast is ff, 1.32 V, 70 C with best-case passives. "Extracted" means that every analog leaf (ota, cmfb, intcap, inres, zcd, bias, refdiv, cmcancel) was simulated from its extracted layout. Figures come from the CI run of commit 11d2ee6 (`.ci/run` on a clean clone, which runs `signoff run` on every configuration).

| Parameter | Condition | typ | slow | fast | Limit | Source |
|---|---|---|---|---|---|---|
| Resolution | | 10 bits and sign | | | | |
| Codes for -0.5 and +0.5 V | | -626, 625 | -576, 574 | -681, 680 | | extracted |
| Code at 0 V | | -1 | -1 | -1 | | extracted |
| Distance of the codes for -0.5, 0, +0.5 V from their best-fit line | | 0.33 LSB | 0 LSB | 0.33 LSB | 4 LSB | extracted |
| Longest conversion | | 70 clocks | 88 clocks | 81 clocks | 104 clocks | extracted |
| Supply current of the analog part, clock running | | 83.0 uA | 58.9 uA | 120.3 uA | 170 uA at typ | extracted |
| Supply current of the state machine | 2 MHz, typical Liberty | 9.2 uA | | | | routed netlist |
| Fine-to-coarse ratio error | no mismatch | 0.19% | 0.07% | 0.30% | 1.5% | extracted |
| Fine-to-coarse ratio error | worst of 40 mismatch samples | 0.72% | | | 1.5% | extracted |
| Auto-zero residual at the summing nodes | worst of 40 mismatch samples | 43.6 uV | | | 50 uV | extracted |
| OTA gain in the integrator loop | | 80.5 dB | 81.7 dB | 67.1 dB | 62 dB | extracted |
| Loop phase margin | | 99.8 deg | 98.5 deg | 100.6 deg | 55 deg | extracted |
| CMFB phase margin | | 91.0 deg | 89.7 deg | 90.3 deg | 45 deg | extracted |
| Detector noise, input-referred, at 70 C | .noise estimate over its bandwidth | 36.8 uV | 76.0 uV | 52.7 uV | 150 uV | extracted |
| Detector delay, coarse and fine slope | | 15.9, 34.6 ns | 19.5, 43.1 ns | 13.6, 41.1 ns | 20, 48 ns | extracted |
| Settling of the bias lines and vcm after a 10 us supply ramp | to 1%, clock running, reset released at the end of the ramp | 9.1 us | 10.4 us | 7.6 us | 20 us | extracted |
| Summing-node common-mode drift | input common mode vcm +- 0.1 V | 0.52 mV | 0.80 mV | 0.79 mV | 3 mV | extracted |
| Same | worst of 10 mismatch samples | 1.24 mV | | | 3 mV | extracted |
| Leakage into each summing node | 70 C at fast, corner's temperature elsewhere | 1.1 pA | 6.1 pA | 14.0 pA | 30 pA | extracted |
| Model INL over a full-scale ramp | | | 0.16 LSB | 0.16 LSB | 1.5 LSB | model (block runs extracted) |
| Model DNL, most negative | | | -0.13 LSB | -0.13 LSB | -0.9 LSB | model (block runs extracted) |
| Model against transistor codes | +1.5 mV, -0.5 V, +0.5 V | 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and extracted |

The detector noise is an estimate: ngspice has no periodic noise analysis, so the bench integrates the detector's .noise output over its bandwidth and refers it to the input. CI runs the model bench at slow and fast only, the corners of its rows.

## Code error over the range

The real-number model in model/ runs the state machine unchanged around the integrator, the two reference currents with their measured ratio in each polarity, the OTA's finite gain, the summing-node leakage and the detector's delays and offset. Its parameters come from block runs at the same corner through the transistor netlists (benches/model.py). A full-scale ramp through the model gives the code error below.

Each corner's ramp converts 17,040 inputs, eight a LSB, from 4% below to 4% above full scale, so every code from -1024 to 1023 is met. INL is taken against the least-squares line through the code transition levels, and DNL is each code's width over the mean width. The figures below come from `signoff sim signoff/tidslope.toml model --corner C` runs of the design at commit 65b7f2f (typ and slow in one run, fast in another), before the bias and the divider were drawn, and the plot is of the same runs. They were not run again on the present netlists, where the CI run of commit 11d2ee6 reads 0.16 LSB of INL and -0.13 LSB of DNL at slow and fast. DNL reads in steps of 1/8 LSB, the ramp's step. The plot is drawn by doc/plots.py (`make plots`).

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

The switches on the summing nodes and the canceller leak into sump and sumn outside Integrate. The leakage bench reads each node's current with int low, inputs at the ends of the range. The runs below are `signoff sim signoff/tidslope.toml leakage --corner C --at temp=0,27,70` with inres extracted and the earlier canceller, which had no storage switches, as a schematic; they were not run again with the present canceller, which reads 1.1, 6.1 and 14.0 pA at typical, slow and fast at the corners' own temperatures.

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
| bias | 122.5 x 98.6 um | 12,078 um2 |
| refdiv | 102.9 x 263.7 um | 27,125 um2 |
| cmcancel | 108.1 x 243.4 um | 26,318 um2 |

Each drawn leaf passes the kit's DRC deck with no error and matches its schematic in LVS (configurations `integrator`, `detector`, `bias`, `refdiv` and `cmcancel`).

![Integrator leaves](layout_integrator.png)

![Detector](layout_detector.png)

![Bias](layout_bias.png)

![Reference divider](layout_refdiv.png)

![Canceller](layout_cmcancel.png)

## State machine

The state machine (rtl/tidslope_ctrl.sv) is checked in Icarus around the model by a self-checking testbench (tb/tidslope_ctrl_tb.sv). The testbench computes each expected code, done pulse, ovr flag and conversion length from the converter's equations and compares them with the state machine's outputs. Its 341 cases are zero from both sides, both ends of the range, over-range of each sign, resets in Integrate and in each ramp, start held and pulsed, back-to-back conversions and 300 random inputs from a fixed seed. In every clock it also checks the switches: Cint cleared (clr, azs and azg high) in the done clock and in the 16 clear clocks after a reset, the summing nodes tied to vcm (azs and azg high) in the first two idle clocks and from the edge that begins auto-zero, and azg alone high in the rest of idle. A reset test drives every input unknown during reset and checks every output bit a quarter clock either side of each rising edge afterwards.

The same RTL goes through the stock OpenROAD flow for ihp-sg13g2 (flow/run.py) at 2 MHz, with both Liberty corners in every repair, and is timed after routing with one corner loaded at a time and a 5% derate. The detector is sampled by zff alone, and the six steering flip-flops run on clk_steer, which the top level takes from the state machine's delay line of 18 of the kit's delay cells (clk_line in, clk_late out). The constraints give the paths from clk into the steering flip-flops the line's shortest delay of 4 ns, and hold the line between 4 and 14 ns (4.2 to 11.3 ns measured at the fast and slow Liberty corners).

| Figure | Value | Limit |
|---|---|---|
| Testbench failures | 0 of 341 cases | 0 |
| Outputs unknown after reset | 0 | 0 |
| Setup slack, worst of slow and fast Liberty | 1.51 ns | 0 ns or more |
| Hold slack, worst of slow and fast Liberty | 0.14 ns | 0 ns or more |
| Routing, antenna, slew, capacitance and fanout violations, steering ports not driven by a flip-flop, and flip-flops other than zff that sample the detector | 0 | 0 |
| Standard cells | 356 | |
| Power and supply current at 2 MHz, typical Liberty, ten conversions of +0.5 V | 11.0 uW, 9.2 uA | |
| Core area | 14,005 um2 in a 160 x 160 um die | |

These figures come from the CI run of commit 11d2ee6. Both planted faults of the logic side are caught there (the faults check). In runs made while building, the fine ramp stopped on the wrong detector level gave 172 failures of the testbench, and the fine tap of the divider moved one ladder node gave a DNL of -1 LSB at slow and fast.

## Open items

Everything not met is listed in `signoff/pending`, which CI prints. It holds one row, the CI time.
